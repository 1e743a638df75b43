* deskew line bench
.include ../circuits/deskew_line.sp

* slicer tail and precharge devices, each precharge drain on a node that falls while clk is high
.subckt slicer_clock_input clk vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_decide_in decide_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_decide_ref decide_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_sense_in sense_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_sense_ref sense_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_tail tail vdd sense_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_ref tail vdd sense_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_decide_in sense_in vdd decide_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_decide_ref sense_ref vdd decide_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slicer_clock_input

* first two clock buffer stages of the deserializer
.subckt deserializer_clock_input clk vdd vss
xfirst_up first clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfirst_down first clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_up second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsecond_down second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deserializer_clock_input

* supplies, split so that the line's own energy is counted alone
vline vdd 0 {vdd}
vload vdd_load 0 {vdd}
vhalf half 0 {vdd/2}

* spine edge, 30 ps through 100 ohm
vclock source 0 pulse(0 {vdd} 20p 30p 30p 470p 1n)
rclock source in 100

* code bits through their driver resistance, set by the sweep below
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
xline in code0 code1 code2 code3 code4 code5 code6 clk_line clkb_line vdd 0 deskew_line

* clock wires to the slicers and the deserializer, 100 um of metal2 each in two sections
rclk_wire clk_line clk 15
cclk_near clk_line 0 7.5f
cclk_far clk 0 7.5f
rclkb_wire clkb_line clkb 15
cclkb_near clkb_line 0 7.5f
cclkb_far clkb 0 7.5f

* next stages, the clock input devices of each slicer and of the deserializer with their sizes
* The whole cells would triple the run time, and only these devices hang on the clock nets.
xslicer_even clk vdd_load 0 slicer_clock_input
xslicer_odd clkb vdd_load 0 slicer_clock_input
xdeserializer_clk clk vdd_load 0 deserializer_clock_input
xdeserializer_clkb clkb vdd_load 0 deserializer_clock_input

* Device bypass and a 1 mV node tolerance cut the run time by a quarter and move no delay by more than 0.5 ps.
.option bypass=1 vntol=1e-3 abstol=1e-9

.control
* sweep every code, one edge of each sense per run
* Delays are taken one period in, because the first edges follow the operating point, which at ff
* can leave the splitter's keepers in either state.
op
let level = v(vdd)
set level_value = "$&level"
setplot const
let supply_voltage = $level_value
let codes = 128
let rise = vector(codes)*0
let fall = vector(codes)*0
let skew = vector(codes)*0
let energy = vector(codes)*0
let failed = 0
let k = 0
let stop = 5e-9
let longest = 0
while k < codes
  let bits = k
  let bit = 0
  while bit < 7
    let level = supply_voltage*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end

  * the window covers the longest delay so far, and a miss is run again 4 ns longer
  let attempt = 0
  while attempt < 2
    tran 10p $&stop
    let threshold = v(half)[0]
    let r = -1
    let f = -1
    let s1 = -1
    let s2 = -1
    let charge = 1
    meas tran r trig v(in) val=$&threshold rise=2 targ v(clk) val=$&threshold rise=2
    meas tran f trig v(in) val=$&threshold fall=2 targ v(clk) val=$&threshold fall=2
    * skew against the clkb edge next to each clk edge, since clkb can start in either state
    let near_rise = 1.035e-9 + r - 0.2e-9
    let near_fall = 1.535e-9 + f - 0.2e-9
    meas tran s1 trig v(clk) val=$&threshold rise=2 targ v(clkb) val=$&threshold fall=1 td=$&near_rise
    meas tran s2 trig v(clk) val=$&threshold fall=2 targ v(clkb) val=$&threshold rise=1 td=$&near_fall
    meas tran charge integ i(vline) from=1n to=$&stop
    set rise_value = "$&r"
    set fall_value = "$&f"
    set skew_value = "$&s1"
    set skew_other = "$&s2"
    set charge_value = "$&charge"
    destroy all
    setplot const
    let attempt = attempt + 1
    if $rise_value > 0 & $fall_value > 0 & $skew_value ne -1 & $skew_other ne -1
      let attempt = 2
    else
      let stop = stop + 4e-9
    end
  end

  if $rise_value <= 0 | $fall_value <= 0 | $skew_value = -1 | $skew_other = -1 | $charge_value >= 0
    let failed = failed + 1
    echo "code $&k: measurement failed"
  end
  let rise[k] = $rise_value
  let fall[k] = $fall_value
  let skew[k] = abs($skew_value)
  if abs($skew_other) > skew[k]
    let skew[k] = abs($skew_other)
  end
  * one rising and one falling edge through the line carry two bits
  let energy[k] = -$charge_value*supply_voltage/2
  if rise[k] > longest
    let longest = rise[k]
  end
  if fall[k] > longest
    let longest = fall[k]
  end
  let stop = 1.8e-9 + longest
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
let energy_pj_per_bit = 1e12*vecmax(energy)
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
