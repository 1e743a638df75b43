* deskew line load of one lane
* The slicers and deserializer of a lane, with quiet inputs, load a probed deskew line as in the lane itself.
.subckt lane_clock_load clk clkb vdd vss
xslicer_even vdd vdd vss clk vss vss vss vss vss vss vss even_q even_qb vdd vss slicer
xslicer_odd vdd vdd vss clkb vss vss vss vss vss vss vss odd_q odd_qb vdd vss slicer
xdeserializer even_qb odd_qb clk clkb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd vss deserializer
.ends lane_clock_load
