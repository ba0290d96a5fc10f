kedbiasref supply ripple, 10 Hz to 10 MHz, low range, then high range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

Vdd VDD 0 {vdd} ac 1
Ren VDD EN 1k
* RANGE goes to VSS through 1 kOhm, then to VDD for the high range. The
* other resistor stands open at 1 POhm.
Rrange RANGE 0 1k
Rrange_high VDD RANGE 1e15
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}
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
op
let idc = i(vout)
ac dec 10 10 10Meg
let ripple = mag(i(vout)) / op1.idc * 100
wrdata ripple.dat ripple

* FIGURE AT 100 KHZ
meas ac ripple_100k find ripple at=100k
let ripple_pct_per_v = ripple_100k
print ripple_pct_per_v

* WORST FROM 10 HZ TO 10 MHZ
meas ac ripple_peak max ripple
let ripple_peak_pct_per_v = ripple_peak
print ripple_peak_pct_per_v

* HIGH RANGE
alter rrange = 1e15
alter rrange_high = 1k
op
let idc = i(vout)
ac lin 1 100k 100k
let ripple_high_pct_per_v = mag(i(vout)) / op2.idc * 100
print ripple_high_pct_per_v
.endc
