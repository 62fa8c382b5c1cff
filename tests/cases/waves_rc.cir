RC low-pass driven by a 1 ns ramp, writes waves_rc.txt for the wrdata tests
* Run here with "ngspice -b waves_rc.cir"; the output file is committed.
Vin in 0 pwl(0 0 1n 0 2n 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 4n 0 20p
wrdata waves_rc.txt v(in) v(out)
quit
.endc
.end
