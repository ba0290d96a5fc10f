kedbiasref CTAT core alone, current at 27 C, its slope and the cascode margins from -40 to 125 C
.include ../ip/ctat_core.sp

* SUPPLY AND CORE
Vdd VDD 0 {vdd} ac 1
Xdut VDD 0 PGA PCA NGA ctat_core

* COPY LEG
* Eight units and the cascode, as on the core's own mirror side.
XMC_0 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_1 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_2 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_3 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_4 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_5 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_6 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMC_7 AC PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCC DC PCA AC VDD sg13_hv_pmos w=20u l=1u ng=2
Vctat DC NSC 0

* NOISE READOUT
* .noise takes a voltage output, so the copy current is read at 1 V/A.
Hsense SENSE 0 Vctat 1
Rsense SENSE 0 1G

* SUM DIODE STAND-IN
XMNS BS NS 0 0 sg13_hv_nmos w=5u l=20u
XMNSC NS NSC BS 0 sg13_hv_nmos w=20u l=2u ng=2
XRBS NSC NS 0 rppd w=1u l=190u b=0

* The core also rests with no current, so the first point starts from the
* running state.
.nodeset v(PGA)={vdd-0.95} v(PCA)={vdd-1.25} v(NGA)=1.5

.control
set wr_vecnames
set wr_singlescale

* NOISE OF EACH DEVICE
* The last argument lists every device's share, so that the model can keep
* the core's own noise apart from the copy leg's.
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write ctat_core_noise.raw
setplot const

dc temp 27 27 1
let ictat_ua = i(vctat) * 1e6
print ictat_ua

* LEAST-SQUARES SLOPE OF LN I
dc temp -40 125 5
let last = length(i(vctat)) - 1
let t = vector(length(i(vctat))) * 5 - 40
let y = ln(i(vctat))
let dt = t - mean(t)
let ctat_slope_ppm = mean(dt * (y - mean(y))) / mean(dt * dt) * 1e6
let ictat_min_ua = vecmin(i(vctat)) * 1e6
print ctat_slope_ppm
print ictat_min_ua
let ictat = i(vctat)
wrdata ctat_core.dat ictat

* CASCODE MARGINS AT BOTH ENDS
* MN3 and MN4 run in weak inversion and saturate above about 4 VT (80 mV at
* -40 C, 140 mV at 125 C).
let vds3 = v(xdut.b3) - v(xdut.s3)
let vds4 = v(xdut.b4) - v(xdut.e2)
let vsd1 = v(vdd) - v(xdut.a1)
let vsd2 = v(vdd) - v(xdut.a2)
let pair_vds_cold_v = min(vds3[0], vds4[0])
let pair_vds_hot_v = min(vds3[last], vds4[last])
let mirror_vsd_cold_v = min(vsd1[0], vsd2[0])
let mirror_vsd_hot_v = min(vsd1[last], vsd2[last])
let pair_vds_min_v = min(pair_vds_cold_v, pair_vds_hot_v)
let mirror_vsd_min_v = min(mirror_vsd_cold_v, mirror_vsd_hot_v)
print pair_vds_cold_v pair_vds_hot_v pair_vds_min_v
print mirror_vsd_cold_v mirror_vsd_hot_v mirror_vsd_min_v
.endc
