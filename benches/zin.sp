* receiver input impedance
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/pad_esd.sp

* supplies and controls
vdd vdd 0 {vdd}
vmidpoint midpoint 0 {vdd_far/2}
vhigh gain_on 0 {vdd}
rhigh gain_on gain_high 1k
vlow gain_off 0 0
rlow gain_off gain_low 1k
vslow fast_off 0 0
rslowhigh fast_off fast_high 1k
rslowlow fast_off fast_low 1k

* slicer-like input loads and wire estimate
.subckt zin_load out vss
xslicea vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsliceb vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwire out vss 15f
.ends zin_load

* high gain receiver, long route: 350 ohm driver and 87 ohm of route at DC
xpadhigh in_high vdd 0 pad_esd
xtiahigh in_high out_high gain_high vdd 0 tia
xloadhigh out_high 0 zin_load
xdcochigh out_high vref_high in_high mean_high fast_high 0 iref_high vdd 0 dcoc
xvrefhigh vref_high vdd 0 vref_gen
irefhigh vdd iref_high dc 20u
rrefhigh vdd iref_high 1meg
rdrivehigh midpoint in_high 437
iprobehigh 0 in_high dc 0 ac 1

* low gain receiver, short route: 350 ohm driver and 6 ohm of route at DC
xpadlow in_low vdd 0 pad_esd
xtialow in_low out_low gain_low vdd 0 tia
xloadlow out_low 0 zin_load
xdcoclow out_low vref_low in_low mean_low fast_low 0 iref_low vdd 0 dcoc
xvreflow vref_low vdd 0 vref_gen
ireflow vdd iref_low dc 20u
rreflow vdd iref_low 1meg
rdrivelow midpoint in_low 356
iprobelow 0 in_low dc 0 ac 1

.control
op
echo "bias_in_high_v = $&v(in_high)"
echo "bias_out_high_v = $&v(out_high)"
echo "bias_out_low_v = $&v(out_low)"
echo "vref_v = $&v(vref_high)"
echo "vref_low_v = $&v(vref_low)"
echo "dcoc_control_high_v = $&v(xdcochigh.integrator)"
echo "dcoc_control_low_v = $&v(xdcoclow.integrator)"
ac lin 1 1e9 1e9
* remove the driver resistor from the admittance seen by the probe
let zin_high = mag(1/(1/v(in_high) - 1/437))
let zin_low = mag(1/(1/v(in_low) - 1/356))
echo "zin_high_ohm = $&zin_high"
echo "zin_low_ohm = $&zin_low"
.endc
.end
