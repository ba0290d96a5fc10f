kedbiasref start-up from enable, supply already up, low range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ven ENS 0 DC {vdd} PWL(0 0 5u 0 5.01u {vdd})
Ren ENS EN 1k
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
* The time step may run to 50 times the truncation-error estimate in place
* of 7, which took the run at typical from 34.0 s to 26.4 s. The settle
* error moved by under 0.4 % of its own value (0.0004 % of the current) at
* every corner and code. The power-down and trim-search decks stopped with
* 'timestep too small' at one corner with it, and keep 7.
option trtol=50
set wr_vecnames
set wr_singlescale
save i(vout) v(en)
tran 20n 26u
meas tran early find i(vout) at=25.01u

* WAVEFORMS
let iout = i(vout)
let enable = v(en)
wrdata startup_enable.dat iout enable

* ERROR 20 US AFTER ENABLE
* Each PWL source carries its final level as its DC value, so the operating
* point after the transient is the state that the output settles to.
op
let settle_error_pct = abs(tran1.early - i(vout)) / i(vout) * 100
print settle_error_pct
.endc
