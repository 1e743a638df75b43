* transmit lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g pad vdd vss
* supply taps for the energy by block
vtap_serializer vdd vdd_serializer 0
vtap_driver vdd vdd_driver 0

xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g serial vdd_serializer vss serializer
xdriver serial pad vdd_driver vss tx_driver
xpad pad vdd vss pad_esd

* serializer to driver, 20 um, wire estimate
cserial serial vss 3f
.ends tx_lane
