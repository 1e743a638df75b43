* offset loop hand-over drift
.include ../circuits/tia.sp
.include ../circuits/dcoc.sp
.include ../circuits/vref_gen.sp
.include ../circuits/pad_esd.sp

* supplies and controls
vdd vdd 0 {vdd}
vhigh gain_on 0 {vdd}
rgain gain_on gain_high 1k
* fast mode ends in the middle of the last preamble bit, where the output is at its peak
vfast fast_source 0 pwl(0 {vdd} 16.75n {vdd} 16.85n 0)
rfast fast_source fast 1k

* far driver and long route at DC
* The pattern starts from the driver's midpoint, so that the operating point holds the loop
* where the data's mean needs it. 32 bits of 1010 from 1 ns, then PRBS7 from 17 ns, with
* 100 ps edges as they arrive through the route. The PWL is one period of sicfwd.prbs.prbs7 from
* its all-ones seed, edges ending on the bit boundaries, repeated.
vmidpoint midpoint 0 {vdd_far/2}
vpreamble preamble midpoint pwl(
+ 0p 0 950p 0 1050p {vdd_far/2} 1450p {vdd_far/2} 1550p {-vdd_far/2} 1950p {-vdd_far/2} 2050p {vdd_far/2} 2450p {vdd_far/2}
+ 2550p {-vdd_far/2} 2950p {-vdd_far/2} 3050p {vdd_far/2} 3450p {vdd_far/2} 3550p {-vdd_far/2} 3950p {-vdd_far/2} 4050p {vdd_far/2} 4450p {vdd_far/2}
+ 4550p {-vdd_far/2} 4950p {-vdd_far/2} 5050p {vdd_far/2} 5450p {vdd_far/2} 5550p {-vdd_far/2} 5950p {-vdd_far/2} 6050p {vdd_far/2} 6450p {vdd_far/2}
+ 6550p {-vdd_far/2} 6950p {-vdd_far/2} 7050p {vdd_far/2} 7450p {vdd_far/2} 7550p {-vdd_far/2} 7950p {-vdd_far/2} 8050p {vdd_far/2} 8450p {vdd_far/2}
+ 8550p {-vdd_far/2} 8950p {-vdd_far/2} 9050p {vdd_far/2} 9450p {vdd_far/2} 9550p {-vdd_far/2} 9950p {-vdd_far/2} 10050p {vdd_far/2} 10450p {vdd_far/2}
+ 10550p {-vdd_far/2} 10950p {-vdd_far/2} 11050p {vdd_far/2} 11450p {vdd_far/2} 11550p {-vdd_far/2} 11950p {-vdd_far/2} 12050p {vdd_far/2} 12450p {vdd_far/2}
+ 12550p {-vdd_far/2} 12950p {-vdd_far/2} 13050p {vdd_far/2} 13450p {vdd_far/2} 13550p {-vdd_far/2} 13950p {-vdd_far/2} 14050p {vdd_far/2} 14450p {vdd_far/2}
+ 14550p {-vdd_far/2} 14950p {-vdd_far/2} 15050p {vdd_far/2} 15450p {vdd_far/2} 15550p {-vdd_far/2} 15950p {-vdd_far/2} 16050p {vdd_far/2} 16450p {vdd_far/2}
+ 16550p {-vdd_far/2})
vprbs drive preamble pwl(
+ 0p 0 2900p 0 3000p {vdd_far} 3400p {vdd_far} 3500p 0 5900p 0 6000p {vdd_far} 6900p {vdd_far}
+ 7000p 0 8900p 0 9000p {vdd_far} 9400p {vdd_far} 9500p 0 9900p 0 10000p {vdd_far} 10400p {vdd_far}
+ 10500p 0 11900p 0 12000p {vdd_far} 13900p {vdd_far} 14000p 0 14900p 0 15000p {vdd_far} 15400p {vdd_far}
+ 15500p 0 16900p 0 17000p {vdd_far} 17400p {vdd_far} 17500p 0 17900p 0 18000p {vdd_far} 18900p {vdd_far}
+ 19000p 0 19900p 0 20000p {vdd_far} 21400p {vdd_far} 21500p 0 21900p 0 22000p {vdd_far} 22400p {vdd_far}
+ 22500p 0 22900p 0 23000p {vdd_far} 23400p {vdd_far} 23500p 0 24400p 0 24500p {vdd_far} 26900p {vdd_far}
+ 27000p 0 27400p 0 27500p {vdd_far} 27900p {vdd_far} 28000p 0 29900p 0 30000p {vdd_far} 31400p {vdd_far}
+ 31500p 0 32900p 0 33000p {vdd_far} 33400p {vdd_far} 33500p 0 34400p 0 34500p {vdd_far} 34900p {vdd_far}
+ 35000p 0 35900p 0 36000p {vdd_far} 36900p {vdd_far} 37000p 0 37400p 0 37500p {vdd_far} 38400p {vdd_far}
+ 38500p 0 38900p 0 39000p {vdd_far} 39400p {vdd_far} 39500p 0 39900p 0 40000p {vdd_far} 40900p {vdd_far}
+ 41000p 0 41400p 0 41500p {vdd_far} 43400p {vdd_far} 43500p 0 43900p 0 44000p {vdd_far} 44900p {vdd_far}
+ 45000p 0 46400p 0 46500p {vdd_far} 47400p {vdd_far} 47500p 0 47900p 0 48000p {vdd_far} 48400p {vdd_far}
+ 48500p 0 49400p 0 49500p {vdd_far} 49900p {vdd_far} 50000p 0 50400p 0 50500p {vdd_far} 51900p {vdd_far}
+ 52000p 0 52400p 0 52500p {vdd_far} 53900p {vdd_far} 54000p 0 54900p 0 55000p {vdd_far} 55900p {vdd_far}
+ 56000p 0 56900p 0 57000p {vdd_far} 57400p {vdd_far} 57500p 0 57900p 0 58000p {vdd_far} 58400p {vdd_far}
+ 58500p 0 58900p 0 59000p {vdd_far} 59400p {vdd_far} 59500p 0 59900p 0 60000p {vdd_far} 63400p {vdd_far}
+ 63500p 0
+ r=0 td=17n)
rdrive drive in 437

* receiver with its slicer loads
xpad in vdd 0 pad_esd
xtia in out gain_high vdd 0 tia
xslicea 0 out 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsliceb 0 out 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire out 0 6f
xdcoc out vref in mean fast 0 iref vdd 0 dcoc
xvref vref vdd 0 vref_gen
iref vdd iref dc 20u
rref vdd iref 1meg

.control
* the midpoint offset sets the operating point, then the preamble and 2 us of PRBS7
op
tran 10p 2.0805u 0 20p
.endc
.include dcoc_handover_measure.sp
.end
