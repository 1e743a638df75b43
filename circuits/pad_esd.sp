* pad with esd diodes
.subckt pad_esd pad vdd vss

* esd diodes
* 100 um2 and 120 um of junction edge each: two 5 um x 10 um fingers, about 81 fF a diode at 0.9 V
* rs_int=0, as in the kit's own composite diodes: the default of under a nano-ohm leaves an
* internal node that stalls transients at the slow corner.
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=120 rs_int=0
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=120 rs_int=0

* pad metal and bond opening
* 60 um x 60 um of metal5 stack over substrate, wire estimate, brings the total to 200 fF at tt
cwire pad vss 37f
.ends pad_esd
