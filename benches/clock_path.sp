* clock path bench
.include ../circuits/clock_rx.sp
.include ../circuits/vref_gen.sp
.include ../circuits/deskew_line.sp

* next-stage stand-ins
* gate of a slicer or deserializer clock input, about 30 fF over a full swing
.subckt clock_input_load clk vdd vss
xn vss clk vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends clock_input_load

* spine stand-in
* 250 um of 1 um metal3 a section, 0.15 fF/um with its shields, two lane inputs at the far end
.subckt spine_section near far vdd vss
rwire near far sky130_fd_pr__res_generic_m3 w=1 l=250
* wire estimate
cnear near vss 19f
cfar far vss 19f
xlane1 far xlane1_head vdd vss deskew_line_input
xlane2 far xlane2_head vdd vss deskew_line_input
.ends spine_section

* 2 mm spine, the lane under test replaces one input at the far end
.subckt spine start end vdd vss
xsection1 start tap1 vdd vss spine_section
xsection2 tap1 tap2 vdd vss spine_section
xsection3 tap2 tap3 vdd vss spine_section
xsection4 tap3 tap4 vdd vss spine_section
xsection5 tap4 tap5 vdd vss spine_section
xsection6 tap5 tap6 vdd vss spine_section
xsection7 tap6 tap7 vdd vss spine_section
rwire tap7 end sky130_fd_pr__res_generic_m3 w=1 l=250
* wire estimate
cnear tap7 vss 19f
cfar end vss 19f
xlane end xlane_head vdd vss deskew_line_input
.ends spine

* supplies
vrx vdd 0 {vdd}
vline vdd_line 0 {vdd}
vbench vdd_bench 0 {vdd}
vhalf half 0 {vdd/2}

* replica bias, the lane's own reference
xreplica vref vdd_bench 0 vref_gen

* clock TIA stand-in, the long-route sine of 220 mV about vref through 50 ohm
* starting at its low peak, so that the n-th edges in and out belong together
vsine wave vref sin(0 0.22 1g 0 0 -90)
rsource wave in 50

* receiver and spine, clkb with an equal dummy spine
xrx in clk clkb vdd 0 clock_rx
xspine clk clk_far vdd_bench 0 spine
xspine_b clkb clkb_far vdd_bench 0 spine

* code bits, set below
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

* farthest lane
xline clk_far code0 code1 code2 code3 code4 code5 code6 lane_clk lane_clkb vdd_line 0 deskew_line
xslicer_even lane_clk vdd_bench 0 clock_input_load
xslicer_odd lane_clkb vdd_bench 0 clock_input_load
xdeserializer_clk lane_clk vdd_bench 0 clock_input_load
xdeserializer_clkb lane_clkb vdd_bench 0 clock_input_load
* wire estimate, about 100 um of local clock route on each output
cwire_clk lane_clk 0 15f
cwire_clkb lane_clkb 0 15f

.control
* codes 0 and 127
op
let level = v(vdd)
set level_value = "$&level"
setplot const
let supply_voltage = $level_value
let duty_worst = 0
let phase_worst = 0
let failed = 0
let code = 0
while code < 128
  let bits = code
  let bit = 0
  while bit < 7
    let level = supply_voltage*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran 10p 14n 0 10p
  let threshold = v(half)[0]
  let center = v(vref)[0]

  * eighth cycle, once the line runs periodically
  let source_at = -1
  let rise_at = -1
  let fall_at = -1
  let odd_at = -1
  let next_at = -1
  meas tran source_at trig at=0 targ v(in) val=$&center rise=8
  meas tran rise_at trig at=0 targ v(lane_clk) val=$&threshold rise=8
  meas tran fall_at trig at=0 targ v(lane_clk) val=$&threshold fall=8
  meas tran odd_at trig at=0 targ v(lane_clkb) val=$&threshold rise=8
  meas tran next_at trig at=0 targ v(lane_clk) val=$&threshold rise=9
  let period = next_at - rise_at
  let duty = 1e12*(fall_at - rise_at - period/2)
  let phase = 1e12*(odd_at - rise_at - period/2)
  let insertion = 1e12*(rise_at - source_at)
  set duty_value = "$&duty"
  set phase_value = "$&phase"
  set insertion_value = "$&insertion"
  let valid = (source_at gt 0) and (rise_at gt 0) and (fall_at gt 0) and (odd_at gt 0) and (next_at gt 0)
  set valid_value = "$&valid"
  setplot const
  if $valid_value = 0
    let failed = failed + 1
    echo "code $&code: measurement failed"
  end
  if abs($duty_value) > abs(duty_worst)
    let duty_worst = $duty_value
  end
  if abs($phase_value) > abs(phase_worst)
    let phase_worst = $phase_value
  end
  if code = 0
    let insertion0 = $insertion_value
  else
    let insertion127 = $insertion_value
  end
  destroy all
  let code = code + 127
end
if failed = 0
  echo "lane_duty_error_ps = $&duty_worst"
  echo "lane_phase_error_ps = $&phase_worst"
  echo "insertion0_ps = $&insertion0"
  echo "insertion127_ps = $&insertion127"
else
  echo "clock path incomplete at $&failed codes, no figures"
end
.endc
.end
