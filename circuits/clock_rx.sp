* clock receiver

.subckt clock_rx in clk clkb vdd vss

* threshold stages
* Both are one finger of the TIA first inverter (lvt 4/0.15, pfet 12/0.15 in three fingers), so
* vref_gen, which the clock offset loop holds the TIA output on, is their trip point too.
xsense_up sensed in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsense_down sensed in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit only, two units on the first stage more than doubled its duty spread over corners
xgain_up gained sensed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgain_down gained sensed vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper
* pfet of 8 um fingers centres the odd clock phase at the lanes over corners
xpre_up pre gained vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpre_down pre gained vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* launch keeps the 8 um pfet fingers of the first stages
xlaunch_up launch pre vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xlaunch_down launch pre vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* phase splitter
* 10 um pfet fingers balance rise and fall, so clkb stays the complement of clk
xearly_up early launch vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xearly_down early launch vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* pass gate matched to the early inverter delay, clk and clkb cross within 5 ps at tt
xpass_n launch vdd early_b vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.15 nf=3 ad=3.19 as=3.19 pd=23.16 ps=23.16
xpass_p launch vss early_b vdd sky130_fd_pr__pfet_01v8 w=41.25 l=0.15 nf=3 ad=7.975 as=7.975 pd=56.16 ps=56.16
* keepers pull early and early_b into step
xkeep_up early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkeep_down early_b early vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_b_up early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkeep_b_down early early_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers
* clk is high while in is above the trip point
* sixteen units for the 2 mm spine and sixteen lane inputs, about 450 fF
xclk_up clk early vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xclk_down clk early vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xclkb_up clkb early_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xclkb_down clkb early_b vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* wire estimates, metal1 at 0.1 fF/um
* 10 um between the threshold stages, 15 um into the taper
csensed sensed vss 1f
cgained gained vss 1.5f
* 20 um to the launch gates, 30 um to the splitter and pass gate
cpre pre vss 2f
claunch launch vss 3f
* 50 um along the sixteen driver fingers, each phase
cearly early vss 5f
cearly_b early_b vss 5f
.ends clock_rx
