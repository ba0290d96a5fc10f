Generated drift.dat: 1 V across 100k with tc1=1e-3 tc2=2e-6, -40 to 125 C
V1 in 0 1
R1 in 0 100k tc1=1e-3 tc2=2e-6
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp -40 125 15
let iout = -i(V1)
wrdata drift.dat iout
.endc
.end
