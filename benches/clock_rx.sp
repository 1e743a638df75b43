* clock receiver bench
.include ../circuits/clock_rx.sp
.include ../circuits/vref_gen.sp
.include ../circuits/deskew_line.sp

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

* 2 mm spine with sixteen lanes
.subckt spine start end vdd vss
xsection1 start tap1 vdd vss spine_section
xsection2 tap1 tap2 vdd vss spine_section
xsection3 tap2 tap3 vdd vss spine_section
xsection4 tap3 tap4 vdd vss spine_section
xsection5 tap4 tap5 vdd vss spine_section
xsection6 tap5 tap6 vdd vss spine_section
xsection7 tap6 tap7 vdd vss spine_section
xsection8 tap7 end vdd vss spine_section
.ends spine

* supplies
.param amplitude=0.22
vrx vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vhalf half 0 {vdd/2}

* replica bias, the lane's own reference
xreplica vref vdd_bench 0 vref_gen

* clock TIA stand-in, a sine about vref through 50 ohm
vsine wave vref sin(0 {amplitude} 1g)
rsource wave in 50

* receiver under test
xrx in clk clkb vdd 0 clock_rx

* clk drives the spine, clkb an equal dummy spine
xspine clk clk_far vdd_bench 0 spine
xspine_b clkb clkb_far vdd_bench 0 spine

.control
* long route at 220 mV, then short route at 600 mV
let route = 0
while route < 2
  if route = 1
    alterparam amplitude=0.6
    reset
  end
  tran 5p 8n 0 5p
  let threshold = v(half)[0]
  let center = v(vref)[0]

  * edges in the fifth cycle, well after start-up
  let rise_at = -1
  let fall_at = -1
  let next_at = -1
  let far_rise = -1
  let far_fall = -1
  let complement_fall = -1
  let complement_rise = -1
  let source_rise = -1
  let supply = 1
  meas tran rise_at trig at=0 targ v(clk) val=$&threshold rise=1 td=4n
  let after = rise_at - 0.25n
  meas tran fall_at trig at=0 targ v(clk) val=$&threshold fall=1 td=$&rise_at
  meas tran next_at trig at=0 targ v(clk) val=$&threshold rise=1 td=$&fall_at
  meas tran far_rise trig at=0 targ v(clk_far) val=$&threshold rise=1 td=$&after
  let far_after = far_rise + 0.1n
  meas tran far_fall trig at=0 targ v(clk_far) val=$&threshold fall=1 td=$&far_after
  meas tran complement_fall trig at=0 targ v(clkb) val=$&threshold fall=1 td=$&after
  let fall_after = fall_at - 0.25n
  meas tran complement_rise trig at=0 targ v(clkb) val=$&threshold rise=1 td=$&fall_after
  let source_after = rise_at - 0.6n
  meas tran source_rise trig at=0 targ v(in) val=$&center rise=1 td=$&source_after
  meas tran supply avg i(vrx) from=4n to=7n

  * duty error is the high time beyond half a period
  let period = next_at - rise_at
  let duty = 1e12*(fall_at - rise_at - period/2)
  let duty_far = 1e12*(far_fall - far_rise - period/2)
  let skew = 1e12*abs(complement_fall - rise_at)
  if abs(complement_rise - fall_at) > abs(complement_fall - rise_at)
    let skew = 1e12*abs(complement_rise - fall_at)
  end
  let delay = 1e12*(rise_at - source_rise)
  let current = -1e3*supply
  let valid = (rise_at gt 0) and (fall_at gt 0) and (next_at gt 0) and (far_rise gt 0) and (far_fall gt 0)
  let valid = valid and (complement_fall gt 0) and (complement_rise gt 0) and (source_rise gt 0) and (supply lt 0)
  if valid = 0
    echo "route $&route: measurement failed, no figures"
  else
    if route = 0
      echo "duty_error_ps = $&duty"
      echo "duty_error_far_ps = $&duty_far"
      echo "skew_ps = $&skew"
      echo "delay_ps = $&delay"
      echo "current_ma = $&current"
      echo "vref_v = $&center"
    else
      echo "duty_error_short_ps = $&duty"
      echo "skew_short_ps = $&skew"
      echo "delay_short_ps = $&delay"
    end
  end
  let route = route + 1
end
.endc
.end
