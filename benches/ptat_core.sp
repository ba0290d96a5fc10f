kedbiasref PTAT core alone, current at 27 C and its slope from -40 to 125 C
.include ../ip/ptat_core.sp

* SUPPLY AND CORE
Vdd VDD 0 {vdd} ac 1
Xdut VDD 0 PG PC NG ptat_core

* COPY LEG
* Nine units and the cascode, as on the core's own mirror side, so the leg
* carries the PTAT current.
XMC_0 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_1 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_2 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_3 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_4 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_5 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_6 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_7 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMC_8 AC PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCC DC PC AC VDD sg13_hv_pmos w=20u l=1u ng=2
Vptat DC NSC 0

* NOISE READOUT
* .noise takes a voltage output, so the copy current is read at 1 V/A.
Hsense SENSE 0 Vptat 1
Rsense SENSE 0 1G

* SUM DIODE STAND-IN
XMNS BS NS 0 0 sg13_hv_nmos w=5u l=20u
XMNSC NS NSC BS 0 sg13_hv_nmos w=20u l=2u ng=2
XRBS NSC NS 0 rppd w=1u l=190u b=0

* The core also rests with no current, so the first point starts from the
* running state.
.nodeset v(PG)={vdd-0.95} v(PC)={vdd-1.25} v(NG)=1.45

.control
set wr_vecnames
set wr_singlescale

* NOISE OF EACH DEVICE
* The last argument lists every device's share, so that the model can keep
* the core's own noise apart from the copy leg's.
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write ptat_core_noise.raw
setplot const

dc temp 27 27 1
let iptat_ua = i(vptat) * 1e6
print iptat_ua

* LEAST-SQUARES SLOPE OF LN I
dc temp -40 125 5
let t = vector(length(i(vptat))) * 5 - 40
let y = ln(i(vptat))
let dt = t - mean(t)
let ptat_slope_ppm = mean(dt * (y - mean(y))) / mean(dt * dt) * 1e6
let iptat_min_ua = vecmin(i(vptat)) * 1e6
print ptat_slope_ppm
print iptat_min_ua
let iptat = i(vptat)
wrdata ptat_core.dat iptat
.endc
