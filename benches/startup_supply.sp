kedbiasref start-up from a 10 us supply ramp, enable tied high, low range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
Ren VDD EN 1k
Rrange RANGE 0 1k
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
save i(vout) v(vdd)
tran 20n 31u
meas tran early find i(vout) at=30u

* WAVEFORMS
let iout = i(vout)
let supply = v(vdd)
wrdata startup_supply.dat iout supply

* ERROR 20 US AFTER THE RAMP
* The supply's DC value is its final level, so the operating point after the
* transient is the state that the output settles to.
op
let settle_error_pct = abs(tran1.early - i(vout)) / i(vout) * 100
print settle_error_pct
.endc
