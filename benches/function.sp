kedbiasref function, low and high range, high range again at the compliance limit
.include ../ip/kedbiasref.sp
.include load.sp
.include trim_code.sp
.param trim=0

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ven ENS 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ENS EN 1k
Vrange RANGES 0 PWL(0 0 40u 0 40.01u {vdd})
Rrange RANGES RANGE 1k
Xdut VDD 0 EN RANGE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT kedbiasref
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code={trim} high={vdd}

* LOAD
* The load's source is lifted after 80 us, so that IOUT sits near VDD - 1.0 V.
Vout IOUT LD 0
Xload LD LIFT bench_load
Vlift LIFT 0 PWL(0 0 80u 0 81u {vdd-2.0})

.control
save i(vout) vdd iout
tran 20n 120u
meas tran low avg i(vout) from=34u to=39u
meas tran high avg i(vout) from=74u to=79u
meas tran lifted avg i(vout) from=114u to=119u
let vhead = v(vdd) - v(iout)
meas tran headroom avg vhead from=114u to=119u
let iout_low_ua = low*1e6
let iout_high_ua = high*1e6
let headroom_v = headroom
print iout_low_ua
print iout_high_ua
let iout_high_ua = lifted*1e6
print iout_high_ua
print headroom_v
.endc
