kedbiasref output stage alone, mirror error at c = 0 in both ranges
.include ../ip/output_stage.sp
.include ../ip/sum_mirror.sp
.include ../ip/trim_decode.sp
.include trim_code.sp
.include load.sp
.param range=0

* SUPPLY AND STAGE
Vdd VDD 0 {vdd}
Ren VDD EN 1k
Xdut VDD 0 PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 output_stage
Xtrim VDD 0 EN ICB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0 trim_decode
Xcode TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 trim_code code=0 high={vdd}

* BYPASS GATE
* The start-up circuit holds FB at VDD through a weak PMOS once the cores
* run, so the bypass of R_F is open as in operation.
Vfb FBS 0 {vdd}
Rfb FBS FB 100k

* LOAD
Vout IOUT LD 0
Xload LD 0 bench_load

* SINK
* The summing mirror draws the current from PGO and feeds ICB, with its range
* pin driven through 1 kOhm. Its PTAT, CTAT and curvature reference legs are
* the core diode sides with rppd in place of the NMOS pair, as in its own
* bench.
Vrange RANGES 0 {range*vdd}
Rrange RANGES RANGE 1k
Xsum VDD 0 PG PC PGA PCA PGC RANGE ISINK ICB NS sum_mirror
Vsink PGO ISINK 0

XMP_0 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_1 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_2 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_3 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_4 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_5 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_6 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_7 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_8 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMPC PG PC AP VDD sg13_hv_pmos w=20u l=1u ng=2
XRBP PG PC 0 rppd w=1u l=220u b=0
XRP PC 0 0 rppd w=1u l=1490u b=0

XMN_0 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_1 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_2 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_3 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_4 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_5 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_6 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_7 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMNC PGA PCA AN VDD sg13_hv_pmos w=20u l=1u ng=2
XRBN PGA PCA 0 rppd w=1u l=220u b=0
XRN PCA 0 0 rppd w=1u l=1525u b=0

XMC AC PGC VDD VDD sg13_hv_pmos w=4u l=16u
XMCC PGC PC AC VDD sg13_hv_pmos w=20u l=1u ng=2
XRC PGC 0 0 rppd w=1u l=19000u b=0

* Both temperature ends in one sweep a range, run from 125 C down, where
* each point converges from the last in a few iterations.
.control
save i(vout) i(vsink)
dc temp 125 -40 -165
set low = $curplot
alterparam range=1
reset
dc temp 125 -40 -165
set high = $curplot

* ERRORS AT BOTH ENDS
let error_low = ({$low}.i(vout) / {$low}.i(vsink) - 1) * 100
let error_high = ({$high}.i(vout) / {$high}.i(vsink) - 1) * 100
let isink_low_ua = {$low}.i(vsink) * 1e6
let isink_high_ua = {$high}.i(vsink) * 1e6
let mirror_error_low_hot_pct = error_low[0]
let mirror_error_low_cold_pct = error_low[1]
let mirror_error_high_hot_pct = error_high[0]
let mirror_error_high_cold_pct = error_high[1]
print isink_low_ua isink_high_ua
print mirror_error_low_cold_pct mirror_error_low_hot_pct
print mirror_error_high_cold_pct mirror_error_high_hot_pct

* WORST OF THE FOUR, WITH ITS SIGN
let errors = vector(4)
let errors[0] = error_low[0]
let errors[1] = error_low[1]
let errors[2] = error_high[0]
let errors[3] = error_high[1]
let mirror_error_pct = vecmax(errors)
if vecmax(errors) < -vecmin(errors)
  let mirror_error_pct = vecmin(errors)
end
print mirror_error_pct
.endc
