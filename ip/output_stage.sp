* Filtered output mirror

.subckt output_stage VDD VSS PGO ICB IOUT

* REFERENCE SIDE
* PGO is the diode node, sunk by the summing mirror's bank.
XMPO1 AO1 PGO VDD VDD sg13_hv_pmos w=40u l=4u ng=4     ; 160 um2, keeps the ratio error of the 10/40 uA gm/ID step small
XMPO1C PGO ICB AO1 VDD sg13_hv_pmos w=40u l=1u ng=4    ; W/L 40, near 1 uA a square at 40 uA

* GATE FILTER
* No switch on PGF, because its leakage would be multiplied by gm times R_F.
* R_F lies over an n-well on VDD. Its body capacitance to the substrate
* otherwise carries supply ripple into PGF, 1.2 %/V of output at 100 kHz.
XRF PGO PGF VDD rppd w=1u l=380u b=0                    ; about 100 kOhm
XCF_0 PGF VDD cap_cmim w=67u l=67u                      ; two 6.7 pF plates, each under the PCell's 8 pF
XCF_1 PGF VDD cap_cmim w=67u l=67u                      ; R_F C_F near 1.4 us

* OUTPUT SIDE
XMPO2 AO2 PGF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPO2C IOUT ICB AO2 VDD sg13_hv_pmos w=40u l=1u ng=4

* CASCODE BIAS, FIXED 2.5 UA
* MB1 is a cascode finger at the cascode's high-range density, so the mirror
* keeps I*RCB of VSD (about 0.45 V) at 40 uA. Only one threshold sits in the
* stack, so it tracks the cascode over temperature, and I*RCB holds over the
* sheet-resistance spread because the current scales as 1/R.
XRCB VDD BM VSS rppd w=1u l=690u b=0                   ; about 180 kOhm
XMB1 ICB ICB BM VDD sg13_hv_pmos w=2.5u l=1u

* WIRE LOADS
XCW_ICB ICB VSS cparasitic c=20f
XCW_AO1 AO1 VSS cparasitic c=10f
XCW_AO2 AO2 VSS cparasitic c=10f
XCW_PGF PGF VSS cparasitic c=10f
.ends output_stage
