* transmitter measurement on a stuck pad

* supplies with known loads
* 0.9 mW into the serializer supply and 2.7 mW into the driver supply
vserializer vdd_serializer 0 1.8
vdriver vdd_driver 0 1.8
vstatic vdd_static 0 1.8
rserializer_load vdd_serializer 0 3.6k
rdriver_load vdd_driver 0 1.2k

* threshold at 0.9 V
rhalf_up vdd_static half 10k
rhalf_down half 0 10k

* static copies with known output resistance
* 360 ohm when high and 340 ohm when low, so a swapped pair shows
vthevenin_high thevenin_high 0 1.8
rsource_high1 thevenin_high static_high1 360
rsource_high2 thevenin_high static_high2 360
rsource_low1 0 static_low1 340
rsource_low2 0 static_low2 340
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

* clock as in the transmitter bench
vclk1g clk1g_source 0 PULSE(0 1.8 0 30p 30p 0.47n 1n)
rclk1g clk1g_source clk1g 50

* pad stuck at the low level
* The edge measurements find no crossing, so this run must fail.
vpad pad 0 0.6860987

* serial data, clean, 40 ps edges 120 ps after each clk1g edge
vserial serial 0 PWL(
+ 0.0000n 0  11.6350n 0  11.6750n 1.8  12.1350n 1.8
+ 12.1750n 0  12.6350n 0  12.6750n 1.8  13.6350n 1.8
+ 13.6750n 0  14.6350n 0  14.6750n 1.8  15.1350n 1.8
+ 15.1750n 0  16.1350n 0  16.1750n 1.8  17.1350n 1.8
+ 17.1750n 0  17.6350n 0  17.6750n 1.8  18.6350n 1.8
+ 18.6750n 0  19.6350n 0  19.6750n 1.8  20.6000n 1.8
+ )

.control
op
tran 1p 20.6n 0 5p
.endc
.include ../../benches/tx_measure.sp

.end
