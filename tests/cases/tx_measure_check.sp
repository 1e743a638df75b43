* transmitter measurement check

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

* pad with known answers
* Words 2 and 3 with bit 4 sent as 1, so one pattern error. The first rise is a 100 ps ramp
* between the static levels crossing 0.9 V 300 ps after the clk1g fall, and the first fall a
* 50 ps ramp crossing 280 ps after the clk1g rise. The weakest one (1.09 V, bit 4) and the
* strongest zero (0.72 V, bit 8) lie inside the word, and bit 10 dips across the threshold
* after its sample, which is one glitch of two crossings.
vpad pad 0 PWL(
+ 0.0000n 0.6860987  11.7639n 0.6860987  11.8639n 1.104721  12.2705n 1.104721
+ 12.3205n 0.6860987  12.7850n 0.6860987  12.8450n 1.12  13.2850n 1.12
+ 13.3450n 1.13  13.7850n 1.13  13.8450n 1.09  14.2850n 1.09
+ 14.3450n 0.7  14.7850n 0.7  14.8450n 1.11  15.2850n 1.11
+ 15.3450n 0.69  15.7850n 0.69  15.8450n 0.72  16.2850n 0.72
+ 16.3450n 1.115  16.7850n 1.115  16.8450n 1.12  17.2150n 1.12
+ 17.2250n 0.5  17.2450n 0.5  17.2550n 1.12  17.2850n 1.12
+ 17.3450n 0.68  17.7850n 0.68  17.8450n 1.125  18.2850n 1.125
+ 18.3450n 1.118  18.7850n 1.118  18.8450n 0.695  19.2850n 0.695
+ 19.3450n 0.675  19.7850n 0.675  19.8450n 1.104721  20.6000n 1.104721
+ )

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

.control
* compare with the known answers
* Times and levels must agree within 1 percent, counts exactly.
setplot tran1
compose answer values 360 340 350 1.93133e-3 (-2.01794e-3) 0.45e-12 1.35e-12 1 1.09 0.72 0.37 2 0 80e-12 40e-12 300e-12 280e-12
let index = 0
let failures = 0
foreach name op1.rout_high op1.rout_low op1.rout op1.current_high1 op1.current_low1 tran1.serializer_energy_per_bit tran1.driver_energy_per_bit tran2.errors tran2.pad_high tran2.pad_low tran2.pad_swing tran2.pad_glitches tran2.serial_glitches tran1.rise_time tran1.fall_time tran1.clock_to_pad_rise tran1.clock_to_pad_fall
  let measured = $name
  if abs(measured - answer[index]) gt 0.01 * abs(answer[index])
    let failures = failures + 1
    echo "check failed on $name"
  end
  let index = index + 1
end
echo "check_failures = $&failures"
.endc
.end
