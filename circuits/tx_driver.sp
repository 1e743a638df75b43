* transmit driver
.subckt tx_driver in pad vdd vss

* predriver
* three stages at a fan-out of about three, from a minimum gate up to the 70 fF of the output gates
xpre1p pre1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre1n pre1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre2p pre2 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpre2n pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpre3p gate pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
xpre3n gate pre2 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output legs
* Each leg has its own poly resistor, which also limits the crowbar current while both devices
* conduct. A leg is about 350 ohm at mid-swing.
* pull-up about 200 ohm in triode at 2 mA, the rest of its leg is poly
xoutp drain_up gate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* pull-down about 80 ohm in triode at 2 mA
xoutn drain_down gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 153 ohm and 271 ohm, 4 um wide to keep the 2 mA at 0.5 mA/um
xrup drain_up pad sky130_fd_pr__res_generic_po w=4 l=12.5
xrdown drain_down pad sky130_fd_pr__res_generic_po w=4 l=22.2

* wire estimates
* 10 um of metal1 between predriver stages, 0.1 fF/um
cpre1 pre1 vss 0.5f
cpre2 pre2 vss 1f
* 30 um of metal1 to both output gates
cgate gate vss 4f
* 15 um of 2 um metal1 from each output drain to its resistor, 0.15 fF/um
cdrain_up drain_up vss 2.3f
cdrain_down drain_down vss 2.3f
* poly of both resistors to substrate, and their 20 um of 4 um metal2 to the pad
cpoly pad vss 10f
.ends tx_driver
