# kedbiasref datasheet

kedbiasref sources 10 uA or 40 uA from a 3.0 to 3.6 V supply on IHP SG13G2, within 1.5 % of its 27 C value from -40 to 125 C without trim, and within 0.3 % of 10 uA at 27 C once a seven-bit trim code is applied. We make a PTAT current, ln(8) VT/R1, in a 1:8 npn13G2 loop, a CTAT current, VBE/R1a, in a second loop, and a curvature current, VT ln(A I_P'/I_N')/R_C, in a third loop from copies of the first two, and add them in a cascoded summing mirror with weights 4/9, 10.5/8 and 2:

    I_OUT = 4/9 ln(8) VT/R1(T) + 10.5/8 VBE(T)/R1a(T) + 2 VT ln(3 I_P'(T)/I_N'(T))/R_C(T)

I_P/I_N goes as T/VBE, so the third term carries a T ln T shape that cancels the bow of VBE and of rppd's tc2. R1, R1a and R_C are series counts of one rppd segment, so the weights balance the slopes with the rppd coefficient included, and the sheet corner moves only the absolute value. A bank of four equal NMOS units gives the 1:4 range step by mirror ratio alone, and a cascoded PMOS mirror with an RC-filtered gate drives the output. There is no bandgap voltage, amplifier or logic block in the path.

Every figure below is simulated in ngspice with the kit's models. All seven blocks are simulated from their C-only layout extraction, and only the wiring between blocks is an estimate. Each figure names the run that made it and whether it comes from the transistors or the error model.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | also the substrate |
| EN | 3.3 V CMOS input | high runs the IP, low is power-down |
| RANGE | 3.3 V CMOS input | low selects 10 uA, high selects 40 uA |
| TRIM6 to TRIM0 | 3.3 V CMOS inputs, weak pull-down while EN is high | trim code c, two's complement from -64 to +63; all low (c = 0) is the untrimmed design |
| IOUT | output | sources into a grounded load, compliance VSS to VDD - 1.0 V |

## Operation

With EN high, the start-up circuit pulls the PMOS gates of both cores and of the curvature loop down until both cores' NMOS gate nets are up, then lets go. A trickle of about 15 nA from the PTAT core's gate keeps the curvature loop from resting at zero current while the cores run. It has no role afterwards, and its pull-up node is held at VSS whenever EN is low. With EN low, the core and output gates are pulled to their rails, and only junction and subthreshold leakage flows.

RANGE switches the cascode gates of bank units 1 to 3 between the running cascode bias and VSS. The unit currents are copied through the output mirror, whose cascodes have a fixed bias from a separate 2.5 uA, so both ranges see the same cascode operating point. EN, RANGE and the trim code are decoded by transistor inverters inside the start-up circuit, the summing mirror and the trim decoder.

The output gate filter is about 1 MOhm of rppd, laid over an n-well on VDD, and 20 pF of MIM with its bottom plate on VDD. It filters the noise and supply ripple of everything before it above about 8 kHz. A PMOS switch across the resistor is closed in power-down and through start-up, and the start-up circuit opens it 13 to 22 us after EN (the release row of its own configuration), so start-up is not slowed by the filter. A change of RANGE while running settles with the filter's 20 to 25 us time constant (see Range change below).

## Electrical characteristics

The table is printed by `python3 -m kedbiasref.table` from `spec/values.csv` of one whole `signoff run signoff/kedbiasref.toml`, the run of `.ci/run` on a clean clone of commit e76bd1b, made on two cores (`taskset -c 0,1`). Min and max are taken over the five corners and over each row's own conditions (both temperature ends, both ranges, or the two ends of a mismatch spread). Typ is the typical corner. "Extracted" means that all seven blocks are simulated from their C-only extraction, with the wiring between blocks estimated. Mismatch rows give mean minus and mean plus 3 sigma of 50 fixed-seed samples.

| Figure | Conditions | Min | Typ | Max | Limit | Unit | Run |
|---|---|---|---|---|---|---|---|
| nominal | Low-range output current at typical, 3.3 V, 27 C | 10.14 | 10.14 | 10.14 | 9.8 to 10.2 | uA | extracted |
| function | High-range output current, whole circuit on transistors (window wider than the rppd sheet spread) | 36.61 | 40.56 to 40.56 | 45.46 | 32 to 48 | uA | extracted |
| drift | Largest change of the low-range current from its 27 C value, -40 to 125 C, 3.3 V, untrimmed | 0.105 | 0.142 | 0.434 | at most 1.5 | % | extracted |
| drift_stretch | Drift, stretch goal | 0.105 | 0.142 | 0.434 | at most 0.75 (stretch) | % | extracted |
| line_regulation | Change of the low-range current, supply 3.0 to 3.6 V, at both temperature ends | 0.0663 | 0.072 to 0.139 | 0.149 | at most 1 | % | extracted |
| supply_ripple | Output change per volt of 100 kHz supply ripple, low range, stretch goal | 0.938 | 0.938 | 0.938 | at most 1 (stretch) | %/V | extracted |
| supply_ripple_high | Output change per volt of 100 kHz supply ripple, high range, stretch goal | 0.759 | 0.759 | 0.759 | at most 1 (stretch) | %/V | extracted |
| range_ratio | Error of the high-to-low range ratio against 4, mean and 3 sigma of mismatch at typical | -0.757 | -0.757 to 0.614 | 0.614 | -1.5 to 1.5 | % | extracted |
| noise | Integrated output current noise, low range, 100 Hz to 1 MHz | 1.422 | 1.564 | 1.709 | at most 10 | nA rms | extracted |
| startup_supply | Output error 20 us after the end of a 10 us supply ramp, enable high | 0.0182 | 0.119 | 0.126 | at most 1 | % | extracted |
| startup_enable | Output error 20 us after enable rises | 0.0327 | 0.0846 | 0.139 | at most 1 | % | extracted |
| startup_zero_state | Output error 20 us after release from the zero-current state, supply and enable high | 0.0338 | 0.0848 | 0.135 | at most 1 | % | extracted |
| loop_peaking | Largest peaking of the PTAT and CTAT core loops, small-signal response at their gate nets | 0 | 0 | 0 | at most 3 | dB | extracted |
| supply_current | Supply current less the delivered output, low range | 53.8 | 53.8 | 53.8 | at most 60 | uA | extracted |
| powerdown_current | Supply current with enable low, at both temperature ends | 4.582 | 5.041 to 8.214 | 12.23 | at most 200 | nA | extracted |
| model_agreement | Largest gap between the error model's drift curve and the transistors', in % of the 27 C value | 0.0613 | 0.0669 | 0.0756 | at most 0.3 | % | model against the transistors (extracted) |
| drift_high | Largest change of the high-range current from its 27 C value, -40 to 125 C, 3.3 V | 0.113 | 0.151 | 0.439 | at most 1.5 | % | extracted |
| drift_mismatch | Drift of the low range, mean and 3 sigma of 50 fixed-seed mismatch samples | -0.139 | -0.139 to 0.493 | 0.493 | at most 1.5 | % | extracted |
| drift_high_mismatch | Drift of the high range, mean and 3 sigma of 50 fixed-seed mismatch samples | -0.118 | -0.118 to 0.474 | 0.474 | at most 1.5 | % | extracted |
| trim_error | Error from 10.00 uA of the code nearest it, low range, 27 C, 3.3 V | -0.106 | 0.0712 | 0.0742 | -0.3 to 0.3 | % | extracted |
| trim_step | Largest step between adjacent codes, in % of the output, 27 C, 3.3 V | 0.282 | 0.283 | 0.284 | at most 0.3 | % | extracted |
| trim_monotonic | Smallest step between adjacent codes, in % of the output, 27 C, 3.3 V | 0.193 | 0.196 | 0.197 | at least 0 | % | extracted |
| trim_range_low | Untrimmed current that c = +63 brings to 10.00 uA, 27 C, 3.3 V | 8.703 | 8.704 | 8.704 | at most 8.74 | uA | extracted |
| trim_range_high | Untrimmed current that c = -64 brings to 10.00 uA, 27 C, 3.3 V | 11.78 | 11.79 | 11.79 | at least 11.39 | uA | extracted |
| trim_bit_weight | Worst error of a trim bit's weight against its nominal 2^k steps, from operating points at c = 0, 2^k and -64 to +63, low range, 27 C, 3.3 V. Half a step keeps each carry's step between half a step and one and a half | 0.0728 | 0.0733 | 0.0736 | at most 0.5 | steps | extracted |
| drift_trim | Drift of the low range at the end codes, -40 to 125 C, 3.3 V | 0.0995 | 0.137 to 0.152 | 0.443 | at most 1.5 | % | extracted |
| drift_high_trim | Drift of the high range at the end codes, -40 to 125 C, 3.3 V | 0.112 | 0.149 to 0.157 | 0.446 | at most 1.5 | % | extracted |
| ratio_trim | Error of the high-to-low range ratio at the end codes, mean and 3 sigma of 50 fixed-seed mismatch samples | -0.798 | -0.798 to 0.658 | 0.658 | -1.5 to 1.5 | % | extracted |
| trim_change | Output error 20 us after the code changes while running (-1 to 0, 0 to -1, -1 to -64, -64 to +63) | 0.000534 | 0.000569 | 0.000598 | at most 1 | % | extracted |
| trim_glitch | Time the output spends more than 2 % outside the band of the two codes' values, after each change | 0.0194 | 0.0228 | 0.0244 | at most 1 | us | extracted |
| trim_undriven | Output error 20 us after a 10 us supply ramp with the trim pins open, against the value at c = 0 | 0.0181 | 0.119 | 0.126 | at most 1 | % | extracted |
| startup_enable_trim | Output error 20 us after enable rises, at the end codes, with the code held on the pins while EN is low | 0.0327 | 0.0846 to 0.0846 | 0.139 | at most 1 | % | extracted |
| supply_current_trim | Supply current less the delivered output, low range, at the end codes | 52.28 | 52.28 to 55.33 | 55.33 | at most 60 | uA | extracted |
| supply_ripple_trim | Output change per volt of 100 kHz supply ripple at the end codes, low range, stretch goal | 0.924 | 0.924 to 0.954 | 0.954 | at most 1 (stretch) | %/V | extracted |
| supply_ripple_peak | Worst output change per volt of supply ripple from 10 Hz to 10 MHz, low range, at every corner, against the 100 kHz goal | 8.557 | 9.686 | 10.87 | at most 1 (stretch) | %/V | extracted |
| powerdown_current_trim | Current of VDD and of the trim pins' drivers with enable low and every trim pin high (c = -1), at both temperature ends | 4.704 | 5.176 to 8.433 | 12.76 | at most 200 | nA | extracted |

The power-down figures include about 1.5 nA drawn by the 1 TOhm node shunts of the simulator options, and powerdown_current_trim counts the trim pins' drivers with VDD, every pin held high. The start-up errors are taken against the operating point that the output settles to. Trim rows at c = -64 and +63 give both codes in their range. Under mismatch, range_ratio and ratio_trim give mean minus and plus 3 sigma of 50 samples at typical.

The block configurations hold each drawn block on its own bench, at the same five corners and from the extraction, in the same clean-clone run of e76bd1b:

| Figure | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| ptat_slope | least-squares slope of ln I_P, -40 to 125 C | 3216 | 3217 | 3218 | 3167 to 3267 | ppm/K |
| ctat_slope | least-squares slope of ln I_N, -40 to 125 C | -2559 | -2467 | -2357 | -2502 to -2432 | ppm/K |
| curvature_current | curvature core, current of the two-unit summing copy of I_C, 27 C | 0.903 | 1.005 | 1.125 | 0.885 to 1.144 | uA |
| curvature_shape | curvature core, copy current at 125 C over that at -40 C | 3.655 | 3.671 | 3.689 | 3.62 to 3.73 | ratio |
| weight_balance | PTAT less CTAT weight error, low range, 27 C | -0.141 | -0.099 | -0.082 | -1.4 to 1.4 | % |
| weight_curv | curvature weight error against 2, low range, 27 C | -0.033 | -0.029 | -0.027 | -1.5 to 1.5 | % |
| release | start-up circuit, EN to the kick devices released and the filter bypass open, -40, 27 and 125 C | 13.0 | 14.4 to 20.8 | 22.2 | at most 50 | us |
| kick_leakage | start-up circuit, current drawn from PG, PGA or PGC once released, 125 C | 2.72 | 4.12 | 7.17 | at most 1000 | pA |
| mirror_error | output stage, IOUT against the current sunk from PGO, both ranges at -40 and 125 C, worst of the four | 0.089 | 0.100 | 0.108 | -0.24 to 0.24 | % |
| steering_level | trim decoder, worst distance of a steering gate from its level, -40 and 125 C | 0.017 | 0.022 | 0.027 | at most 20 | mV |
| pin_current | trim decoder, current from a trim pin held high with EN high, VDD at 3.6 V, -40 and 125 C | 0.677 | 0.758 | 0.862 | at most 1 | uA |
| pin_current_off | trim decoder, current from all seven trim pins held high with EN low, -40 and 125 C | 0.110 | 0.135 | 0.186 | at most 20 | nA |
| open_fall | trim decoder, EN to the last of seven open pins on 0.2 pF below VDD/3, -40 and 125 C | 1.66 | 2.10 | 2.66 | at most 5 | us |

ctat_slope misses at slow, res_slow_hbt_fast and res_fast_hbt_slow and is recorded as out of reach after three attempts (see the design notes). The whole-IP drift rows above hold at every corner.

## Curves

The curves are drawn by `make plots` from the run folders of the same run, every block extracted.

Drift of both ranges at 3.3 V at the five corners, from the `drift` bench:

![drift at every corner](plots/drift_corners.png)

Output current noise density of the low range into the bench load, from the `noise` bench at the typical corner. The shaded band is the 100 Hz to 1 MHz of the noise row:

![noise](plots/noise_typ.png)

Output ripple against the frequency of a supply ripple, low range, from the `psrr` bench at the five corners:

![supply ripple](plots/ripple.png)

Above the filter corner near 8 kHz the ripple is flat at about 0.9 %/V. At 100 kHz it is 0.94 %/V at typical, where the rows supply_ripple and supply_ripple_trim judge it against the 1 %/V stretch goal, and 0.89 to 0.998 %/V over the five corners, the highest at res_fast_hbt_slow. Above 1 MHz it rises 20 dB a decade and reaches 8.6 to 10.9 %/V at 10 MHz, where the project's row on the worst ripple is missed (see the design notes). The high range, read on the same deck with RANGE tied to VDD through 1 kOhm, gives 0.76 %/V at 100 kHz at typical (row supply_ripple_high) and 0.70 to 0.85 %/V over the five corners.

Start-up from a 10 us supply ramp with EN tied high, and from EN with the supply up, low range, from the `startup_supply` and `startup_enable` benches at the typical corner. Each transient ends 1 us after its reading, and the settled value is an operating point after it:

![start-up from the supply](plots/startup_supply.png)

![start-up from enable](plots/startup_enable.png)

## Output compliance

The function bench reads the high range with IOUT on the bench load (near 1.0 V) and again with the load's source lifted so that IOUT sits 0.94 to 1.04 V below VDD, near the top of the compliance range. Both readings are operating points after the start-up transient, so each is the settled value. The change of the high-range current between the two is the output compliance error (clean-clone CI on e76bd1b, every block extracted):

| Corner | VDD - IOUT | Change |
|---|---|---|
| typ | 0.99 V | -0.005 % |
| slow | 0.94 V | -0.002 % |
| fast | 1.04 V | -0.014 % |
| res_slow_hbt_fast | 1.01 V | -0.003 % |
| res_fast_hbt_slow | 0.97 V | -0.007 % |

## Range change while running

The bypass of the gate filter is closed only through start-up, so a change of RANGE while the IP runs settles with the filter's time constant. The range-change bench raises RANGE 39 us after EN and lowers it 260 us later, and reads the time until IOUT stays within 1 % of the value it settles at (`make range-change` on d6be373, every block extracted, record `doc/records/range_change.txt`; it predates the trim decoder's EN, the curvature core and the narrower cascode bias diode MB1, and was not run again):

| Corner | 10 to 40 uA | 40 to 10 uA |
|---|---|---|
| typ | 99 us | 115 us |
| slow | 118 us | 136 us |
| fast | 82 us | 96 us |
| res_slow_hbt_fast | 119 us | 137 us |
| res_fast_hbt_slow | 81 us | 94 us |

The start-up rows run in the low range. No bench starts the IP with RANGE already high.

## Error model

The model (`kedbiasref/model.py`) writes the output as the sum of its three terms, each with the summing mirror's error on its weight:

    I(T)   = w_P (1 + a(T)) dV(T)/R1(T) + w_N (1 + b(T)) VBE(T)/R1a(T) + w_C (1 + c(T)) I_C(T)
    dV(T)  = (1 + a_P) ln(8) VT + V_OS + d_eta VT ln(T/T0)
    VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - 1) VT ln(T/T0)
    I_C(T) = [(1 + a_C) VT ln(A (I_P + I_C/s_P)/(I_N + I_C/s_N)) + V_C] / R_C(T)
    R(T)   = n R0 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2),  n = 2 for R1, 25 for R1a, 10 for R_C

with w_P = 4/9, w_N = 10.5/8, w_C = 2 and T0 = 300.15 K. I_P and I_N are the two cores' currents, and s_P = 6/9 and s_N = 6/8 are the shares of them that the curvature core's copies feed to its two diode groups, which also carry I_C. At each corner the model bench (`kedbiasref/model_bench.py`, bench `model`) takes its parameters from block simulations that it runs itself, through signoff's header and netlist, so the drawn blocks are extracted:

| Parameter | From |
|---|---|
| R0, tc1, tc2 | one 1/20 um rppd segment, -40 to 125 C (`benches/model/rppd_segment.sp`) |
| a_P, V_OS, d_eta | least squares on I_P R1(T) of the `ptat_core` block bench |
| VG0, VBE0, eta | least squares on I_N R1a(T) of the `ctat_core` block bench |
| a_C, A, V_C | least squares on the copy current of the `curvature_core` block bench, with I_P and I_N from the same run |
| a(T), b(T), c(T) | weight errors of the `sum_mirror` block bench at -40, 27 and 125 C, as a parabola |
| noise density | `.noise` of the PTAT, CTAT and summing block benches, 0.1 to 100 Hz, summed over the devices inside the block, and of the output stage with the trim decoder (`benches/model/output_trim.sp`); the curvature bench runs no `.noise` |
| stage gain, Delta, unit errors | the output stage and trim decoder alone at c = -64, each unit alone, c = 0 and +63, at -40, 27 and 125 C (`benches/model/output_trim.sp`) |

d_eta is the difference of the curvature exponents of the unit and the array, which run at current densities eight times apart. eta also holds the temperature exponent of I_N, which biases the CTAT HBTs, so it fits near 7.7 and is a fit constant of this core.

The same bench runs the whole IP's `drift` deck at that corner and prints model.drift_error_pct, the largest gap between the model's drift curve and the transistors' over both ranges.

From the same run:

| Corner | Gap, low range | Gap, high range | Model drift | Transistor drift, low range | Noise 0.1 to 10 Hz, model | Noise 0.1 to 10 Hz, transistors |
|---|---|---|---|---|---|---|
| typ | 0.067 % | 0.060 % | 0.19 % | 0.14 % | 0.71 nA | 0.74 nA |
| slow | 0.072 % | 0.065 % | 0.28 % | 0.22 % | 0.65 nA | 0.68 nA |
| fast | 0.061 % | 0.059 % | 0.15 % | 0.10 % | 0.77 nA | 0.82 nA |
| res_slow_hbt_fast | 0.063 % | 0.056 % | 0.10 % | 0.16 % | 0.66 nA | 0.68 nA |
| res_fast_hbt_slow | 0.076 % | 0.070 % | 0.51 % | 0.43 % | 0.76 nA | 0.81 nA |

The transistor noise is the `noise` bench's inoise_lf_na, the whole IP from 0.1 to 10 Hz. The model leaves out the start-up circuit, the bench load and the curvature core's own noise, and reads 4 to 6 % below the transistors. With the bow corrected, the gaps are now a large share of the drift itself: the model's drift reads up to 0.08 points above the transistors' and at res_slow_hbt_fast 0.06 below, within the 0.3 % of model_agreement. At typical the fitted parameters were R0 = 5208 Ohm, tc1 = 155 ppm/K, tc2 = 0.39 ppm/K^2, 1 + a_P = 0.951, V_OS = 3.9 mV, d_eta = 0.26, VG0 = 0.935 V, VBE0 = 0.672 V, eta = 7.65, 1 + a_C = 1.029, A = 2.36 and V_C = 2.4 mV, and the weight errors were under 0.2 %.

The bench also splits the bow of the low range at typical. The bow is the model's drift at 42.5 C less the mean of its drift at -40 and 125 C, so a straight tilt reads zero, and each share is the bow less the bow with its cause taken out (tc2 set to zero, the VBE curvature exponent to one, or w_C to zero): +0.27 % from rppd's tc2, +0.29 % from the curvature of VBE, -0.68 % from the curvature term and +0.17 % that the three leave over, which sum to a bow of 0.04 % (bow_pct and its parts).

![model against transistors](plots/model_typ.png)

At typical the bench also runs each block bench at mismatch seeds 1 to 20, with the kit's mismatch sections in place of its corner sections. Each block's parameters are drawn 1000 times from a normal distribution with the covariance of its 20 samples, the blocks independently, and the box drift of each draw is judged against 1.5 %. The model does not know the output stage, so the two ranges differ only by their draws.

| Range | Yield, 1000 draws | Lower bound, 95 % | Mean plus 3 sigma, model | Mean plus 3 sigma, transistors (50 samples) |
|---|---|---|---|---|
| 10 uA | 100 % | 99.7 % | 0.53 % | 0.49 % |
| 40 uA | 100 % | 99.7 % | 0.55 % | 0.47 % |

Every draw held 1.5 %. The transistor column is the drift_mismatch and drift_high_mismatch rows at typical from the same run, in which one instance of the IP runs both ranges for each seed. The kit's mismatch model draws one 10 % Is error for every npn13G2 instance, which the PTAT block's samples carry.

The noise estimate adds the core densities through their weights, and the summing mirror's and output stage's own densities at unit gain, as uncorrelated sources, and integrates 0.1 to 10 Hz.

## Absolute value

The absolute current is reported and not bound, and it follows the rppd sheet corner because every term is a voltage over rppd. Over the full cross of 135 MOS, rppd, MIM and npn13G2 skews at 3.3 V and 27 C (`make skews` on 4997d95, every block extracted, recorded in `doc/records/skews.txt`):

| Skew | Low range | High range |
|---|---|---|
| all typical | 10.14 uA | 40.56 uA |
| rppd wcs, the rest typical | 9.21 uA | 36.83 uA |
| rppd bcs, the rest typical | 11.28 uA | 45.12 uA |
| whole cross | 9.15 to 11.37 uA | 36.61 to 45.46 uA |

Over the same cross the drift stays between 0.05 and 0.44 % in the low range and between 0.04 and 0.49 % in the high range, and between 0.04 and 0.52 % at c = -64 and +63. The worst case of each is sf_rbcs_ctyp_hwcs: slow NMOS and fast PMOS, bcs rppd, wcs HBTs.

The trim mode below corrects this spread at 27 C.

## Trim

The trim code scales the output mirror, after the sum of the three terms:

    I_OUT(c) = k(c) I_OUT(0),  k(c) = 1 + c Delta,  Delta = 0.236 %

The output side of the mirror is a fixed part of 22 unit fingers and seven binary units of 1 to 64 steps on the same filtered gate. Each unit is steered by a pair of cascodes to IOUT or to VSS, so its drain stays still when the code changes and nothing switches on the filtered gate or in a core. The code is two's complement and the units count offset binary (c + 64), so at c = 0 the 64 unit is on and the other 63 steps are steered away. Both terms of the sum scale alike, so the drift does not move with the code, and the ratio between ranges does not either because the code acts after the range bank.

The code is meant to come from the chip's fuses, through its trim register and level shifters, as EN and RANGE do. While EN is high each pin has a weak pull-down, so an open bus reads c = 0. In a PMIC this IP biases the LDO that makes the digital supply, so it must start and run at its untrimmed value before any code can be driven. The fuse register keeps driving the code while the IP is powered down, so with EN low the pull-downs are switched off and each bit's input gate is a NAND with EN: a pin held high or left open then draws only leakage, and the steering rests at c = 0.

A trim of R1 was considered first and not built. R1 alone tilts the drift, because at the wcs sheet the PTAT term would have to rise about 28 %, which is 3.2 % of drift at 125 C. R1 and R1a switched together need switches inside the positive PTAT loop, whose on-resistance and charge at a code change move the output by more than a step at the slow corner. The design review lists these cases (TR0 to TR5).

| c | TRIM6 to TRIM0 | Units to IOUT | k(c) at typical |
|---|---|---|---|
| -64 | 1000000 | none | 0.849 |
| -1 | 1111111 | 1 to 32 | 0.998 |
| 0 | 0000000 | 64 | 1 |
| +1 | 0000001 | 64, 1 | 1.002 |
| +63 | 0111111 | all | 1.149 |

From the same CI run (rows trim_error to trim_range_high, bench `trim_search`, 27 C and 3.3 V at each corner's skews, every block extracted):

| Corner | Code chosen | Error from 10.00 uA | Largest step | Smallest step | Reach with c = +63 | Reach with c = -64 |
|---|---|---|---|---|---|---|
| typ | -6 | +0.071 % | 0.283 % | 0.196 % | 8.704 uA | 11.79 uA |
| every corner | | -0.106 to +0.074 % | 0.282 to 0.284 % | 0.193 to 0.197 % | 8.703 to 8.704 uA | 11.79 uA |
| limit | | within 0.3 % | at most 0.3 % | above 0 | at most 8.74 uA | at least 11.39 uA |

The largest step is the first one above c = -64, where a step is the biggest share of the output. The smallest are the carries into the 16 unit, because the stacked small units carry about 1.5 % more than their share (see the design notes). The `trim_bits` bench reads each bit's weight from operating points at c = 0, 2^k, -64 and +63, and every bit is within 0.074 steps of its nominal weight at every corner (row trim_bit_weight, at most half a step).

![output against code](plots/trim_code.png)

**Over the skews and mismatch.** `make trim-skews` (record `doc/records/trim_skews.txt`, commit c4637b5, every block extracted, wiring between blocks estimated) ran the search over all 135 MOS, rppd, MIM and npn13G2 skews at 27 C and 3.3 V, and over 20 fixed-seed mismatch samples at typical and at each rppd sheet corner. Every case ran through. The untrimmed column is the c = 0 reading of each search. The trim decoder has since been redrawn with EN and the curvature core added, and the record has not been run again.

| Cases | Untrimmed | Trimmed error | Largest step | Smallest step |
|---|---|---|---|---|
| 135 skews | 8.97 to 11.13 uA | -0.105 to +0.104 % | 0.284 % | 0.188 % |
| 20 samples, typ | 9.79 to 10.07 uA (0.72 % a sigma) | -0.113 to +0.100 % | 0.616 % | -0.028 % |
| 20 samples, rppd wcs | 8.89 to 9.15 uA | -0.093 to +0.101 % | 0.634 % | -0.037 % |
| 20 samples, rppd bcs | 10.89 to 11.19 uA | -0.090 to +0.128 % | 0.596 % | -0.018 % |

Every case trims to within 0.13 % of 10.00 uA. Under mismatch the carry from c = -1 to 0, where the 64 unit takes over from the other 63 steps, is no longer exact: 8 of the 60 samples have a step slightly negative there (down to -0.037 %), and the steps there and at the carry to c = 32 reach 0.63 %. The trimmed error still holds, because the search picks the nearest code. The step rows are judged at the corners without mismatch, and larger units would be needed to hold them under mismatch.

The error model (bench `model`) fits the unit weights of the trim at each corner from the output stage and trim decoder alone (`benches/model/output_trim.sp`) and gave Delta = 0.2364 % at every corner. At typical its 1000 draws, built from 20 mismatch seeds of each block, trimmed to within 0.3 % in 100 % of draws (95 % lower bound 99.7 %), with the worst draw at 0.155 % and an untrimmed spread of 0.69 % a sigma (the clean-clone run of e76bd1b).

**Drift and ratio at the end codes.** Rows drift_trim and drift_high_trim run the `drift` bench at c = -64 and +63 at every corner. The low range stays between 0.10 and 0.44 % and the high range between 0.11 and 0.45 %, against 0.10 to 0.43 % and 0.11 to 0.44 % at c = 0. ratio_trim gives -0.80 to +0.66 % at 3 sigma of 50 samples at typical. The model's drift agrees with the transistors to 0.08 % or better at both end codes at every corner.

**Supply.** The steered-away current shows in the supply current: 55.33 uA at c = -64 and 52.28 uA at c = +63 at typical, against 53.80 uA at c = 0 (rows supply_current_trim and supply_current). Ripple at 100 kHz in the low range is 0.92 to 0.95 %/V at the end codes at typical, against 0.94 %/V at c = 0 (row supply_ripple_trim).

**Code change while running.** The `trim_change` bench steps the code from -1 to 0 and back across the carry, then from -1 to -64 and from -64 to +63, with 10 ns edges on the pins. At every corner the output is within 0.001 % of its new value 20 us later (row trim_change). It leaves the band of the two values widened by 2 % for 19.4 to 24.4 ns (row trim_glitch, at most 1 us), a spike of up to about 125 % into the 1 pF load while the steering gates swing. The charge that a change puts into the load beyond the new settled value, over the 25 us after it, is at most 0.045 pC at every corner (charge_pc of the same bench), about 4.5 ns of the 10 uA output.

![code change](plots/trim_change.png)

**Power-up with the bus open.** The `trim_undriven` bench ramps the supply in 10 us with the trim pins left open (1000 TOhm to VSS each), then holds the same IP's pins at c = 0 through 1 kOhm and takes the operating point. 20 us after the ramp the output with open pins is within 0.018 to 0.126 % of that value at every corner (row trim_undriven), the same as a start-up with the pins driven (row startup_supply).

![start-up with open trim pins](plots/trim_undriven.png)

**Trim pin current.** Each pull-down is a 0.3/200 um NMOS over an enable switch, and each bit's input gate is a NAND with EN. The figures come from the trim decoder's own configuration in the clean-clone run of e76bd1b (bench `trim_pins`, the decoder extracted, -40 and 125 C at each corner), and the last row from the IP's:

| Condition | Min | Typ | Max | Limit |
|---|---|---|---|---|
| EN high, one pin held at 3.6 V (every corner at 3.6 V) | 0.68 uA | 0.76 uA | 0.86 uA | at most 1 uA a pin |
| EN low, all seven pins held high, their sum | 0.11 nA | 0.14 nA | 0.19 nA | at most 20 nA |
| EN high, an open pin on 0.2 pF from VDD to below VDD/3 | 1.66 us | 2.10 us | 2.66 us | at most 5 us |
| EN low, VDD and the pins' drivers together at c = -1 (row powerdown_current_trim) | 4.7 nA | 5.2 to 8.4 nA | 12.8 nA | at most 200 nA |

EN is loaded by the gates of seven switches and seven NANDs and their wiring, about 0.13 pF.

## Layout

Every block is drawn from the kit's PCells by its own script in `layout/` with the shared `layout/common.py`. The 1:8 array is a 3 x 3 common centroid of 32-device positions around the unit, the core mirrors share one centroid per row with dummies at the ends, and R1 and R1a are rows of one segment with dummy segments. In the output stage, MPO1, MPO2 and the trim units form a five-row common-centroid array of one finger with dummies, and R_F, the filter's wiring and the top plates of C_F lie over the VDD n-well. In the curvature core, the 16 diode HBTs sit on every fourth diagonal of one 4 x 16 array of all 64, so both groups share its centre. The areas are those that LVS reads. The blocks are not yet placed in one top cell.

| Block | Layout | Area |
|---|---|---|
| ptat_core | ![ptat_core](plots/layout_ptat_core.png) | 30,536 um2 |
| ctat_core | ![ctat_core](plots/layout_ctat_core.png) | 13,951 um2 |
| curvature_core | ![curvature_core](plots/layout_curvature_core.png) | 24,893 um2 |
| sum_mirror | ![sum_mirror](plots/layout_sum_mirror.png) | 22,190 um2 |
| startup | ![startup](plots/layout_startup.png) | 10,260 um2 |
| output_stage | ![output_stage](plots/layout_output_stage.png) | 48,929 um2 |
| trim_decode | ![trim_decode](plots/layout_trim_decode.png) | 14,256 um2 |

## Bench conditions

Every bench of the IP drives the whole circuit through its pins. The output is loaded by a diode-connected sg13_hv NMOS (10/2 um) with 1 pF of MIM. EN and RANGE are driven through 1 kOhm with 10 ns edges, or tied to a rail through 1 kOhm in the DC benches. The trim pins are held at c = 0 through 1 kOhm each (`benches/trim_code.sp`) except in the trim benches, which drive codes through 1 kOhm with 10 or 20 ns edges or set them between operating points (`trim_bits`), and in `trim_undriven`, which leaves them open. The block benches load each block with its next stage: the model's benches with a copy of it (a cascoded copy leg into a stand-in of the sum diode, or the output stage's reference side), and the start-up, output-stage and trim-decoder benches with the output stage's and the decoder's own subcircuits. The trim decoder's pin bench (`trim_pins`) reads only the pins, so its steering gates carry their estimated wire loads and ICB comes from a stand-in of the output stage's bias diode.

| Corner | MOS | rppd, MIM, npn13G2 | Supply | Temperature |
|---|---|---|---|---|
| typ | tt | typical | 3.3 V | 27 C |
| slow | ss | wcs | 3.0 V | -40 C |
| fast | ff | bcs | 3.6 V | 125 C |
| res_slow_hbt_fast | tt | rppd and MIM wcs, HBT bcs | 3.0 V | 27 C |
| res_fast_hbt_slow | tt | rppd and MIM bcs, HBT wcs | 3.6 V | 27 C |

Rows that name their own conditions override the corner's supply or temperature (drift and the model at 3.3 V over -40 to 125 C, line regulation at both temperature ends).
