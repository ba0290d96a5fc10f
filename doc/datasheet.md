# kedbiasref datasheet

kedbiasref sources 10 uA or 40 uA from a 3.0 to 3.6 V supply on IHP SG13G2, within 1.5 % of its 27 C value from -40 to 125 C without trim. We make a PTAT current, ln(8) VT/R1, in a 1:8 npn13G2 loop and a CTAT current, VBE/R1a, in a second loop, and add them in a cascoded summing mirror with weights 7/9 and 9/8:

    I_OUT = 7/9 ln(8) VT/R1(T) + 9/8 VBE(T)/R1a(T)

R1 and R1a are series counts of one rppd segment, so the weights balance the two slopes with the rppd coefficient included, and the sheet corner moves only the absolute value. A bank of four equal NMOS units gives the 1:4 range step by mirror ratio alone, and a cascoded PMOS mirror with an RC-filtered gate drives the output. There is no bandgap voltage, amplifier or logic block in the path.

Every figure below is simulated in ngspice with the kit's models. The PTAT core, CTAT core and summing mirror are simulated from their C-only layout extraction and the start-up circuit and output stage from the schematic with estimated wire loads. Each figure names the run that made it and whether it comes from the transistors or the error model.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | also the substrate |
| EN | 3.3 V CMOS input | high runs the IP, low is power-down |
| RANGE | 3.3 V CMOS input | low selects 10 uA, high selects 40 uA |
| IOUT | output | sources into a grounded load, compliance VSS to VDD - 1.0 V |

## Operation

With EN high, the start-up circuit pulls the PMOS gates of both cores down until both NMOS gate nets are up, then lets go. It has no role afterwards, and its pull-up node is held at VSS whenever EN is low. With EN low, the core and output gates are pulled to their rails, and only junction and subthreshold leakage flows.

RANGE switches the cascode gates of bank units 1 to 3 between the running cascode bias and VSS. The unit currents are copied through the output mirror, whose cascodes have a fixed bias from a separate 2.5 uA, so both ranges see the same cascode operating point. EN and RANGE are decoded by transistor inverters inside the start-up circuit and the summing mirror.

The output gate filter is about 100 kOhm of rppd, laid over an n-well on VDD, and 13.4 pF of MIM. It filters the noise of everything before it above about 120 kHz and sets the settling after start-up.

## Electrical characteristics

The table is printed by `python3 -m kedbiasref.table` from `spec/values.csv` of one whole `signoff run signoff/kedbiasref.toml`, the run of `.ci/run` on a clean clone of commit 4990860. Min and max are taken over the five corners and over each row's own conditions (both temperature ends, both ranges, or the two ends of a mismatch spread). Typ is the typical corner. "Core extracted" means that the PTAT core, CTAT core and summing mirror are simulated from their C-only extraction and the start-up circuit and output stage from their schematics. Mismatch rows give mean minus and mean plus 3 sigma of 50 fixed-seed samples.

| Figure | Conditions | Min | Typ | Max | Limit | Unit | Run |
|---|---|---|---|---|---|---|---|
| nominal | Low-range output current at typical, 3.3 V, 27 C | 9.92 | 9.92 | 9.92 | 9.8 to 10.2 | uA | core extracted |
| function | High-range output current, whole circuit on transistors (window wider than the rppd sheet spread) | 35.83 | 39.68 to 39.69 | 44.47 | 32 to 48 | uA | core extracted |
| drift | Largest change of the low-range current from its 27 C value, -40 to 125 C, 3.3 V, untrimmed | 0.612 | 0.671 | 0.902 | at most 1.5 | % | core extracted |
| drift_stretch | Drift, stretch goal | 0.612 | 0.671 | 0.902 | at most 0.75 (stretch) | % | core extracted |
| line_regulation | Change of the low-range current, supply 3.0 to 3.6 V, at both temperature ends | 0.0275 | 0.0288 to 0.0292 | 0.0304 | at most 1 | % | core extracted |
| supply_ripple | Output change per volt of 100 kHz supply ripple, stretch goal | 3.828 | 3.828 | 3.828 | at most 1 (stretch) | %/V | core extracted |
| range_ratio | Error of the high-to-low range ratio against 4, mean and 3 sigma of mismatch at typical | -0.837 | -0.837 to 0.767 | 0.767 | -1.5 to 1.5 | % | core extracted |
| noise | Integrated output current noise, low range, 100 Hz to 1 MHz | 1.738 | 1.968 | 2.224 | at most 10 | nA rms | core extracted |
| startup_supply | Output error 20 us after the end of a 10 us supply ramp, enable high | 0 | 0.000262 | 0.00402 | at most 1 | % | core extracted |
| startup_enable | Output error 20 us after enable rises | 0.00018 | 0.0031 | 0.0261 | at most 1 | % | core extracted |
| startup_zero_state | Output error 20 us after release from the zero-current state, supply and enable high | 0.00018 | 0.00297 | 0.0251 | at most 1 | % | core extracted |
| loop_peaking | Largest peaking of the PTAT and CTAT core loops, small-signal response at their gate nets | 0 | 0 | 0 | at most 3 | dB | core extracted |
| supply_current | Supply current less the delivered output, low range | 43.37 | 43.37 | 43.37 | at most 60 | uA | core extracted |
| powerdown_current | Supply current with enable low, at both temperature ends | 1.41 | 1.553 to 3.108 | 5.179 | at most 200 | nA | core extracted |
| model_agreement | Largest gap between the error model's drift curve and the transistors', in % of the 27 C value | 0.0602 | 0.0652 | 0.0718 | at most 0.3 | % | model against the transistors (core extracted) |
| drift_high | Largest change of the high-range current from its 27 C value, -40 to 125 C, 3.3 V | 0.63 | 0.683 | 0.917 | at most 1.5 | % | core extracted |
| drift_mismatch | Drift of the low range, mean and 3 sigma of 50 fixed-seed mismatch samples | 0.39 | 0.455 to 0.989 | 1.213 | at most 1.5 | % | core extracted |
| drift_high_mismatch | Drift of the high range, mean and 3 sigma of 50 fixed-seed mismatch samples | 0.365 | 0.483 to 0.953 | 1.306 | at most 1.5 | % | core extracted |

The power-down figures include about 1.5 nA drawn by the 1 TOhm node shunts of the simulator options.

The block configurations hold each drawn block on its own bench, at the same five corners and from the extraction:

| Figure | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| ptat_slope | least-squares slope of ln I_P, -40 to 125 C | 3216 | 3217 | 3218 | 3167 to 3267 | ppm/K |
| ctat_slope | least-squares slope of ln I_N, -40 to 125 C | -2559 | -2467 | -2357 | -2502 to -2432 | ppm/K |
| weight_balance | PTAT less CTAT weight error, low range, 27 C | -0.032 | -0.010 | -0.001 | -1.4 to 1.4 | % |

ctat_slope misses at slow, res_slow_hbt_fast and res_fast_hbt_slow and is recorded as out of reach after three attempts (see the design notes). The whole-IP drift rows above hold at every corner.

## Curves

The curves are drawn by `make plots` from the run folders of the same run, core extracted.

Drift of both ranges at 3.3 V at the five corners, from the `drift` bench:

![drift at every corner](plots/drift_corners.png)

Output current noise density of the low range into the bench load, from the `noise` bench at the typical corner. The shaded band is the 100 Hz to 1 MHz of the noise row:

![noise](plots/noise_typ.png)

Output ripple against the frequency of a supply ripple, low range, from the `psrr` bench at the typical corner:

![supply ripple](plots/ripple_typ.png)

The ripple stays above the 1 %/V stretch goal from about 20 kHz upwards (see the design notes).

Start-up from a 10 us supply ramp with EN tied high, and from EN with the supply up, low range, from the `startup_supply` and `startup_enable` benches at the typical corner:

![start-up from the supply](plots/startup_supply.png)

![start-up from enable](plots/startup_enable.png)

## Error model

The model (`kedbiasref/model.py`) writes the output as the sum of its two terms, each with the summing mirror's error on its weight:

    I(T) = w_P (1 + a(T)) dV(T)/R1(T) + w_C (1 + b(T)) VBE(T)/R1a(T)
    dV(T)  = (1 + a_P) ln(8) VT + V_OS + d_eta VT ln(T/T0)
    VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - 1) VT ln(T/T0)
    R(T)   = n R0 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2),  n = 2 for R1, 25 for R1a

with w_P = 7/9, w_C = 9/8 and T0 = 300.15 K. At each corner the model bench (`kedbiasref/model_bench.py`, bench `model`) takes its parameters from block simulations that it runs itself, through signoff's header and netlist, so the drawn blocks are extracted:

| Parameter | From |
|---|---|
| R0, tc1, tc2 | one 1/20 um rppd segment, -40 to 125 C (`benches/model/rppd_segment.sp`) |
| a_P, V_OS, d_eta | least squares on I_P R1(T) of the `ptat_core` block bench |
| VG0, VBE0, eta | least squares on I_N R1a(T) of the `ctat_core` block bench |
| a(T), b(T) | weight errors of the `sum_mirror` block bench at -40, 27 and 125 C, as a parabola |
| noise density | `.noise` of each block bench, 0.1 to 100 Hz, summed over the devices inside the block, and of the output stage alone (`benches/model/output_stage.sp`) |

d_eta is the difference of the curvature exponents of the unit and the array, which run at current densities eight times apart. eta also holds the temperature exponent of I_N, which biases the CTAT HBTs, so it fits near 7.7 and is a fit constant of this core.

The same bench runs the whole IP's `drift` deck at that corner and prints model.drift_error_pct, the largest gap between the model's drift curve and the transistors' over both ranges.

From the same run:

| Corner | Gap, low range | Gap, high range | Model drift | Transistor drift, low range | Noise 0.1 to 10 Hz, model | Noise 0.1 to 10 Hz, transistors |
|---|---|---|---|---|---|---|
| typ | 0.032 % | 0.065 % | 0.68 % | 0.67 % | 0.71 nA | 0.75 nA |
| slow | 0.035 % | 0.060 % | 0.78 % | 0.78 % | 0.64 nA | 0.68 nA |
| fast | 0.032 % | 0.072 % | 0.63 % | 0.61 % | 0.80 nA | 0.85 nA |
| res_slow_hbt_fast | 0.033 % | 0.061 % | 0.83 % | 0.79 % | 0.66 nA | 0.70 nA |
| res_fast_hbt_slow | 0.031 % | 0.069 % | 0.91 % | 0.90 % | 0.77 nA | 0.83 nA |

The transistor noise is the `noise` bench's inoise_lf_na, the whole IP from 0.1 to 10 Hz. The model leaves out the start-up circuit and the bench load, and reads about 6 % low. The high-range gap is larger because the model has no term for the output stage at 40 uA. At typical the fitted parameters were R0 = 5208 Ohm, tc1 = 155 ppm/K, tc2 = 0.39 ppm/K^2, 1 + a_P = 0.951, V_OS = 3.9 mV, d_eta = 0.26, VG0 = 0.935 V, VBE0 = 0.672 V and eta = 7.65, and the weight errors were under 0.06 %.

![model against transistors](plots/model_typ.png)

At typical the bench also runs each block bench at mismatch seeds 1 to 20, with the kit's mismatch sections in place of its corner sections. Each block's parameters are drawn 1000 times from a normal distribution with the covariance of its 20 samples, the blocks independently, and the box drift of each draw is judged against 1.5 %. The model does not know the output stage, so the two ranges differ only by their draws.

| Range | Yield, 1000 draws | Lower bound, 95 % | Mean plus 3 sigma, model | Mean plus 3 sigma, transistors (50 samples) |
|---|---|---|---|---|
| 10 uA | 100 % | 99.7 % | 0.95 % | 0.99 % |
| 40 uA | 100 % | 99.7 % | 0.96 % | 0.95 % |

Every draw held 1.5 %. The transistor column is the drift_mismatch and drift_high_mismatch rows at typical from the same run. The kit's mismatch model draws one 10 % Is error for every npn13G2 instance, which the PTAT block's samples carry.

The noise estimate adds the core densities through their weights, and the summing mirror's and output stage's own densities at unit gain, as uncorrelated sources, and integrates 0.1 to 10 Hz.

## Absolute value

The absolute current is reported and not bound, and it follows the rppd sheet corner because both terms are a voltage over rppd. Over the full cross of 135 MOS, rppd, MIM and npn13G2 skews at 3.3 V and 27 C (`make skews`, core extracted, recorded in `doc/records/skews.txt`):

| Skew | Low range | High range |
|---|---|---|
| all typical | 9.92 uA | 39.69 uA |
| rppd wcs, the rest typical | 9.01 uA | 36.04 uA |
| rppd bcs, the rest typical | 11.03 uA | 44.15 uA |
| whole cross | 8.96 to 11.11 uA | 35.83 to 44.47 uA |

Over the same cross the drift stays between 0.61 and 0.90 % in the low range and between 0.62 and 0.92 % in the high range.

A later mode will trim the absolute value by a fuse-coded R1. It is not built, and no figure here depends on it.

## Layout

The PTAT core, CTAT core and summing mirror are drawn by `layout/core.py` from the kit's PCells. The 1:8 array is a 3 x 3 common centroid of 32-device positions around the unit, the core mirrors share one centroid per row with dummies at the ends, and R1 and R1a are rows of one segment with dummy segments. The start-up circuit and output stage are not drawn. The areas are those that LVS reads in the same run.

| Block | Layout | Area |
|---|---|---|
| ptat_core | ![ptat_core](plots/layout_ptat_core.png) | 30,536 um2 |
| ctat_core | ![ctat_core](plots/layout_ctat_core.png) | 13,951 um2 |
| sum_mirror | ![sum_mirror](plots/layout_sum_mirror.png) | 21,271 um2 |

## Bench conditions

Every bench of the IP drives the whole circuit through its pins. The output is loaded by a diode-connected sg13_hv NMOS (10/2 um) with 1 pF of MIM. EN and RANGE are driven through 1 kOhm with 10 ns edges, or tied to a rail through 1 kOhm in the DC benches. The block benches load each block with a copy of its next stage (a cascoded copy leg into a stand-in of the sum diode, or the output stage's reference side).

| Corner | MOS | rppd, MIM, npn13G2 | Supply | Temperature |
|---|---|---|---|---|
| typ | tt | typical | 3.3 V | 27 C |
| slow | ss | wcs | 3.0 V | -40 C |
| fast | ff | bcs | 3.6 V | 125 C |
| res_slow_hbt_fast | tt | rppd and MIM wcs, HBT bcs | 3.0 V | 27 C |
| res_fast_hbt_slow | tt | rppd and MIM bcs, HBT wcs | 3.6 V | 27 C |

Rows that name their own conditions override the corner's supply or temperature (drift and the model at 3.3 V over -40 to 125 C, line regulation at both temperature ends).
