* drawn tia input impedance
* signoff drops this copy of the tia for its extraction, and reads the cells that the
* configuration does not list from the project's root.
.include ../circuits/tia.sp
.include $ROOT/circuits/pad_esd.sp
.include $ROOT/circuits/dcoc.sp
.include $ROOT/circuits/vref_gen.sp
.include $ROOT/circuits/slicer.sp

* deserializer input stage and its wire
.subckt bench_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire a vss 2f
.ends bench_load

* what the tia drives in the lane: dcoc, reference, both slicers and their wires
* One slicer clock is held low and the other high, as the two edges leave them between decisions.
.subckt tia_load out in fast iref clock_low clock_high cal_en trim vdd vss
xdcoc out vref in mean fast vss iref vdd vss dcoc
xvref vref vdd vss vref_gen
xslicer_even out mean vref clock_low cal_en trim trim trim trim trim trim even_q even_qb vdd vss slicer
xslicer_odd out mean vref clock_high cal_en trim trim trim trim trim trim odd_q odd_qb vdd vss slicer
xload_even_q even_q vdd vss bench_load
xload_even_qb even_qb vdd vss bench_load
xload_odd_q odd_q vdd vss bench_load
xload_odd_qb odd_qb vdd vss bench_load
* wire estimates of the receive lane
ctia_out out vss 6f
cpad_tia in vss 3f
cvref vref vss 8f
cmean mean vss 3f
ceven_q even_q vss 2f
codd_q odd_q vss 2f
ceven_qb even_qb vss 2f
codd_qb odd_qb vss 2f
.ends tia_load

* supplies and controls, each through 1 kohm
vdd vdd 0 {vdd}
vmidpoint midpoint 0 {vdd_far/2}
vhigh gain_on 0 {vdd}
rhigh gain_on gain_high 1k
vlow gain_off 0 0
rlow gain_off gain_low 1k
vslow fast_off 0 0
rslowhigh fast_off fast_high 1k
rslowlow fast_off fast_low 1k
vcal cal_source 0 0
rcal cal_source cal_en 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k

* slicer clocks at rest through 50 ohm
vclock_low clock_low_source 0 0
rclock_low clock_low_source clock_low 50
vclock_high clock_high_source 0 {vdd}
rclock_high clock_high_source clock_high 50

* high gain receiver, long route: 350 ohm driver and 87 ohm of route at DC
* The lane's pad and ESD diodes stand for the 200 fF at the input (200 fF at tt).
xpadhigh in_high vdd 0 pad_esd
xtiahigh in_high out_high gain_high vdd 0 tia
xloadhigh out_high in_high fast_high iref_high clock_low clock_high cal_en trim vdd 0 tia_load
irefhigh vdd iref_high dc 20u
rrefhigh vdd iref_high 1meg
rdrivehigh midpoint in_high 437
iprobehigh 0 in_high dc 0 ac 1

* low gain receiver, short route: 350 ohm driver and 6 ohm of route at DC
xpadlow in_low vdd 0 pad_esd
xtialow in_low out_low gain_low vdd 0 tia
xloadlow out_low in_low fast_low iref_low clock_low clock_high cal_en trim vdd 0 tia_load
ireflow vdd iref_low dc 20u
rreflow vdd iref_low 1meg
rdrivelow midpoint in_low 356
iprobelow 0 in_low dc 0 ac 1

.control
op
echo "bias_in_high_v = $&v(in_high)"
echo "bias_out_high_v = $&v(out_high)"
echo "bias_out_low_v = $&v(out_low)"
ac lin 1 1e9 1e9
* take the driver resistor out of the admittance that the probe sees
let zin_high = mag(1/(1/v(in_high) - 1/437))
let zin_low = mag(1/(1/v(in_low) - 1/356))
echo "zin_high_ohm = $&zin_high"
echo "zin_low_ohm = $&zin_low"
.endc
.end
