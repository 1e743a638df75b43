* serializer 8 to 1

* half-rate 2 to 1 stage
* The output follows a while clk is low and the held b while clk is high, so a leaves first.
* Both inputs must change early in the high phase, when a is not selected and the latch holds b.
.subckt serializer_mux2 a b clk out vdd vss

* clock buffer
* two and three times minimum, about fan-out three into the eight clocked gates
xclk1p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclk1n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk2p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xclk2n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* retiming latch on b
* minimum, since b settles a whole phase before the latch closes
xlatch1p latch_up b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2p held_bar clk_buf latch_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch2n held_bar clk_bar latch_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch1n latch_down b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheldp held held_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xheldn held held_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper
xkeep1p keep_up held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep2p held_bar clk_bar keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep2n held_bar clk_buf keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep1n keep_down held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select a while clk is low
* stacked pairs at twice the width of a minimum inverter
xsela1p a_up a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsela2p selected_bar clk_buf a_up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsela2n selected_bar clk_bar a_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsela1n a_down a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select held b while clk is high
xselb1p b_up held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselb2p selected_bar clk_bar b_up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselb2n selected_bar clk_buf b_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselb1n b_down held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
* drives the next stage, or the predriver of tx_driver and its wire
xoutp out selected_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xoutn out selected_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates, metal1 at 0.1 fF/um
* 20 um of clock to the eight clocked gates, each phase
cclk_bar clk_bar vss 2f
cclk_buf clk_buf vss 2f
* 10 um between latch, keeper and select
cheld_bar held_bar vss 1f
cheld held vss 1f
cselected selected_bar vss 1f
* 20 um to the next stage
cout out vss 2f
.ends serializer_mux2

* clock delay for the outer stages
* Two inverters, about 80 ps at tt, delay the stage clock. Data from this stage then reaches the
* next, faster stage about 190 ps after that stage has closed its latch and left its a input.
.subckt serializer_clock_delay clk clk_late vdd vss
* minimum input, then twice minimum for up to four stage clock inputs
xdelay1p clk_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1n clk_mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p clk_late clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay2n clk_late clk_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock wire to the stages, wire estimate
* 40 um of metal1 at 0.1 fF/um
cwire clk_late vss 4f
.ends serializer_clock_delay

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g out vdd vss

* stage clocks
* the 250 MHz stage lags the 500 MHz stage, which lags the 1 GHz stage
xlate500 clk500 clk500_late vdd vss serializer_clock_delay
xlate250a clk250 clk250_mid vdd vss serializer_clock_delay
xlate250b clk250_mid clk250_late vdd vss serializer_clock_delay

* 8 to 4 on 250 MHz
* bit-reversed inputs, so that the tree sends d0 to d7 in order
xquarter0 d0 d4 clk250_late quarter0 vdd vss serializer_mux2
xquarter1 d2 d6 clk250_late quarter1 vdd vss serializer_mux2
xquarter2 d1 d5 clk250_late quarter2 vdd vss serializer_mux2
xquarter3 d3 d7 clk250_late quarter3 vdd vss serializer_mux2

* 4 to 2 on 500 MHz
xhalf0 quarter0 quarter1 clk500_late half0 vdd vss serializer_mux2
xhalf1 quarter2 quarter3 clk500_late half1 vdd vss serializer_mux2

* 2 to 1 on 1 GHz
xlast half0 half1 clk1g out vdd vss serializer_mux2
.ends serializer
