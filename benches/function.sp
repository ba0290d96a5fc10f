kedbiasref function, low and high range, high range again at the compliance limit
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
* EN carries its final level as its DC value, so the operating points after
* the transient run with the IP enabled.
Vdd VDD 0 {vdd}
Ven ENS 0 DC {vdd} PWL(0 0 1u 0 1.01u {vdd})
Ren ENS EN 1k
Vrange RANGES 0 0
Rrange RANGES RANGE 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
* For the last reading the load's source is lifted, so that IOUT sits near
* VDD - 1.0 V.
Vout IOUT LD 0
Xload LD LIFT bench_load
Vlift LIFT 0 0

* The low range is read from the start-up transient. The high range is read
* from operating points, because after a RANGE edge the gate filter settles
* with R_F C_F of 20 to 25 us and a transient must run 240 us to come within
* 0.02 % of them.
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
* of 7, which took the run at typical from 42.9 s to 36.2 s. The figures
* are levels read after settling and moved by under 2 ppm at every corner.
* The power-down and trim-search decks stopped with 'timestep too small'
* at one corner with it, and keep 7.
option trtol=50
save i(vout) vdd iout
tran 20n 39u
meas tran low avg i(vout) from=34u to=39u
let supply = v(vdd)[0]

* HIGH RANGE
alter vrange dc = $&supply
op
let high = i(vout)

* AT THE COMPLIANCE LIMIT
let lift = tran1.supply - 2.0
alter vlift dc = $&lift
op
let lifted = i(vout)
let headroom_v = v(vdd) - v(iout)

let iout_low_ua = tran1.low * 1e6
let iout_high_ua = op1.high * 1e6
let compliance_pct = (lifted / op1.high - 1) * 100
print iout_low_ua
print iout_high_ua
let iout_high_ua = lifted * 1e6
print iout_high_ua
print headroom_v
print compliance_pct
.endc
