* offset correction settling
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/pad_esd.sp

* supplies and controls
vdd vdd 0 {vdd}
vmidpoint midpoint 0 {vdd_far/2}
vhigh gain_on 0 {vdd}
vlow gain_off 0 0
* acquisition ends at 40 ns, the DC value sets the mode for .ac
vacquire fast_source 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.03n 0)
vcalibrate cal_source 0 0

* receiver lane with its loads and bias
* drive is the far driver and route at DC, 437 ohm long and 356 ohm short
.subckt dcoc_lane in out mean fast cal gain_high midpoint vdd vss drive=437
xpad in vdd vss pad_esd
xtia in out gain_high vdd vss tia
xslicea vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsliceb vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwire out vss 15f
xdcoc out vref in mean fast cal iref vdd vss dcoc
xvref vref vdd vss vref_gen
iref vdd iref dc 20u
rref vdd iref 1meg
rdrive midpoint in {drive}
.ends dcoc_lane

* lanes with a 0.2 mA offset step at 5 ns
xrisehigh in_rise_high out_rise_high mean_rise_high rise_fast_high rise_cal_high gain_high_b midpoint vdd 0 dcoc_lane drive=437
rrisehigh fast_source rise_fast_high 1k
rcalrisehigh cal_source rise_cal_high 1k
rgainrisehigh gain_on gain_high_b 1k
irisehigh in_rise_high 0 dc 0 ac 1 pwl(0 0 5n 0 5.03n 0.2m)
xriselow in_rise_low out_rise_low mean_rise_low rise_fast_low rise_cal_low gain_low_b midpoint vdd 0 dcoc_lane drive=356
rriselow fast_source rise_fast_low 1k
rcalriselow cal_source rise_cal_low 1k
rgainriselow gain_off gain_low_b 1k
iriselow in_rise_low 0 dc 0 ac 1 pwl(0 0 5n 0 5.03n 0.2m)
xfallhigh in_fall_high out_fall_high mean_fall_high fall_fast_high fall_cal_high gain_high_c midpoint vdd 0 dcoc_lane drive=437
rfallhigh fast_source fall_fast_high 1k
rcalfallhigh cal_source fall_cal_high 1k
rgainfallhigh gain_on gain_high_c 1k
ifallhigh in_fall_high 0 dc 0 pwl(0 0 5n 0 5.03n -0.2m)
xfalllow in_fall_low out_fall_low mean_fall_low fall_fast_low fall_cal_low gain_low_c midpoint vdd 0 dcoc_lane drive=356
rfalllow fast_source fall_fast_low 1k
rcalfalllow cal_source fall_cal_low 1k
rgainfalllow gain_off gain_low_c 1k
ifalllow in_fall_low 0 dc 0 pwl(0 0 5n 0 5.03n -0.2m)

.control
* closed-loop high-pass corners from .ac, tracking first
op
let supply = v(vdd)
set supply_value = $&supply
ac dec 40 100 3e9
let track_high = mag(v(out_rise_high))
let track_low = mag(v(out_rise_low))
meas ac track_ref_high find track_high at=1e6
meas ac track_ref_low find track_low at=1e6
let khz = real(frequency)/1e3
meas ac track_corner_khz_high find khz when track_high=track_ref_high*0.7071 rise=1
meas ac track_corner_khz_low find khz when track_low=track_ref_low*0.7071 rise=1

* the calibration gear, against the tracking response at each frequency
alter vcalibrate dc = $supply_value
ac dec 40 100 3e9
let cal_high = mag(v(out_rise_high))/mag(ac1.v(out_rise_high))
let cal_low = mag(v(out_rise_low))/mag(ac1.v(out_rise_low))
let khz = real(frequency)/1e3
meas ac cal_corner_khz_high find khz when cal_high=0.7071 rise=1
meas ac cal_corner_khz_low find khz when cal_low=0.7071 rise=1
let cal_gain_high = db(cal_high)
let cal_gain_low = db(cal_low)
meas ac cal_top_high max cal_gain_high from=1e3 to=3e9
meas ac cal_top_low max cal_gain_low from=1e3 to=3e9
echo "cal_peaking_db_high = $&cal_top_high"
echo "cal_peaking_db_low = $&cal_top_low"
alter vcalibrate dc = 0

* then acquisition, against the tracking response at each frequency
alter vacquire dc = $supply_value
ac dec 40 100 3e9
let fast_high = mag(v(out_rise_high))/mag(ac1.v(out_rise_high))
let fast_low = mag(v(out_rise_low))/mag(ac1.v(out_rise_low))
let mhz = real(frequency)/1e6
let fast_peaking_high = db(fast_high)
let fast_peaking_low = db(fast_low)
meas ac fast_corner_mhz_high find mhz when fast_high=0.7071 rise=1
meas ac fast_corner_mhz_low find mhz when fast_low=0.7071 rise=1
meas ac peak_high max fast_peaking_high from=1e6 to=3e9
meas ac peak_low max fast_peaking_low from=1e6 to=3e9
echo "fast_peaking_db_high = $&peak_high"
echo "fast_peaking_db_low = $&peak_low"

* offset step, acquisition and hand-over
tran 20p 70n
let error_rise_high = v(out_rise_high) - v(xrisehigh.vref)
let error_rise_low = v(out_rise_low) - v(xriselow.vref)
let error_fall_high = v(out_fall_high) - v(xfallhigh.vref)
let error_fall_low = v(out_fall_low) - v(xfalllow.vref)
* offset left 16 ns after the step, the length of the preamble
meas tran residual_rise_high find error_rise_high at=21n
meas tran residual_rise_low find error_rise_low at=21n
meas tran residual_fall_high find error_fall_high at=21n
meas tran residual_fall_low find error_fall_low at=21n
* hand-over kick, largest move in the 30 ns after fast falls
meas tran before_rise_high find error_rise_high at=39.9n
meas tran before_rise_low find error_rise_low at=39.9n
meas tran before_fall_high find error_fall_high at=39.9n
meas tran before_fall_low find error_fall_low at=39.9n
meas tran top_rise_high max error_rise_high from=40n to=70n
meas tran top_rise_low max error_rise_low from=40n to=70n
meas tran top_fall_high max error_fall_high from=40n to=70n
meas tran top_fall_low max error_fall_low from=40n to=70n
meas tran bottom_rise_high min error_rise_high from=40n to=70n
meas tran bottom_rise_low min error_rise_low from=40n to=70n
meas tran bottom_fall_high min error_fall_high from=40n to=70n
meas tran bottom_fall_low min error_fall_low from=40n to=70n
let residual = vector(4)
let residual[0] = abs(residual_rise_high)
let residual[1] = abs(residual_rise_low)
let residual[2] = abs(residual_fall_high)
let residual[3] = abs(residual_fall_low)
let kick = vector(8)
let kick[0] = abs(top_rise_high - before_rise_high)
let kick[1] = abs(bottom_rise_high - before_rise_high)
let kick[2] = abs(top_rise_low - before_rise_low)
let kick[3] = abs(bottom_rise_low - before_rise_low)
let kick[4] = abs(top_fall_high - before_fall_high)
let kick[5] = abs(bottom_fall_high - before_fall_high)
let kick[6] = abs(top_fall_low - before_fall_low)
let kick[7] = abs(bottom_fall_low - before_fall_low)
let residual_offset_mv = 1e3*vecmax(residual)
let handover_kick_mv = 1e3*vecmax(kick)
echo "residual_offset_mv = $&residual_offset_mv"
echo "handover_kick_mv = $&handover_kick_mv"
.endc
.end
