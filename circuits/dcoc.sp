* offset correction loop

.subckt dcoc sense vref inject mean fast cal iref vdd vss

* mode control
xnfastinverter fast_low fast vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfastinverter fast_low fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail switch turns off over about 4 ns after the output switch opens, so the collapsing pair neither reaches the summing node nor kicks vref.
xnfastdelay fast_late fast_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfastdelay fast_late fast_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnidleinverter idle fast_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpidleinverter idle fast_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncalinverter cal_low cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcalinverter cal_low cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias from iref
xnreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The fast tail couples its switching edge into iref, so the other mirrors take their gate bias through a 20 ns filter.
xrquiet iref quiet_bias vss sky130_fd_pr__res_high_po w=0.35 l=20
xcquiet quiet_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnslowsource slow_bias quiet_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 40 fingers against one set the 1/40 step by layout
xpslowbias slow_bias slow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=40 ad=2.9 as=3.045 pd=31.6 ps=33.18
xpslowcopy slow_tail_bias slow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnslowtailbias slow_tail_bias slow_tail_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* calibration gear, 63 more fingers while cal is high
* 64 times the tail current makes the loop 25 to 30 times faster, so that it settles from the fast
* loop's balance to its own within the sideband exchange before trim. The capacitors stay, so the
* loop balances where the pair balances in either gear.
xpslowgear gear_drain slow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=31.5 l=2 nf=63 ad=4.64 as=4.64 pd=50.56 ps=50.56
* 1 um of length keeps the idle switch's leakage out of the tail, 36 nA at ff, 105 C and 1.89 V at
* 0.15 um, which tripled the tracking corner.
xpgearswitch slow_tail_bias cal_low gear_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias, two tail-sized diodes on 4 fingers of the slow bias
xpcascodecopy cascode_bias slow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
xncascodeupper cascode_bias cascode_bias cascode_middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncascodelower cascode_middle cascode_middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense filter
* 545 kohm and 250 fF put the tracking filter near 1.2 MHz, so that the weak-inversion pair sees little data ripple
xrfilter sense mean vss sky130_fd_pr__res_xhigh_po w=0.35 l=74
* In fast mode 2 kohm and the filter and pair gates, about 450 fF, keep a pole near 150 MHz. Without it
* the 1 GHz preamble reached the fast pair at full swing, the saturated pair left 45 mV of offset at ss,
* and the mean node held a sample of the preamble when the switch opened.
xrfast sense fast_filter sky130_fd_pr__res_generic_po w=0.5 l=20.8
xnfilter fast_filter fast mean vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfilter fast_filter fast_low mean vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcfilter mean vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* The slow pair has a filter of its own, so that the slicers' calibration kick and the fast switch's
* charge on mean never reach the loop.
xrloop sense loop_sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=74
xcloop loop_sense vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* slow transconductor
* 12 nA of tail current holds the pair near 0.15 uS, which sets the tracking corner below 20 kHz
xnslowtail slow_tail slow_tail_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnslowsense sense_drain loop_sense slow_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnslowreference reference_drain vref slow_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascodes hold both pair drains at one level in either gear. Without them the drains parted by
* 0.4 V in the calibration gear and moved the balance by 1.3 mV at ss.
xnsensecascode slow_mirror cascode_bias sense_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnreferencecascode summing cascode_bias reference_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The mirror's W/L is four times the pair's, so that both stay at one inversion level in either gear
* and the mirror's mismatch refers to the same input offset in both.
xpslowmirror slow_mirror slow_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpslowoutput summing slow_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast transconductor
* 14 fingers against one, about 280 uA, on only while fast is high
* The fast-mode filter pole takes the peaking that once held the tail at 140 uA.
xnfasttail fast_tail iref fast_enable vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xnfastenable fast_enable fast_late vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xnfastsense fast_mirror mean fast_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnfastreference fast_output vref fast_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* output switch and idle clamp
* The idle lvt output device leaked 0.5 nA into the summing node through the open switch at ss, 4 mV of
* the slow pair's balance, and a current offset moves with the gear. The clamp holds the idle output
* below the summing node, where both switch devices have their gates driven off, on a diode of its
* own, so that the pair's last current while its tail turns off reaches no bias.
xnfastswitch fast_output fast summing vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfastswitch fast_output fast_low summing vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Minimum size: the clamp carries only the idle leak, and its gate loads the idle inverter alone.
xnfastclamp fast_output idle clamp_level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The idle output device's own leak, up to about 2 uA at 105 C, sets the diode near 0.5 to 0.8 V. A narrow,
* 1 um diode holds that level high, so the lvt NMOS switch's gate sits 0.48 V or more below both its ends.
xnclampdiode clamp_level clamp_level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfastmirror fast_mirror fast_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpfastoutput fast_output fast_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* miller integrator
* The output stage runs at the current density of the fast mirror, so the summing node rests where the fast pair is balanced.
xpintegrator integrator summing vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnintegrator integrator quiet_bias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
* 16 um x 16 um mim, about 0.5 pF, with a 9 kohm zero-nulling resistor
xrzero summing zero vss sky130_fd_pr__res_high_po w=0.35 l=8
xcintegrator zero integrator sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* current injector
* The injector is an inverter whose output sits on the tia input. It sources or sinks up to about 0.8 mA and burns little when the offset is small.
xninject inject integrator vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpinject inject integrator vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* wire estimates, metal1 at 0.1 fF/um
* 20 um of mode control to the switches and the tail
cfast_low fast_low vss 2f
cfast_late fast_late vss 1f
cidle idle vss 1f
* 20 um of calibration control to the gear switch
ccal_low cal_low vss 2f
cgear_drain gear_drain vss 0.5f
* 30 um of bias from iref across the block, 20 um from the filter
ciref iref vss 3f
cquiet_bias quiet_bias vss 2f
cslow_bias slow_bias vss 1f
cslow_tail_bias slow_tail_bias vss 1f
ccascode_bias cascode_bias vss 1f
* 15 um from the filter to both pairs
cmean mean vss 1.5f
cloop_sense loop_sense vss 1.5f
cfast_filter fast_filter vss 0.5f
* 10 um in each transconductor
cslow_mirror slow_mirror vss 1f
cslow_tail slow_tail vss 1f
cfast_mirror fast_mirror vss 1f
cfast_output fast_output vss 1f
cclamp_level clamp_level vss 0.5f
cfast_tail fast_tail vss 1f
* 15 um from both transconductors to the integrator
csumming summing vss 1.5f
czero zero vss 0.5f
* 15 um from the integrator to the injector gates
cintegrator integrator vss 1.5f
* 10 um from the injector to the block edge
cinject inject vss 1f
.ends dcoc
