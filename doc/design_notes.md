# Design notes

Failures met while building the first cut, each with its cause and fix. Figures are from the schematic at the typical corner unless stated, run with `signoff sim signoff/kedbiasref.toml BENCH`.

## Summing weights gave a 4 % tilt

The first weights were 9/10 for the PTAT copy and 11/10 for the CTAT copy, from the plan's 4.5 and 5.5 uA split. The drift bench showed the output rising 4 % from -40 to 125 C. Probing the two copies with 0 V sources in a scratch copy of the schematic (a DC temperature sweep run by hand, not kept) showed 4.75 uA rising 3330 ppm/K and 5.68 uA falling 2340 ppm/K, so the CTAT term is weaker than planned once the rppd tc1 and the curvature of VBE at 5 uA are in.

We moved to 7/9 (PTAT) and 8/7 (CTAT), which puts the terms near 4.1 and 5.9 uA. The core mirrors now have nine and seven units a side. The residual is the concave bow of VBE, about 0.75 % at 125 C at typical.

## Output cascode in triode

The cascode gate ICB first came from two stacked PMOS diodes (10/1 and 2/4) at 2.5 uA. They put ICB 2.3 V below VDD, and MPO1C was left with 19 mV across it. A two-diode stack also loses two thresholds with temperature against the cascode's one, which starves MPO1 at 125 C in high range.

The stack is now one cascode-like diode (MB1, one quarter finger of MPO1C at the same density as MPO1C at 40 uA) over rppd RCB. MPO1 keeps about 0.45 V at 40 uA, and because the 2.5 uA scales as 1/R the drop on RCB holds over the sheet-resistance spread. In operating points run by hand on the schematic (not kept), MPO1 kept 0.38 to 0.40 V in high range at the slow corner (-40 C, 3.0 V) and the fast corner (125 C, 3.0 and 3.6 V). The drift bench runs both ranges, and the own row drift_high holds the high range to 1.5 %.

## Start-up pull-up drew 1 uA

The weak pull-up on node S (XMSP, 0.5/40 um) was meant to give about 0.1 uA, but gave 1.05 to 1.14 uA across the corners in scratch runs of the iq bench (not kept). Its current flows through the sense devices for as long as the IP runs, so it was twice the start-up budget of 0.5 uA. XMSP is now 0.5/120 um, which gives 0.35 to 0.38 uA. The iq bench at typical went from 44.34 to 43.57 uA, the output current did not move, and the cores now start 0.4 to 1.0 us after EN rises instead of 0.2 to 0.5 us. A stack of 0.5/40 um devices was tried first and stopped ngspice with 'timestep too small' at the EN edge.

## Power-down bench

- With a DC supply and EN low, the operating point did not converge at typical and -40 C (gmin and source stepping both failed). The power-down bench now ramps the supply from 0 in 1 us with EN low.
- At some corners the cores start within the 0.5 us enable pulse, so S has already fallen when EN drops and the pulse tests nothing. A second pulse of 0.25 us ends while S is still high. Both are judged.
- With MDS taken out of a scratch copy, at least one of the two readings rose to between 4 nA and 280 uA at every corner and temperature end, and over 200 nA at 8 of the 10. With MDS in place the highest reading is 4.6 nA (fast, 125 C).
- At 125 C the mirror source nodes take about 200 us to charge through leakage, so the windows start 200 us after EN falls.

## Noise of rppd

We checked that rppd makes thermal noise in `.noise` before trusting the noise figure. One 1/20 um segment at 0 V bias gave 1.784 pA/rtHz at 27 C, which is 4kT/R for 5208 Ohm, the same as its DC resistance (5208.4 Ohm). With 1 V across it, flicker noise appears on top as well. No noise is added by hand in the noise bench.

## Drift under mismatch at res_slow_hbt_fast

A 100-sample mismatch run of the first circuit at res_slow_hbt_fast (schematic, 3.3 V, run in the review of that circuit and not kept here) gave a low-range mean of 1.05 % with sigma 0.18 %, so mean plus 3 sigma was 1.58 % against 1.5 %. Two causes add up there.

- The corner mean. Both the wcs sheet and the bcs HBT lower VBE, which steepens the CTAT slope against fixed weights, so the curve tilts down and its 125 C end, where the bow of VBE is already largest, falls furthest. The opposite crossing (res_fast_hbt_slow) tilts up by about the same amount, and typical sat in the middle with its slopes balanced at 27 C.
- The spread. A gain error of the PTAT term tilts the curve by about 13 % of itself over the 98 K above 27 C, and a gain error of the CTAT term by about 15 %. Summed over the mismatch sources, the kit's 10 % Is draw for every npn13G2 instance gives a PTAT gain error of 1.27 % a sigma with 16 devices a position (0.16 % of drift), and the summing copies give about 0.5 % on each weight (0.07 % of drift each). Offsets that are flat in temperature, such as the VT offset of the PTAT pair, move the 27 C value but hardly tilt the curve.

We fixed both at the cause, before the core is drawn.

1. The CTAT weight went from 8/7 to 9/8 (eight units a side in the CTAT core, nine in the copy), 1.6 % less CTAT current. The curve now peaks near 45 C at typical, and the worst nominal drift of the two skew crossings went from 1.05 % to 0.90 %. The typical output fell from 10.01 to 9.92 uA, inside the nominal window. A 50-sample run at res_slow_hbt_fast (scratch, not kept) then gave mean plus 3 sigma of 1.41 % (low range) and 1.30 % (high range), too little margin.
2. Each array position went from 16 to 32 npn13G2 (288 in all), so the PTAT gain error is 0.90 % a sigma. The same 50-sample run (scratch, not kept) gave 1.23 % and 1.11 %, with sigma 0.134 % and 0.105 %. The drift bench takes about 2.4 times as long.

The own rows drift_mismatch and drift_high_mismatch hold mean plus 3 sigma of 50 samples to 1.5 % at typical and at res_slow_hbt_fast. `make drift-mismatch` records 50 samples at typical and 100 at res_slow_hbt_fast, with the core extracted. Mean plus 3 sigma came to 0.99 % (low range) and 0.95 % (high range) at typical, and 1.26 % and 1.25 % at res_slow_hbt_fast, where the largest single sample was 1.21 %.

The bow of VBE is not corrected, so drift_stretch (0.75 %) is still missed.

## Supply ripple at 100 kHz

The stretch row asks for 1 %/V at 100 kHz. The first circuit gave 4.2 %/V at typical, rising 20 dB a decade up to 100 kHz, so the path is capacitive. An AC probe of the inner nets (a scratch copy of the schematic with 0 V sources in the core and copy branches, typical corner, not kept) showed at 100 kHz:

| Net or branch | Ripple a volt of supply |
|---|---|
| PTAT core branch current | 216 nA (4.5 % of its current) |
| CTAT core branch current | 95 nA (1.9 %) |
| PG, PC against VDD | 6.6 mV, 16.6 mV |
| PGA, PCA against VDD | 3.2 mV, 6.4 mV |
| NS, NSC | 12 mV, 26 mV |
| PGO, PGF against VDD | 5.1 mV, 6.1 mV |

The core gate nets must follow VDD, so any capacitance from them to the substrate draws a displacement current through the diode side of the core, and the positive loop (return ratio about 0.65 in the PTAT core) multiplies it. This is why a capacitor from PG to VDD did not help. Moving one group of capacitances at a time from VSS to VDD in the same scratch copy gave:

| Capacitance moved to VDD | Ripple at typical |
|---|---|
| none | 4.21 %/V |
| wire loads of PG, PC, PGA, PCA | 2.92 %/V |
| bodies of RB in both cores | 3.71 %/V |
| body of R_F | 3.05 %/V |
| all of the above, and RBN, RBS | 1.60 %/V |

PGF moved more than PGO, so the filter was adding ripple of its own. The body of R_F (380 um of rppd) is lumped onto PGF against the substrate, and the 10 pF of C_F is not enough to hold PGF to VDD against it.

We made one attempt at the output stage, which is not drawn yet. R_F now lies over an n-well on VDD (the kit's LVS deck takes an rppd body from the well under it), and C_F is two 67 x 67 um plates (13.4 pF). The ripple is 2.71 %/V at typical. Three plates (20 pF) gave 2.15 %/V but left start-up from enable at 0.72 % error at the slow corner, too close to the 1 % limit, so we kept two. The rest comes from the cores' gate nets and would need their wiring and RB shielded by VDD, which the drawn core does not do. With the core extracted the figure is 3.83 %/V (the whole run of `make test`), because the drawn gate nets carry more capacitance to the substrate than the estimated wire loads. The row stays listed.

Attempt 2 moved the filter corner from 119 kHz to 8 kHz. A sweep from 10 Hz to 10 MHz showed the ripple rising 20 dB a decade up to the filter corner and flat above it, so the part that passes the filter is set by R_F C_F. Two scratch runs at typical (core extracted, not kept) split it:

- With C_F raised 30 times the ripple at 100 kHz was 0.22 %/V. This is the floor of the output side itself.
- With R_F ten times longer, at 1 MOhm, it was 1.48 %/V, and 0.55 %/V with the estimated 20 fF from PGF to the substrate taken out. A capacitance from PGF to VSS forms a divider with C_F, so above the corner it puts (C/C_F) of the ripple on the gate of MPO2, about 0.03 %/V a fF.

R_F is now 3.8 mm of rppd (1 MOhm) and C_F three plates (20 pF). Left alone, the 20 us time constant would take about 90 us to settle at start-up. A PMOS switch across R_F (XMBY, its well on PGO) is closed in power-down and while the kick devices are on. Once S falls, a copy of a PTAT core unit charges 2 pF on its gate, FB, so the switch opens 5 to 15 us after the cores run, by which time PGF has settled on PGO. The gate is two NMOS to VSS from S and ENB and one PMOS from PG, inside the start-up block.

With the output stage still a schematic with its estimated wire loads, the psrr bench gave 1.04 %/V at typical and 0.92 to 1.16 %/V over the five corners (`signoff sim` of the psrr bench, core extracted). Start-up from enable came to 0.072 to 0.078 % at 20 us over the five corners, against 0.0367 % before, and the noise at typical to 1.57 nA rms from 1.98. A range change now settles with the 20 us time constant, because the bypass is closed only at start-up. The datasheet gives that settling time.

Attempt 3 is the drawn output stage. Its PGF wiring, the top plates of C_F and the top end of R_F lie over the VDD n-well, which reaches 9 um past them, beyond the extractor's 8 um fringe halo, and the VDD bottom plates (Metal5) are widened 3 um on their open sides. The extracted capacitance from PGF to VSS came out at 21.1 fF with the well under the spine alone, 19.0 fF with the well past the halo around the spine, and 16.3 fF with the well past the halo around the plates as well. The widened Metal5 took off 0.1 fF. In scratch re-extractions (not kept), about 10.7 fF of the 16.3 fF stayed with the TopMetal1 that the kit's cmim cell draws over each plate, even with the plates over a bare n-well, and covering the whole block in n-well took only 0.6 fF off the rest. That TopMetal1 lies over the VDD bottom plate, so the figure may be pessimistic, and we left it as extracted. PGF also couples 60 fF to PGO, from the gate tracks that run side by side in the array rows.

With every block extracted (`signoff sim` of the psrr bench at the five corners on d6be373), the ripple at 100 kHz is 0.90 %/V at typical and 0.86 to 0.95 %/V over the five corners, and at c = -64 and +63 it is 0.93 and 0.87 %/V at typical, so supply_ripple and supply_ripple_trim are met. Start-up from enable came to 0.118 % at typical, against 0.072 % with the output stage as a schematic. Above 1 MHz the ripple rises 20 dB a decade, to 9.8 %/V at 10 MHz at typical and 19.7 %/V there at c = -64. The project's row on the worst ripple from 10 Hz to 10 MHz (supply_ripple_peak, a stretch row) is missed and listed, and that path is not traced yet.

### High range

The psrr bench first read the low range alone. With RANGE tied to VDD through 1 kOhm on the same deck and load (every block extracted, b40dec5), the ripple at 100 kHz was 1.178 %/V at typical, against 0.941 %/V in the low range, and 0.81 to 2.52 %/V over the other four corners, the highest at fast. The AC node voltages of that deck at typical, in a copy probed by hand (not kept), showed two things:

- ICB followed VDD to within 7.5 %, so AO2, the source of MPO2C, did to within 5.2 %. PGF carried 0.18 %.
- MPO2 kept 0.40 V at 40 uA, against 0.50 V at 10 uA in the low range, close enough to its saturation edge that its output conductance turned the ripple on AO2 into output current.

Changes tried one at a time in the same copy, high range at typical:

| Change | VSD of MPO2 | Ripple at 100 kHz |
|---|---|---|
| none | 0.40 V | 1.18 %/V |
| XCB 4 pF in place of 2 pF | 0.40 V | 1.16 %/V |
| gate of the sink XMQ behind 100 MOhm and 100 pF (diagnostic only) | 0.40 V | 0.85 %/V |
| RCB a third longer | 0.52 V | 0.75 %/V |
| MB1 2.5/2 um | 0.49 V | 0.77 %/V |
| MB1 1.25/1 um | 0.47 V | 0.80 %/V |
| MB1 1/1 um | 0.50 V | 0.76 %/V |
| MB1 0.625/1 um | 0.56 V | 0.73 %/V |

About half of the ripple on ICB is the 2.5 uA sink's share of the summed current's ripple, which it carries from NS, and the rest is capacitive. The output follows MPO2's headroom much more than the ripple on AO2, which rose to 5.7 % with the narrower MB1 while the output ripple fell. A longer RCB gives the same headroom but raises the impedance of ICB and its ripple. At the fast corner (125 C), where the saturation voltage is highest, 0.41 V of headroom gave 2.52 %/V, 0.50 V gave 1.00 %/V and 0.535 V gave 0.85 %/V.

We narrowed MB1 from 2.5/1 um to 1/1 um, in one attempt. It runs at about twice the density of the cascodes at 40 uA, so MPO1 and MPO2 keep 0.47 to 0.54 V over the five corners in the high range. After the output stage was redrawn and extracted (DRC clean, LVS matched, the same 48,929 um2), `signoff sim` of the psrr bench gave 0.759 %/V in the high range at typical and 0.70 to 0.85 %/V over the other corners. The low range moved from 0.941 to 0.938 %/V at typical, and the worst ripple from 10 Hz to 10 MHz from 9.78 to 9.69 %/V. The function bench's compliance change fell from -0.022 % to -0.005 % at typical and from -0.093 % to -0.014 % at fast. A filter on the sink's gate was not taken, because it would need a bypass of its own at start-up, and with MPO2's headroom in place it took only 0.08 %/V off (0.72 against 0.80 %/V with MB1 at 1.25/1 um).

## Range change after the filter change

With the 1 MOhm, 20 pF gate filter, a change of RANGE while running settles with R_F C_F, because the bypass of R_F is closed only at start-up. The function bench read the high range 34 us after RANGE rose, and on the range-change bench (`make range-change` on d6be373, every block extracted) the output at that moment was 18 % low at typical and 23 % low at slow and res_slow_hbt_fast, under the 32 uA floor of the function row at slow. The bench now reads the high range 240 us after RANGE rises, where every corner is within 0.02 % of its settled value, and then lifts the load for the compliance reading. It runs 330 us in place of 120 us.

Settling to 1 % takes 81 to 119 us after RANGE rises and 94 to 137 us after it falls over the five corners (record `doc/records/range_change.txt`). The datasheet gives these times for a change while running.

## Drawn blocks

Each block is drawn from the kit's PCells by its own script in `layout/`, with the shared `layout/common.py`, and `make layout` writes their GDS to build/layout/. Each passes the kit's KLayout DRC deck with no error and matches its schematic in LVS (`signoff run signoff/ptat_core.toml` and the five others).

| Block | Area | Wiring capacitance (C-only extraction) |
|---|---|---|
| ptat_core | 30,536 um2 | 1153 fF, of which E1 561, PG 167, E2 126 |
| ctat_core | 13,951 um2 | 566 fF, of which PGA 153, NGA 74 |
| sum_mirror | 21,271 um2 | 790 fF, of which NS 117, NSC 85 |
| startup | 8,943 um2 | 259 fF, of which ENB 85, FB 45, S 41 |
| output_stage | 48,929 um2 | 1762 fF, of which PGF 317 (16.3 to VSS), PGO 180, AO1 152, AO2 146 |
| trim_decode | 12,066 um2 | 647 fF, of which ICB 61, TRIM6 28 |

The areas are those that LVS reads, and the capacitances are from `make extracted` on d6be373. The matching is as follows.

- The 1:8 array is a 3 x 3 common centroid of 32-device positions with the unit position in the centre.
- Each core mirror is two rows of 4/8 units sharing one centroid, with dummies at the row ends, and MN3/MN4 are drawn ABBA between dummies.
- R1 and R1a are rows of the same 1/20 um segment, upright and with dummy segments at both ends.
- The summing copies are spread evenly over two rows, and the bank row is symmetric about the sum diode for units 0 to 3.
- In the output stage, MPO1, MPO2 and the trim units are a five-row common-centroid array of the 1.55/4 um finger with dummies. The cascodes, steering pairs, MB1 and R_F share one row in the VDD n-well, and the bypass XMBY has its own well on PGO.
- The start-up circuit is one NMOS row and two PMOS rows. XMSP is drawn as five 0.5/24 um segments in series, because the PCell draws one straight gate, and the schematic carries the same stack.
- The trim decoder is seven bit slices over its row of pull-downs.

The wiring capacitance is several times the estimated wire loads (59 fF on A1 against 15 fF, 41 fF on S against 10 fF), so each block lost its estimates once drawn. The loads between blocks in the top level stay.

We met these faults while drawing the last three blocks:

- The steering-gate pin labels of the output stage sat on bare Metal2 ends and gave 42 DRC errors. They now have Metal1 pads.
- The straight-length branch of `folded()` in `layout/common.py` took 2.18 um of length a bend, where the kit's model takes 1.27 um at w = 1 um. No block used that branch, because every schematic carries its resistors in the drawn form (R_F is l = 121.35 um with b = 30, which the model reads as 3800 um), and the branch now uses the model's formula.
- The first drawn output stage left 21.1 fF from PGF to VSS, against 20 fF estimated. See the supply ripple section for what brought it to 16.3 fF.
- Three decks still used the output stage's pins from before the filter bypass: the trim decoder's bench and the model's output-stage deck, and the two planted faults of the IP, whose patches no longer applied to the top level and to the drawn start-up circuit. The crossings run reported the trim decoder's row as not measured, and the clean-clone CI on cffb36e failed on both faults. The decks now drive FB high through 100 kOhm, the fault patches follow the new pins, and start_hold_missing leaves the device out of the layout script as well and builds the extraction again.
- The spine taps of the new scripts repeated the Metal2 run to a spine that the shared module already drew for its rows, rings and tap strips, in four copies. `layout/common.py` now has one `to_spine()` for all of them, and the six GDS files came out the same under an XOR with their earlier versions.
- The start-up circuit, output stage and trim decoder each read the schematic's MOS lines with a regular expression of their own, and the trim decoder drew the thick-oxide and implant covers that the rows already drew. One reader, `parts()`, now serves every script, and `draw_mos()` draws the covers. The parts that only the two cores share (diode, R1 segment, pair and mirror) moved to the PTAT core's script, which the CTAT core's script imports, so the shared module went from 368 to 340 lines. The six GDS files are the same under XOR with those of c4637b5.
- The start-up circuit's MIM plate (C_FB) and the output stage's plates (C_F and XCB) are still drawn by two functions. C_FB is one plate taken down by the kit's via stacks; C_F is a grid with a Metal5 shield, whose PGF wiring sets the supply ripple. One function for both would move either GDS, so they stay apart.
- The start-up bench loaded FB with a hand copy of the output stage's devices, R_F straight and no trim units, which could drift from `ip/output_stage.sp`. It now takes the output stage and the trim decoder at c = 0 themselves. The release and kick leakage are the same to 0.01 % at the five corners (`signoff sim signoff/startup.toml startup` on 6206ced and on c427eda, schematic load with the start-up circuit extracted).

## Long resistors folded

RB, RBN and RBS were straight 220 and 190 um rppd in the schematic. Drawn folded with the PCell's bend count (b=10) and LVS-matched against the straight length, the extracted netlist simulated about 4 % low, because the kit model adds the bends to the length in its own way. The CTAT pair kept 0.289 V of VDS in place of 0.300 V. The schematic now carries the drawn form (l=18.85u b=10 for RB and RBN, l=16.12u b=10 for RBS), which the model reads as 220 and 190 um as before.

## Extracted core stalled

With the core extracted, some runs sat in ngspice for over 20 minutes where the schematic took 30 s: drift at typical with mismatch seeds 15 and 23 (gmin stepping in the operating point), function at ff and 125 C with 3.0 V, start-up from enable at ss with bcs passives and 125 C, and, in a first whole run, start-up from the supply ramp at the fast corner and a drift sample at res_slow_hbt_fast. Magic's extraction leaves every npn13G2 with the kit's self-heating on (the schematic sets selft=0), and the logs showed singular matrices at HBT emitters and inside the R1 chain.

Neither fix alone cleared every case. A shunt of 1 TOhm on every node (`rshunt=1e12` in the configurations' options) cleared the operating points but not the start-up from a dead supply, and selft=0 alone did not clear mismatch seed 15. With both, each of these runs takes 17 to 80 s. `make extracted` writes Magic's extraction with selft=0 added to each npn13G2, and the configurations name it as their extracted netlist, which signoff matches against the schematic and Magic's capacitance. The shunts add about 1.5 nA to the power-down current (typical, both temperature ends), which is left in the figure.

## CTAT slope over the skews

The block bench of the CTAT core holds its slope to -2467 plus or minus 35 ppm/K, which is the 0.2 % of drift that the budget gave the HBT skew. The extracted block misses that window at three locked corners (-2414 ppm/K at slow, -2559 at res_slow_hbt_fast and -2357 at res_fast_hbt_slow). The budget took the HBT skew as a 21 ppm/K shift of the output, from the Is spread alone. The slope of VBE also moves with the current that R1a sets, so the sheet skew adds to it, and together they move the CTAT slope by about 100 ppm/K, or 60 ppm/K of output tilt. The whole-IP drift rows still hold at every corner, because the weights are set to centre that tilt between the two crossings. We keep the budget's window and list the row, and the drift budget needs its HBT line raised.

The slope of a VBE/R current moves with VBE at 27 C by about VG0/(T0 VBE^2), some 10 ppm/K per mV here. Split over the corners, the npn13G2 Is skew moves VBE by about 7 mV (71 ppm/K) and the rppd sheet skew by 2.5 mV through the current (30 ppm/K), and the two add at the mixed crossings. We made three attempts on the schematic of the block, each run at the five corners with the block bench and recorded in `doc/records/ctat_slope_attempt_1.txt` to `_3.txt`.

| Attempt | Change | Slope over the five corners | Result |
|---|---|---|---|
| 1 | seven pnpMPA diodes, and an 8 um rhigh segment (about 8 %) added to R1a | -2490 to -2440 ppm/K | met, not taken |
| 2 | one npn13G2 in place of four (four times the density) | -2194 to -2018 ppm/K | missed, spread 176 ppm/K |
| 3 | four pnpMPA diodes, R1a all rppd | -2565 to -2468 ppm/K | missed, spread 97 ppm/K |

- Raising the density lifts VBE by 36 mV, which lowers the sensitivity by only about 10 %, so no npn13G2 count can bring the HBT term under the window.
- In a pnpMPA diode the kit's Is and beta corners nearly cancel in the emitter current, and the rhigh share, whose sheet moves 25 % over the corners against 10 % for rppd, cancels the sheet term. Together they met the window. We did not take it. R1a would no longer be rppd alone, so the cancellation of the resistor's coefficient between the two terms would change over the sheet corners, and the kit has no mismatch model for pnpMPA, so the drift-under-mismatch rows could not see its spread. The layout, LVS and whole-IP rows of that core were not run.

The row is recorded as out of reach in `signoff/ctat_core.toml` and stays in `signoff/pending`.

## Error model

The model bench (`kedbiasref/model_bench.py`) fits each block's curve from its own bench at the same corner and sums the terms with their weights (see the datasheet for the equations). Three faults were found while building it.

- The first PTAT term was (1 + a_P) ln(8) VT + V_OS across R1, with R1 from the rppd segment. It left a bow of 0.35 % in the fit of the PTAT core, and the model's drift sat 0.24 % from the transistors' at typical, too close to the 0.3 % limit (`signoff sim` of the model bench, typical, schematic of start-up and output stage). The PTAT core's current does not follow VT exactly, because the unit and the array run at current densities eight times apart. A term d_eta VT ln(T/T0), the difference of the two sides' curvature exponents, brought the fit error to 0.08 % and the gap to 0.07 % (high range) at every corner. d_eta fits to about 0.26.
- The first noise estimate took only the two cores and the summing mirror, and gave 0.55 nA rms from 0.1 to 10 Hz at typical, against 0.75 nA from the `noise` bench on the whole IP. The output stage's PMOS pair adds its own flicker noise through a mirror of unit gain. A short deck of the output stage, fed by a stand-in NMOS sink, now adds that block's density, and the estimate is 0.71 nA.
- The parameter table took text after "#" as a comment, so a garbled value such as 0.0039#1589 was read as 0.0039. The pytest case for a garbled table caught it. A comment now takes a whole line.

The fitted eta of the CTAT term is about 7.7, far above the 3 to 4 of a junction at a fixed or PTAT current. The CTAT core biases its HBTs with I_N itself, which falls with temperature, so the fitted exponent also holds that current's temperature exponent. It is a fit constant of this core, not a device parameter.

## Trim mode

The trim code scales the output mirror. MPO2 is a fixed part of 22 unit fingers (1.55/4 um) and seven units on the same filtered gate, each steered by a pair of cascodes to IOUT or to VSS. One 1.52/4 um finger is 16 steps, so a step is 0.236 % of the c = 0 output. The 64, 32 and 16 units are 4, 2 and 1 fingers, and the 8 to 1 units are stacks of 2 to 16 fingers in series. We met these faults on the way, at the typical corner unless stated, on the schematic of the output stage and trim_decode with the core extracted (`signoff sim signoff/kedbiasref.toml BENCH --corner typ`).

- The first trim search was one DC sweep of the code, split into bits by behavioural sources in the bench. Every code change needed dynamic gmin stepping, and the 128 codes took about 11 minutes at one corner. The search is now a transient in which the pins count up from -64 as a binary counter with 10 ns edges, one code each 1.25 us, which takes about 3 minutes and still keeps one mismatch sample for all codes.
- In that transient the steps at the carries read wrong: 0.345 % from c = -1 to 0 and 0.153 % from 0 to 1, against 0.238 % for the units alone. The code-change bench showed the output rising 0.3 to 0.5 % after every change, whatever its direction, and decaying with the 1.4 us of the gate filter. Each steering gate that moves from VDD onto ICB shares its charge with ICB, which then rose far enough to cut the reference cascode MPO1C for a moment. PGO fell while it recovered, and R_F carried that into PGF. We shortened the steering cascodes to l = 0.5 um (same W/L) and put 2 pF of MIM from ICB to VDD. The tail after a change fell under 0.01 % after 1 us, and the carry steps read 0.205 % (c = -1 to 0) and 0.242 % (0 to 1).
- The short steering cascodes then broke the model's agreement in high range. Their source, the unit's drain, no longer sat at MPO2's drain voltage over temperature, so k(+63) rose from 1.150 at 27 C to 1.152 at 125 C at the fast corner with 40 uA through the stage, where it had been flat. The model takes k(c) from a low-range fit, and its drift gap to the transistors in high range grew to 0.23 % at c = 0 and 0.38 % at c = +63 (model bench at fast, first run of the trim model). The cascodes are back at l = 1 um, at MPO2C's W/L for each unit's current, which holds k(+63) at 1.149 from -40 to 125 C in high range. The 2 pF on ICB alone keeps the tail after a code change under 0.01 % 1 us after it, at twice the gate charge (code-change bench at typical).
- In `make trim-skews`, one of the 135 skew combinations (ff MOS, typical passives, bcs HBT) and two of the 60 mismatch samples (seed 3 at typical, seed 15 at the bcs sheet) stopped at a code change with 'timestep too small' at an npn13G2 of the CTAT core, and gave no figure. The skew case stopped again at the same point when its deck was run by hand. With 20 ns pin edges in place of 10 ns, or with a 50 ns largest time step, it ran through, and the bench now uses 20 ns edges. The three cases were then rerun once each with 20 ns edges and all ran through. The record keeps the failures and their reruns.
- The stacked units carry 1.5 to 2 % more than their share of a finger (0.240 % a step for the 16-stack against 0.236 % for the single fingers, read from c = -64), so the carries into the 16 unit are the smallest steps (0.183 % at c = 47 to 48) and the first steps above c = -64 the largest (0.283 %). Both hold against the 0 and 0.3 % limits at every corner. We left the stacks as they are.

The trim units raised the supply ripple at 100 kHz from 3.83 to 4.11 %/V at typical (core extracted), and the code moves it by under 0.01 %/V. The path was not traced further. The row is a stretch goal that was already missed.

## Trim pins in power-down

The fuse register keeps driving the code while the IP is powered down, and the first decoder had its pull-downs always on. With EN low and every pin high (c = -1) the pins' drivers gave 3.6 to 12.4 uA, against leakage only (`powerdown` bench at c = -1, slow and fast, -40 and 125 C, counting the drivers with VDD). Each pull-down now sits over an enable switch (0.5/1 um, gate on EN), and each bit's first inverter is a NAND with EN, so with EN low every bit decodes as 0 and a pin that is driven or left open reaches only gates and off drains. The same bench then gives 5.6 nA at slow and 10.4 nA at fast, about what VDD alone draws. We met these on the way:

- EN on the long pull-downs' own gates would have put about 2 pF on EN. The switches keep EN's load at about 0.13 pF, including 61 fF of extracted wire, so it needs no buffer.
- The 0.5/160 um pull-down drew 1.76 uA at ff, -40 C and 3.6 V, and 0.3/160 um still 1.08 uA. At 0.3/200 um it draws at most 0.86 uA at 3.6 V, and an open pin on 0.2 pF falls below VDD/3 within 2.7 us of EN at ss, 3.0 V and 125 C (rows pin_current and open_fall of `signoff/trim_decode.toml`).
- The first block bench read the pin currents and the open pins beside the steering levels, with a second decoder for the open pins and a second run at 3.6 V. It cost 3.5 times the old bench, and both planted faults rerun it at every corner. The pins now have a bench of their own (`benches/trim_pins.sp`, the decoder with a stand-in of the cascode bias), and the steering bench is back to one decoder on the output stage.
- The patch of the fault trim_sign_not_reversed no longer applied once the pull-down lines changed, and was made again from the new schematic. The layout script took its tracks from the bit 6 slice alone, so a fault that added a track in another bit would have stopped it. It now collects the tracks over every slice, and the GDS of the committed schematic is the same under XOR.

The redrawn block is 14,256 um2 (225.8 x 63.1 um), against 12,066 um2.

## Curvature correction

The bow that is left after the two-term sum (peak near 45 C, about 0.6 % down at both ends at typical) comes about equally from rppd's tc2 and from the curvature of VBE. The curvature core adds a third term, I_C = VT ln(A I_P'/I_N')/R_C, from 16 npn13G2 fed by six units of the PTAT mirror and 48 fed by six units of the CTAT mirror (A = 3), over ten unit segments of rppd, in a self-biased loop like the cores'. I_P/I_N goes as T/VBE, so I_C carries a T ln T term against both parts of the bow. The summing mirror takes it with two 4/16 units, and the PTAT weight falls from 7/9 to 4/9 because I_C is strongly PTAT. The error model splits the bow at typical as +0.27 % from tc2, +0.29 % from VBE curvature, -0.68 % from the curvature term and +0.17 % from the rest of the model, which leaves 0.05 % (bench `model`, the clean-clone CI run of 0cd9568).

We sized it with hand copies of the drift deck (other blocks extracted, the curvature core and summing mirror from their schematics, low range, 16.5 K steps, not kept), fitting the three weights to each run's unit currents before settling on integer counts:

- A first loop with its NMOS cascodes self-biased on NGC, three-unit copies, A = 4 and R_C of 7 segments ran at 0.6 to 1.6 uA. Its ln A part is a large PTAT current, and I_C through the same diodes flattened the logarithm, so the fit wanted the PTAT weight near zero and still left 0.47 % at the worst corner.
- Six-unit copies with A = 2 gave 0.11 to 0.37 % over the five corners, but an operating point showed the pair with 15 to 27 mV of VDS. A self-cascode with a W/L ratio of two gives only nVT ln 2. The cascode gates now sit on the PTAT core's NG, which leaves the pair 0.1 V or more.
- With the NG cascodes, A = 2 left 4.5 mV across R_C at -40 C against a pair offset of 0.6 mV at one sigma, so A is 3.
- At A = 3, R_C of 13, 12.5 and 12 segments gave 0.59, 0.30 and 0.53 % at the worst corner. One segment moves I_C by 8 % and the drift by about 0.3 %. At 12.5 segments the output fell to 8.70 uA at res_slow_hbt_fast, which the trim's +14.9 % only just reaches.
- A half-width unit in the CTAT copy (weight 10.5/8) brings the output back to 10.09 uA at typical, and with 11 segments the drift was 0.04 to 0.37 %.

With these sizes, the curvature core from its schematic and every other block extracted, `signoff sim signoff/kedbiasref.toml drift` gave 0.35 % at res_fast_hbt_slow and 0.14 % at res_slow_hbt_fast, against 0.89 % before, and 20 fixed-seed mismatch samples at res_slow_hbt_fast on the schematic gave mean plus 3 sigma of 0.65 % (low range), against 1.22 % before.

Faults met on the way, each run with `signoff sim` at one corner unless stated:

- The IP did not start. From a supply ramp the curvature loop stayed off with NGC under its diodes' VBE, a third sense device on NGC in the release stack stayed off, and the start-up circuit kicked the cores for ever (144 % error at 30 us, typical). The loop has a zero-current state like the cores, held by leakage, and in a scratch run a loop kicked through NGC itself dropped back to it after release, with the cores running and the output at 9.13 uA. Two parts now remove it. XMK3 in the start-up circuit pulls PGC down while S is high, so the loop starts with the cores, and XMT, a 0.5/40 um PMOS on the PTAT core's gate, feeds NGC about 15 nA whenever the cores run, so the loop has no state at zero current left. The trickle also moves I_C by a few mV of VBE difference at -40 C, which R_C takes into account.
- With every block extracted, the operating points failed at -40 C in most decks of the whole IP (drift at four of five corners, ratio at 31 of 50 samples, line, noise and the start-up decks' settled value), where the curvature core from its schematic converged. The failing Newton steps drove the R_C segments past the rppd model's vmax. Two causes were found in scratch copies of the failing runs (drift, line, loops and start-up at slow). The sense on NGC in the release stack gave the operating point a fold that gmin stepping could not follow, and without it every tried case converged, so the stack is back to NG and NGA. The NMOS cascodes of the pair sat on the PTAT core's NG, so NGC floated whenever NG was low in an iteration. MN4 is now a plain diode, and only MN3 keeps its cascode on NG. This moved I_C by 7 % and the drift at res_slow_hbt_fast to 0.79 %, and R_C went from eleven segments to ten.
- The decks' coarse gmin steps (`gminfactor=100`, chosen for speed) still missed some cold operating points, and finer steps alone missed others. Every deck of the whole IP then tried Newton first and stepped gmin by 3, with up to 40 iterations a step. A whole run on eight cores then had one failed step left, a 'timestep too small' in the power-down transient at the short enable pulse (res_fast_hbt_slow, -40 C, c = -1), and that deck's steps are now held to 1 us in place of 5 us. The clean-clone run of 4997d95 on two cores then passed with no failed operating point or transient at any corner or sample, but took 97 minutes (see CI time below), and the decks now go straight to gmin stepping by 3 with 15 iterations a step.
- The supply ripple at 100 kHz rose from 0.90 to 1.01 %/V at typical, over the 1 %/V row. A scratch copy with the curvature copy's gates on VDD gave 0.89 %/V, and one with the estimated 40 fF of PGC's wiring moved from VSS to VDD gave 0.95 %/V. PGC must follow VDD, and any capacitance from it to the substrate draws a displacement current through MP1 that the summing copy passes on. A 2 pF MIM from PGC to VDD brought it back to 0.90 %/V, but the whole run then missed startup_supply and trim_undriven at three corners (3.2 % at res_slow_hbt_fast 20 us after the supply ramp): the kick could not pull the plate down before release, and the loop then settled slowly. In scratch copies of that run 1.5 pF gave 0.37 % and 1 pF 0.11 % at res_slow_hbt_fast, and a stronger kick with 2 pF still gave 0.52 % at slow. XCPGC is 1 pF, which gives 0.94 %/V at typical and 0.96 %/V at c = -64.

The results with every block extracted, from the clean-clone CI run of 0cd9568:

| Figure | Before (da5eb0c) | Now |
|---|---|---|
| drift, low range, five corners | 0.61 to 0.89 % | 0.10 to 0.43 % |
| drift, high range, five corners | 0.62 to 0.91 % | 0.13 to 0.48 % |
| drift_mismatch, mean plus 3 sigma of 50 samples, typ and res_slow_hbt_fast | 0.97 and 1.22 % | 0.49 and 0.48 % |
| drift_high_mismatch, the same | 0.96 and 1.11 % | 0.52 and 0.41 % |
| noise, 100 Hz to 1 MHz, typical | 1.55 nA rms | 1.56 nA rms |
| start-up from the zero state, five corners | 0.12 to 0.13 % | 0.03 to 0.14 % |
| supply current, typical, c = 0 and c = -64 | 44.9 and 46.4 uA | 53.8 and 55.3 uA |
| supply ripple at 100 kHz, typical, c = 0 and -64 | 0.90 and 0.93 %/V | 0.94 and 0.96 %/V |
| supply ripple at 100 kHz, five corners (no row) | (not read) | 0.89 to 1.001 %/V |

`make drift-mismatch` on the same netlists (4997d95, whose decks differ from 0cd9568's only in their gmin options) gave mean plus 3 sigma of 0.49 % (low range) and 0.52 % (high range) over 50 samples at typical, and 0.58 % and 0.50 % over 100 samples at res_slow_hbt_fast (records `doc/records/drift_mismatch_typ.txt` and `drift_mismatch_res_slow_hbt_fast.txt`).

drift_stretch (0.75 %) is met at every corner, with 0.43 % at res_fast_hbt_slow at the worst, inside the 0.5 % that the plan aimed at. This is the first attempt at the row, so none is recorded as out of reach.

The curvature core is drawn by `layout/curvature_core.py` (24,893 um2), the 64 HBTs in one common-centroid array and the 1 pF plate above the rows. The summing mirror and the start-up circuit are redrawn. Each passes its own configuration with its planted fault caught: for the curvature core, curvature_copies_swapped, which swaps the two copies' gates, is caught by the row curvature_shape on the block bench.

## CI time

The whole `.ci/run` took 42 minutes on 8 cores, most of it in the drift bench: 115 runs of about 70 s (each corner at c = 0, -64 and +63, and 50 mismatch samples at typical and at res_slow_hbt_fast). We took the deck as signoff writes it and ran it by hand at typical on one thread in a scratch folder (not kept), with ngspice's `rusage all` and perf.

- Swept upwards from -40 C, most temperature points did not converge within the 50 iterations of a sweep step and fell back to a full operating point, about 130 Newton iterations a point. Swept from 125 C down, they took about six iterations a point.
- Each point then still cost about 1 s. A temperature step sets up every model instance again, and every sg13_hv device carries its own PSP model card, so perf showed most of the time in the PSP setup routines and their pow() calls. The cost grew faster than the circuit. One IP alone took 0.38 s a point, against 1.1 s for the two IPs of the old deck.
- The bench now runs one IP. It sweeps the low range, is reset with RANGE high, and sweeps the high range, both from 125 down to -40 C at the same 34 temperatures. A run takes 24 s against 74 s, and the drift at typical came out at 0.66952 and 0.68399 % against 0.66949 and 0.68397 %. Both curves now come from one die, so a mismatch sample draws the two ranges together, as one IP on a chip does.
- Source stepping found the first operating point in 400 iterations where gmin stepping took 2000, and we first set it for every bench. In the psrr bench at c = +63 it failed, and ngspice went on to its transient operating point, the last point of a 10 us transient, which is not a DC solution here. The bench printed 4.19 %/V against 4.11 %/V with no error in the log. With that fallback turned off, source stepping also failed outright on the drift deck at res_slow_hbt_fast, mismatch seed 7. We kept gmin stepping. Every configuration now gives ngspice `optran 1 1 1 0 10u 0` in its start-up file, which keeps gmin and source stepping and turns the transient fallback off, so a failed operating point stops the run with an error. No run of the clean-clone CI on 702254f had reached that fallback, and on 135327b none failed.
- The error model compared its curve with the transistors' through np.interp, which needs rising temperatures. On the new sweep it read a wrong 27 C value, and model_agreement missed at fast with 0.72 % (`signoff sim` of the model bench at fast). The comparison now sorts the sweep, and a pytest case reads a sweep run from hot to cold.
- For the other long benches we tried a DC sweep of RANGE in place of the ratio bench's second operating point, fixed gmin steps, a longer iteration limit, larger time-step ceilings and slower code edges in the trim search. None was faster at the same figures, and the larger time steps stopped with 'timestep too small' during start-up, so those decks are unchanged. The function bench now saves only the vectors that it reads (about 5 %).

The whole `.ci/run` then took 20 min 52 s on 8 cores and about 139 CPU-minutes (clean clone of 135327b), against 42 minutes and over 200 CPU-minutes before. It is within the 30 minutes that CI aims at, but still over the budget of 120 CPU-minutes. The drift bench takes 45.1 of them, the ratio bench 19.6 (two operating points with gmin stepping in each of its 150 runs) and the model bench 15.8. The README lists every bench.

With the start-up circuit, output stage and trim decoder drawn and extracted, the clean-clone `.ci/run` on 3c09c37 took 32 min 14 s on 8 cores and 212 CPU-minutes. The drift bench went from 45 to 72 CPU-minutes with the same 115 runs. We took the extracted output stage as the likely cause, since it holds 121 MOS instances, one for each finger and dummy, where its schematic holds 53 with ng and m. The function bench went from 2.6 to 13.3 CPU-minutes, because it now runs 330 us to let the gate filter settle before it reads the high range. The next clean-clone run, on d574c66 with the same netlists and benches, took 28 min 10 s and 182 CPU-minutes, and the one on 9e595a5, again with the same netlists, 25 min 14 s and 162 CPU-minutes, with the drift bench at 49.9 and the function bench at 8.2. So most of the rise in the run of 3c09c37 was not the extracted netlists; what makes the same runs take up to 43 % longer from one CI run to the next (the drift bench) is not found, and none of the three runs was profiled. The CPU budget stood in `signoff/pending` (ci_cpu_minutes) until the run on two cores below.

### A run on two cores

A later machine may have two cores, and the clean-clone run of 12b2a84 took 258 CPU-minutes, so the decks had to get faster by half without fewer corners, samples, codes or rows. We took each deck as signoff writes it and ran it by hand on one thread with `rusage all`, or timed one `signoff sim` of one bench at one corner, old and new side by side on the same day. What each change saved, a run at typical:

- **Drift.** A temperature point costs about 0.3 s of model set-up, far more than its Newton iterations, and the sweep had 34 of them in each range. It now takes 16.5 K steps (11 points). The box drift moved by at most 0.004 % against 5 K steps at the five corners and at both end codes, in both ranges (record `doc/records/drift_grid.txt`); the grid always reads a little low, because 27 C is interpolated between 26 and 42.5 C on a curve that bows. 29.4 s a run became 13.0 s. Each sweep's operating point now goes straight to gmin stepping in coarse steps of at most 15 iterations (`option noopiter gminfactor=100 itl2=15`), which halves its iterations (629 against 1245), and the reset between the ranges is gone. Together they saved a further 17 %, with the same drift to five digits at the five corners and both end codes, and four mismatch samples at res_slow_hbt_fast ran through.
- **Ratio.** The same operating-point settings took a run from about 9 s to about 4.5 s, with the same figure on the first three seeds and no failure in 30 sampled runs.
- **Start-up, function and trim_undriven.** These waited 60 to 290 us at 20 ns steps for a final value. They now end 1 us after their reading and take the settled value from an operating point after the transient: each PWL source carries its final level as its DC value. startup_enable went from about 40 to 20 s and trim_undriven from 97 to 66 s of ngspice time, and one `signoff sim` of the function bench, with its set-up of about 10 s, from 131 to 37 s. The operating point is the value that the old 80 to 90 us average was still approaching (time constant about 22 us), so the settling errors read 0.007 to 0.015 points higher than before, for example 0.1254 % against 0.1181 % for startup_zero_state at typical.
- **iq** reads the supply current from 30 to 40 us in place of 40 to 60 us, the same 44.86 uA.
- **Power-down** may take 5 us steps, where nothing moves but leakage, and the edges of the enable pulses are breakpoints. 52 s became 10 s at typical and 125 C, with the same current to 0.005 %.
- **trim_change** takes 100 ns steps between code changes, 84 s to 21 s. The PWL corners still cut the step under 1 ns through each change. excursion_pct, the peak of a spike about 0.1 ns wide, moves by about a point with the step ceiling, old deck included, and glitch_us by up to 2 ns.
- **Model.** The output-stage deck set each code with alterparam and a reset, then swept every kelvin from -40 to 125 C. It now sets the code on the pins' sources and takes three operating points a code, 17 s to 12 s a run, 21 runs at typical. The model bench at slow printed the same figures.
- **Planted faults.** trim_bits_crossed reran the 128-code trim search at every corner (about 170 s a run). It is now caught by trim_bit_weight, a row on `benches/trim_bits.sp`, which reads each bit's weight from nine operating points (about 14 s). pull_down_ungated reruns the short `trim_pins` bench.

Tried and not kept:

- .nodeset values on the gate nets (PG, PGA, PGO, NG, NGA, NS) did not let the first Newton iteration converge, even with 500 iterations, so gmin stepping ran as before.
- 11 K and 33 K steps in the drift deck each fell back to a full operating point at a cold step, which cost more than the points saved.
- `reset` clears the options set in the control block, so the second range ran with the default gmin stepping. The reset had been needed only with source stepping, and is dropped.
- Step ceilings of 200 ns and 1 us in startup_enable stopped with 'timestep too small' during the start-up, as before.
- trtol=100 in the trim search halved its Newton iterations and moved no reading by more than 0.0012 % at typical, but at fast it stopped with 'timestep too small' in an npn13G2 of the PTAT core. The trim search is unchanged and is now the longest run of the IP.
- A DC sweep of RANGE in the ratio bench fell back to a full operating point at the switching point, as before.

The clean-clone `.ci/run` on da5eb0c, made under `taskset -c 0,1` with an empty HOME, passed in 60 min 44 s and 116 CPU-minutes, with every row and fault of the IP as before plus the new ones. The drift bench took 26.7 CPU-minutes, the model bench 16.0, the trim search 12.6 and the ratio bench 10.7. The README lists every bench. ci_cpu_minutes has left `signoff/pending`.

### Three loops on two cores

The clean-clone `.ci/run` on 4997d95, with the curvature core in and every deck of the whole IP trying Newton first and then stepping gmin by 3 with up to 40 iterations a step, passed under `taskset -c 0,1` with every row and fault as expected, but took 97 min 12 s and 190 CPU-minutes, over the 75 minutes. Against the run of da5eb0c, the drift bench took 53.6 CPU-minutes against 26.7, the ratio bench 22.7 against 10.7, the model bench 26.1 against 16.0, and the trim search 18.6 against 12.6. We took decks of that run and ran them by hand on one thread each, with `rusage` and perf, in scratch folders (not kept):

- The first Newton attempt from the initial guess never converged in the decks we ran, and cost about 100 iterations before gmin stepping began. With 40 iterations a step, one operating point of the drift deck at typical took 949 iterations. Going straight to gmin stepping by 3 with 15 iterations a step took 385.
- About half the drift sweeps (52 of the 115 runs) fell back to a new operating point at the step to -40 C. At typical it still did with 300 iterations a step, and with 1.65 K steps from -23.5 C, but not with 0.5 K steps from -20 C. The fallback stays.
- A temperature point of the drift sweep costs about 0.5 s of model set-up, which perf puts mostly in the PSP model's set-up routines, against a few iterations of about 8 ms each. The 22 points of a run cost about 11 s of its 19 s, and no option changes that.

Tried and not kept:

- Both ranges in one nested DC sweep, with RANGE as the inner source, fell back to gmin stepping at every point: 63 s against 24 s for the two sweeps.
- .nodeset values on the twelve gate and bias nets at their 125 C values took 586 iterations for the first operating point, against 581 without.
- Source stepping alone failed on the drift deck at typical.
- Gmin factors of 2 to 6 with 6 to 30 iterations a step, on two ratio samples, took from 1,397 to 40,316 iterations in no clear order. We kept 3 and 15 (1,689), the setting that every run below was checked with.
- In the trim search, time steps of up to 250 ns stopped early, and 500 ns moved the readings by up to 0.28 %. In the start-up block bench, 40 ns steps stopped with a failed measurement in 8 of the 15 runs. The power-down deck with 2.5 us steps was no faster.

Every deck of the whole IP now goes straight to gmin stepping by 3 with 15 iterations a step (`option noopiter gminfactor=3 itl2=15`), and the model's trim deck with them. Every run of the 4997d95 CI was run again with the new option, two at a time on cores of their own: the 115 drift and 150 ratio runs, the 100 runs of the other benches at every corner, the 15 runs of the two planted faults and the model's 25 trim decks. All converged. The printed figures that we compared (every bench's, the first two runs of each fault) agreed to 1e-5 relative or better, except the power-down current under the fault start_hold_missing, where the start-up node floats, which moved by 2e-4 relative at one of the two compared runs. Side by side on the same runs, two at a time on two cores each, the drift runs took 0.57 to 0.76 of their old time, the ratio runs 0.36 to 0.45, trim_bits 0.48, and the start-up and trim transients 0.75 to 0.99.

The clean-clone `.ci/run` on 0cd9568 then passed, with every row and fault as on 4997d95 and the same figures to the digits that the datasheet prints except trim_error at typical (+0.0709 % against +0.0708 %), in 80 min 20 s and 154 CPU-minutes: the drift bench 42.6 CPU-minutes, the model bench 23.1, the trim search 17.1 and the ratio bench 11.1. That is still over the 75 minutes, and the budget stands in `signoff/pending` (ci_two_cores). The drift runs took about 0.8 of their old time, less of a saving than side by side (0.57 to 0.76 on eight runs), and we have not looked into why; most of a run is model set-up, which the option does not touch. The README lists every bench.

What is left to try, none of it run yet: the model bench's block benches sweep temperature in 5 K steps (34 points, each with the same set-up cost) at 20 mismatch seeds, where the drift deck's 16.5 K grid would take a third of the points if the fits hold; the trim search's 128 slots cost 17 CPU-minutes, and at typical 24 % of its time steps were rejected; and the five block configurations run one after another after the IP's, where the two cores are partly idle during each single-threaded DRC.

### Two lanes

We took decks of the 0cd9568 CI and ran them by hand, one thread each, on cores other than the CI's, in scratch folders (not kept). Old and new were run side by side on the same day; the times below are from those hand runs, several at once on six cores, so they are only comparable within a pair.

What changed:

- **Two lanes.** `make test` runs the IP's configuration beside the block configurations, which run one after another. On 0cd9568 the two cores were idle for about 6.6 core-minutes of the 80 (twice the wall time less the CPU time), in the single-threaded set-up, the blocks' DRC and their planted faults, which run one thread each. The IP's output is printed when it ends, and every configuration must exit 0.
- **trim_undriven.** The bench ran a second IP, held at c = 0, through the whole transient, only to read its operating point afterwards. It now runs one IP with each trim pin open (1000 TOhm to VSS), then alters those resistors to 1 kOhm and takes the operating point of the same IP at c = 0. The five corners printed the same figures (settle errors within 4e-4 of their own value, the 30 us reading within 4e-7), at about half the cost.
- **Model.** In the output-stage deck each code now has one operating point at -40 C and one sweep from 125 C to 27 C in a single step, which starts from the 125 C solution: 8757 Newton iterations in place of 10968 at typical, with the same currents to 4e-9. The mismatch seeds' block benches no longer run their `.noise`, which is not read (the PTAT bench at typical took 6.5 s in place of 9.0 s). The curvature bench sweeps in 16.5 K steps, as the drift deck does, in place of 5 K: curvature_current moved by under 0.01 % and curvature_shape by under 0.001 % at the five corners, and its runs took about 7 s in place of 11 s. The model bench at the five corners (`signoff sim`, not kept) then gave model_agreement 0.063 to 0.077 % against 0.062 to 0.075 %, and the mean plus 3 sigma of the model's drift at typical 0.530 and 0.550 % against 0.528 and 0.548 %.
- **Longer time steps where they were safe.** `option trtol=50` (in place of 7) let startup_enable at typical take 26.4 s in place of 34.0 s and function 36.2 s in place of 42.9 s. Every corner and code of those two benches ran through, and their figures moved by under 0.4 % of a settle error (0.0004 % of the current) and under 2 ppm of a level.

A race that this brought out: the first clean-clone run of the change (5a68453) drew and extracted the blocks two at a time, and the trim decoder's planted fault pull_down_ungated then failed in its build. The kit's PCell library writes a file of a fixed name (`bondpad_code_pre.py`) in the temporary folder and removes it, and two KLayout runs at once broke each other's. The trim decoder's two faults build at the same time in any run, so this could have happened before. Each KLayout run now has its own temporary folder, and the blocks are drawn one after another again. The trim decoder's configuration then passed with both faults caught. The run of 5a68453 was stopped after that failure.

Tried and not kept:

- The trim search as a DC sweep of the code, with the pins driven from one swept source in eighths of a code step: every change of the decoder's state fell back to a new operating point, and the run took 404 s against 240 s at typical (sixteenths: 446 s). Its readings sat up to 0.044 % (0.03 % on average) below the transient's, which is the static value that 1.25 us slots are still approaching; the trim figures moved by up to 0.03 points of trim_error.
- `trtol` of 50 and 100 in the trim search and in the power-down deck: each stopped with 'timestep too small' at one or two corners (trim search at slow and res_fast_hbt_slow with 50, power-down at res_slow_hbt_fast and -40 C with 50). In trim_change, 100 moved the glitch's peak by up to 45 %. trtol=50 made startup_zero_state slower and moved startup_supply's settle error at slow by 11 % of itself, so those decks keep 7 as well.
- `option bypass=1` took a ratio run from 5.2 to 3.6 s with the same figure, but the drift deck's first operating point then failed (gmin and source stepping) at typical.
- `itl4=30` in the transients: the same figures and times.
- The PTAT bench in 16.5 K steps: ptat_slope moved from 3216 to 3224 ppm/K at typical, inside its window but a different least-squares fit of the same curve, so the bench keeps 5 K steps.
- The drift sweep's fallback at -40 C: from -23.5 C a step to -25 C took 3 iterations, and steps to -30 C and below fell back at typical. Sweeping up from -40 C fell back at the first step instead. gmin of 1e-14 and 1e-13, rshunt of 1e10 and 1e11, reltol 2e-4, abstol and vntol changed nothing.
- Gmin factors of 10 and 100 and 8 or 30 iterations a step in the output-stage deck took 9,864 to 17,800 iterations against 10,968.

The clean-clone `.ci/run` on eed7468 then passed under `taskset -c 0,1` with an empty HOME: every configuration ended SIGNOFF PASS except ctat_core (SIGNOFF OPEN on its pending row ctat_slope), pytest passed 118 cases and every planted fault was caught. It took 81 min 49 s and 160 CPU-minutes (user plus system), against 80 min 20 s and 154 CPU-minutes on 0cd9568. The deck changes did not show in the total. With two lanes, four runs share the two cores while the blocks' configurations run (the first 31 minutes), so the summed wall time of each run no longer reads as CPU time, and the per-bench table of 0cd9568 was not redone. We have not measured the two lanes apart from the deck changes, and have not found where the 6 CPU-minutes went; contention between four ngspice runs on two cores is the first thing to check. After that CI, four drift runs of eed7468 (typ, slow, fast, res_slow_hbt_fast) run by hand on two cores of their own (cores 2 and 3, not the CI's) took 88.4 s of user time and 46.7 s of wall time two at a time, and 111.6 s and 56.6 s all four at once: sharing two cores between four runs costs about a quarter more CPU time, more than the idle core-minutes that the lanes were to fill. The lanes should go, and the configurations run one after another again; that has not been run through CI yet. ci_two_cores stays in `signoff/pending`. The clean-clone run of e76bd1b, with the same decks and lanes and the output stage's narrower MB1, took 83 min 26 s and 163 CPU-minutes.
