* deserializer behind two slicers
.include ../circuits/slicer.sp
.include ../circuits/deserializer.sp

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt bench_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends bench_driver

* word register input of the logic, with its wire
.subckt bench_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire a vss 5f
.ends bench_load

.param vcm={vdd/2}
.param amp=0.005
.csparam supply={vdd}

* supplies, split by what they feed
vslicers vdd_slicers 0 {vdd}
vdeserializer vdd_deserializer 0 {vdd}
vclocks vdd_clocks 0 {vdd}
vloads vdd_loads 0 {vdd}

* complementary 1 GHz clocks through their source resistance and a two-stage clock tree
vclock clock_source 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
vclock_bar clock_bar_source 0 pulse({vdd} 0 0.2n 30p 30p 470p 1n)
rclock clock_source clock_in 50
rclock_bar clock_bar_source clock_bar_in 50
xtree clock_in clock_mid vdd_clocks 0 bench_inverter
xtree_driver clock_mid clk vdd_clocks 0 bench_driver
xtree_bar clock_bar_in clock_bar_mid vdd_clocks 0 bench_inverter
xtree_bar_driver clock_bar_mid clkb vdd_clocks 0 bench_driver

* prbs7 at 2 Gb/s around the reference, bits centred on the sampling edges
vdata data_source 0 pwl(
+ 0 {vcm+amp} 3.475n {vcm+amp} 3.505n {vcm-amp} 6.475n {vcm-amp} 6.505n {vcm+amp} 6.975n {vcm+amp}
+ 7.005n {vcm-amp} 9.475n {vcm-amp} 9.505n {vcm+amp} 10.475n {vcm+amp} 10.505n {vcm-amp} 12.475n {vcm-amp}
+ 12.505n {vcm+amp} 12.975n {vcm+amp} 13.005n {vcm-amp} 13.475n {vcm-amp} 13.505n {vcm+amp} 13.975n {vcm+amp}
+ 14.005n {vcm-amp} 15.475n {vcm-amp} 15.505n {vcm+amp} 17.475n {vcm+amp} 17.505n {vcm-amp} 18.475n {vcm-amp}
+ 18.505n {vcm+amp} 18.975n {vcm+amp} 19.005n {vcm-amp} 20.475n {vcm-amp} 20.505n {vcm+amp} 20.975n {vcm+amp}
+ 21.005n {vcm-amp} 21.475n {vcm-amp} 21.505n {vcm+amp} 22.475n {vcm+amp} 22.505n {vcm-amp} 23.475n {vcm-amp}
+ 23.505n {vcm+amp} 24.975n {vcm+amp} 25.005n {vcm-amp} 25.475n {vcm-amp} 25.505n {vcm+amp} 25.975n {vcm+amp}
+ 26.005n {vcm-amp} 26.475n {vcm-amp} 26.505n {vcm+amp} 26.975n {vcm+amp} 27.005n {vcm-amp} 27.975n {vcm-amp}
+ 28.005n {vcm+amp} 30.475n {vcm+amp} 30.505n {vcm-amp} 30.975n {vcm-amp} 31.005n {vcm+amp} 31.475n {vcm+amp}
+ 31.505n {vcm-amp} 33.475n {vcm-amp} 33.505n {vcm+amp} 34.975n {vcm+amp} 35.005n {vcm-amp} 36.475n {vcm-amp}
+ 36.505n {vcm+amp} 36.975n {vcm+amp} 37.005n {vcm-amp} 37.975n {vcm-amp} 38.005n {vcm+amp} 38.475n {vcm+amp}
+ 38.505n {vcm-amp} 39.475n {vcm-amp} 39.505n {vcm+amp} 40.475n {vcm+amp} 40.505n {vcm-amp} 40.975n {vcm-amp}
+ 41.005n {vcm+amp} 41.975n {vcm+amp} 42.005n {vcm-amp} 42.475n {vcm-amp} 42.505n {vcm+amp} 42.975n {vcm+amp}
+ 43.005n {vcm-amp} 43.475n {vcm-amp} 43.505n {vcm+amp} 44.475n {vcm+amp} 44.505n {vcm-amp} 44.975n {vcm-amp}
+ 45.005n {vcm+amp} 46.975n {vcm+amp} 47.005n {vcm-amp} 47.475n {vcm-amp} 47.505n {vcm+amp} 48.475n {vcm+amp}
+ 48.505n {vcm-amp} 49.975n {vcm-amp} 50.005n {vcm+amp} 50.975n {vcm+amp} 51.005n {vcm-amp} 51.475n {vcm-amp}
+ 51.505n {vcm+amp} 51.975n {vcm+amp} 52.005n {vcm-amp} 52.975n {vcm-amp} 53.005n {vcm+amp} 53.475n {vcm+amp}
+ 53.505n {vcm-amp} 53.975n {vcm-amp} 54.005n {vcm+amp} 55.475n {vcm+amp} 55.505n {vcm-amp} 55.975n {vcm-amp}
+ 56.005n {vcm+amp} 57.475n {vcm+amp} 57.505n {vcm-amp} 58.475n {vcm-amp} 58.505n {vcm+amp} 59.475n {vcm+amp}
+ 59.505n {vcm-amp} 60.475n {vcm-amp} 60.505n {vcm+amp} 60.975n {vcm+amp} 61.005n {vcm-amp} 61.475n {vcm-amp}
+ 61.505n {vcm+amp} 61.975n {vcm+amp} 62.005n {vcm-amp} 62.475n {vcm-amp} 62.505n {vcm+amp} 62.975n {vcm+amp}
+ 63.005n {vcm-amp} 63.475n {vcm-amp} 63.505n {vcm+amp} 66.975n {vcm+amp} 67.005n {vcm-amp}
+ )
rdata data_source in 100
vreference ref_source 0 {vcm}
rref ref_source vref 1k
xref_hold vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
rmean ref_source mean 1k
vcontrol off 0 0

* two slicers with trims at zero and the deserializer
xeven in mean vref clk off off off off off off off even even_bar vdd_slicers 0 slicer
xodd in mean vref clkb off off off off off off off odd odd_bar vdd_slicers 0 slicer
xdeserializer even odd clk clkb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd_deserializer 0 deserializer
xload0 q0 vdd_loads 0 bench_load
xload1 q1 vdd_loads 0 bench_load
xload2 q2 vdd_loads 0 bench_load
xload3 q3 vdd_loads 0 bench_load
xload4 q4 vdd_loads 0 bench_load
xload5 q5 vdd_loads 0 bench_load
xload6 q6 vdd_loads 0 bench_load
xload7 q7 vdd_loads 0 bench_load
xload_word word_clk vdd_loads 0 bench_load

.option klu

.control
* keep only what the measures read
save vslicers#branch vdeserializer#branch even odd xdeserializer.clock word_clk q0 q1 q2 q3 q4 q5 q6 q7

let vmid = supply/2
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0
let pattern_length = length(pattern)
compose amplitudes values 0.005 0.35
let earliest = 1
let latest = 0
* the loop counter is a shell variable because every tran opens a new plot
set run = 0
while $run < 2
  let amplitude = amplitudes[$run]
  alterparam amp = $&amplitude
  reset
  tran 5p 66n 0 20p
  linearize i(vslicers) i(vdeserializer) v(even) v(odd) v(xdeserializer.clock) v(word_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  let points = length(time)
  let grid = time[1] - time[0]
  let last = points - 2
  let wave_even = v(even)
  let wave_odd = v(odd)
  let wave_clock = v(xdeserializer.clock)
  let wave_word = v(word_clk)
  foreach output q0 q1 q2 q3 q4 q5 q6 q7
    let wave_$output = v($output)
  end

  * find every crossing of each wave
  * Points whose level matches the next point's are moved beyond far, so vecmin over the rest of the
  * run gives the next crossing without a loop over every point.
  let far = 1e9
  let point_index = vector(points - 1)
  foreach name even odd clock word q0 q1 q2 q3 q4 q5 q6 q7
    let wave = wave_$name
    let next = point_index + far*((wave[1,points-1] gt vmid) eq (wave[0,last] gt vmid))
    let times = vector(points - 1)
    let before_index = vector(points - 1)
    let above = vector(points - 1)
    let below = vector(points - 1)
    let count = 0
    let before = vecmin(next)
    while before < far
      let i = before + 1
      let times[count] = time[before] + grid*(vmid - wave[before])/(wave[i] - wave[before])
      let before_index[count] = before
      let above[count] = wave[i] gt vmid
      let below[count] = wave[i] lt vmid
      let count = count + 1
      let before = far
      if i le last
        let before = vecmin(next[i,last])
      end
    end
    let times_$name = times
    let before_$name = before_index
    let above_$name = above
    let below_$name = below
    let count_$name = count
  end

  * retiming margin: every sampling edge after start-up against every slicer transition
  * (clock falling samples even, rising samples odd)
  let margin = 1
  let k = 0
  while k < count_clock
    let sample = times_clock[k]
    if sample gt 3n
      if below_clock[k]
        if count_even > 0
          let gap = vecmin(abs(sample - times_even[0,count_even-1]))
          if gap lt margin
            let margin = gap
          end
        end
      else
        if count_odd > 0
          let gap = vecmin(abs(sample - times_odd[0,count_odd-1]))
          if gap lt margin
            let margin = gap
          end
        end
      end
    end
    let k = k + 1
  end

  * output timing: every change of q0..q7 after 14 ns measured from the last rising edge of the word clock
  let word_rises = times_word*above_word
  let first_before = floor((14n - time[0])/grid) - 1
  foreach output q0 q1 q2 q3 q4 q5 q6 q7
    let crossings = times_$output
    let befores = before_$output
    let crossing_count = count_$output
    let k = 0
    while k < crossing_count
      if befores[k] ge first_before
        let crossing = crossings[k]
        let last_rise = 0
        if count_word > 0
          let last_rise = vecmax(word_rises[0,count_word-1]*(word_rises[0,count_word-1] lt crossing))
        end
        let delay = crossing - last_rise
        if delay lt const.earliest
          let const.earliest = delay
        end
        if delay gt const.latest
          let const.latest = delay
        end
      end
      let k = k + 1
    end
  end

  * read each word at the rising edge of the word clock, where the logic takes it, q0 first
  let received = vector(160)
  let bits = 0
  let k = 0
  while k < count_word
    let word_rise = times_word[k]
    if above_word[k] eq 1
      if word_rise gt 14n
        if word_rise lt 65n
          let index = floor((word_rise - time[0])/grid + 0.5)
          let received[bits] = v(q0)[index] gt vmid
          let received[bits+1] = v(q1)[index] gt vmid
          let received[bits+2] = v(q2)[index] gt vmid
          let received[bits+3] = v(q3)[index] gt vmid
          let received[bits+4] = v(q4)[index] gt vmid
          let received[bits+5] = v(q5)[index] gt vmid
          let received[bits+6] = v(q6)[index] gt vmid
          let received[bits+7] = v(q7)[index] gt vmid
          let bits = bits + 8
        end
      end
    end
    let k = k + 1
  end

  * align on the sent pattern: the fewest errors over every bit offset
  let errors = bits
  if bits > 0
    let sent = received[0,bits-1]
    let offset = 0
    while offset le pattern_length - bits
      let wrong = floor(mean(sent ne pattern[offset,offset+bits-1])*bits + 0.5)
      if wrong lt errors
        let errors = wrong
      end
      let offset = offset + 1
    end
  end

  let first = floor((10n - time[0])/grid)
  let slicer_current = mean(vslicers#branch[first,points-1])
  let deserializer_current = mean(vdeserializer#branch[first,points-1])
  * a stuck clock or slicer must fail the run, not report a clean result
  if bits lt 96
    echo "Error: only $&bits bits compared"
  end
  if margin gt 1n
    echo "Error: no slicer transition near a retiming edge"
  end
  let margin_ps = margin*1e12
  let slicer_pj = -slicer_current*supply*0.5n*1e12
  let deserializer_pj = -deserializer_current*supply*0.5n*1e12
  if $run eq 0
    echo "errors_5mv = $&errors"
    echo "bits_5mv = $&bits"
    echo "retime_margin_5mv_ps = $&margin_ps"
    echo "slicers_energy_5mv_pj = $&slicer_pj"
    echo "deserializer_energy_5mv_pj = $&deserializer_pj"
  else
    echo "errors_350mv = $&errors"
    echo "bits_350mv = $&bits"
    echo "retime_margin_350mv_ps = $&margin_ps"
    echo "slicers_energy_350mv_pj = $&slicer_pj"
    echo "deserializer_energy_350mv_pj = $&deserializer_pj"
  end
  let next_run = $run + 1
  set run = "$&next_run"
end
if latest eq 0
  echo "Error: no output change found"
end
let earliest_ps = earliest*1e12
let latest_ps = latest*1e12
echo "word_output_delay_min_ps = $&earliest_ps"
echo "word_output_delay_max_ps = $&latest_ps"
.endc
.end
