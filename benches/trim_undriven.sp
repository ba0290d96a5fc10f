kedbiasref start-up from a 10 us supply ramp with the trim pins open, low range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp

* SUPPLY AND PINS
* Xopen has its trim pins left open. Xdriven is held at c = 0 through 1 kOhm
* and gives the value that Xopen must reach.
Vdd VDD 0 PWL(0 0 10u {vdd})
Ren VDD EN 1k
Rrange RANGE 0 1k
Xopen VDD 0 EN RANGE OPEN6 OPEN5 OPEN4 OPEN3 OPEN2 OPEN1 OPEN0 IOUTOPEN kedbiasref
Xdriven VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUTDRIVEN kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code=0 high={vdd}

* LOADS
Voutopen IOUTOPEN LDOPEN 0
Xloadopen LDOPEN 0 bench_load
Voutdriven IOUTDRIVEN LDDRIVEN 0
Xloaddriven LDDRIVEN 0 bench_load

.control
set wr_vecnames
set wr_singlescale
save i(voutopen) i(voutdriven) v(vdd)
tran 20n 90u

* ERROR 20 US AFTER THE RAMP
meas tran early find i(voutopen) at=30u
meas tran final avg i(voutdriven) from=80u to=90u
let settle_error_pct = abs(early - final) / final * 100
print settle_error_pct

* WAVEFORMS
let iout = i(voutopen)
let supply = v(vdd)
wrdata trim_undriven.dat iout supply
.endc
