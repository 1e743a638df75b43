* hand-over measurement on a trace that ends early, written by tests/cases/make_dcoc_handover.py

* reference at 0.8 V
vvref vref 0 0.8
rvref vref 0 1meg

* mean node 12 mV above vref at the hand-over
vmean mean 0 0.812
rmean mean 0 1meg

* output 20 mV above vref in the preamble, 5 mV from 17 ns, 11 mV in period 10 and 2 mV in period 20
vout out 0 pwl(
+ 0.000n 0.8200 16.999n 0.8200 17.000n 0.8050 80.499n 0.8050 80.500n 0.8050 143.999n 0.8050
+ 144.000n 0.8050 207.499n 0.8050 207.500n 0.8050 270.999n 0.8050 271.000n 0.8050 334.499n 0.8050
+ 334.500n 0.8050 397.999n 0.8050 398.000n 0.8050 461.499n 0.8050 461.500n 0.8050 524.999n 0.8050
+ 525.000n 0.8050 588.499n 0.8050 588.500n 0.8050 651.999n 0.8050 652.000n 0.8110 715.499n 0.8110
+ 715.500n 0.8050 778.999n 0.8050 779.000n 0.8050 842.499n 0.8050 842.500n 0.8050 905.999n 0.8050
+ 906.000n 0.8050 969.499n 0.8050 969.500n 0.8050 1032.999n 0.8050 1033.000n 0.8050 1096.499n 0.8050
+ 1096.500n 0.8050 1159.999n 0.8050 1160.000n 0.8050 1223.499n 0.8050 1223.500n 0.8050 1286.999n 0.8050
+ 1287.000n 0.8020 1350.499n 0.8020 1350.500n 0.8050 1413.999n 0.8050 1414.000n 0.8050 1477.499n 0.8050
+ 1477.500n 0.8050 1540.999n 0.8050 1541.000n 0.8050 1604.499n 0.8050 1604.500n 0.8050 1667.999n 0.8050
+ 1668.000n 0.8050 1731.499n 0.8050 1731.500n 0.8050 1794.999n 0.8050 1795.000n 0.8050 1858.499n 0.8050
+ 1858.500n 0.8050 1921.999n 0.8050 1922.000n 0.8050 1985.499n 0.8050 1985.500n 0.8050 2048.999n 0.8050
)
rout out 0 1meg

.control
tran 1n 1.5u 0 1n
.endc
.include ../../benches/dcoc_handover_measure.sp
.end
