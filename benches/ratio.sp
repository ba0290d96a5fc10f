kedbiasref range ratio, one mismatch sample
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

Vdd VDD 0 {vdd}
Ren VDD EN 1k
Vrange RANGES 0 0
Rrange RANGES RANGE 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}
Vout IOUT LD 0
Xload LD 0 bench_load

* RANGE is raised to the supply after the first operating point, so both
* ranges are read on the same mismatch draw. Each operating point steps
* gmin finely, as in the drift deck.
.control
option noopiter gminfactor=3 itl2=15
op
let low = i(vout)
let supply = v(vdd)
alter vrange dc = $&supply
op
let ratio_error_pct = (i(vout) / op1.low / 4 - 1) * 100
print ratio_error_pct
.endc
