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
* The high range is read 240 us after RANGE rises, because the gate filter
* settles with R_F C_F of 20 to 25 us and is within 0.02 % only then. The load's source is then lifted, so that
* IOUT sits near VDD - 1.0 V.
Vout IOUT LD 0
Xload LD LIFT bench_load
Vlift LIFT 0 PWL(0 0 290u 0 291u {vdd-2.0})

.control
save i(vout) vdd iout
tran 20n 330u
meas tran low avg i(vout) from=34u to=39u
meas tran high avg i(vout) from=280u to=289u
meas tran lifted avg i(vout) from=324u to=329u
let vhead = v(vdd) - v(iout)
meas tran headroom avg vhead from=324u to=329u
let iout_low_ua = low*1e6
let iout_high_ua = high*1e6
let headroom_v = headroom
let compliance_pct = (lifted / high - 1) * 100
print iout_low_ua
print iout_high_ua
let iout_high_ua = lifted*1e6
print iout_high_ua
print headroom_v
print compliance_pct
.endc
