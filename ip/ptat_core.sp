* PTAT core

.subckt ptat_core VDD VSS PG PC NG

* ONE ARRAY POSITION
* 32 separate npn13G2, because the kit draws one 10 % Is error per instance
* whatever its Nx, and that error tilts the drift. selft=0 because self-heating
* is negligible at 0.15 uA a device and stalls the solver at zero current.
.subckt ptat_position top vss
Xq0  top top vss vss npn13G2 Nx=1 selft=0
Xq1  top top vss vss npn13G2 Nx=1 selft=0
Xq2  top top vss vss npn13G2 Nx=1 selft=0
Xq3  top top vss vss npn13G2 Nx=1 selft=0
Xq4  top top vss vss npn13G2 Nx=1 selft=0
Xq5  top top vss vss npn13G2 Nx=1 selft=0
Xq6  top top vss vss npn13G2 Nx=1 selft=0
Xq7  top top vss vss npn13G2 Nx=1 selft=0
Xq8  top top vss vss npn13G2 Nx=1 selft=0
Xq9  top top vss vss npn13G2 Nx=1 selft=0
Xq10 top top vss vss npn13G2 Nx=1 selft=0
Xq11 top top vss vss npn13G2 Nx=1 selft=0
Xq12 top top vss vss npn13G2 Nx=1 selft=0
Xq13 top top vss vss npn13G2 Nx=1 selft=0
Xq14 top top vss vss npn13G2 Nx=1 selft=0
Xq15 top top vss vss npn13G2 Nx=1 selft=0
Xq16 top top vss vss npn13G2 Nx=1 selft=0
Xq17 top top vss vss npn13G2 Nx=1 selft=0
Xq18 top top vss vss npn13G2 Nx=1 selft=0
Xq19 top top vss vss npn13G2 Nx=1 selft=0
Xq20 top top vss vss npn13G2 Nx=1 selft=0
Xq21 top top vss vss npn13G2 Nx=1 selft=0
Xq22 top top vss vss npn13G2 Nx=1 selft=0
Xq23 top top vss vss npn13G2 Nx=1 selft=0
Xq24 top top vss vss npn13G2 Nx=1 selft=0
Xq25 top top vss vss npn13G2 Nx=1 selft=0
Xq26 top top vss vss npn13G2 Nx=1 selft=0
Xq27 top top vss vss npn13G2 Nx=1 selft=0
Xq28 top top vss vss npn13G2 Nx=1 selft=0
Xq29 top top vss vss npn13G2 Nx=1 selft=0
Xq30 top top vss vss npn13G2 Nx=1 selft=0
Xq31 top top vss vss npn13G2 Nx=1 selft=0
.ends ptat_position

* PMOS MIRROR, NINE UNITS A SIDE
* 4/8 units near 1 uA a square (gm/ID about 7) for matching and low noise.
* The count sets the PTAT weight 7/9 of the summing mirror.
XMP1_0 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_1 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_2 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_3 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_4 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_5 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_6 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_7 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_8 A1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_0 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_1 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_2 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_3 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_4 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_5 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_6 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_7 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_8 A2 PG VDD VDD sg13_hv_pmos w=4u l=8u

* PMOS CASCODES
XMP1C PG PC A1 VDD sg13_hv_pmos w=20u l=1u ng=2    ; wide, so VSG stays under the mirror's
XMP2C NC PC A2 VDD sg13_hv_pmos w=20u l=1u ng=2
XRB PG PC VSS rppd w=1u l=18.85u b=10              ; 0.3 V of mirror VSD at 5 uA, 220 um folded in eleven legs

* NMOS PAIR AND ITS CASCODES
XMN3 B3 NG S3 VSS sg13_hv_nmos w=40u l=4u ng=4      ; weak inversion, 160 um2 for offset
XMN4 B4 NG E2 VSS sg13_hv_nmos w=40u l=4u ng=4
XMN3C PC NC B3 VSS sg13_hv_nmos w=20u l=1u ng=2    ; VGS near the pair's, so the pair keeps about I*RBN of VDS
XMN4C NG NC B4 VSS sg13_hv_nmos w=20u l=1u ng=2
XRBN NC NG VSS rppd w=1u l=18.85u b=10            ; holds the pair drains 0.3 V above saturation

* DELTA-VBE
* R1 is two of the unit segments that also make R1a, so sheet spread and tc1 track.
XR1_0 S3 R1M VSS rppd w=1u l=20u b=0
XR1_1 R1M E1 VSS rppd w=1u l=20u b=0

* 3 X 3 ARRAY, UNIT IN THE CENTRE
Xunit  E2 VSS ptat_position
Xarr_0 E1 VSS ptat_position
Xarr_1 E1 VSS ptat_position
Xarr_2 E1 VSS ptat_position
Xarr_3 E1 VSS ptat_position
Xarr_4 E1 VSS ptat_position
Xarr_5 E1 VSS ptat_position
Xarr_6 E1 VSS ptat_position
Xarr_7 E1 VSS ptat_position

.ends ptat_core
