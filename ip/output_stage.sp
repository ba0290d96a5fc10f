* Filtered output mirror with the trim units

.subckt output_stage VDD VSS PGO FB ICB IOUT GO6 GO5 GO4 GO3 GO2 GO1 GO0 GS6 GS5 GS4 GS3 GS2 GS1 GS0

* REFERENCE SIDE
* PGO is the diode node, sunk by the summing mirror's bank. MPO1 is 26
* fingers of the 1.55/4 um unit that the output side is cut from.
XMPO1 AO1 PGO VDD VDD sg13_hv_pmos w=40.3u l=4u ng=26   ; 161 um2, keeps the ratio error of the 10/40 uA gm/ID step small
XMPO1C PGO ICB AO1 VDD sg13_hv_pmos w=40u l=1u ng=4    ; W/L 40, near 1 uA a square at 40 uA

* GATE FILTER
* R_F C_F sets a corner near 8 kHz, so the cores' supply ripple on PGO is
* filtered well below 100 kHz. R_F lies over an n-well on VDD, because its
* body capacitance to the substrate would carry supply ripple into PGF.
* Every fF from PGF to the substrate costs about 0.03 %/V of ripple at 100 kHz.
XRF PGO PGF VDD rppd w=1u l=121.35u b=30                ; 3800 um in 31 legs, about 1 MOhm
XCF_0 PGF VDD cap_cmim w=67u l=67u                      ; three 6.7 pF plates, each under the PCell's 8 pF
XCF_1 PGF VDD cap_cmim w=67u l=67u
XCF_2 PGF VDD cap_cmim w=67u l=67u

* FILTER BYPASS
* R_F C_F is 20 us, too slow for start-up, so the switch shorts R_F until the
* start-up circuit raises FB. Its well sits on PGO, so its junctions to PGF
* are at zero bias once settled and leak nothing into the filter.
XMBY PGF FB PGO PGO sg13_hv_pmos w=2u l=1u               ; under 10 kOhm at start-up, 0.2 us with C_F

* FIXED PART OF THE OUTPUT SIDE
* 22 unit fingers, a hair wider than MPO1's, so that with the 64 unit on
* (c = 0) the output side matches MPO1.
XMPO2 AO2 PGF VDD VDD sg13_hv_pmos w=34.21u l=4u ng=22
XMPO2C IOUT ICB AO2 VDD sg13_hv_pmos w=34u l=1u ng=4

* TRIM UNITS
* One 1.52/4 um finger is 16 steps, so a step is 1.52/(16 x 40.3) = 0.236 %
* of MPO1. The 127 steps then reach 8.71 and 11.8 uA from 10 uA, and the
* 2.97 uA steered away at c = -64 stays inside the 3 uA budget.
* Steps 1 to 8 are series stacks of the same finger, because a single device
* that small would not track the fingers over the corners.
XMT6 D6 PGF VDD VDD sg13_hv_pmos w=6.08u l=4u ng=4     ; 64 steps
XMT5 D5 PGF VDD VDD sg13_hv_pmos w=3.04u l=4u ng=2     ; 32
XMT4 D4 PGF VDD VDD sg13_hv_pmos w=1.52u l=4u          ; 16
XMT3_0 N3_0 PGF VDD VDD sg13_hv_pmos w=1.52u l=4u      ; 8, two in series
XMT3_1 D3 PGF N3_0 VDD sg13_hv_pmos w=1.52u l=4u
XMT2_0 N2_0 PGF VDD VDD sg13_hv_pmos w=1.52u l=4u      ; 4, four in series
XMT2_1 N2_1 PGF N2_0 VDD sg13_hv_pmos w=1.52u l=4u
XMT2_2 N2_2 PGF N2_1 VDD sg13_hv_pmos w=1.52u l=4u
XMT2_3 D2 PGF N2_2 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_0 N1_0 PGF VDD VDD sg13_hv_pmos w=1.52u l=4u      ; 2, eight in series
XMT1_1 N1_1 PGF N1_0 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_2 N1_2 PGF N1_1 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_3 N1_3 PGF N1_2 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_4 N1_4 PGF N1_3 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_5 N1_5 PGF N1_4 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_6 N1_6 PGF N1_5 VDD sg13_hv_pmos w=1.52u l=4u
XMT1_7 D1 PGF N1_6 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_0 N0_0 PGF VDD VDD sg13_hv_pmos w=1.52u l=4u      ; 1, sixteen in series
XMT0_1 N0_1 PGF N0_0 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_2 N0_2 PGF N0_1 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_3 N0_3 PGF N0_2 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_4 N0_4 PGF N0_3 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_5 N0_5 PGF N0_4 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_6 N0_6 PGF N0_5 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_7 N0_7 PGF N0_6 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_8 N0_8 PGF N0_7 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_9 N0_9 PGF N0_8 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_10 N0_10 PGF N0_9 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_11 N0_11 PGF N0_10 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_12 N0_12 PGF N0_11 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_13 N0_13 PGF N0_12 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_14 N0_14 PGF N0_13 VDD sg13_hv_pmos w=1.52u l=4u
XMT0_15 D0 PGF N0_14 VDD sg13_hv_pmos w=1.52u l=4u

* STEERING CASCODES
* Each unit's current goes to IOUT or to VSS, never nowhere, so its drain
* stays still when the code changes. W/L and L follow MPO2C at the unit's
* current, so each unit sees MPO2's drain voltage over temperature and in
* both ranges. The stacked units get the smallest useful cascode.
XMS6O IOUT GO6 D6 VDD sg13_hv_pmos w=6u l=1u ng=2
XMS6S VSS GS6 D6 VDD sg13_hv_pmos w=6u l=1u ng=2
XMS5O IOUT GO5 D5 VDD sg13_hv_pmos w=3u l=1u
XMS5S VSS GS5 D5 VDD sg13_hv_pmos w=3u l=1u
XMS4O IOUT GO4 D4 VDD sg13_hv_pmos w=1.5u l=1u
XMS4S VSS GS4 D4 VDD sg13_hv_pmos w=1.5u l=1u
XMS3O IOUT GO3 D3 VDD sg13_hv_pmos w=0.75u l=1u
XMS3S VSS GS3 D3 VDD sg13_hv_pmos w=0.75u l=1u
XMS2O IOUT GO2 D2 VDD sg13_hv_pmos w=0.75u l=1u
XMS2S VSS GS2 D2 VDD sg13_hv_pmos w=0.75u l=1u
XMS1O IOUT GO1 D1 VDD sg13_hv_pmos w=0.75u l=1u
XMS1S VSS GS1 D1 VDD sg13_hv_pmos w=0.75u l=1u
XMS0O IOUT GO0 D0 VDD sg13_hv_pmos w=0.75u l=1u
XMS0S VSS GS0 D0 VDD sg13_hv_pmos w=0.75u l=1u

* CASCODE BIAS, FIXED 2.5 UA
* MB1 runs at about twice the cascodes' density at 40 uA, so MPO1 and MPO2
* keep 0.47 to 0.54 V at 40 uA. Nearer 0.40 V, MPO2's output conductance lets
* the 100 kHz ripple on AO2 through to IOUT in the high range. One threshold
* in the stack tracks the cascode over temperature, and I*RCB holds over the
* sheet-resistance spread because the current scales as 1/R.
XRCB VDD BM VSS rppd w=1u l=15.59u b=40                ; 690 um in 41 legs, about 180 kOhm
XMB1 ICB ICB BM VDD sg13_hv_pmos w=1u l=1u
XCB ICB VDD cap_cmim w=36u l=36u                       ; 2 pF holds ICB when the steering gates share their charge with it

.ends output_stage
