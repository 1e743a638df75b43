* transmitter measurements

* Included after a deck has run op and then tran 1p 20.6n with words 2 and 3 leaving the pad
* from 11.515 ns. The transmitter bench and its known-answer check share these lines.
.control

* output resistance from two load currents
setplot op1
let current_high1 = (v(static_high1) - v(high1_receiver)) / 50
let current_high2 = (v(static_high2) - v(high2_receiver)) / 100
let current_low1 = (v(static_low1) - v(low1_receiver)) / 50
let current_low2 = (v(static_low2) - v(low2_receiver)) / 100
let rout_high = (v(static_high2) - v(static_high1)) / (current_high1 - current_high2)
let rout_low = (v(static_low2) - v(static_low1)) / (current_low1 - current_low2)
let rout = (rout_high + rout_low) / 2
let level_high = v(static_high1)
let level_low = v(static_low1)
let level10 = level_low + 0.1 * (level_high - level_low)
let level90 = level_low + 0.9 * (level_high - level_low)
echo "rout_high = $&rout_high"
echo "rout_low = $&rout_low"
echo "rout = $&rout"
echo "load_current_high = $&current_high1"
echo "load_current_low = $&current_low1"
set level10 = "$&level10"
set level90 = "$&level90"

* supply energy per bit over 4.015 ns to 20.015 ns, 32 bits
setplot tran1
let power_serializer = -v(vdd_serializer) * i(vserializer)
let power_driver = -v(vdd_driver) * i(vdriver)
meas tran energy_serializer integ power_serializer from=4.015n to=20.015n
meas tran energy_driver integ power_driver from=4.015n to=20.015n
let serializer_energy_per_bit = energy_serializer / 32
let driver_energy_per_bit = energy_driver / 32
echo "serializer_energy_per_bit = $&serializer_energy_per_bit"
echo "driver_energy_per_bit = $&driver_energy_per_bit"

* decode 16 bits at the pad
* Each bit is sampled a fixed 600 ps after its clk1g edge, the half bit plus about the
* clock-to-pad delay. The sample index counts the 1 ps steps of the linearized plot.
let threshold = v(half)[0]
set threshold = "$&threshold"
linearize v(pad) v(serial)
let threshold = $threshold
compose expected values 1 0 1 1 0 0 1 0 0 1 1 0 1 1 0 0
let index = 0
let errors = 0
let pad_high = 1e3
let pad_low = -1e3
while index < 16
  let sample_index = floor((11.515e-9 + index * 0.5e-9 + 600e-12) / 1e-12 + 0.5)
  let sample = v(pad)[sample_index]
  let bit = sample gt threshold
  if bit ne expected[index]
    let errors = errors + 1
  end
  if bit eq 1
    if sample lt pad_high
      let pad_high = sample
    end
  else
    if sample gt pad_low
      let pad_low = sample
    end
  end
  echo "bit$&index = $&bit"
  let index = index + 1
end
echo "pattern_errors = $&errors"

* worst sampled levels
* Without a sampled one or zero the level falls back to the threshold, so the swing reads zero.
if pad_high gt 1e2
  let pad_high = threshold
end
if pad_low lt -1e2
  let pad_low = threshold
end
let pad_swing = pad_high - pad_low
echo "pad_high = $&pad_high"
echo "pad_low = $&pad_low"
echo "pad_swing = $&pad_swing"

* count crossings against the expected transitions
* The next word starts like word 2, so the last boundary compares bit 15 with bit 0.
let transitions = abs(expected[0] - expected[15])
let index = 1
while index < 16
  let transitions = transitions + abs(expected[index] - expected[index - 1])
  let index = index + 1
end
let first = floor((11.515e-9 + 600e-12) / 1e-12 + 0.5)
let above = v(pad)[first, first + 8000] gt threshold
let count = length(above)
let crossings = mean(abs(above[1, count - 1] - above[0, count - 2])) * (count - 1)
let pad_glitches = crossings - transitions
echo "pad_glitches = $&pad_glitches"
let first = floor((11.515e-9 + 300e-12) / 1e-12 + 0.5)
let above = v(serial)[first, first + 8000] gt threshold
let crossings = mean(abs(above[1, count - 1] - above[0, count - 2])) * (count - 1)
let serial_glitches = crossings - transitions
echo "serial_glitches = $&serial_glitches"

* edges and clock-to-pad delay on the first bits of word 2
setplot tran1
meas tran rise_time trig v(pad) val=$level10 rise=1 td=11.4n targ v(pad) val=$level90 rise=1 td=11.4n
meas tran fall_time trig v(pad) val=$level90 fall=1 td=11.4n targ v(pad) val=$level10 fall=1 td=11.4n
meas tran clock_to_pad_rise trig v(clk1g) val=$threshold fall=1 td=11.4n targ v(pad) val=$threshold rise=1 td=11.4n
meas tran clock_to_pad_fall trig v(clk1g) val=$threshold rise=1 td=11.9n targ v(pad) val=$threshold fall=1 td=11.9n
echo "rise_time = $&rise_time"
echo "fall_time = $&fall_time"
echo "clock_to_pad_rise = $&clock_to_pad_rise"
echo "clock_to_pad_fall = $&clock_to_pad_fall"
.endc
