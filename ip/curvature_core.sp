* Curvature core

* I_C = (VBE(QD) - VBE(QR)) / R_C = VT ln(A I_P' / I_N') / R_C, with I_P' and
* I_N' copies of the two cores' currents. I_P / I_N goes as T / VBE, so I_C
* carries a T ln T term that the summing mirror adds against the bow of VBE
* and of rppd's tc2. Its PTAT part is taken out of the PTAT weight.
.subckt curvature_core VDD VSS PG PC NG PGA PCA PGC NGC

* COPIES OF I_P AND I_N
* Six core units each, about 3.5 uA, several times I_C, so that I_C running
* through the same diodes bends the logarithm little. Cascoded on the cores'
* own cascode gates, as the summing copies are.
XMCP_0 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCP_1 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCP_2 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCP_3 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCP_4 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCP_5 AP PG VDD VDD sg13_hv_pmos w=4u l=8u
XMCPC ED PC AP VDD sg13_hv_pmos w=20u l=1u ng=2
XMCN_0 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCN_1 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCN_2 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCN_3 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCN_4 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCN_5 AN PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMCNC ER PCA AN VDD sg13_hv_pmos w=20u l=1u ng=2

* PMOS MIRROR
* I_C runs from about 0.2 uA at -40 C to 0.9 uA at 125 C. 4/16 units keep
* gm/ID near 10 there, so the two summing units copy I_C within about 0.8 %
* at one sigma; a 4/8 unit in weak inversion would be three times worse.
XMP1 A1 PGC VDD VDD sg13_hv_pmos w=4u l=16u
XMP2 A2 PGC VDD VDD sg13_hv_pmos w=4u l=16u

* PMOS CASCODES
* On the PTAT core's cascode gate: a 4/16 unit at I_C sits near the VSG of a
* core unit, so the mirror keeps 0.4 V or more of VSD at every corner.
XMP1C PGC PC A1 VDD sg13_hv_pmos w=20u l=1u ng=2
XMP2C NGC PC A2 VDD sg13_hv_pmos w=20u l=1u ng=2

* PGC must follow VDD. Its wiring to the summing mirror and its share of the
* substrate draw a displacement current through MP1 when the supply moves,
* and the summing copy passes that on. 1 pF to VDD takes the ripple at
* 100 kHz from 1.01 to 0.94 %/V at typical. 2 pF gave 0.90 %/V, but the kick
* could not pull it down before release, and the output was still 3 % off
* 20 us after a supply ramp.
XCPGC PGC VDD cap_cmim w=26u l=26u

* TRICKLE
* The loop also rests with no current, NGC at or under its diodes' VBE, even
* while the cores run. About 15 nA from the PTAT core's gate into NGC lifts
* the pair out of that state whenever the cores run, so the loop has no
* second state. It adds a few mV to the VBE difference at -40 C, less when
* hot, which R_C takes into account.
XMT NGC PG VDD VDD sg13_hv_pmos w=0.5u l=40u

* NMOS PAIR AND ITS CASCODE
* The pair is the cores' pair in weak inversion, 160 um2 for offset. An
* offset adds a nearly constant current, which moves the absolute value and
* hardly the drift. At under a micro-ampere a resistor cascode bias would
* need several hundred kOhm, so MN3's cascode gate sits on the PTAT core's
* NG, which holds MN3 at 0.2 V or more of VDS. MN4 is a plain diode: with a
* cascode on NG as well, NGC floated whenever NG was low, and the operating
* point of the whole IP failed at -40 C. The 0.3 V more of VDS that MN4 has
* moves I_C by a nearly constant amount.
XMN3 B3 NGC S3 VSS sg13_hv_nmos w=40u l=4u ng=4
XMN4 NGC NGC ED VSS sg13_hv_nmos w=40u l=4u ng=4
XMN3C PGC NG B3 VSS sg13_hv_nmos w=20u l=1u ng=2

* R_C
* Ten unit segments, the segment of R1 and R1a. The count sets the third
* weight against the bow, about 0.3 % of drift a segment at the skew
* crossings: eleven left 0.79 % at res_slow_hbt_fast.
XRC_0 S3 RC_1 VSS rppd w=1u l=20u b=0
XRC_1 RC_1 RC_2 VSS rppd w=1u l=20u b=0
XRC_2 RC_2 RC_3 VSS rppd w=1u l=20u b=0
XRC_3 RC_3 RC_4 VSS rppd w=1u l=20u b=0
XRC_4 RC_4 RC_5 VSS rppd w=1u l=20u b=0
XRC_5 RC_5 RC_6 VSS rppd w=1u l=20u b=0
XRC_6 RC_6 RC_7 VSS rppd w=1u l=20u b=0
XRC_7 RC_7 RC_8 VSS rppd w=1u l=20u b=0
XRC_8 RC_8 RC_9 VSS rppd w=1u l=20u b=0
XRC_9 RC_9 ER VSS rppd w=1u l=20u b=0

* DIODES
* QD carries I_P' on 16 devices and QR carries I_N' on 48, A = 3, so that the
* logarithm keeps about 12 mV at -40 C against a pair offset of 0.6 mV at one
* sigma. The kit draws one 10 % Is error per device; with 64 devices it is
* 3 % of VT, a PTAT error worth about 0.06 % of drift at one sigma.
XQD_0 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_1 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_2 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_3 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_4 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_5 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_6 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_7 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_8 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_9 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_10 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_11 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_12 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_13 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_14 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQD_15 ED ED VSS VSS npn13G2 Nx=1 selft=0
XQR_0 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_1 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_2 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_3 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_4 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_5 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_6 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_7 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_8 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_9 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_10 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_11 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_12 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_13 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_14 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_15 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_16 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_17 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_18 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_19 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_20 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_21 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_22 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_23 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_24 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_25 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_26 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_27 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_28 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_29 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_30 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_31 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_32 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_33 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_34 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_35 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_36 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_37 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_38 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_39 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_40 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_41 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_42 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_43 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_44 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_45 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_46 ER ER VSS VSS npn13G2 Nx=1 selft=0
XQR_47 ER ER VSS VSS npn13G2 Nx=1 selft=0

.ends curvature_core
