* tia wire estimates

* Estimated wire loads of the TIA schematic, moved out of it because LVS refuses ideal capacitors.
* The drawn TIA's extraction stands in their place. Nothing includes this file.
.subckt tia_wires in first second local out feedback miller miller_low gain_low gain_high vss

* 1 um metal1 at 0.12 fF/um, 2 um metal2 at 0.11 fF/um, minimum metal1 at 0.1 fF/um
* 25 um of 1 um metal1 over the first gates, to the Miller and feedback heads
cin in vss 3f
* 30 um of 1 um metal1 from the first drains to the second gates and both resistors
cfirst first vss 3.6f
* 40 um of 1 um metal1 along the second drains and the third gates
csecond second vss 4.8f
* 10 um between the local resistor segments and their switch
clocal local vss 1.2f
* 45 um of 2 um metal2 along the third drains to the feedback resistor and switch
cout out vss 5f
* 15 um of 2 um metal2 from the feedback segments to the switch
cfeedback feedback vss 1.7f
* 10 um from the Miller plates to their resistor and switch
cmiller miller vss 1.2f
cmiller_low miller_low vss 1.2f
* 30 um of gain control to both switches, each phase
cgain_low gain_low vss 3f
cgain_high gain_high vss 3f

.ends tia_wires
