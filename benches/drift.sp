kedbiasref drift, both ranges, -40 to 125 C
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Renlow VDD ENLOW 1k
Rrangelow RANGELOW 0 1k
Renhigh VDD ENHIGH 1k
Rrangehigh VDD RANGEHIGH 1k
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* ONE IP IN EACH RANGE
Xlow VDD 0 ENLOW RANGELOW TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUTLOW kedbiasref
Voutlow IOUTLOW LDLOW 0
Xloadlow LDLOW 0 bench_load
Xhigh VDD 0 ENHIGH RANGEHIGH TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUTHIGH kedbiasref
Vouthigh IOUTHIGH LDHIGH 0
Xloadhigh LDHIGH 0 bench_load

.control
set wr_vecnames
set wr_singlescale
dc temp -40 125 5
let iout = i(voutlow)
wrdata drift_low.dat iout
let iout = i(vouthigh)
wrdata drift_high.dat iout
.endc
