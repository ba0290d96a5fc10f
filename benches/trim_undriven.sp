kedbiasref start-up from a 10 us supply ramp with the trim pins open, low range
.include ../ip/kedbiasref.sp
.include load.sp

* SUPPLY AND PINS
* The trim pins are open through the ramp: each has 1000 TOhm to VSS, a
* thousandth of the 1 TOhm shunt (rshunt) that the configuration puts on
* every node. For the value that the output must reach, the same IP has its
* pins held at c = 0 (all low) through 1 kOhm after the transient, which
* cost about half as much as a second, driven IP through the transient.
Vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE OPEN6 OPEN5 OPEN4 OPEN3 OPEN2 OPEN1 OPEN0 IOUT kedbiasref
Rpin6 OPEN6 0 1e15
Rpin5 OPEN5 0 1e15
Rpin4 OPEN4 0 1e15
Rpin3 OPEN3 0 1e15
Rpin2 OPEN2 0 1e15
Rpin1 OPEN1 0 1e15
Rpin0 OPEN0 0 1e15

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
wrdata trim_undriven.dat iout supply

* ERROR 20 US AFTER THE RAMP
* The supply's DC value is its final level, so the operating point with the
* pins held low is the state at c = 0 that the output must reach.
alter rpin6 1k
alter rpin5 1k
alter rpin4 1k
alter rpin3 1k
alter rpin2 1k
alter rpin1 1k
alter rpin0 1k
op
let settle_error_pct = abs(tran1.early - i(vout)) / i(vout) * 100
print settle_error_pct
.endc
