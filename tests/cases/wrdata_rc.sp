* wrdata rc case
* Generator of wrdata_rc.txt, the committed input of the waveform reader's tests: ngspice -b wrdata_rc.sp
v1 a 0 pulse(0 1 0 1n 1n 3n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 2n 0 0.1n
.control
set num_threads=1
set numdgt=10
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
