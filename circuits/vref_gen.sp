* slicer reference

.subckt vref_gen vref vdd vss

* replica inverter
* One finger of the first tia inverter (4 um lvt NMOS, 12 um PMOS, l 0.15), a sixth of its current
xnreplica vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreplica vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* reference bypass
* 30 um x 30 um mim, about 1.8 pF, holds vref against slicer kickback
xcbypass vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimate
* 15 um of metal1 from the replica to the capacitor, 0.1 fF/um
cvref vref vss 1.5f

.ends vref_gen
