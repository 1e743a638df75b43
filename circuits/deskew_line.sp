* deskew line

* input stage, also the spine load of each other lane
* 0.84/2.52 for equal rise and fall, as in every chain inverter, so the cells hold the duty cycle
.subckt deskew_line_input in head vdd vss
xinput_up head in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xinput_down head in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deskew_line_input

* thermometer decoder, minimum devices because the code is static
.subckt deskew_line_decoder code3 code4 code5 code6 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 off15 vdd vss

* off1 while code6..code3 is below 1
xoff1_down1 off1 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_down2 off1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_down3 off1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_down4 off1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_up1 off1 code6 off1_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_up2 off1_up_stack1 code5 off1_up_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_up3 off1_up_stack2 code4 off1_up_stack3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_up4 off1_up_stack3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off2 while code6..code3 is below 2
xoff2_down1 off2 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_down2 off2 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_down3 off2 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_up1 off2 code6 off2_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_up2 off2_up_stack1 code5 off2_up_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_up3 off2_up_stack2 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off3 while code6..code3 is below 3
xoff3_down1 off3 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_down2 off3 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_down3 off3 code4 off3_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_down4 off3_down_stack1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_up1 off3 code6 off3_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_up2 off3_up_stack1 code5 off3_up_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_up3 off3_up_stack2 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_up4 off3_up_stack2 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off4 while code6..code3 is below 4
xoff4_down1 off4 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4_down2 off4 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4_up1 off4 code6 off4_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4_up2 off4_up_stack1 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off5 while code6..code3 is below 5
xoff5_down1 off5 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_down2 off5 code5 off5_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_down3 off5_down_stack1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_down4 off5_down_stack1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_up1 off5 code6 off5_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_up2 off5_up_stack1 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_up3 off5_up_stack1 code4 off5_up_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5_up4 off5_up_stack2 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off6 while code6..code3 is below 6
xoff6_down1 off6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6_down2 off6 code5 off6_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6_down3 off6_down_stack1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6_up1 off6 code6 off6_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6_up2 off6_up_stack1 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6_up3 off6_up_stack1 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off7 while code6..code3 is below 7
xoff7_down1 off7 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_down2 off7 code5 off7_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_down3 off7_down_stack1 code4 off7_down_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_down4 off7_down_stack2 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_up1 off7 code6 off7_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_up2 off7_up_stack1 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_up3 off7_up_stack1 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff7_up4 off7_up_stack1 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off8 while code6..code3 is below 8
xoff8_down1 off8 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff8_up1 off8 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off9 while code6..code3 is below 9
xoff9_down1 off9 code6 off9_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_down2 off9_down_stack1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_down3 off9_down_stack1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_down4 off9_down_stack1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_up1 off9 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_up2 off9 code5 off9_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_up3 off9_up_stack1 code4 off9_up_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff9_up4 off9_up_stack2 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off10 while code6..code3 is below 10
xoff10_down1 off10 code6 off10_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10_down2 off10_down_stack1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10_down3 off10_down_stack1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10_up1 off10 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10_up2 off10 code5 off10_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff10_up3 off10_up_stack1 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off11 while code6..code3 is below 11
xoff11_down1 off11 code6 off11_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_down2 off11_down_stack1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_down3 off11_down_stack1 code4 off11_down_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_down4 off11_down_stack2 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_up1 off11 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_up2 off11 code5 off11_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_up3 off11_up_stack1 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff11_up4 off11_up_stack1 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off12 while code6..code3 is below 12
xoff12_down1 off12 code6 off12_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff12_down2 off12_down_stack1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff12_up1 off12 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff12_up2 off12 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off13 while code6..code3 is below 13
xoff13_down1 off13 code6 off13_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_down2 off13_down_stack1 code5 off13_down_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_down3 off13_down_stack2 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_down4 off13_down_stack2 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_up1 off13 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_up2 off13 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_up3 off13 code4 off13_up_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff13_up4 off13_up_stack1 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off14 while code6..code3 is below 14
xoff14_down1 off14 code6 off14_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14_down2 off14_down_stack1 code5 off14_down_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14_down3 off14_down_stack2 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14_up1 off14 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14_up2 off14 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff14_up3 off14 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off15 while code6..code3 is below 15
xoff15_down1 off15 code6 off15_down_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_down2 off15_down_stack1 code5 off15_down_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_down3 off15_down_stack2 code4 off15_down_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_down4 off15_down_stack3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_up1 off15 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_up2 off15 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_up3 off15 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff15_up4 off15 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deskew_line_decoder

* two inverters with eight units of load on each node
.subckt deskew_line_cell in out off vdd vss

* chain
xfirst_up middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfirst_down middle in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsecond_up out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsecond_down out middle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* select lines
* Each node has its own pair, driven by 2.52/5.04 inverters. A pair shared by both nodes
* carried the first edge into the second through the gate capacitance, and weaker drivers
* let the lines remember the last edge. Both stretched the high time at ss.
xmiddle_select_up middle_select off vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle_select_down middle_select off vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle_select_n_up middle_select_n middle_select vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle_select_n_down middle_select_n middle_select vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter_select_up outer_select off vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter_select_down outer_select off vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter_select_n_up outer_select_n outer_select vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter_select_n_down outer_select_n outer_select vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* loads
* A unit is one 0.42/0.25 pass gate, whose channel and plate junctions are the load.
* Fingers keep their own diffusions, so a group is exactly eight units.
xmiddle_pass_n middle middle_select middle_plate vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xmiddle_pass_p middle middle_select_n middle_plate vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xouter_pass_n out outer_select outer_plate vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xouter_pass_p out outer_select_n outer_plate vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36

* wire estimates, metal1 at about 0.12 fF/um
* chain nodes, 8 um along each load group and on to the next inverter
cmiddle middle vss 1f
cout out vss 1f
* select lines, 5 um across the group
cmiddle_select middle_select vss 0.6f
cmiddle_select_n middle_select_n vss 0.6f
couter_select outer_select vss 0.6f
couter_select_n outer_select_n vss 0.6f
* plates, 5 um of local interconnect joining the fingers
cmiddle_plate middle_plate vss 0.5f
couter_plate outer_plate vss 0.5f
.ends deskew_line_cell

* two inverters with the binary units
.subckt deskew_line_fine in out code0 code1 code2 vdd vss

* chain
xfirst_up middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfirst_down middle in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsecond_up out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsecond_down out middle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 1 unit on code0
xmiddle0_select_n_up middle0_select_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle0_select_n_down middle0_select_n code0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle0_select_up middle0_select middle0_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle0_select_down middle0_select middle0_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter0_select_n_up outer0_select_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter0_select_n_down outer0_select_n code0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter0_select_up outer0_select outer0_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter0_select_down outer0_select outer0_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle0_pass_n middle middle0_select middle0_plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiddle0_pass_p middle middle0_select_n middle0_plate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xouter0_pass_n out outer0_select outer0_plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xouter0_pass_p out outer0_select_n outer0_plate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 2 units on code1
xmiddle1_select_n_up middle1_select_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle1_select_n_down middle1_select_n code1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle1_select_up middle1_select middle1_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle1_select_down middle1_select middle1_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter1_select_n_up outer1_select_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter1_select_n_down outer1_select_n code1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter1_select_up outer1_select outer1_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter1_select_down outer1_select outer1_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle1_pass_n middle middle1_select middle1_plate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xmiddle1_pass_p middle middle1_select_n middle1_plate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xouter1_pass_n out outer1_select outer1_plate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xouter1_pass_p out outer1_select_n outer1_plate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* 4 units on code2
xmiddle2_select_n_up middle2_select_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle2_select_n_down middle2_select_n code2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle2_select_up middle2_select middle2_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle2_select_down middle2_select middle2_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter2_select_n_up outer2_select_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter2_select_n_down outer2_select_n code2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter2_select_up outer2_select outer2_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter2_select_down outer2_select outer2_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle2_pass_n middle middle2_select middle2_plate vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xmiddle2_pass_p middle middle2_select_n middle2_plate vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xouter2_pass_n out outer2_select outer2_plate vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xouter2_pass_p out outer2_select_n outer2_plate vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68

* wire estimates, metal1 at about 0.12 fF/um
* chain nodes, 8 um past the three load groups
cmiddle middle vss 1f
cout out vss 1f
* select lines, 3 um each
cmiddle0_select middle0_select vss 0.4f
cmiddle0_select_n middle0_select_n vss 0.4f
couter0_select outer0_select vss 0.4f
couter0_select_n outer0_select_n vss 0.4f
cmiddle1_select middle1_select vss 0.4f
cmiddle1_select_n middle1_select_n vss 0.4f
couter1_select outer1_select vss 0.4f
couter1_select_n outer1_select_n vss 0.4f
cmiddle2_select middle2_select vss 0.4f
cmiddle2_select_n middle2_select_n vss 0.4f
couter2_select outer2_select vss 0.4f
couter2_select_n outer2_select_n vss 0.4f
.ends deskew_line_fine

.subckt deskew_line in code0 code1 code2 code3 code4 code5 code6 clk clkb vdd vss

* input stage
xinput in head vdd vss deskew_line_input

* upper bits
xdecoder code3 code4 code5 code6 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 off15 vdd vss deskew_line_decoder

* loaded chain, groups filled from the input end
xfine head tap1 code0 code1 code2 vdd vss deskew_line_fine
xcell1 tap1 tap2 off1 vdd vss deskew_line_cell
xcell2 tap2 tap3 off2 vdd vss deskew_line_cell
xcell3 tap3 tap4 off3 vdd vss deskew_line_cell
xcell4 tap4 tap5 off4 vdd vss deskew_line_cell
xcell5 tap5 tap6 off5 vdd vss deskew_line_cell
xcell6 tap6 tap7 off6 vdd vss deskew_line_cell
xcell7 tap7 tap8 off7 vdd vss deskew_line_cell
xcell8 tap8 tap9 off8 vdd vss deskew_line_cell
xcell9 tap9 tap10 off9 vdd vss deskew_line_cell
xcell10 tap10 tap11 off10 vdd vss deskew_line_cell
xcell11 tap11 tap12 off11 vdd vss deskew_line_cell
xcell12 tap12 tap13 off12 vdd vss deskew_line_cell
xcell13 tap13 tap14 off13 vdd vss deskew_line_cell
xcell14 tap14 tap15 off14 vdd vss deskew_line_cell
xcell15 tap15 tap16 off15 vdd vss deskew_line_cell

* cell never selected, so that the last cell sees the same next stage as the others
xdummy tap16 tail vdd vdd vss deskew_line_cell

* predriver, a threefold step toward the splitter
xlaunch_up launch tail vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 nf=1 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xlaunch_down launch tail vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* phase splitter
* pfet of 4.2 um holds the high time of clk within 3.5 ps at tt over all codes
xearly_up early launch vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xearly_down early launch vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate sized to match the early inverter delay, clk and clkb cross within 3 ps at tt
xpass_n launch vdd early_b vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xpass_p launch vss early_b vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* weak keepers pull early and early_b into step
xkeep_up early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_down early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_b_up early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_b_down early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drivers
* clk follows in, each output carries a slicer and a deserializer clock input, about 75 fF
xclk_up clk early vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclk_down clk early vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkb_up clkb early_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclkb_down clkb early_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
* input, 10 um of metal2 from the spine tap to the input stage
cin in vss 1.2f
* code bits, 20 um of metal2 from the lane's control pins
ccode0 code0 vss 2.4f
ccode1 code1 vss 2.4f
ccode2 code2 vss 2.4f
ccode3 code3 vss 2.4f
ccode4 code4 vss 2.4f
ccode5 code5 vss 2.4f
ccode6 code6 vss 2.4f
* group selects, metal2 from the decoder at the input end to cells placed every 12 um
coff1 off1 vss 1.4f
coff2 off2 vss 2.9f
coff3 off3 vss 4.3f
coff4 off4 vss 5.8f
coff5 off5 vss 7.2f
coff6 off6 vss 8.6f
coff7 off7 vss 10f
coff8 off8 vss 11.5f
coff9 off9 vss 13f
coff10 off10 vss 14.4f
coff11 off11 vss 15.8f
coff12 off12 vss 17.3f
coff13 off13 vss 18.7f
coff14 off14 vss 20.2f
coff15 off15 vss 21.6f
* buffer nets, 6 um of metal1 each, and 10 um from the splitter to the output drivers
claunch launch vss 0.7f
cearly early vss 1.2f
cearly_b early_b vss 1.2f
.ends deskew_line
