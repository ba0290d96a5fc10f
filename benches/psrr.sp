kedbiasref supply ripple at 100 kHz, low range
.include ../ip/kedbiasref.sp
.include load.sp

Vdd VDD 0 {vdd} ac 1
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE IOUT kedbiasref
Vout IOUT LD 0
Xload LD 0 bench_load

.control
op
let idc = i(vout)
ac lin 1 100k 100k
let ripple_pct_per_v = mag(i(vout)) / op1.idc * 100
print ripple_pct_per_v
.endc
