* slicer trim in the training sequence
.include ../circuits/tx_driver.sp
.include ../circuits/pad_esd.sp
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/slicer.sp
.include ../channel/route_long.sp

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt bench_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
.ends bench_driver

* deserializer input stage and its wire
.subckt bench_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire a vss 2f
.ends bench_load

* training sequence of the logic, in ns
* Lane 0 of a one-lane die, as the logic runs it in Icarus (tests/logic/test_trim_timing.py holds
* these values to the RTL). It has the least time from fast mode to every count, and the least
* time from a code write to its count, which lane 15 of a sixteen-lane die shares. fast_words is
* in words of 8 ns, cal_rise follows the rise of fast, first_write and cal_fall follow its fall,
* and each count takes the decisions from count_start to count_end after its write.
.param fast_words = 64
.param cal_rise = 0
.param first_write = 2040
.param write_period = 176
.param count_start = 6.3
.param count_end = 69.3
.param cal_fall = 3296

* bench timing in ns
* The far end sends 1010 from 1 ns and fast mode starts at 100 ns. clk rises at 0.3 ns of every ns,
* so the even slicer decides at write + count_start + k and the odd one half a period later.
.param fast_start = 100
.csparam t_first = {(fast_start + 8*fast_words + first_write)*1e-9}
.csparam t_step = {write_period*1e-9}
.csparam t_window = {count_start*1e-9}
.csparam t_last = {count_end*1e-9}
.csparam supply = {vdd}

* supplies
vreceiver vdd 0 {vdd}
vclocks vdd_clock 0 {vdd}
vfar vdd_far 0 {vdd_far}

* far end, 1010 from the driver's midpoint, and both aggressors in step with it
vdata data_source 0 pwl(0 {vdd_far/2} 0.985n {vdd_far/2} 1.015n {vdd_far} 1.485n {vdd_far} 1.515n 0
+ 1.985n 0 2.015n {vdd_far} r=1.015n)
rdata data_source data 50
xdata_buffer data data_driver vdd_far 0 bench_inverter
xdriver data_driver far vdd_far 0 tx_driver
xfar_pad far vdd_far 0 pad_esd
xaggressor1 data_driver aggressor1_near vdd_far 0 tx_driver
xaggressor2 data_driver aggressor2_near vdd_far 0 tx_driver
xaggressor1_near_pad aggressor1_near vdd_far 0 pad_esd
xaggressor2_near_pad aggressor2_near vdd_far 0 pad_esd
xroute aggressor1_near far aggressor2_near aggressor1_far route_end aggressor2_far 0 route_long
xaggressor1_pad aggressor1_far vdd 0 pad_esd
xaggressor2_pad aggressor2_far vdd 0 pad_esd
xaggressor1_tia aggressor1_far aggressor1_out vdd vdd 0 tia
xaggressor2_tia aggressor2_far aggressor2_out vdd vdd 0 tia

* mission level
* The route is cut and the pad held at the driver's midpoint through the driver and route
* resistance, so that the operating point is the settled loop on balanced data.
rcut route_end pad 1m
vmidpoint midpoint 0 {vdd_far/2}
rmidpoint midpoint pad 1e12

* probe current into the pad through 2 kohm, zero while the source sits at the pad's level
vprobe probe_source 0 0.8
rprobe probe_source probe_end 2k
rprobe_cut probe_end pad 1e12

* receiver front end as rx_lane wires it, high gain
xpad pad vdd 0 pad_esd
xtia pad tia_out gain_high vdd 0 tia
xdcoc tia_out vref pad mean fast cal_en iref vdd 0 dcoc
xvref vref vdd 0 vref_gen
iref vdd iref dc 20u
rref vdd iref 500k
vgain gain_source 0 {vdd}
rgain gain_source gain_high 1k

* wire estimates as in the lane
ctia_out tia_out 0 6f
cpad_tia pad 0 3f
cvref vref 0 8f
cmean mean 0 3f

* fast mode and calibration enable from the logic, through 1 kohm
vfast fast_source 0 pwl(0 0 {fast_start*1e-9} 0 {(fast_start + 0.1)*1e-9} {vdd}
+ {(fast_start + 8*fast_words)*1e-9} {vdd} {(fast_start + 8*fast_words + 0.1)*1e-9} 0)
rfast fast_source fast 1k
vcal cal_source 0 pwl(0 0 {(fast_start + cal_rise)*1e-9} 0 {(fast_start + cal_rise + 0.1)*1e-9} {vdd}
+ {(fast_start + 8*fast_words + cal_fall)*1e-9} {vdd} {(fast_start + 8*fast_words + cal_fall + 0.1)*1e-9} 0)
rcal cal_source cal_en 1k

* 1 GHz lane clock through 100 ohm with 40 ps edges, clkb one stage earlier
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rclock clock_source clock_in 100
xbuffer clock_in clock_mid vdd_clock 0 bench_inverter
xclock_driver clock_mid clk vdd_clock 0 bench_driver
xclock_driver_b clock_in clkb vdd_clock 0 bench_driver

* both trim codes, through 1 kohm each
veven0 even_drive0 0 0
veven1 even_drive1 0 0
veven2 even_drive2 0 0
veven3 even_drive3 0 0
veven4 even_drive4 0 0
veven5 even_drive5 0 0
vodd0 odd_drive0 0 0
vodd1 odd_drive1 0 0
vodd2 odd_drive2 0 0
vodd3 odd_drive3 0 0
vodd4 odd_drive4 0 0
vodd5 odd_drive5 0 0
reven0 even_drive0 even0 1k
reven1 even_drive1 even1 1k
reven2 even_drive2 even2 1k
reven3 even_drive3 even3 1k
reven4 even_drive4 even4 1k
reven5 even_drive5 even5 1k
rodd0 odd_drive0 odd0 1k
rodd1 odd_drive1 odd1 1k
rodd2 odd_drive2 odd2 1k
rodd3 odd_drive3 odd3 1k
rodd4 odd_drive4 odd4 1k
rodd5 odd_drive5 odd5 1k

* slicers on both clock edges with their deserializer loads
xslicer_even tia_out mean vref clk cal_en even0 even1 even2 even3 even4 even5 even_q even_qb vdd 0 slicer
xslicer_odd tia_out mean vref clkb cal_en odd0 odd1 odd2 odd3 odd4 odd5 odd_q odd_qb vdd 0 slicer
xload_even_q even_q vdd 0 bench_load
xload_even_qb even_qb vdd 0 bench_load
xload_odd_q odd_q vdd 0 bench_load
xload_odd_qb odd_qb vdd 0 bench_load

* Keep the default tolerances, as the offset bench does: looser ones let the high-impedance filter
* nodes drift by tens of millivolts.
.option klu

.control
let high = supply
save v(even_q) v(even_qb) v(odd_q) v(odd_qb) v(mean) v(vref) v(tia_out)

* the search as the logic runs it, one level for each slicer with 32 as code 0
* A count keeps the trial bit while more than 32 of its 64 decisions are ones, a word bit being
* the slicer's qb. The seventh write leaves the last bit, and its count verifies.
let level_even = 32
let level_odd = 32
let search_bit = 5
let count = 0
let pause = t_first
stop when time = $&pause
tran 20p 6u 0 100p
while count < 7

  * write both levels as sign-magnitude codes, a level below 32 raising the slicer's threshold
  let code_even = level_even - 32
  let sign_even = 0
  if level_even < 32
    let code_even = 32 - level_even
    let sign_even = 1
  end
  let code_odd = level_odd - 32
  let sign_odd = 0
  if level_odd < 32
    let code_odd = 32 - level_odd
    let sign_odd = 1
  end
  if code_even > 31
    let code_even = 31
  end
  if code_odd > 31
    let code_odd = 31
  end
  let bit = 0
  let rest_even = code_even
  let rest_odd = code_odd
  while bit < 5
    let level = high*(rest_even - 2*floor(rest_even/2))
    alter veven$&bit dc = $&level
    let level = high*(rest_odd - 2*floor(rest_odd/2))
    alter vodd$&bit dc = $&level
    let rest_even = floor(rest_even/2)
    let rest_odd = floor(rest_odd/2)
    let bit = bit + 1
  end
  let level = high*sign_even
  alter veven5 dc = $&level
  let level = high*sign_odd
  alter vodd5 dc = $&level

  * count the ones of each slicer, each read 0.6 ns after its own clock edge
  let window_to = pause + t_last + 1.2e-9
  stop when time = $&window_to
  resume
  let ones_even = 0
  let ones_odd = 0
  let decision = 0
  while decision < 64
    let sample = pause + t_window + decision*1e-9 + 0.6e-9
    meas tran decided find v(even_qb) at=$&sample
    if decided > high/2
      let ones_even = ones_even + 1
    end
    let sample = sample + 0.5e-9
    meas tran decided find v(odd_qb) at=$&sample
    if decided > high/2
      let ones_odd = ones_odd + 1
    end
    let decision = decision + 1
  end
  let window_from = pause + t_window
  let window_end = pause + t_last
  meas tran node_mean avg v(mean) from=$&window_from to=$&window_end
  meas tran node_vref avg v(vref) from=$&window_from to=$&window_end
  let node_mv = 1000*(node_mean - node_vref)
  echo "count $&count at $&pause s: levels $&level_even $&level_odd, ones $&ones_even $&ones_odd, mean $&node_mv mV above vref"

  * keep the trial bit while the slicer still decides mostly ones, then try the next one down
  if count < 6
    if ones_even <= 32
      let level_even = level_even - 2^search_bit
    end
    if ones_odd <= 32
      let level_odd = level_odd - 2^search_bit
    end
    if search_bit > 0
      let level_even = level_even + 2^(search_bit - 1)
      let level_odd = level_odd + 2^(search_bit - 1)
    end
    let search_bit = search_bit - 1
  end
  let count = count + 1
  let pause = t_first + count*t_step
  if count < 7
    stop when time = $&pause
    resume
  end
end
let trim_code_even = code_even*(2*sign_even - 1)
let trim_code_odd = code_odd*(2*sign_odd - 1)
echo "trim_code_even = $&trim_code_even"
echo "trim_code_odd = $&trim_code_odd"
echo "count_level_mv = $&node_mv"
destroy all
setplot const
delete all

* mission: the loop settled on balanced data at the trained codes, cal_en low
alter rcut = 1e12
alter rmidpoint = 437
alter rprobe_cut = 1m
alter @vfast[pwl] = [ 0 0 1 0 ]
alter @vcal[pwl] = [ 0 0 1 0 ]
let pause = 3.5e-9
stop when time = $&pause
tran 40p 200n
meas tran baseline avg v(tia_out) from=1.5n to=3.5n
meas tran baseline_vref avg v(vref) from=1.5n to=3.5n
let mission_level_mv = 1000*(baseline - baseline_vref)
echo "mission_level_mv = $&mission_level_mv"
set baseline_value = "$&baseline"

* threshold of each slicer in the TIA output, by bisection of the probe current
* The search spans 15 mV of TIA output each way, and a threshold beyond it is reported at the edge.
let residual = vector(2)
let side = 0
while side < 2
  let low = 0.62
  let top = 0.98
  let trial = 0
  while trial < 6
    let guess = (low + top)/2
    alter vprobe dc = $&guess
    let pause = pause + 1.5e-9
    stop when time = $&pause
    resume
    let last = length(time) - 1
    let decision = v(even_q)[last]
    if side = 1
      let decision = v(odd_q)[last]
    end
    * a higher probe current pulls the inverting TIA's output down
    if decision > high/2
      let low = guess
    else
      let top = guess
    end
    let trial = trial + 1
  end
  let guess = (low + top)/2
  alter vprobe dc = $&guess
  let start = pause + 1e-9
  let pause = start + 2e-9
  stop when time = $&pause
  resume
  meas tran threshold avg v(tia_out) from=$&start to=$&pause
  let residual[side] = threshold - $baseline_value
  alter vprobe dc = 0.8
  let side = side + 1
end

let residual_even_mv = 1000*residual[0]
let residual_odd_mv = 1000*residual[1]
let residual_mv = 1000*vecmax(abs(residual))
echo "residual_even_mv = $&residual_even_mv"
echo "residual_odd_mv = $&residual_odd_mv"
echo "residual_mv = $&residual_mv"
quit
.endc
.end
