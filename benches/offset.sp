* slicer offset after trim
.include ../circuits/slicer.sp
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/pad_esd.sp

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

.csparam supply={vdd}

* supplies
vreceiver vdd 0 {vdd}
vclocks vdd_clock 0 {vdd}

* far driver at rest and the route at DC, 425 ohm from the far die's midpoint
vmidpoint midpoint 0 {vdd_far/2}
rdrive midpoint pad 425

* probe current into the pad through 2 kohm, zero while the source sits at the pad's level
vprobe probe_source 0 0.8
rprobe probe_source pad 2k

* receiver front end as in the lane, high gain, offset loop tracking
xpad pad vdd 0 pad_esd
xtia pad tia_out gain_high vdd 0 tia
xdcoc tia_out vref pad mean fast cal_en iref vdd 0 dcoc
xvref vref vdd 0 vref_gen
iref vdd iref dc 20u
rref vdd iref 1meg
vgain gain_source 0 {vdd}
rgain gain_source gain_high 1k
vfast fast_source 0 0
rfast fast_source fast 1k

* wire estimates as in the lane
ctia_out tia_out 0 6f
cpad_tia pad 0 3f
cvref vref 0 8f

* 1 GHz clock through 50 ohm and two buffers, clkb one stage earlier
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclock clock_source clock_in 50
xbuffer clock_in clock_mid vdd_clock 0 bench_inverter
xdriver clock_mid clk vdd_clock 0 bench_driver
xdriver_b clock_in clkb vdd_clock 0 bench_driver

* calibration enable and both trim codes, through 1 kohm each
vcal cal_source 0 {vdd}
rcal cal_source cal_en 1k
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

* Keep the default tolerances. With a 1 mV node tolerance, a 1 nA current tolerance and device
* bypass, mean climbed 56 mV above the TIA output within 200 ns of calibration at ss, although its only
* DC path is the filter resistor.
.option klu

.control
let high = supply

* successive approximation of both codes, sign first, from the ones in each count window
* Each trial starts from the operating point at its code, which stands for the settle time that the
* logic waits after a code write. The count runs over 4 decisions, not the logic's 64, because the
* simulation has no noise and every decision at one code and level agrees.
let sign_even = 0
let sign_odd = 0
let magnitude_even = 0
let magnitude_odd = 0
let step = 0
while step < 6
  let trial_even = magnitude_even
  let trial_odd = magnitude_odd
  if step > 0
    let trial_even = magnitude_even + 2^(5 - step)
    let trial_odd = magnitude_odd + 2^(5 - step)
  end

  * write both trial codes
  let bit = 0
  let rest_even = trial_even
  let rest_odd = trial_odd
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

  * count the ones after the first decision
  tran 40p 5.5n
  meas tran high_even avg v(even_q) from=1.5n to=5.5n
  meas tran high_odd avg v(odd_q) from=1.5n to=5.5n
  set ones_even = "$&high_even"
  set ones_odd = "$&high_odd"
  destroy all
  setplot const

  * a slicer that decides 1 too often needs a higher threshold
  let more_even = 0
  let more_odd = 0
  if $ones_even > high/2
    let more_even = 1
  end
  if $ones_odd > high/2
    let more_odd = 1
  end
  if step = 0
    let sign_even = more_even
    let sign_odd = more_odd
  else
    if more_even = sign_even
      let magnitude_even = trial_even
    end
    if more_odd = sign_odd
      let magnitude_odd = trial_odd
    end
  end
  let step = step + 1
end

* final codes
let bit = 0
let rest_even = magnitude_even
let rest_odd = magnitude_odd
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
let code_even = magnitude_even*(2*sign_even - 1)
let code_odd = magnitude_odd*(2*sign_odd - 1)
echo "trim_code_even = $&code_even"
echo "trim_code_odd = $&code_odd"

* mission input from the operating point, then the TIA output level with no probe current
alter vcal dc = 0
let pause = 3.5e-9
stop when time = $&pause
tran 40p 200n
meas tran baseline avg v(tia_out) from=1.5n to=3.5n
set baseline_value = "$&baseline"

* threshold of each slicer in the TIA output, by bisection of the probe current
* The search spans 15 mV of TIA output each way, and a threshold beyond it is reported at the edge.
* A probe holds for 1.5 ns, so each slicer's last decision comes at least 0.75 ns after the step,
* and the offset loop, with its corner below 20 kHz, moves nothing in the 25 ns that they take.
let residual = vector(2)
let side = 0
while side < 2
  let low = 0.62
  let top = 0.98
  let probe = 0
  while probe < 6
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
    let probe = probe + 1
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
.endc
.end
