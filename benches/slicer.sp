* slicer trim step and clock to q
.include ../circuits/slicer.sp
.include ../circuits/vref_gen.sp

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt bench_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
.ends bench_driver

* deserializer input stage as the load
.subckt bench_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire a vss 2f
.ends bench_load

.param vcm={vdd/2}
.csparam supply={vdd}

* supplies
vslicer vdd 0 {vdd}
vbuffer vdd_clock 0 {vdd}

* clock through its source resistance and two buffers
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclock clock_source clock_in 50
xbuffer clock_in clock_mid vdd_clock 0 bench_inverter
xdriver clock_mid clk vdd_clock 0 bench_driver

* data: a dc level for the threshold search plus a step source for the delay runs
vlevel level 0 {vcm}
vstep in_source level pulse(0 0 0.7n 30p 30p 970p 2n) ac 1
rin in_source in 100
vreference vdd_reference 0 {vdd}
xreference vref vdd_reference 0 vref_gen
rmean vref mean 1k

* controls
vcal cal_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

xslicer in mean vref clk cal_en trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd 0 slicer
xload_q q vdd 0 bench_load
xload_qb qb vdd 0 bench_load

.control
let vmid = supply/2
let high = supply

* input levels are taken about the reference
op
let level = v(vref)
set center_value = "$&level"
setplot const
let center = $center_value

* threshold at every code, from -31 to +31
* The first code is searched over the whole range, every later code in a window just above its
* neighbour, so 10 bisection steps resolve 12 uV.
let ncodes = 63
let thresholds = vector(ncodes)*0
let failures = 0
let index = 0
while index < ncodes
  let code = index - 31
  let magnitude = abs(code)
  let sign = 0
  if code > 0
    let sign = high
  end
  let bit = 0
  while bit < 5
    let level = high*(floor(magnitude/2^bit) - 2*floor(magnitude/2^(bit+1)))
    alter vtrim$&bit dc = level
    let bit = bit + 1
  end
  alter vtrim5 dc = sign

  * bisect the input level at the second decision
  if index = 0
    let low = center - 0.16
    let top = center + 0.16
    let steps = 14
  else
    let low = center + thresholds[index-1] - 0.002
    let top = center + thresholds[index-1] + 0.010
    let steps = 10
  end
  let floor_level = low
  let ceiling_level = top
  let step = 0
  while step < steps
    let guess = (low + top)/2
    alter vlevel dc = guess
    tran 10p 1.68n
    let decision = v(q)[length(time)-1]
    if decision > vmid
      let top = guess
    else
      let low = guess
    end
    destroy all
    let step = step + 1
  end
  let thresholds[index] = (low + top)/2 - center
  if (top - floor_level < 1e-4) or (ceiling_level - low < 1e-4)
    echo "Error: threshold of code $&code at the edge of its search window"
    let failures = failures + 1
  end
  let threshold_mv = thresholds[index]*1000
  echo "code $&code threshold $&threshold_mv mV"
  let index = index + 1
end

* step between neighbouring codes
let steps_mv = 1000*(thresholds[1,62] - thresholds[0,61])
let smallest_mv = vecmin(steps_mv)
let largest_mv = vecmax(steps_mv)
let offset_mv = thresholds[31]*1000
let range_mv = (thresholds[62] - thresholds[0])*1000
if failures = 0
  echo "trim_step_min_mv = $&smallest_mv"
  echo "trim_step_max_mv = $&largest_mv"
  echo "trim_range_mv = $&range_mv"
  echo "threshold_code0_mv = $&offset_mv"
end

* clock to q with an alternating input
let bit = 0
while bit < 6
  alter vtrim$&bit dc = 0
  let bit = bit + 1
end
* centre the alternating input on the code-0 threshold, which sits 6 mV above vref at ff
let level = center + thresholds[31]
alter vlevel dc = level
* the loop counter is a shell variable because every tran opens a new plot
set run = 0
while $run < 2
  let amplitude = 0.005
  if $run eq 1
    let amplitude = 0.35
  end
  let lowest = -amplitude
  alter @vstep[pulse] = [ $&lowest $&amplitude 0.7n 30p 30p 970p 2n ]
  tran 1p 7n 0 5p
  linearize v(clk) v(q) i(vslicer)
  let points = length(time)
  let grid = time[1] - time[0]
  let clock_wave = v(clk)
  let output_wave = v(q)

  * first crossings after 4.1 ns: clk rises at 4.3 ns (q falls) and 5.3 ns (q rises)
  let clock_times = vector(2)
  let output_times = vector(2)
  let clock_found = 0
  let output_found = 0
  let i = floor((4.1n - time[0])/grid)
  while i < points
    let before = i - 1
    if clock_found < 2
      if (clock_wave[before] lt vmid) and (clock_wave[i] ge vmid)
        let clock_times[clock_found] = time[before] + grid*(vmid - clock_wave[before])/(clock_wave[i] - clock_wave[before])
        let clock_found = clock_found + 1
      end
    end
    if output_found < 2
      if (output_wave[before] gt vmid) ne (output_wave[i] gt vmid)
        let output_times[output_found] = time[before] + grid*(vmid - output_wave[before])/(output_wave[i] - output_wave[before])
        let output_found = output_found + 1
      end
    end
    let i = i + 1
  end
  if output_found lt 2
    echo "Error: the slicer output did not follow the alternating input"
  end
  let fall_ps = (output_times[0] - clock_times[0])*1e12
  let rise_ps = (output_times[1] - clock_times[1])*1e12
  let first = floor((3.1n - time[0])/grid)
  let energy_pj = -mean(vslicer#branch[first,points-1])*supply*1n*1e12
  if $run eq 0
    echo "clock_to_q_rise_5mv_ps = $&rise_ps"
    echo "clock_to_q_fall_5mv_ps = $&fall_ps"
    echo "energy_per_decision_5mv_pj = $&energy_pj"
  else
    echo "clock_to_q_rise_350mv_ps = $&rise_ps"
    echo "clock_to_q_fall_350mv_ps = $&fall_ps"
    echo "energy_per_decision_350mv_pj = $&energy_pj"
  end
  let next = $run + 1
  set run = "$&next"
end

* input capacitance at 1 GHz, in precharge (clk low) and after a decision (clk high)
alter @vstep[pulse] = [ 0 0 0.7n 30p 30p 970p 2n ]
ac lin 1 1g 1g
let precharge_ff = imag((v(in_source) - v(in))/100/v(in))/(2*pi*1e9)*1e15
echo "input_capacitance_precharge_ff = $&precharge_ff"
alter @vclock[pulse] = [ $&high $&high 0.2n 30p 30p 470p 1n ]
ac lin 1 1g 1g
let evaluate_ff = imag((v(in_source) - v(in))/100/v(in))/(2*pi*1e9)*1e15
echo "input_capacitance_evaluate_ff = $&evaluate_ff"
.endc
.end
