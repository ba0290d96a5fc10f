* Weighted summing mirror and range bank

.subckt sum_mirror VDD VSS PG PC PGA PCA PGC RANGE ISINK ICB NS

* PTAT COPY, WEIGHT 4/9
XM20_0 A20 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM20_1 A20 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM20_2 A20 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM20_3 A20 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM20C NSC PC A20 VDD sg13_hv_pmos w=20u l=1u ng=2     ; same bias as MP1C, so the copy sees the core VSD

* CTAT COPY, WEIGHT 10.5/8
* With the curvature term the weights set the PTAT, CTAT and curvature terms
* near 2.35, 6.8 and 0.95 uA at 27 C. The curvature term is strongly PTAT, so
* the PTAT weight falls from 7/9 to 4/9. The half unit brings the sum back
* near 10 uA, so that the trim range still reaches 10 uA at every corner.
XM22_0 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_1 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_2 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_3 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_4 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_5 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_6 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_7 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_8 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_9 A22 PGA VDD VDD sg13_hv_pmos w=4u l=8u
XM22_H A22 PGA VDD VDD sg13_hv_pmos w=2u l=8u                ; half unit, 3 % of the output
XM22C NSC PCA A22 VDD sg13_hv_pmos w=20u l=1u ng=2

* CURVATURE COPY, WEIGHT 2
* Two units of the curvature core's 4/16 mirror unit, about 0.95 uA at 27 C.
XM24_0 A24 PGC VDD VDD sg13_hv_pmos w=4u l=16u
XM24_1 A24 PGC VDD VDD sg13_hv_pmos w=4u l=16u
XM24C NSC PC A24 VDD sg13_hv_pmos w=20u l=1u ng=2

* SUM DIODE
* Strong inversion (gm/ID near 3) and 100 um2 keep the unit error near 0.2 %.
XMNS BS NS VSS VSS sg13_hv_nmos w=5u l=20u
XMNSC NS NSC BS VSS sg13_hv_nmos w=20u l=2u ng=2      ; wide, so its VGS leaves the unit 0.9 V
XRBS NSC NS VSS rppd w=1u l=16.12u b=10            ; 0.5 V at 10 uA keeps the units saturated, 190 um folded in eleven legs

* OUTPUT UNITS
* Cascodes of units 1 to 3 sit off with about 1.5 V across them in low range,
* so every cascode is 2 um long to keep 125 C leakage out of the 10 uA.
XMU0 U0 NS VSS VSS sg13_hv_nmos w=5u l=20u
XMU0C ISINK NSC U0 VSS sg13_hv_nmos w=20u l=2u ng=2
XMU1 U1 NS VSS VSS sg13_hv_nmos w=5u l=20u
XMU1C ISINK NCS U1 VSS sg13_hv_nmos w=20u l=2u ng=2
XMU2 U2 NS VSS VSS sg13_hv_nmos w=5u l=20u
XMU2C ISINK NCS U2 VSS sg13_hv_nmos w=20u l=2u ng=2
XMU3 U3 NS VSS VSS sg13_hv_nmos w=5u l=20u
XMU3C ISINK NCS U3 VSS sg13_hv_nmos w=20u l=2u ng=2

* CASCODE BIAS SINK, QUARTER UNIT
XMQ UQ NS VSS VSS sg13_hv_nmos w=1.25u l=20u
XMQC ICB NSC UQ VSS sg13_hv_nmos w=5u l=2u

* RANGE DECODE
XMI1N RB RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u
XMI1P RB RANGE VDD VDD sg13_hv_pmos w=2u l=0.5u
XMI2N RBB RB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMI2P RBB RB VDD VDD sg13_hv_pmos w=2u l=0.5u

* CASCODE GATE SWITCH, UNITS 1 TO 3
XMTN NSC RBB NCS VSS sg13_hv_nmos w=1u l=0.5u
XMTP NSC RB NCS VDD sg13_hv_pmos w=1u l=0.5u
XMOFF NCS RB VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends sum_mirror
