* receive lane
.subckt rx_lane pad gain_high fast iref spine cal_en
+ code0 code1 code2 code3 code4 code5 code6
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ q0 q1 q2 q3 q4 q5 q6 q7 word_clk tia_out vref vdd vss

* front end
xpad pad vdd vss pad_esd
xtia pad tia_out gain_high vdd vss tia
xdcoc tia_out vref pad mean fast cal_en iref vdd vss dcoc
xvref vref vdd vss vref_gen

* slicers on both clock edges
* The TIA inverts, so the deserializer takes each slicer's qb and q carries an equal dummy load.
xslicer_even tia_out mean vref clk cal_en trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ even_q even_qb vdd vss slicer
xslicer_odd tia_out mean vref clkb cal_en trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ odd_q odd_qb vdd vss slicer

* deskew and deserializer
xdeskew spine code0 code1 code2 code3 code4 code5 code6 clk clkb vdd vss deskew_line
xdeserializer even_qb odd_qb clk clkb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd vss deserializer

* wire estimates
* 30 um from TIA output to the slicers, 10 um to the dcoc, 15 um pad to TIA input
ctia_out tia_out vss 6f
cpad_tia pad vss 3f
cvref vref vss 8f
* 30 um of metal1 from the dcoc's filter to both slicers
cmean mean vss 3f
* 20 um from each slicer to the deserializer, or to its dummy load
ceven_q even_q vss 2f
codd_q odd_q vss 2f
ceven_qb even_qb vss 2f
codd_qb odd_qb vss 2f
* 40 um of metal2 from the deskew buffers to both slicers and the deserializer
cclk clk vss 4f
cclkb clkb vss 4f
.ends rx_lane
