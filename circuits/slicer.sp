* strongarm slicer
.subckt slicer_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slicer_inverter

* output latch gate
* decide drives the lower nmos, where the held state changes its load least
.subckt slicer_latch_gate hold decide y vdd vss
* wide pmos for a fast rising output
xph y hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd y decide vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* narrow nmos to keep the load on the decide node small
xnh y hold middle vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnd middle decide vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends slicer_latch_gate

* transmission gate
* The pair's gate dips with the tail through this switch, and the data and calibration paths use
* different switches, so their mismatch stays in the data path after trim. 4 um (about 200 ohm at
* mid-rail) cut the difference between the paths from 13 to 4 mV in the worst sample at ss.
.subckt slicer_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a off b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends slicer_switch

* tap select, y follows a while select is high and b while it is low
* The taps carry no current, so nmos pass gates at their 0.7 to 1 V level are enough.
.subckt slicer_select a b y select select_bar vss
xa a select y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb b select_bar y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_select

.subckt slicer in mean vref clk cal_en trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* input select
* Both switch controls come from local inverters, so that the kick coupled into the switch gates
* meets the same drive in either mode.
xcal_invert cal_en cal_bar vdd vss slicer_inverter
xcal_buffer cal_bar cal_on vdd vss slicer_inverter
xselect_in in gate_in cal_bar cal_on vdd vss slicer_switch
xselect_mean mean gate_in cal_on cal_bar vdd vss slicer_switch
* the reference side gets the same two switches, one held on and one held off, to match kickback
xtie_high vss always_high vdd vss slicer_inverter
xtie_low always_high always_low vdd vss slicer_inverter
xselect_ref vref gate_ref always_high always_low vdd vss slicer_switch
xselect_dummy vref gate_ref always_low always_high vdd vss slicer_switch

* strongarm core
* wide tail keeps its drain near ground, so the pair sees the whole input common mode
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt pair, 4 um keeps the gate load near 6 fF
* At ss, -40 C and 1.71 V, the weakest condition, vref is 0.73 V and the pair starts each
* evaluation with 0.065 V of overdrive (vgs 0.711 V, vth 0.646 V). The slicer fails there, with
* trim steps from -1.0 to 5.2 mV and an output that no longer follows an alternating input.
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
xreset_sense_in sense_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_sense_ref sense_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim pair, a copy of the input pair with the same switches in front
* Both trim gates sit on the middle of a resistor ladder at code 0, and at code k the reference
* side's gate moves k ladder steps above or below it. The pair copies the input pair, so the
* threshold moves by those k steps as long as the middle sits at the input pair's common mode.
* Trim gates held by a capacitor alone, without the switches, came out 1.6 times stronger than
* the input pair, whose gates dip with the tail through their switches.
xtrim_in sense_in trim_in_gate tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_ref sense_ref trim_ref_gate tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_in_switch centre trim_in_gate always_high always_low vdd vss slicer_switch
xtrim_in_dummy centre trim_in_gate always_low always_high vdd vss slicer_switch
* The input side's trim gate takes the ladder's middle through 20 kohm and the same hold as the
* selected tap, so that both trim gates carry the same kick. Straight from vref it left -3.9 mV at
* code 0.
xcentre_path middle centre vss sky130_fd_pr__res_high_po w=0.69 l=43
xhold_centre centre vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtrim_ref_switch selected trim_ref_gate always_high always_low vdd vss slicer_switch
xtrim_ref_dummy selected trim_ref_gate always_low always_high vdd vss slicer_switch
* 10 um square mim, about 200 fF, holds the selected tap against the kick. With the ladder hung
* from vref it settled within 0.4 mV 60 ns after a full-scale code change, inside the logic's
* default settle time, where 1 pF was still 18 mV off. It was not measured again on this ladder.
xhold_selected selected vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ladder middle
* vref moves from 0.76 V (sf) to 0.87 V (fs), and a middle fixed at 0.45 vdd left the trim pair
* at another common mode than the input pair, with steps from 0.8 to 10 mV over the corners.
* The middle is held by the slicer's own copy of the vref_gen inverter, so it follows vref
* without loading it. The ladder alone already puts the middle near vref at tt, so the copy only
* carries the corner-dependent imbalance, under 1 uA. The copy keeps vref_gen's 4 um fingers and
* takes 210 uA at tt. Narrower fingers sit off vref by a different amount at each corner (2 um
* fingers from 6 mV below to 18 mV above it), and 15 mV above vref at ss made the steps grow from
* 3.6 to 4.2 mV toward code -31.
xreplica_n middle middle vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_p middle middle vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* trim ladder, 31 steps each way about the middle
* 750 ohm units between about 200 kohm to vdd and 160 kohm to ground, 4.4 uA. The step is a ratio
* of like resistors times the voltage across each half, 2.9 to 3.5 mV over the corners.
xladder_top vdd up31 vss sky130_fd_pr__res_high_po w=1.41 l=1177
xladder_up31 up31 up30 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up30 up30 up29 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up29 up29 up28 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up28 up28 up27 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up27 up27 up26 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up26 up26 up25 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up25 up25 up24 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up24 up24 up23 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up23 up23 up22 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up22 up22 up21 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up21 up21 up20 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up20 up20 up19 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up19 up19 up18 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up18 up18 up17 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up17 up17 up16 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up16 up16 up15 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up15 up15 up14 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up14 up14 up13 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up13 up13 up12 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up12 up12 up11 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up11 up11 up10 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up10 up10 up9 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up9 up9 up8 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up8 up8 up7 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up7 up7 up6 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up6 up6 up5 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up5 up5 up4 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up4 up4 up3 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up3 up3 up2 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up2 up2 up1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_up1 up1 middle vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down1 middle down1 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down2 down1 down2 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down3 down2 down3 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down4 down3 down4 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down5 down4 down5 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down6 down5 down6 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down7 down6 down7 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down8 down7 down8 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down9 down8 down9 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down10 down9 down10 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down11 down10 down11 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down12 down11 down12 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down13 down12 down13 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down14 down13 down14 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down15 down14 down15 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down16 down15 down16 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down17 down16 down17 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down18 down17 down18 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down19 down18 down19 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down20 down19 down20 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down21 down20 down21 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down22 down21 down22 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down23 down22 down23 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down24 down23 down24 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down25 down24 down25 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down26 down25 down26 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down27 down26 down27 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down28 down27 down28 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down29 down28 down29 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down30 down29 down30 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_down31 down30 down31 vss sky130_fd_pr__res_high_po w=1.41 l=3.3
xladder_bottom down31 vss vss sky130_fd_pr__res_high_po w=1.41 l=944

* trim decode
* Both selects of every pass gate come from local inverters. With one side on the trim pin, the
* kick coupled through the pass gates' gates differently on the two sides, and every code that used
* the inverter side sat about 1 mV low, which gave steps from 1.5 to 5 mV at tt.
xsign_invert trim5 sign_bar vdd vss slicer_inverter
xsign_buffer sign_bar sign vdd vss slicer_inverter
xbit0_invert trim0 bit0_bar vdd vss slicer_inverter
xbit0_buffer bit0_bar bit0 vdd vss slicer_inverter
xbit1_invert trim1 bit1_bar vdd vss slicer_inverter
xbit1_buffer bit1_bar bit1 vdd vss slicer_inverter
xbit2_invert trim2 bit2_bar vdd vss slicer_inverter
xbit2_buffer bit2_bar bit2 vdd vss slicer_inverter
xbit3_invert trim3 bit3_bar vdd vss slicer_inverter
xbit3_buffer bit3_bar bit3 vdd vss slicer_inverter
xbit4_invert trim4 bit4_bar vdd vss slicer_inverter
xbit4_buffer bit4_bar bit4 vdd vss slicer_inverter

* tap tree above the middle, bit 0 first
xup_pick0_0 up1 middle up_pick0_0 bit0 bit0_bar vss slicer_select
xup_pick0_1 up3 up2 up_pick0_1 bit0 bit0_bar vss slicer_select
xup_pick0_2 up5 up4 up_pick0_2 bit0 bit0_bar vss slicer_select
xup_pick0_3 up7 up6 up_pick0_3 bit0 bit0_bar vss slicer_select
xup_pick0_4 up9 up8 up_pick0_4 bit0 bit0_bar vss slicer_select
xup_pick0_5 up11 up10 up_pick0_5 bit0 bit0_bar vss slicer_select
xup_pick0_6 up13 up12 up_pick0_6 bit0 bit0_bar vss slicer_select
xup_pick0_7 up15 up14 up_pick0_7 bit0 bit0_bar vss slicer_select
xup_pick0_8 up17 up16 up_pick0_8 bit0 bit0_bar vss slicer_select
xup_pick0_9 up19 up18 up_pick0_9 bit0 bit0_bar vss slicer_select
xup_pick0_10 up21 up20 up_pick0_10 bit0 bit0_bar vss slicer_select
xup_pick0_11 up23 up22 up_pick0_11 bit0 bit0_bar vss slicer_select
xup_pick0_12 up25 up24 up_pick0_12 bit0 bit0_bar vss slicer_select
xup_pick0_13 up27 up26 up_pick0_13 bit0 bit0_bar vss slicer_select
xup_pick0_14 up29 up28 up_pick0_14 bit0 bit0_bar vss slicer_select
xup_pick0_15 up31 up30 up_pick0_15 bit0 bit0_bar vss slicer_select
xup_pick1_0 up_pick0_1 up_pick0_0 up_pick1_0 bit1 bit1_bar vss slicer_select
xup_pick1_1 up_pick0_3 up_pick0_2 up_pick1_1 bit1 bit1_bar vss slicer_select
xup_pick1_2 up_pick0_5 up_pick0_4 up_pick1_2 bit1 bit1_bar vss slicer_select
xup_pick1_3 up_pick0_7 up_pick0_6 up_pick1_3 bit1 bit1_bar vss slicer_select
xup_pick1_4 up_pick0_9 up_pick0_8 up_pick1_4 bit1 bit1_bar vss slicer_select
xup_pick1_5 up_pick0_11 up_pick0_10 up_pick1_5 bit1 bit1_bar vss slicer_select
xup_pick1_6 up_pick0_13 up_pick0_12 up_pick1_6 bit1 bit1_bar vss slicer_select
xup_pick1_7 up_pick0_15 up_pick0_14 up_pick1_7 bit1 bit1_bar vss slicer_select
xup_pick2_0 up_pick1_1 up_pick1_0 up_pick2_0 bit2 bit2_bar vss slicer_select
xup_pick2_1 up_pick1_3 up_pick1_2 up_pick2_1 bit2 bit2_bar vss slicer_select
xup_pick2_2 up_pick1_5 up_pick1_4 up_pick2_2 bit2 bit2_bar vss slicer_select
xup_pick2_3 up_pick1_7 up_pick1_6 up_pick2_3 bit2 bit2_bar vss slicer_select
xup_pick3_0 up_pick2_1 up_pick2_0 up_pick3_0 bit3 bit3_bar vss slicer_select
xup_pick3_1 up_pick2_3 up_pick2_2 up_pick3_1 bit3 bit3_bar vss slicer_select
xup_pick4_0 up_pick3_1 up_pick3_0 up_selected bit4 bit4_bar vss slicer_select

* tap tree below the middle, bit 0 first
xdown_pick0_0 down1 middle down_pick0_0 bit0 bit0_bar vss slicer_select
xdown_pick0_1 down3 down2 down_pick0_1 bit0 bit0_bar vss slicer_select
xdown_pick0_2 down5 down4 down_pick0_2 bit0 bit0_bar vss slicer_select
xdown_pick0_3 down7 down6 down_pick0_3 bit0 bit0_bar vss slicer_select
xdown_pick0_4 down9 down8 down_pick0_4 bit0 bit0_bar vss slicer_select
xdown_pick0_5 down11 down10 down_pick0_5 bit0 bit0_bar vss slicer_select
xdown_pick0_6 down13 down12 down_pick0_6 bit0 bit0_bar vss slicer_select
xdown_pick0_7 down15 down14 down_pick0_7 bit0 bit0_bar vss slicer_select
xdown_pick0_8 down17 down16 down_pick0_8 bit0 bit0_bar vss slicer_select
xdown_pick0_9 down19 down18 down_pick0_9 bit0 bit0_bar vss slicer_select
xdown_pick0_10 down21 down20 down_pick0_10 bit0 bit0_bar vss slicer_select
xdown_pick0_11 down23 down22 down_pick0_11 bit0 bit0_bar vss slicer_select
xdown_pick0_12 down25 down24 down_pick0_12 bit0 bit0_bar vss slicer_select
xdown_pick0_13 down27 down26 down_pick0_13 bit0 bit0_bar vss slicer_select
xdown_pick0_14 down29 down28 down_pick0_14 bit0 bit0_bar vss slicer_select
xdown_pick0_15 down31 down30 down_pick0_15 bit0 bit0_bar vss slicer_select
xdown_pick1_0 down_pick0_1 down_pick0_0 down_pick1_0 bit1 bit1_bar vss slicer_select
xdown_pick1_1 down_pick0_3 down_pick0_2 down_pick1_1 bit1 bit1_bar vss slicer_select
xdown_pick1_2 down_pick0_5 down_pick0_4 down_pick1_2 bit1 bit1_bar vss slicer_select
xdown_pick1_3 down_pick0_7 down_pick0_6 down_pick1_3 bit1 bit1_bar vss slicer_select
xdown_pick1_4 down_pick0_9 down_pick0_8 down_pick1_4 bit1 bit1_bar vss slicer_select
xdown_pick1_5 down_pick0_11 down_pick0_10 down_pick1_5 bit1 bit1_bar vss slicer_select
xdown_pick1_6 down_pick0_13 down_pick0_12 down_pick1_6 bit1 bit1_bar vss slicer_select
xdown_pick1_7 down_pick0_15 down_pick0_14 down_pick1_7 bit1 bit1_bar vss slicer_select
xdown_pick2_0 down_pick1_1 down_pick1_0 down_pick2_0 bit2 bit2_bar vss slicer_select
xdown_pick2_1 down_pick1_3 down_pick1_2 down_pick2_1 bit2 bit2_bar vss slicer_select
xdown_pick2_2 down_pick1_5 down_pick1_4 down_pick2_2 bit2 bit2_bar vss slicer_select
xdown_pick2_3 down_pick1_7 down_pick1_6 down_pick2_3 bit2 bit2_bar vss slicer_select
xdown_pick3_0 down_pick2_1 down_pick2_0 down_pick3_0 bit3 bit3_bar vss slicer_select
xdown_pick3_1 down_pick2_3 down_pick2_2 down_pick3_1 bit3 bit3_bar vss slicer_select
xdown_pick4_0 down_pick3_1 down_pick3_0 down_selected bit4 bit4_bar vss slicer_select

* sign, a positive code raises the reference side's trim gate and so the threshold
xsign up_selected down_selected selected sign sign_bar vss slicer_select

* set-reset latch
* The latch's load on a decide node depended on the state it held and gave 1.8 mV of hysteresis
* at tt, which split single trim codes by up to 2 mV. Two inverters a side in front of the
* latch present the same load at every decision and left 0.1 mV.
xbuffer_in decide_in set_bar_in vdd vss slicer_inverter
xdrive_in set_bar_in set_in vdd vss slicer_inverter
xbuffer_ref decide_ref set_bar_ref vdd vss slicer_inverter
xdrive_ref set_bar_ref set_ref vdd vss slicer_inverter
xset qb set_in q vdd vss slicer_latch_gate
xreset q set_ref qb vdd vss slicer_latch_gate

* wire estimates, metal1 at about 0.12 fF/um
* input nets, 8 um from the select switches to each pair gate
cgate_in gate_in vss 1f
cgate_ref gate_ref vss 1f
* sense nodes, 12 um across the input and trim pairs
csense_in sense_in vss 1.4f
csense_ref sense_ref vss 1.4f
* decide nodes, 8 um to the latch buffers, and 8 um on from the buffers to the latch
cdecide_in decide_in vss 1f
cdecide_ref decide_ref vss 1f
cset_in set_in vss 1f
cset_ref set_ref vss 1f
* tail, 12 um under the input and trim pairs
ctail tail vss 1.4f
* trim gates, 8 um from their switches to the trim pair, as the input nets
ctrim_in_gate trim_in_gate vss 1f
ctrim_ref_gate trim_ref_gate vss 1f
* tree outputs and the centre node, 20 um each
cup_selected up_selected vss 2.4f
cdown_selected down_selected vss 2.4f
cselected selected vss 2.4f
ccentre centre vss 2.4f
* ladder middle, 10 um from the replica
cmiddle middle vss 1.2f
.ends slicer
