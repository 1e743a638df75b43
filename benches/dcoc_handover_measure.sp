* offset loop hand-over measurements

* Included after a deck has run tran to 2.0805 us with out, vref and mean, fast mode ending at
* 16.85 ns and PRBS7 from 17 ns. The hand-over bench and its known-answer check share these lines.
.control
* stop on a trace that ends before the last period, where ngspice would average nothing
let end_time = time[length(time) - 1]
if end_time < 2.0799e-6
  echo "the trace ends at $&end_time s, before the last period"
  let missing = trace_ends_before_the_last_period
end
let error = v(out) - v(vref)
let held = v(mean) - v(vref)
meas tran held_mean find held at=17n
meas tran preamble_average avg error from=8.75n to=16.75n

* mean over each whole PRBS7 period of 63.5 ns, the first starting at the hand-over
* A failed measure keeps its old value, so each period starts from 1 V and a short trace shows as drift.
let period = 63.5e-9
let first = 17e-9
let count = 32
let averages = vector(count)
let index = 0
while index < count
  let start = first + index*period
  let stop = start + period
  let period_average = 1
  meas tran period_average avg error from=$&start to=$&stop
  let averages[index] = period_average
  let index = index + 1
end

* largest move from the first period, either way
let offset_first_mv = 1e3*averages[0]
let drift = abs(averages - averages[0])
let drift_mv = 1e3*vecmax(drift)
let held_mv = 1e3*held_mean
let preamble_mv = 1e3*preamble_average
echo "handover_held_mv = $&held_mv"
echo "handover_preamble_mv = $&preamble_mv"
echo "handover_offset_mv = $&offset_first_mv"
echo "handover_drift_mv = $&drift_mv"
.endc
