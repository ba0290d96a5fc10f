kedbiasref summing mirror alone, weights of the PTAT, CTAT and curvature copies in low range
.include ../ip/sum_mirror.sp

.param lrefp=1490u lrefn=1525u lrefc=19000u

* SUPPLY AND PINS
Vdd VDD 0 {vdd} ac 1
Rrange RANGE 0 1k
Xdut VDD 0 PG PC PGA PCA PGC RANGE ISINK ICB NS sum_mirror

* PTAT REFERENCE LEG
* Built as the PTAT core's diode side, with rppd to VSS in place of the NMOS
* pair, so that it carries about the core's 5.3 uA.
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
Vrefp PC RP 0
XRP RP 0 0 rppd w=1u l={lrefp} b=0

* CTAT REFERENCE LEG
* Built as the CTAT core's diode side, about 5.2 uA.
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
Vrefn PCA RN 0
XRN RN 0 0 rppd w=1u l={lrefn} b=0

* CURVATURE REFERENCE LEG
* Built as the curvature core's diode side, one 4/16 unit with its cascode on
* PC, about the core's 0.47 uA at 27 C.
XMC AC PGC VDD VDD sg13_hv_pmos w=4u l=16u
XMCC PGC PC AC VDD sg13_hv_pmos w=20u l=1u ng=2
Vrefc PGC RC 0
XRC RC 0 0 rppd w=1u l={lrefc} b=0

* OUTPUT STAGE STAND-IN
* The reference side of the output stage and its cascode bias.
XMPO1 AO1 PGO VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPO1C PGO ICB AO1 VDD sg13_hv_pmos w=40u l=1u ng=4
Vsink PGO ISINK 0
XRCB VDD BM 0 rppd w=1u l=690u b=0
XMB1 ICB ICB BM VDD sg13_hv_pmos w=1u l=1u

* NOISE READOUT
* .noise takes a voltage output, so the sink current is read at 1 V/A.
Hsense SENSE 0 Vsink 1
Rsense SENSE 0 1G

* Each weight comes from the changes of ISINK and of the three references
* between four operating points on the same mismatch draw, one with each
* reference resistor lengthened. A change in one leg moves the others a
* little through PC, so the three are solved together. ISINK carries unit 0
* of the bank, so the unit-to-diode ratio is in every weight and cancels in
* the balance.
.control
* NOISE OF EACH DEVICE
* The last argument lists every device's share, so that the model can keep
* the mirror's own noise apart from the reference legs'.
noise v(sense) vdd dec 10 0.1 100 1
setplot noise1
set filetype=ascii
write sum_mirror_noise.raw
setplot const

dc temp 27 27 1
set base = $curplot
dc temp -40 125 165
set baseends = $curplot

alterparam lrefp=1860u
reset
dc temp 27 27 1
set lowp = $curplot
dc temp -40 125 165
set lowpends = $curplot

alterparam lrefp=1490u
alterparam lrefn=1905u
reset
dc temp 27 27 1
set lown = $curplot
dc temp -40 125 165
set lownends = $curplot

alterparam lrefn=1525u
alterparam lrefc=23750u
reset
dc temp 27 27 1
set lowc = $curplot
dc temp -40 125 165
set lowcends = $curplot

* WEIGHTS AT 27 C
let dp1 = {$base}.i(vrefp) - {$lowp}.i(vrefp)
let dn1 = {$base}.i(vrefn) - {$lowp}.i(vrefn)
let dc1 = {$base}.i(vrefc) - {$lowp}.i(vrefc)
let ds1 = {$base}.i(vsink) - {$lowp}.i(vsink)
let dp2 = {$base}.i(vrefp) - {$lown}.i(vrefp)
let dn2 = {$base}.i(vrefn) - {$lown}.i(vrefn)
let dc2 = {$base}.i(vrefc) - {$lown}.i(vrefc)
let ds2 = {$base}.i(vsink) - {$lown}.i(vsink)
let dp3 = {$base}.i(vrefp) - {$lowc}.i(vrefp)
let dn3 = {$base}.i(vrefn) - {$lowc}.i(vrefn)
let dc3 = {$base}.i(vrefc) - {$lowc}.i(vrefc)
let ds3 = {$base}.i(vsink) - {$lowc}.i(vsink)
let det = dp1 * (dn2 * dc3 - dc2 * dn3) - dn1 * (dp2 * dc3 - dc2 * dp3) + dc1 * (dp2 * dn3 - dn2 * dp3)
let wptat = (ds1 * (dn2 * dc3 - dc2 * dn3) - dn1 * (ds2 * dc3 - dc2 * ds3) + dc1 * (ds2 * dn3 - dn2 * ds3)) / det
let wctat = (dp1 * (ds2 * dc3 - dc2 * ds3) - ds1 * (dp2 * dc3 - dc2 * dp3) + dc1 * (dp2 * ds3 - ds2 * dp3)) / det
let wcurv = (dp1 * (dn2 * ds3 - ds2 * dn3) - dn1 * (dp2 * ds3 - ds2 * dp3) + ds1 * (dp2 * dn3 - dn2 * dp3)) / det
let iref_ptat_ua = {$base}.i(vrefp) * 1e6
let iref_ctat_ua = {$base}.i(vrefn) * 1e6
let iref_curv_ua = {$base}.i(vrefc) * 1e6
let isink_ua = {$base}.i(vsink) * 1e6
let weight_ptat_error_pct = (wptat / (4/9) - 1) * 100
let weight_ctat_error_pct = (wctat / (10.5/8) - 1) * 100
let weight_curv_error_pct = (wcurv / 2 - 1) * 100
let weight_balance_pct = weight_ptat_error_pct - weight_ctat_error_pct
print iref_ptat_ua iref_ctat_ua iref_curv_ua isink_ua
print weight_ptat_error_pct weight_ctat_error_pct weight_curv_error_pct weight_balance_pct

* WEIGHTS AT -40 AND 125 C
let dp1 = {$baseends}.i(vrefp) - {$lowpends}.i(vrefp)
let dn1 = {$baseends}.i(vrefn) - {$lowpends}.i(vrefn)
let dc1 = {$baseends}.i(vrefc) - {$lowpends}.i(vrefc)
let ds1 = {$baseends}.i(vsink) - {$lowpends}.i(vsink)
let dp2 = {$baseends}.i(vrefp) - {$lownends}.i(vrefp)
let dn2 = {$baseends}.i(vrefn) - {$lownends}.i(vrefn)
let dc2 = {$baseends}.i(vrefc) - {$lownends}.i(vrefc)
let ds2 = {$baseends}.i(vsink) - {$lownends}.i(vsink)
let dp3 = {$baseends}.i(vrefp) - {$lowcends}.i(vrefp)
let dn3 = {$baseends}.i(vrefn) - {$lowcends}.i(vrefn)
let dc3 = {$baseends}.i(vrefc) - {$lowcends}.i(vrefc)
let ds3 = {$baseends}.i(vsink) - {$lowcends}.i(vsink)
let det = dp1 * (dn2 * dc3 - dc2 * dn3) - dn1 * (dp2 * dc3 - dc2 * dp3) + dc1 * (dp2 * dn3 - dn2 * dp3)
let ptat_error = ((ds1 * (dn2 * dc3 - dc2 * dn3) - dn1 * (ds2 * dc3 - dc2 * ds3) + dc1 * (ds2 * dn3 - dn2 * ds3)) / det / (4/9) - 1) * 100
let ctat_error = ((dp1 * (ds2 * dc3 - dc2 * ds3) - ds1 * (dp2 * dc3 - dc2 * dp3) + dc1 * (dp2 * ds3 - ds2 * dp3)) / det / (10.5/8) - 1) * 100
let curv_error = ((dp1 * (dn2 * ds3 - ds2 * dn3) - dn1 * (dp2 * ds3 - ds2 * dp3) + ds1 * (dp2 * dn3 - dn2 * dp3)) / det / 2 - 1) * 100
let weight_ptat_error_cold_pct = ptat_error[0]
let weight_ptat_error_hot_pct = ptat_error[1]
let weight_ctat_error_cold_pct = ctat_error[0]
let weight_ctat_error_hot_pct = ctat_error[1]
let weight_curv_error_cold_pct = curv_error[0]
let weight_curv_error_hot_pct = curv_error[1]
let weight_balance_cold_pct = ptat_error[0] - ctat_error[0]
let weight_balance_hot_pct = ptat_error[1] - ctat_error[1]
print weight_ptat_error_cold_pct weight_ptat_error_hot_pct
print weight_ctat_error_cold_pct weight_ctat_error_hot_pct
print weight_curv_error_cold_pct weight_curv_error_hot_pct
print weight_balance_cold_pct weight_balance_hot_pct
.endc
