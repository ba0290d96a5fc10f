kedbiasref drift, both ranges, -40 to 125 C
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Vrange RANGES 0 0
Rrange RANGES RANGE 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

* One IP runs both ranges, low first, so both curves come from one die.
* Each sweep runs from hot to cold. Upwards from -40 C most points took
* over 100 Newton iterations and fell back to a new operating point.
* A temperature point costs about 0.5 s of model set-up, so the sweep takes
* 16.5 K steps. 27 C is read between 26 and 42.5 C, and the box drift moved
* by at most 0.004 % against 5 K steps at the five corners.
* Each sweep's first operating point goes straight to gmin stepping in fine
* steps, because the three self-biased loops and the start-up circuit give
* it more than one state to fall into. About half the sweeps fall back to a
* new operating point at the step to -40 C, with 15 or 40 iterations a step
* alike (and at typical with 300), so a step is given 15.
.control
option noopiter gminfactor=3 itl2=15
set wr_vecnames
set wr_singlescale
save i(vout) vdd
dc temp 125 -40 -16.5
let iout = i(vout)
wrdata drift_low.dat iout
let supply = v(vdd)[0]
alter vrange dc = $&supply
dc temp 125 -40 -16.5
let iout = i(vout)
wrdata drift_high.dat iout
.endc
