* transmit lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g pad vdd vss
xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g serial vdd vss serializer
xdriver serial pad vdd vss tx_driver
xpad pad vdd vss pad_esd

* serializer to driver, 20 um, wire estimate
cserial serial vss 3f
.ends tx_lane
