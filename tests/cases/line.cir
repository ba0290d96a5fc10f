Generated line.dat: supply 2.7 to 3.6 V across 330k
Vsup in 0 3.3
R1 in 0 330k
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc Vsup 2.7 3.6 0.1
let iout = -i(Vsup)
wrdata line.dat iout
.endc
.end
