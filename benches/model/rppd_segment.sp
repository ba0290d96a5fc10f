kedbiasref rppd unit segment of R1 and R1a over temperature
* One 20 um segment with its body on VSS, biased near the 30 mV that each
* segment of R1 and R1a carries at 5 uA.
Vseg TOP 0 30m
XRSEG TOP 0 0 rppd w=1u l=20u b=0

.control
set wr_vecnames
set wr_singlescale
dc temp -40 125 5
let rseg = v(top) / -i(vseg)
wrdata rppd_segment.dat rseg
.endc
