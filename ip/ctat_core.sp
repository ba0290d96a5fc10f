* CTAT core

.subckt ctat_core VDD VSS PGA PCA NGA

* PMOS MIRROR, EIGHT UNITS A SIDE
* 4/8 units near 1 uA a square (gm/ID about 7) for matching and low noise.
* The count sets the CTAT weight 9/8 of the summing mirror.
XMP1_0 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_1 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_2 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_3 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_4 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_5 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_6 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP1_7 A1 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_0 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_1 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_2 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_3 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_4 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_5 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_6 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XMP2_7 A2 PGA VDD VDD sg13_hv_pmos w=4u l=8u

* PMOS CASCODES
XMP1C PGA PCA A1 VDD sg13_hv_pmos w=20u l=1u ng=2    ; wide, so VSG stays under the mirror's
XMP2C NC PCA A2 VDD sg13_hv_pmos w=20u l=1u ng=2
XRB PGA PCA VSS rppd w=1u l=18.85u b=10              ; 0.3 V of mirror VSD at 5 uA, 220 um folded in eleven legs

* NMOS PAIR AND ITS CASCODES
XMN3 B3 NGA S3 VSS sg13_hv_nmos w=40u l=4u ng=4      ; weak inversion, 160 um2 for offset
XMN4 B4 NGA E2 VSS sg13_hv_nmos w=40u l=4u ng=4
XMN3C PCA NC B3 VSS sg13_hv_nmos w=20u l=1u ng=2    ; VGS near the pair's, so the pair keeps about I*RBN of VDS
XMN4C NGA NC B4 VSS sg13_hv_nmos w=20u l=1u ng=2
XRBN NC NGA VSS rppd w=1u l=18.85u b=10            ; holds the pair drains 0.3 V above saturation

* VBE ACROSS R1A
* 25 unit segments, the same segment as R1.
XR1A_0 S3 R1A_1 VSS rppd w=1u l=20u b=0
XR1A_1 R1A_1 R1A_2 VSS rppd w=1u l=20u b=0
XR1A_2 R1A_2 R1A_3 VSS rppd w=1u l=20u b=0
XR1A_3 R1A_3 R1A_4 VSS rppd w=1u l=20u b=0
XR1A_4 R1A_4 R1A_5 VSS rppd w=1u l=20u b=0
XR1A_5 R1A_5 R1A_6 VSS rppd w=1u l=20u b=0
XR1A_6 R1A_6 R1A_7 VSS rppd w=1u l=20u b=0
XR1A_7 R1A_7 R1A_8 VSS rppd w=1u l=20u b=0
XR1A_8 R1A_8 R1A_9 VSS rppd w=1u l=20u b=0
XR1A_9 R1A_9 R1A_10 VSS rppd w=1u l=20u b=0
XR1A_10 R1A_10 R1A_11 VSS rppd w=1u l=20u b=0
XR1A_11 R1A_11 R1A_12 VSS rppd w=1u l=20u b=0
XR1A_12 R1A_12 R1A_13 VSS rppd w=1u l=20u b=0
XR1A_13 R1A_13 R1A_14 VSS rppd w=1u l=20u b=0
XR1A_14 R1A_14 R1A_15 VSS rppd w=1u l=20u b=0
XR1A_15 R1A_15 R1A_16 VSS rppd w=1u l=20u b=0
XR1A_16 R1A_16 R1A_17 VSS rppd w=1u l=20u b=0
XR1A_17 R1A_17 R1A_18 VSS rppd w=1u l=20u b=0
XR1A_18 R1A_18 R1A_19 VSS rppd w=1u l=20u b=0
XR1A_19 R1A_19 R1A_20 VSS rppd w=1u l=20u b=0
XR1A_20 R1A_20 R1A_21 VSS rppd w=1u l=20u b=0
XR1A_21 R1A_21 R1A_22 VSS rppd w=1u l=20u b=0
XR1A_22 R1A_22 R1A_23 VSS rppd w=1u l=20u b=0
XR1A_23 R1A_23 R1A_24 VSS rppd w=1u l=20u b=0
XR1A_24 R1A_24 VSS VSS rppd w=1u l=20u b=0

* VBE DIODE
* Four devices halve the kit's 10 % Is draw, which is PTAT and would bend the drift
XQ2A_0 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2A_1 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2A_2 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2A_3 E2 E2 VSS VSS npn13G2 Nx=1 selft=0

.ends ctat_core
