* long route pulse response
.include ../circuits/tx_driver.sp
.include ../circuits/pad_esd.sp
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../channel/route_long.sp

* supplies and controls
vdd vdd 0 {vdd}
vfar vdd_far 0 {vdd_far}
vhigh gain_source 0 {vdd}
rgain gain_source gain_high 1k
vslow fast_source 0 0
rfast fast_source fast 1k

* far die: one bit after 10 ns of zeros, then a step
* The input rests at mid-rail for the operating point, so that the offset loop holds the
* driver's midpoint and the TIA stays in its linear range.
vdata data_source 0 pwl(0 {vdd_far/2} 1.985n {vdd_far/2} 2.015n 0 11.985n 0 12.015n {vdd_far}
+ 12.485n {vdd_far} 12.515n 0 22.485n 0 22.515n {vdd_far})
rdata data_source data 50
xdriver data far vdd_far 0 tx_driver
xfarpad far vdd_far 0 pad_esd

* quiet aggressors through their own drivers, ending in their own receivers
vquiet quiet 0 0
xaggressor1 quiet aggressor1_far vdd_far 0 tx_driver
xaggressor2 quiet aggressor2_far vdd_far 0 tx_driver
xaggressor1_farpad aggressor1_far vdd_far 0 pad_esd
xaggressor2_farpad aggressor2_far vdd_far 0 pad_esd
xroute aggressor1_far far aggressor2_far aggressor1_near in aggressor2_near 0 route_long
xaggressor1_pad aggressor1_near vdd 0 pad_esd
xaggressor2_pad aggressor2_near vdd 0 pad_esd
xaggressor1_tia aggressor1_near aggressor1_out vdd vdd 0 tia
xaggressor2_tia aggressor2_near aggressor2_out vdd vdd 0 tia

* near die receiver with its slicer loads, offset loop tracking
xpad in vdd 0 pad_esd
xtia in out gain_high vdd 0 tia
xslicea 0 out 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsliceb 0 out 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire out 0 6f
xdcoc out vref in mean fast 0 iref vdd 0 dcoc
xvref vref vdd 0 vref_gen
iref vdd iref dc 20u
rref vdd iref 1meg

.control
op
tran 2p 33n 0 10p
* the TIA inverts, so a one at the driver pulls the output down
let swing = v(out)
meas tran baseline find swing at=11.9n
meas tran trough min swing from=12n to=15n
meas tran trough_time min_at swing from=12n to=15n
let post1_time = trough_time + 500p
let post2_time = trough_time + 1n
let pre_time = trough_time - 500p
meas tran post1 find swing at=$&post1_time
meas tran post2 find swing at=$&post2_time
meas tran pre1 find swing at=$&pre_time
meas tran settled find swing at=32.4n
let cursor_mv = 1e3*(baseline - trough)
let step_mv = 1e3*(baseline - settled)
let post1_pct = 100*(baseline - post1)/(baseline - trough)
let post2_pct = 100*(baseline - post2)/(baseline - trough)
let pre1_pct = 100*(baseline - pre1)/(baseline - trough)
let cursor_of_step_pct = 100*(baseline - trough)/(baseline - settled)
echo "pulse_cursor_mv = $&cursor_mv"
echo "pulse_step_mv = $&step_mv"
echo "pulse_cursor_of_step_pct = $&cursor_of_step_pct"
echo "pulse_pre1_pct = $&pre1_pct"
echo "pulse_post1_pct = $&post1_pct"
echo "pulse_post2_pct = $&post2_pct"
.endc
.end
