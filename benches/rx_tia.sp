* receiver front end characterisation
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/pad_esd.sp
.include ../channel/route_clock_long.sp
.include ../channel/route_short.sp

* supplies and controls
vdd vdd 0 {vdd}
vfar vdd_far 0 {vdd_far}
vmidpoint midpoint 0 {vdd_far/2}
vhigh gain_on 0 {vdd}
vlow gain_off 0 0
vslow fast_off 0 0

* receiver with its own supplies so that each block's current can be read
.subckt rx_tia_lane in out gain_high fast vdd_tia vdd_dcoc vdd_vref vdd vss
xpad in vdd vss pad_esd
xtia in out gain_high vdd_tia vss tia
xslicea vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsliceb vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwire out vss 15f
xdcoc out vref in mean fast vss iref vdd_dcoc vss dcoc
xvref vref vdd_vref vss vref_gen
iref vdd iref dc 20u
rref vdd iref 1meg
.ends rx_tia_lane

* small-signal lanes: the far driver as its DC resistance, a current probe at the pad
vtiahigh tia_high 0 {vdd}
vdcochigh dcoc_high 0 {vdd}
vvrefhigh vref_high 0 {vdd}
xprobehigh in_probe_high out_probe_high gain_probe_high fast_probe_high tia_high dcoc_high vref_high vdd 0 rx_tia_lane
rgainprobehigh gain_on gain_probe_high 1k
rfastprobehigh fast_off fast_probe_high 1k
rdriveprobehigh midpoint in_probe_high 437
iprobehigh 0 in_probe_high dc 0 ac 1
xprobelow in_probe_low out_probe_low gain_probe_low fast_probe_low vdd vdd vdd vdd 0 rx_tia_lane
rgainprobelow gain_off gain_probe_low 1k
rfastprobelow fast_off fast_probe_low 1k
rdriveprobelow midpoint in_probe_low 356
iprobelow 0 in_probe_low dc 0 ac 1

* step lanes: far driver of 350 ohm with 30 ps edges, far pad, route
vstep step 0 pwl(0 {vdd_far/2} 2n {vdd_far/2} 2.03n {vdd_far} 10n {vdd_far} 10.03n 0)
xfarhigh far_high vdd_far 0 pad_esd
rdrivehigh step far_high 350
xroutelong far_high in_step_high 0 route_clock_long
xstephigh in_step_high out_step_high gain_step_high fast_step_high vdd vdd vdd vdd 0 rx_tia_lane
rgainstephigh gain_on gain_step_high 1k
rfaststephigh fast_off fast_step_high 1k
xfarlow far_low vdd_far 0 pad_esd
rdrivelow step far_low 350
xrouteshort far_low in_step_low 0 route_short
xsteplow in_step_low out_step_low gain_step_low fast_step_low vdd vdd vdd vdd 0 rx_tia_lane
rgainsteplow gain_off gain_step_low 1k
rfaststeplow fast_off fast_step_low 1k

.control
* operating point
op
let tia_ma = -1e3*i(vtiahigh)
let dcoc_ma = -1e3*i(vdcochigh)
let vref_ma = -1e3*i(vvrefhigh)
echo "bias_in_v = $&v(in_probe_high)"
echo "bias_out_v = $&v(out_probe_high)"
echo "vref_v = $&v(xprobehigh.vref)"
echo "tia_supply_ma = $&tia_ma"
echo "dcoc_supply_ma = $&dcoc_ma"
echo "vref_supply_ma = $&vref_ma"

* transimpedance and bandwidth, the driver resistor taken out of the probe current
ac dec 50 1e7 2e10
let zt_high = v(out_probe_high)/(1 - v(in_probe_high)/437)
let zt_low = v(out_probe_low)/(1 - v(in_probe_low)/356)
let zin_high = 1/(1/v(in_probe_high) - 1/437)
let zin_low = 1/(1/v(in_probe_low) - 1/356)
* response to a 50 ohm line, the pads included
let line_high = mag(zt_high*50/(50 + zin_high))
let line_low = mag(zt_low*50/(50 + zin_low))
let current_high = mag(zt_high)
let current_low = mag(zt_low)
let ghz = real(frequency)/1e9
meas ac zt_high_ohm find current_high at=1e8
meas ac zt_low_ohm find current_low at=1e8
meas ac line_ref_high find line_high at=1e8
meas ac line_ref_low find line_low at=1e8
meas ac bandwidth_line_ghz_high find ghz when line_high=line_ref_high*0.7071 fall=last
meas ac bandwidth_line_ghz_low find ghz when line_low=line_ref_low*0.7071 fall=last
meas ac line_top_high max line_high
meas ac line_top_low max line_low
meas ac current_top_high max current_high
meas ac current_top_low max current_low
let line_peaking_db_high = db(line_top_high/line_ref_high)
let line_peaking_db_low = db(line_top_low/line_ref_low)
let current_peaking_db_high = db(current_top_high/zt_high_ohm)
let current_peaking_db_low = db(current_top_low/zt_low_ohm)
echo "line_peaking_db_high = $&line_peaking_db_high"
echo "line_peaking_db_low = $&line_peaking_db_low"
echo "current_peaking_db_high = $&current_peaking_db_high"
echo "current_peaking_db_low = $&current_peaking_db_low"

* full driver step through the routes
tran 5p 18n
let swing_high = v(out_step_high)
let swing_low = v(out_step_low)
meas tran start_high find swing_high at=1.9n
meas tran start_low find swing_low at=1.9n
meas tran settled_high find swing_high at=9.9n
meas tran settled_low find swing_low at=9.9n
meas tran end_high find swing_high at=17.9n
meas tran end_low find swing_low at=17.9n
meas tran dip_high min swing_high from=2n to=10n
meas tran dip_low min swing_low from=2n to=10n
meas tran top_high max swing_high from=10n to=18n
meas tran top_low max swing_low from=10n to=18n
let step_mv_high = 1e3*(start_high - settled_high)
let step_mv_low = 1e3*(start_low - settled_low)
let overshoot = vector(4)
let overshoot[0] = (settled_high - dip_high)/(start_high - settled_high)
let overshoot[1] = (top_high - end_high)/(end_high - settled_high)
let overshoot[2] = (settled_low - dip_low)/(start_low - settled_low)
let overshoot[3] = (top_low - end_low)/(end_low - settled_low)
let overshoot_pct_high = 100*max(overshoot[0], overshoot[1])
let overshoot_pct_low = 100*max(overshoot[2], overshoot[3])
echo "step_mv_high = $&step_mv_high"
echo "step_mv_low = $&step_mv_low"
echo "overshoot_pct_high = $&overshoot_pct_high"
echo "overshoot_pct_low = $&overshoot_pct_low"
.endc
.end
