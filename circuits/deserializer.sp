* one to eight deserializer
.subckt deserializer_inverter a y vdd vss size=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*size} l=0.15 nf=1 ad={0.2436*size} as={0.2436*size} pd={2*(0.84*size+0.29)} ps={2*(0.84*size+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={0.42*size} l=0.15 nf=1 ad={0.1218*size} as={0.1218*size} pd={2*(0.42*size+0.29)} ps={2*(0.42*size+0.29)}
.ends deserializer_inverter

* clocked inverter, driving y only while enable is high
* minimum devices, every latch drives one or two gates
.subckt deserializer_tristate a y enable enable_bar vdd vss
xpa upper a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe y enable_bar upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xne y enable lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna lower a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deserializer_tristate

* latch, transparent while enable is high; qb is the inverted storage node
.subckt deserializer_latch d q qb enable enable_bar vdd vss
xinput d qb enable enable_bar vdd vss deserializer_tristate
xforward qb q vdd vss deserializer_inverter
xhold q qb enable_bar enable vdd vss deserializer_tristate
.ends deserializer_latch

* flip-flop, loads d on the rising edge of clock
.subckt deserializer_flop d q clock clock_bar vdd vss
xmaster d middle middle_bar clock_bar clock vdd vss deserializer_latch
xslave middle q slave_bar clock clock_bar vdd vss deserializer_latch
.ends deserializer_flop

* one to two stage: early and late bits, both changing after the falling edge of clock
.subckt deserializer_split d early late clock clock_bar vdd vss
xearly_flop d early_held clock clock_bar vdd vss deserializer_flop
xearly_align early_held early early_bar clock_bar clock vdd vss deserializer_latch
xlate_flop d late clock_bar clock vdd vss deserializer_flop
.ends deserializer_split

* complementary clock pair from a latch output
* sized by fanout: 2 for the seven latches of a half-rate phase, 4 for the twenty of the quarter clock
.subckt deserializer_clock_pair q qb clock clock_bar vdd vss size=1
xtrue qb clock vdd vss deserializer_inverter size={size}
xcomplement q clock_bar vdd vss deserializer_inverter size={size}
.ends deserializer_clock_pair

.subckt deserializer even odd clk clkb q0 q1 q2 q3 q4 q5 q6 q7 word_clk vdd vss

* lane clock buffers
* seven stages put the retiming edges about 220 ps after the slicer clock at tt, midway between the
* fastest and the slowest slicer output, and their delay follows the slicer over the corners
* the last two stages are wider for the four latch loads
xclock1 clkb clock_1 vdd vss deserializer_inverter size=1
xclock2 clock_1 clock_2 vdd vss deserializer_inverter size=1
xclock3 clock_2 clock_3 vdd vss deserializer_inverter size=1
xclock4 clock_3 clock_4 vdd vss deserializer_inverter size=1
xclock5 clock_4 clock_5 vdd vss deserializer_inverter size=1
xclock6 clock_5 clock_6 vdd vss deserializer_inverter size=2
xclock7 clock_6 clock vdd vss deserializer_inverter size=3
xclock_bar1 clk clock_bar_1 vdd vss deserializer_inverter size=1
xclock_bar2 clock_bar_1 clock_bar_2 vdd vss deserializer_inverter size=1
xclock_bar3 clock_bar_2 clock_bar_3 vdd vss deserializer_inverter size=1
xclock_bar4 clock_bar_3 clock_bar_4 vdd vss deserializer_inverter size=1
xclock_bar5 clock_bar_4 clock_bar_5 vdd vss deserializer_inverter size=1
xclock_bar6 clock_bar_5 clock_bar_6 vdd vss deserializer_inverter size=2
xclock_bar7 clock_bar_6 clock_bar vdd vss deserializer_inverter size=3

* retiming on the opposite phase
xretime_even even even_retimed even_retimed_bar clock clock_bar vdd vss deserializer_latch
xretime_odd odd odd_retimed odd_retimed_bar clock_bar clock vdd vss deserializer_latch

* divide by two, early phase moving on the falling edge of clk and late phase on the rising edge
xhalf_early late_bar early early_bar clock_bar clock vdd vss deserializer_latch
xhalf_late early late late_bar clock clock_bar vdd vss deserializer_latch
xeven_clock early early_bar even_clock even_clock_bar vdd vss deserializer_clock_pair size=2
xodd_clock late late_bar odd_clock odd_clock_bar vdd vss deserializer_clock_pair size=2

* divide by four, moving on the rising edge of the early half-rate phase
xquarter_early quarter_late_bar quarter_early quarter_early_bar even_clock_bar even_clock vdd vss deserializer_latch
xquarter_late quarter_early quarter_late quarter_late_bar even_clock even_clock_bar vdd vss deserializer_latch
xquarter_clock quarter_late quarter_late_bar quarter_clock quarter_clock_bar vdd vss deserializer_clock_pair size=4

* first one to two stage at 500 Mb/s
xsplit_even even_retimed even_first even_second even_clock even_clock_bar vdd vss deserializer_split
xsplit_odd odd_retimed odd_first odd_second odd_clock odd_clock_bar vdd vss deserializer_split

* second one to two stage at 250 Mb/s, all outputs moving after the falling edge of the quarter clock
xsplit_even_first even_first q0 q4 quarter_clock quarter_clock_bar vdd vss deserializer_split
xsplit_odd_first odd_first q1 q5 quarter_clock quarter_clock_bar vdd vss deserializer_split
xsplit_even_second even_second q2 q6 quarter_clock quarter_clock_bar vdd vss deserializer_split
xsplit_odd_second odd_second q3 q7 quarter_clock quarter_clock_bar vdd vss deserializer_split

* word clock
* follows the quarter clock two gate delays late, so it rises in the middle of each byte: q0..q7 change
* after the quarter clock falls, and the logic takes them on the rising edge of word_clk
* the first stage keeps the quarter clock's load as it was, the second drives the logic's clock root
xword_bar quarter_clock word_clk_bar vdd vss deserializer_inverter size=3
xword word_clk_bar word_clk vdd vss deserializer_inverter size=3

* wire estimates, metal1 at 0.1 fF/um
* 20 um from the last buffers to the retiming and divider latches
cclock clock vss 2f
cclock_bar clock_bar vss 2f
* 30 um to the seven latches of each half-rate phase
ceven_clock even_clock vss 3f
ceven_clock_bar even_clock_bar vss 3f
codd_clock odd_clock vss 3f
codd_clock_bar odd_clock_bar vss 3f
* 50 um to the twenty latches of the quarter clock
cquarter_clock quarter_clock vss 5f
cquarter_clock_bar quarter_clock_bar vss 5f
* 10 um between the divider latches and their clock pairs
cearly early vss 1f
clate late vss 1f
cquarter_late quarter_late vss 1f
* 10 um from retiming to the first split, 15 um between the splits
ceven_retimed even_retimed vss 1f
codd_retimed odd_retimed vss 1f
ceven_first even_first vss 1.5f
ceven_second even_second vss 1.5f
codd_first odd_first vss 1.5f
codd_second odd_second vss 1.5f
.ends deserializer
