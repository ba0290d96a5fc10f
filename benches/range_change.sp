kedbiasref range change while running, up at 40 us and down at 300 us
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ven ENS 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ENS EN 1k
Vrange RANGES 0 PWL(0 0 40u 0 40.01u {vdd} 300u {vdd} 300.01u 0)
Rrange RANGES RANGE 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

.control
* The three self-biased loops and the start-up circuit give the operating
* point more than one state to fall into. Gmin stepping in fine steps finds
* the running state at every corner, where coarse steps did not. It starts
* at once: in the drift and ratio decks at typical a first Newton attempt
* from the initial guess did not converge and cost about 100 iterations, and
* with 15 iterations a gmin step in place of 40 the drift deck's first
* operating point took 385 iterations in place of 949.
option noopiter gminfactor=3 itl2=15
set wr_vecnames
set wr_singlescale
save i(vout)
tran 20n 560u

* SETTLING TO 1 %
* Each settled value is the average of the last 10 us before the next edge.
meas tran high avg i(vout) from=290u to=300u
meas tran low avg i(vout) from=550u to=560u
let error_up = abs(i(vout) - high) / high * 100
let error_down = abs(i(vout) - low) / low * 100
meas tran up_at when error_up=1 fall=last from=40u to=300u
meas tran down_at when error_down=1 fall=last from=300u to=560u
let range_up_settle_us = (up_at - 40u) * 1e6
let range_down_settle_us = (down_at - 300u) * 1e6
print range_up_settle_us
print range_down_settle_us

* WAVEFORMS
let iout = i(vout)
wrdata range_change.dat iout
.endc
