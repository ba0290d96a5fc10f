kedbiasref start-up circuit alone, release after enable and kick leakage into the cores
.include ../ip/ptat_core.sp
.include ../ip/ctat_core.sp
.include ../ip/curvature_core.sp
.include ../ip/sum_mirror.sp
.include ../ip/startup.sp
.include ../ip/output_stage.sp
.include ../ip/trim_decode.sp
.include load.sp
.include trim_code.sp

* SUPPLY AND PINS
Vdd VDD 0 {vdd}
Ven ENS 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ENS EN 1k
Rrange RANGE 0 1k

* START-UP, CORES AND CURVATURE LOOP
* PG, PGA and PGC reach the start-up circuit through 0 V sources, which read
* its current into the loops' gate nets.
Xdut VDD 0 EN PGK PGAK PGCK NG NGA NS PGO FB startup
Vpg PG PGK 0
Vpga PGA PGAK 0
Vpgc PGC PGCK 0
Xptat VDD 0 PG PC NG ptat_core
Xctat VDD 0 PGA PCA NGA ctat_core
Xcurv VDD 0 PG PC NG PGA PCA PGC NGC curvature_core
Xsum VDD 0 PG PC PGA PCA PGC RANGE PGO ICB NS sum_mirror

* OUTPUT STAGE AND TRIM DECODER
* The start-up circuit's next stage is the output stage: its bypass on FB
* holds the gate filter's PGF on PGO until release. The decoder drives the
* steering gates at code 0.
Xout VDD 0 PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
Xtrim VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0
+ trim_decode
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code=0 high={vdd}
Xload IOUT 0 bench_load

* WIRE LOADS BETWEEN BLOCKS
XCW_PG PG 0 cparasitic c=40f
XCW_PC PC 0 cparasitic c=40f
XCW_NG NG 0 cparasitic c=30f
XCW_PGA PGA 0 cparasitic c=40f
XCW_PCA PCA 0 cparasitic c=40f
XCW_NGA NGA 0 cparasitic c=30f
XCW_PGC PGC 0 cparasitic c=40f
XCW_NGC NGC 0 cparasitic c=30f
XCW_NS NS 0 cparasitic c=30f
XCW_PGO PGO 0 cparasitic c=40f
XCW_FB FB 0 cparasitic c=20f
XCW_ICB ICB 0 cparasitic c=30f

.control
save v(vdd) v(en) v(xdut.s) v(fb) v(pgo) v(pgf) i(vpg) i(vpga) i(vpgc)
* Steps of at most 20 ns give the release and leakage of 10 ns steps to
* 0.01 % at the five corners, in 60 % of the time. At 100 ns the HBT model
* stops on "timestep too small" during the kick.
tran 20n 40u

* RELEASE
* From EN at mid-supply to S under 0.2 V, where the kick devices are off,
* and to FB above PGO, where the bypass of R_F is off at zero VGS.
meas tran rail find v(vdd) at=0.5u
let middle = rail / 2
meas tran enable when v(en)=$&middle rise=1
meas tran kick when v(xdut.s)=0.2 fall=1
meas tran bypass when v(fb)=v(pgo) rise=1
let kick_us = (kick - enable) * 1e6
let release_us = (max(kick, bypass) - enable) * 1e6
print kick_us release_us

* LEAKAGE ONCE RELEASED
* The largest of the three gate nets, read after FB has settled at VDD. The pin
* current is the sum of the kick devices' leakage and the opposite leakage
* of the power-down pull-ups, with the few pA of the rshunt on the split node.
meas tran leak_pg avg i(vpg) from=36u to=40u
meas tran leak_pga avg i(vpga) from=36u to=40u
meas tran leak_pgc avg i(vpgc) from=36u to=40u
let leak_pa = max(max(abs(leak_pg), abs(leak_pga)), abs(leak_pgc)) * 1e12
print leak_pa
.endc
