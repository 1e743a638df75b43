* deskew line

* input stage, also the spine load of each other lane
* 0.84/2.52 for equal rise and fall, so the line holds the duty cycle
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

* two inverters with the binary units
.subckt deskew_line_fine in out code0 code1 code2 vdd vss

* chain, 1.26/3.78 so that the two loaded nodes add little to the code-0 delay
xfirst_up middle in vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14
xfirst_down middle in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsecond_up out middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14
xsecond_down out middle vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* 1 unit on code0
* A unit is a 0.63/0.36 pass gate, sized so that eight units match one turnaround cell at tt, ss and ff.
xmiddle0_select_n_up middle0_select_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle0_select_n_down middle0_select_n code0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle0_select_up middle0_select middle0_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle0_select_down middle0_select middle0_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter0_select_n_up outer0_select_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter0_select_n_down outer0_select_n code0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter0_select_up outer0_select outer0_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter0_select_down outer0_select outer0_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle0_pass_n middle middle0_select middle0_plate vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.36 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmiddle0_pass_p middle middle0_select_n middle0_plate vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.36 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xouter0_pass_n out outer0_select outer0_plate vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.36 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xouter0_pass_p out outer0_select_n outer0_plate vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.36 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* 2 units on code1
xmiddle1_select_n_up middle1_select_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle1_select_n_down middle1_select_n code1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle1_select_up middle1_select middle1_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle1_select_down middle1_select middle1_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter1_select_n_up outer1_select_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter1_select_n_down outer1_select_n code1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter1_select_up outer1_select outer1_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter1_select_down outer1_select outer1_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle1_pass_n middle middle1_select middle1_plate vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.36 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xmiddle1_pass_p middle middle1_select_n middle1_plate vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.36 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xouter1_pass_n out outer1_select outer1_plate vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.36 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68
xouter1_pass_p out outer1_select_n outer1_plate vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.36 nf=2 ad=0.3654 as=0.3654 pd=3.68 ps=3.68

* 4 units on code2
xmiddle2_select_n_up middle2_select_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle2_select_n_down middle2_select_n code2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle2_select_up middle2_select middle2_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmiddle2_select_down middle2_select middle2_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter2_select_n_up outer2_select_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter2_select_n_down outer2_select_n code2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xouter2_select_up outer2_select outer2_select_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xouter2_select_down outer2_select outer2_select_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmiddle2_pass_n middle middle2_select middle2_plate vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.36 nf=4 ad=0.7308 as=0.7308 pd=7.36 ps=7.36
xmiddle2_pass_p middle middle2_select_n middle2_plate vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.36 nf=4 ad=0.7308 as=0.7308 pd=7.36 ps=7.36
xouter2_pass_n out outer2_select outer2_plate vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.36 nf=4 ad=0.7308 as=0.7308 pd=7.36 ps=7.36
xouter2_pass_p out outer2_select_n outer2_plate vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.36 nf=4 ad=0.7308 as=0.7308 pd=7.36 ps=7.36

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

* turnaround cell
* Every gate is a NAND2 of 1.26/2.52. With the turn gate equal to the others, a cell adds the same
* delay on both edges and at both polarities of its input, so the coarse steps do not alternate.
.subckt deskew_line_cell forward next back_in back_out pass turn vdd vss

* forward gate, passes the edge on while pass is high
xforward_up_a next forward vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xforward_up_b next pass vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xforward_down_a next forward forward_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xforward_down_b forward_stack pass vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* turn gate, sends the edge back while turn is high
xturn_up_a turned forward vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xturn_up_b turned turn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xturn_down_a turned forward turn_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xturn_down_b turn_stack turn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* back gate, back_in on the device next to the output because the edge passes it once a cell
xback_up_a back_out back_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xback_up_b back_out turned vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xback_down_a back_out back_in back_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xback_down_b back_stack turned vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wire estimates, metal1 at about 0.12 fF/um
* forward and back wires, 6 um to the next cell, and 2.5 um from the turn gate
cnext next vss 0.7f
cback_out back_out vss 0.7f
cturned turned vss 0.3f
.ends deskew_line_cell

* cell select
* Pass and turn are both high for a few gate delays whenever the code moves, pass rising before turn
* falls and turn rising before pass falls. A move of one cell then leaves the back gate of the
* turning cell held until the new path has settled, so no runt pulse reaches clk while the line is
* steady high or low. Two minimum inverters set the overlap.
.subckt deskew_line_select off pass turn vdd vss
xon_up on off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_down on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled gates, minimum sizes because the code is static
xpass_up_a pass off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_up_b pass turn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_down_a pass off pass_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_down_b pass_stack turn_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_up_a turn on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_up_b turn pass_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_down_a turn on turn_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_down_b turn_stack pass_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* overlap delays
xpass_delay_up pass_delay pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_delay_down pass_delay pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_late_up pass_late pass_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_late_down pass_late pass_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xturn_delay_up turn_delay turn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_delay_down turn_delay turn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xturn_late_up turn_late turn_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xturn_late_down turn_late turn_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates, 3 um of metal1 to the cell
cpass pass vss 0.4f
cturn turn vss 0.4f
.ends deskew_line_select

* The edge runs forward through as many cells as the upper bits count and then turns back, so
* code 0 passes the fine loads, one turn and the buffers, and no idle cell. A chain with a switched
* load on every stage kept all its stages in the path at every code.
.subckt deskew_line in code0 code1 code2 code3 code4 code5 code6 clk clkb vdd vss

* input stage
xinput in head vdd vss deskew_line_input

* upper bits
xdecoder code3 code4 code5 code6 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 off15 vdd vss deskew_line_decoder

* fine loads ahead of the cells
xfine head forward0 code0 code1 code2 vdd vss deskew_line_fine

* cell selects, cell k passes the edge on while the upper bits are above k
xselect0 off1 pass0 turn0 vdd vss deskew_line_select
xselect1 off2 pass1 turn1 vdd vss deskew_line_select
xselect2 off3 pass2 turn2 vdd vss deskew_line_select
xselect3 off4 pass3 turn3 vdd vss deskew_line_select
xselect4 off5 pass4 turn4 vdd vss deskew_line_select
xselect5 off6 pass5 turn5 vdd vss deskew_line_select
xselect6 off7 pass6 turn6 vdd vss deskew_line_select
xselect7 off8 pass7 turn7 vdd vss deskew_line_select
xselect8 off9 pass8 turn8 vdd vss deskew_line_select
xselect9 off10 pass9 turn9 vdd vss deskew_line_select
xselect10 off11 pass10 turn10 vdd vss deskew_line_select
xselect11 off12 pass11 turn11 vdd vss deskew_line_select
xselect12 off13 pass12 turn12 vdd vss deskew_line_select
xselect13 off14 pass13 turn13 vdd vss deskew_line_select
xselect14 off15 pass14 turn14 vdd vss deskew_line_select

* cells filled from the input end, the last one always turns
xcell0 forward0 forward1 back1 back0 pass0 turn0 vdd vss deskew_line_cell
xcell1 forward1 forward2 back2 back1 pass1 turn1 vdd vss deskew_line_cell
xcell2 forward2 forward3 back3 back2 pass2 turn2 vdd vss deskew_line_cell
xcell3 forward3 forward4 back4 back3 pass3 turn3 vdd vss deskew_line_cell
xcell4 forward4 forward5 back5 back4 pass4 turn4 vdd vss deskew_line_cell
xcell5 forward5 forward6 back6 back5 pass5 turn5 vdd vss deskew_line_cell
xcell6 forward6 forward7 back7 back6 pass6 turn6 vdd vss deskew_line_cell
xcell7 forward7 forward8 back8 back7 pass7 turn7 vdd vss deskew_line_cell
xcell8 forward8 forward9 back9 back8 pass8 turn8 vdd vss deskew_line_cell
xcell9 forward9 forward10 back10 back9 pass9 turn9 vdd vss deskew_line_cell
xcell10 forward10 forward11 back11 back10 pass10 turn10 vdd vss deskew_line_cell
xcell11 forward11 forward12 back12 back11 pass11 turn11 vdd vss deskew_line_cell
xcell12 forward12 forward13 back13 back12 pass12 turn12 vdd vss deskew_line_cell
xcell13 forward13 forward14 back14 back13 pass13 turn13 vdd vss deskew_line_cell
xcell14 forward14 forward15 back15 back14 pass14 turn14 vdd vss deskew_line_cell
xcell15 forward15 forward16 vdd back15 vss vdd vdd vss deskew_line_cell

* predriver, a twofold step from the back gate toward the splitter
xlaunch_up launch back0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 nf=1 ad=2.192 as=2.192 pd=15.7 ps=15.7
xlaunch_down launch back0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* phase splitter
* pfet of 4.2 um for equal rise and fall, rise and fall delays of clk within 7 ps at tt over all codes
xearly_up early launch vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xearly_down early launch vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate sized to match the early inverter delay, clk and clkb cross within 7 ps at tt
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
* cell selects, metal2 from the decoder at the input end to cells placed every 8 um
coff1 off1 vss 0.96f
coff2 off2 vss 1.9f
coff3 off3 vss 2.9f
coff4 off4 vss 3.8f
coff5 off5 vss 4.8f
coff6 off6 vss 5.8f
coff7 off7 vss 6.7f
coff8 off8 vss 7.7f
coff9 off9 vss 8.6f
coff10 off10 vss 9.6f
coff11 off11 vss 11f
coff12 off12 vss 12f
coff13 off13 vss 12f
coff14 off14 vss 13f
coff15 off15 vss 14f
* unused forward output of the last cell, 6 um of metal1
cforward16 forward16 vss 0.7f
* buffer nets, 6 um of metal1 each, and 10 um from the splitter to the output drivers
claunch launch vss 0.7f
cearly early vss 1.2f
cearly_b early_b vss 1.2f
.ends deskew_line
