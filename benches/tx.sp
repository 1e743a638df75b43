* transmitter bench
.include ../circuits/serializer.sp
.include ../circuits/tx_driver.sp
.include ../circuits/pad_esd.sp

* supplies, split by what they feed
vserializer vdd_serializer 0 {vdd_far}
vdriver vdd_driver 0 {vdd_far}
vload vdd_load 0 {vdd_far}
vstatic vdd_static 0 {vdd_far}

* aligned clocks, rising together at t = 0
vclk250 clk250_source 0 PULSE(0 {vdd_far} 0 30p 30p 1.97n 4n)
vclk500 clk500_source 0 PULSE(0 {vdd_far} 0 30p 30p 0.97n 2n)
vclk1g clk1g_source 0 PULSE(0 {vdd_far} 0 30p 30p 0.47n 1n)
rclk250 clk250_source clk250 50
rclk500 clk500_source clk500 50
rclk1g clk1g_source clk1g 50

* data words
* d0..d7 = 10110010 from t = 0, then 01101100, alternating every 4 ns.
* Words change 1.75 ns after a clk250 rising edge, in the middle of the 0.2 ns to 3.3 ns
* window that captures them cleanly at every corner.
vd0 d0_source 0 PULSE({vdd_far} 0 5.75n 30p 30p 3.97n 8n)
vd1 d1_source 0 PULSE(0 {vdd_far} 5.75n 30p 30p 3.97n 8n)
vd2 d2_source 0 {vdd_far}
vd3 d3_source 0 PULSE({vdd_far} 0 5.75n 30p 30p 3.97n 8n)
vd4 d4_source 0 PULSE(0 {vdd_far} 5.75n 30p 30p 3.97n 8n)
vd5 d5_source 0 PULSE(0 {vdd_far} 5.75n 30p 30p 3.97n 8n)
vd6 d6_source 0 PULSE({vdd_far} 0 5.75n 30p 30p 3.97n 8n)
vd7 d7_source 0 0
rd0 d0_source d0 50
rd1 d1_source d1 50
rd2 d2_source d2 50
rd3 d3_source d3 50
rd4 d4_source d4 50
rd5 d5_source d5 50
rd6 d6_source d6 50
rd7 d7_source d7 50

* transmitter under test
xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g serial vdd_serializer 0 serializer
xdriver serial pad vdd_driver 0 tx_driver
xpad pad vdd_driver 0 pad_esd

* route and receiver input
* 50 ohm of route, then a 112 ohm divider whose 56 ohm Thevenin stands in for the TIA input at vdd/2
rroute pad receiver 50
rreceiver_up vdd_load receiver 112
rreceiver_down receiver 0 112

* decision threshold at vdd/2, unloaded
rhalf_up vdd_load half 10k
rhalf_down half 0 10k

* static driver copies for the output resistance
* each state drives 106 ohm and 156 ohm into the same kind of divider
xstatic_high1 vdd_static static_high1 vdd_static 0 tx_driver
xstatic_high2 vdd_static static_high2 vdd_static 0 tx_driver
xstatic_low1 0 static_low1 vdd_static 0 tx_driver
xstatic_low2 0 static_low2 vdd_static 0 tx_driver
rhigh1 static_high1 high1_receiver 50
rhigh2 static_high2 high2_receiver 100
rlow1 static_low1 low1_receiver 50
rlow2 static_low2 low2_receiver 100
rhigh1_up vdd_static high1_receiver 112
rhigh1_down high1_receiver 0 112
rhigh2_up vdd_static high2_receiver 112
rhigh2_down high2_receiver 0 112
rlow1_up vdd_static low1_receiver 112
rlow1_down low1_receiver 0 112
rlow2_up vdd_static low2_receiver 112
rlow2_down low2_receiver 0 112

.control
op
tran 1p 20.6n 0 5p
.endc
.include tx_measure.sp
.end
