kedbiasref supply current in power-down, entered after a 0.5 us and a 0.25 us enable pulse
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
* The supply ramps up in power-down, because the operating point with EN low
* does not converge at every corner.
* Where the cores start within the first pulse, the second, shorter one still
* ends while S is high. Together they show a start-up node left floating high.
Vdd VDD 0 PWL(0 0 1u {vdd})
Ven ENS 0 PWL(0 0 5u 0 5.01u {vdd} 5.51u {vdd} 5.52u 0 250u 0 250.01u {vdd} 250.26u {vdd} 250.27u 0)
Ren ENS EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

* The steps may grow to 5 us in power-down, where nothing moves but
* leakage. The pulses' edges are breakpoints, so each start-up is still
* stepped finely.
.control
* The three self-biased loops and the start-up circuit give the operating
* point more than one state to fall into. Gmin stepping in fine steps finds
* the running state at every corner, where coarse steps did not. It starts
* at once: in the drift and ratio decks at typical a first Newton attempt
* from the initial guess did not converge and cost about 100 iterations, and
* with 15 iterations a gmin step in place of 40 the drift deck's first
* operating point took 385 iterations in place of 949.
option noopiter gminfactor=3 itl2=15
save i(vdd) i(v.xcode.v6) i(v.xcode.v5) i(v.xcode.v4) i(v.xcode.v3) i(v.xcode.v2) i(v.xcode.v1) i(v.xcode.v0)
* Steps of up to 5 us stopped once on 'timestep too small' at the short EN
* pulse (res_fast_hbt_slow, -40 C, c = -1), so they are held to 1 us.
tran 100n 500u 0 1u

* LEAKAGE AFTER EACH PULSE
* At 125 C the mirror source nodes take about 200 us to charge through leakage,
* so each window starts 200 us after EN falls. The trim pins' drivers count
* with VDD, because a pin held high must draw no more than leakage either.
let ipins = i(v.xcode.v6) + i(v.xcode.v5) + i(v.xcode.v4) + i(v.xcode.v3) + i(v.xcode.v2) + i(v.xcode.v1) + i(v.xcode.v0)
let isupply = -i(vdd) - ipins
meas tran leakage_long avg isupply from=200u to=250u
meas tran leakage_short avg isupply from=450u to=500u
let ipd_na = leakage_long * 1e9
print ipd_na
let ipd_na = leakage_short * 1e9
print ipd_na
.endc
