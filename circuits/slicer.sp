* strongarm slicer
.subckt slicer_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slicer_inverter

.subckt slicer_nor a b y vdd vss
xpa middle a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b middle vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slicer_nor

* static trim control driver
* the nmos grows with the capacitor group so that an active control stays at ground while the sense node swings
.subckt slicer_driver a y vdd vss size=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w={0.42*size} l=0.15 nf={size} ad={0.1218*size} as={0.1218*size} pd={1.42*size} ps={1.42*size}
.ends slicer_driver

* output latch gate
* decide drives the lower nmos, so that its load is the same whichever state the latch holds
.subckt slicer_latch_gate hold decide y vdd vss
* wide pmos for a fast rising output
xph y hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd y decide vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* narrow nmos to keep the load on the decide node small
xnh y hold middle vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnd middle decide vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends slicer_latch_gate

* transmission gate
* about 800 ohm at mid-rail, so the pair gate recovers from kickback well inside a half period
.subckt slicer_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a off b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_switch

* trim capacitor, active while its control is low
* one unit of 0.42 um by 0.17 um moves the threshold by about 3 mV at tt
.subckt slicer_trim sense control vss units=1
xweight control sense control vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.17 nf={units} ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units}
.ends slicer_trim

.subckt slicer in mean vref clk cal_en trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* input select
xcal_invert cal_en cal_bar vdd vss slicer_inverter
xselect_in in gate_in cal_bar cal_en vdd vss slicer_switch
xselect_mean mean gate_in cal_en cal_bar vdd vss slicer_switch
* the reference side gets the same two switches, one held on and one held off, to match kickback
xtie_high vss always_high vdd vss slicer_inverter
xtie_low always_high always_low vdd vss slicer_inverter
xselect_ref vref gate_ref always_high always_low vdd vss slicer_switch
xselect_dummy vref gate_ref always_low always_high vdd vss slicer_switch

* strongarm core
* wide tail keeps its drain near ground, so the pair sees the whole input common mode
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt pair for overdrive at a 0.9 V common mode, 4 um keeps the gate load near 6 fF
xpair_in sense_in gate_in tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_ref sense_ref gate_ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt cross pair starts regenerating early in the sense node fall
xcross_n_in decide_in decide_ref sense_in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_n_ref decide_ref decide_in sense_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small pmos pair, it only restores the losing side
xcross_p_in decide_in decide_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_p_ref decide_ref decide_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* reset all four nodes fully, because any state left on a sense node follows the last decision
* and makes the slicer toggle near its threshold
xreset_decide_in decide_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_decide_ref decide_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2 um recharges a sense node with all its trim capacitors in the low clock phase
xreset_sense_in sense_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_sense_ref sense_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim decode
xsign_invert trim5 sign_bar vdd vss slicer_inverter
xbit0_invert trim0 bit0_bar vdd vss slicer_inverter
xbit1_invert trim1 bit1_bar vdd vss slicer_inverter
xbit2_invert trim2 bit2_bar vdd vss slicer_inverter
xbit3_invert trim3 bit3_bar vdd vss slicer_inverter
xbit4_invert trim4 bit4_bar vdd vss slicer_inverter
xraise0 bit0_bar sign_bar raise0 vdd vss slicer_nor
xraise1 bit1_bar sign_bar raise1 vdd vss slicer_nor
xraise2 bit2_bar sign_bar raise2 vdd vss slicer_nor
xraise3 bit3_bar sign_bar raise3 vdd vss slicer_nor
xraise4 bit4_bar sign_bar raise4 vdd vss slicer_nor
xlower0 bit0_bar trim5 lower0 vdd vss slicer_nor
xlower1 bit1_bar trim5 lower1 vdd vss slicer_nor
xlower2 bit2_bar trim5 lower2 vdd vss slicer_nor
xlower3 bit3_bar trim5 lower3 vdd vss slicer_nor
xlower4 bit4_bar trim5 lower4 vdd vss slicer_nor

* capacitor drivers
* every control comes from an inverter, so that both sides see the same source at code zero
xadd0 raise0 add0 vdd vss slicer_driver size=1
xadd1 raise1 add1 vdd vss slicer_driver size=1
xadd2 raise2 add2 vdd vss slicer_driver size=1
xadd3 raise3 add3 vdd vss slicer_driver size=2
xadd4 raise4 add4 vdd vss slicer_driver size=4
xsubtract0 lower0 subtract0 vdd vss slicer_driver size=1
xsubtract1 lower1 subtract1 vdd vss slicer_driver size=1
xsubtract2 lower2 subtract2 vdd vss slicer_driver size=1
xsubtract3 lower3 subtract3 vdd vss slicer_driver size=2
xsubtract4 lower4 subtract4 vdd vss slicer_driver size=4

* trim capacitors
* a positive code slows the input side and raises the threshold, a negative code slows the reference side
xtrim_add0 sense_in add0 vss slicer_trim units=1
xtrim_add1 sense_in add1 vss slicer_trim units=2
xtrim_add2 sense_in add2 vss slicer_trim units=4
xtrim_add3 sense_in add3 vss slicer_trim units=8
xtrim_add4 sense_in add4 vss slicer_trim units=16
xtrim_subtract0 sense_ref subtract0 vss slicer_trim units=1
xtrim_subtract1 sense_ref subtract1 vss slicer_trim units=2
xtrim_subtract2 sense_ref subtract2 vss slicer_trim units=4
xtrim_subtract3 sense_ref subtract3 vss slicer_trim units=8
xtrim_subtract4 sense_ref subtract4 vss slicer_trim units=16

* set-reset latch
xset qb decide_in q vdd vss slicer_latch_gate
xreset q decide_ref qb vdd vss slicer_latch_gate
.ends slicer
