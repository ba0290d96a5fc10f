kedbiasref curvature core on both cores, its copy current and temperature shape from -40 to 125 C
.include ../ip/ptat_core.sp
.include ../ip/ctat_core.sp
.include ../ip/curvature_core.sp

* SUPPLY AND CORES
Vdd VDD 0 {vdd}
Xptat VDD 0 PG PC NG ptat_core
Xctat VDD 0 PGA PCA NGA ctat_core
Xdut VDD 0 PG PC NG PGA PCA PGC NGC curvature_core

* CURVATURE COPY LEG
* Two 4/16 units on PGC with their cascode on PC, as in the summing mirror.
XMC_0 AC PGC VDD VDD sg13_hv_pmos w=4u l=16u
XMC_1 AC PGC VDD VDD sg13_hv_pmos w=4u l=16u
XMCC DC PC AC VDD sg13_hv_pmos w=20u l=1u ng=2
Vcurv DC NSC 0

* CORE COPY LEGS
* Nine and eight units, as in the core benches, so that the model fits I_C
* against the core currents of the same run.
XMP_0 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_1 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_2 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_3 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_4 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_5 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_6 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_7 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP_8 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMPC DP PC AP VDD sg13_hv_pmos w=20u l=1u ng=2
Vptat DP NSC 0
XMN_0 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_1 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_2 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_3 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_4 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_5 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_6 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMN_7 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMNC DN PCA AN VDD sg13_hv_pmos w=20u l=1u ng=2
Vctat DN NSC 0

* SUM DIODE STAND-IN
XMNS BS NS 0 0 sg13_hv_nmos w=5u l=20u
XMNSC NS NSC BS 0 sg13_hv_nmos w=20u l=2u ng=2
XRBS NSC NS 0 rppd w=1u l=190u b=0

* All three loops also rest with no current, so the sweep starts from the
* running state.
.nodeset v(PG)={vdd-0.95} v(PC)={vdd-1.25} v(NG)=1.45
.nodeset v(PGA)={vdd-0.95} v(PCA)={vdd-1.25} v(NGA)=1.5
.nodeset v(PGC)={vdd-0.9} v(NGC)=1.3

* The sweep runs from hot to cold in 16.5 K steps, as the drift deck's
* does, and 27 C is read between 26 and 42.5 C. Each temperature point
* costs about 0.2 s of model set-up, and the model bench runs this deck 25
* times. Against 5 K steps the figures moved by under 0.01 %.
.control
option noopiter gminfactor=100 itl2=15
set wr_vecnames
set wr_singlescale
save i(vcurv) i(vptat) i(vctat)
dc temp 125 -40 -16.5
let icurv = i(vcurv)
let iptat = i(vptat)
let ictat = i(vctat)
wrdata curvature_core.dat icurv iptat ictat

let icurv_ua = (icurv[6] + (icurv[5] - icurv[6]) / 16.5) * 1e6
let icurv_cold_ua = icurv[10] * 1e6
let icurv_hot_ua = icurv[0] * 1e6
let curv_hot_over_cold = icurv[0] / icurv[10]
print icurv_ua icurv_cold_ua icurv_hot_ua curv_hot_over_cold
.endc
