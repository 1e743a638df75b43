* tia, extracted by Magic
.subckt tia in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=4.5 as=1.3 ps=8.7 w=4 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.35
X5 in out sky130_fd_pr__res_generic_po w=4 l=10.15
Cw0 in vss 2.5e-15
.ends tia
