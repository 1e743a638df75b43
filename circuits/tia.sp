* shunt feedback tia

.subckt tia in out gain_high vdd vss

* first inverter
* 6 fingers of 4 um lvt NMOS, PMOS 3x wider to put the trip point near 0.81 V, about 1.3 mA
xnfirst first in vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xpfirst first in vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8

* miller compensation
* 5.5 um x 5.5 um mim, about 60 fF, in both gains
xcmiller in miller sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* The low gain adds 15 um x 15 um, about 460 fF, because the short route's 350 ohm source leaves
* the input resonance with the 200 fF pad undamped. The long route's loss damps it, and there the
* whole capacitor held the lane's ss eye at 0.53 UI, against 0.80 UI with 60 fF.
xcmillerlow in miller_low sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* about 20 ohm at mid-rail, in series with the 400 ohm below; a 100 ohm switch let the short
* route overshoot by 11 %
xnmillerlow miller_low gain_low miller vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xpmillerlow miller_low gain_high miller vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
* 400 ohm limits the feed-forward through the capacitor
xrmiller miller first sky130_fd_pr__res_generic_po w=1 l=7.834

* second inverter
* 5 fingers, same unit as the first inverter
xnsecond second first vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xpsecond second first vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64

* local feedback
* 140 ohm in high gain, about 125 ohm with the lower 40 ohm segment shorted
xrlocalupper first local sky130_fd_pr__res_generic_po w=2 l=4.033
xrlocallower local second sky130_fd_pr__res_generic_po w=2 l=1.613
xnlocal local gain_low second vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xplocal local gain_high second vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* third inverter
* 14 fingers, sinks and sources the 1.9 mA signal current through the feedback resistor
xnthird out second vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xpthird out second vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=0.15 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8

* feedback resistor
* 224 ohm in high gain, 4 um wide for the 1.9 mA signal current
xrfeedbackinput in feedback sky130_fd_pr__res_generic_po w=4 l=10.147
xrfeedbackoutput feedback out sky130_fd_pr__res_generic_po w=4 l=8.183

* gain switch
* The switch is about 40 ohm at the 0.8 V bias, and the shorted segment of 100 ohm leaves about 153 ohm in
* low gain. 168 ohm put the extracted TIA's low-gain input impedance at 91.4 ohm at ss.
xnswitch feedback gain_low out vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
xpswitch feedback gain_high out vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3

* gain control inverter
xngain gain_low gain_high vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgain gain_low gain_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia
