kedbiasref release from the zero-current state, supply and enable high, low range
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Rrange RANGE 0 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

* ZERO-CURRENT STATE
* The gate nets are held off through the operating point and let go at t = 0.
* Without uic the rest of the IP starts from a solution that agrees with them.
* S starts low as well, and the weak pull-up must raise it before the kick
* devices act.
.ic v(xdut.pg)={vdd} v(xdut.pga)={vdd} v(xdut.pgo)={vdd}
.ic v(xdut.ng)=0 v(xdut.nga)=0 v(xdut.ns)=0 v(xdut.xstart.s)=0

.control
* The three self-biased loops and the start-up circuit give the operating
* point more than one state to fall into. Gmin stepping in fine steps finds
* the running state at every corner, where coarse steps did not. It starts
* at once: in the drift and ratio decks at typical a first Newton attempt
* from the initial guess did not converge and cost about 100 iterations, and
* with 15 iterations a gmin step in place of 40 the drift deck's first
* operating point took 385 iterations in place of 949.
option noopiter gminfactor=3 itl2=15
save i(vout)
tran 20n 21u
meas tran early find i(vout) at=20u

* ERROR 20 US AFTER RELEASE
* The held gate nets apply to the transient only, so the operating point
* after it is the state that the output settles to.
op
let settle_error_pct = abs(tran1.early - i(vout)) / i(vout) * 100
print settle_error_pct
.endc
