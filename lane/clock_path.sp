* forwarded clock path

* far die launch
* The copy of the serializer's last stage, inputs tied high and low, sends the clock with the data's delay.
.subckt clock_tx clk1g pad vdd vss
xlaunch vdd vss clk1g launch vdd vss serializer_mux2
xdriver launch pad vdd vss tx_driver
xpad pad vdd vss pad_esd
claunch launch vss 3f
.ends clock_tx

* near die, once a module
.subckt clock_rx_path pad fast iref spine vdd vss
xpad pad vdd vss pad_esd
xtia pad tia_out vdd vdd vss tia
xdcoc tia_out vref pad mean fast vss iref vdd vss dcoc
xvref vref vdd vss vref_gen
xsquarer tia_out spine spine_b vdd vss clock_rx

* wire estimates
ctia_out tia_out vss 6f
cpad_tia pad vss 3f
cvref vref vss 8f
cspine_b spine_b vss 20f
.ends clock_rx_path

* spine, 2 mm of metal3 in eight sections, wire estimate
* 0.4 um wide: 0.1 ohm/um and 0.2 fF/um
.subckt clock_spine root tap vss
r1 root n1 25
c1 n1 vss 50f
r2 n1 n2 25
c2 n2 vss 50f
r3 n2 n3 25
c3 n3 vss 50f
r4 n3 n4 25
c4 n4 vss 50f
r5 n4 n5 25
c5 n5 vss 50f
r6 n5 n6 25
c6 n6 vss 50f
r7 n6 n7 25
c7 n7 vss 50f
r8 n7 tap 25
c8 tap vss 50f
.ends clock_spine
