* deskew line bench
.include ../circuits/deskew_line.sp

* next-stage stand-ins
* gate of a slicer or deserializer clock input, about 30 fF over a full swing
.subckt clock_input_load clk vdd vss
xn vss clk vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends clock_input_load

* supplies
vline vdd 0 {vdd}
vload vdd_load 0 {vdd}
vhalf half 0 {vdd/2}

* clock with 30 ps edges through 100 ohm
vclock source 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
rclock source in 100

* code bits, set by the sweep below
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
vcode4 drive4 0 0
vcode5 drive5 0 0
vcode6 drive6 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k

* line under test
xline in code0 code1 code2 code3 code4 code5 code6 clk clkb vdd 0 deskew_line

* even slicer and deserializer on clk, odd slicer and deserializer on clkb
xslicer_even clk vdd_load 0 clock_input_load
xslicer_odd clkb vdd_load 0 clock_input_load
xdeserializer_clk clk vdd_load 0 clock_input_load
xdeserializer_clkb clkb vdd_load 0 clock_input_load
* wire estimate, about 100 um of local clock route on each output
cwire_clk clk 0 15f
cwire_clkb clkb 0 15f

.control
* sweep every code in one run
op
let level = v(vdd)
set level_value = "$&level"
setplot const
let supply_voltage = $level_value
let codes = 128
let rise = vector(codes)*0
let fall = vector(codes)*0
let skew = vector(codes)*0
let current = vector(codes)*0
let failed = 0
let stop = 6e-9
let k = 0
while k < codes
  let bits = k
  let bit = 0
  while bit < 7
    let level = supply_voltage*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran 10p $&stop 0 10p
  let threshold = v(half)[0]

  * second edges, after one full clock period
  let r = -1
  let f = -1
  let s1 = -1
  let s2 = -1
  let t2 = -1
  let t3 = -1
  let supply = 1
  meas tran r trig v(in) val=$&threshold rise=2 targ v(clk) val=$&threshold rise=2
  meas tran f trig v(in) val=$&threshold fall=2 targ v(clk) val=$&threshold fall=2
  meas tran s1 trig v(clk) val=$&threshold rise=2 targ v(clkb) val=$&threshold fall=2
  meas tran s2 trig v(clk) val=$&threshold fall=2 targ v(clkb) val=$&threshold rise=2
  meas tran t2 trig at=0 targ v(clk) val=$&threshold rise=1
  meas tran t3 trig at=0 targ v(clk) val=$&threshold rise=2
  if t3 > t2
    if t2 > 0
      meas tran supply avg i(vline) from=$&t2 to=$&t3
    end
  end
  set rise_value = "$&r"
  set fall_value = "$&f"
  set skew_value = "$&s1"
  set skew_other = "$&s2"
  set current_value = "$&supply"

  setplot const
  if $rise_value <= 0 | $fall_value <= 0 | $skew_value = -1 | $skew_other = -1 | $current_value >= 0
    let failed = failed + 1
    echo "code $&k: measurement failed"
  end
  let rise[k] = $rise_value
  let fall[k] = $fall_value
  let skew[k] = abs($skew_value)
  if abs($skew_other) > skew[k]
    let skew[k] = abs($skew_other)
  end
  let current[k] = -$current_value
  let stop = 1.7e-9 + rise[k] + abs(rise[k] - fall[k]) + 0.3e-9
  destroy all
  let k = k + 1
end

* figures over both edges
let rise_step = rise[1,127] - rise[0,126]
let fall_step = fall[1,127] - fall[0,126]
let range_ps = 1e12*(rise[127] - rise[0])
if fall[127] - fall[0] < rise[127] - rise[0]
  let range_ps = 1e12*(fall[127] - fall[0])
end
let step_ps = 1e12*vecmax(rise_step)
if vecmax(fall_step) > vecmax(rise_step)
  let step_ps = 1e12*vecmax(fall_step)
end
let step_min_ps = 1e12*vecmin(rise_step)
if vecmin(fall_step) < vecmin(rise_step)
  let step_min_ps = 1e12*vecmin(fall_step)
end
let delay0_ps = 1e12*rise[0]
let delay127_ps = 1e12*rise[127]
let edge_mismatch_ps = 1e12*vecmax(abs(rise - fall))
let skew_ps = 1e12*vecmax(skew)
let energy_pj_per_bit = 1e12*vecmax(current)*supply_voltage/2e9
if failed = 0
  echo "range_ps = $&range_ps"
  echo "step_ps = $&step_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "delay127_ps = $&delay127_ps"
  echo "edge_mismatch_ps = $&edge_mismatch_ps"
  echo "skew_ps = $&skew_ps"
  echo "energy_pj_per_bit = $&energy_pj_per_bit"
else
  echo "deskew sweep incomplete at $&failed codes, no figures"
end
.endc
.end
