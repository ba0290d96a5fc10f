# kedbiasref

kedbiasref is a bias-current IP for a power-management chip on IHP SG13G2. It sources 10 uA or 40 uA, selected by one pin, and holds within 1.5 % of its 27 C value from -40 to 125 C without trim. A seven-bit trim code from the chip's fuses then sets the absolute value to within 0.3 % of 10 uA, in steps of 0.236 %, without moving the drift. It is quiet enough to bias the chip's LDO error amplifiers and oscillator directly.

The output is the weighted sum of a PTAT current, a CTAT current and a small curvature current, all made across rppd resistors, with no bandgap voltage and no buffer amplifier in the path:

    I_REF = (Z20/Z1) ln(8) VT/R1 + (Z22/Z1a) VBE/R1a + (Z24/Z1c) VT ln(A I_P'/I_N')/R_C

The third term comes from two groups of npn13G2 fed by copies of the PTAT and CTAT currents. Their ratio goes as T/VBE, so the term carries the T ln T shape that cancels the bow of VBE and of rppd's tc2. The weights (4/9, 10.5/8 and 2) balance the slopes with the rppd temperature coefficient included. R1, R1a and R_C are series counts of one rppd segment, so the sheet-resistance corner moves only the absolute value. The trim code corrects that value at the output mirror, after the sum, so every term scales alike and the drift and the ratio between ranges stay as they are.

## Block diagram

```
                 VDD
      +-----------+------------+------------+--------------------+
      |           |            |            |                    |
 +----------+ +----------+ +----------+ +------------+    +--------------+
 | ptat_core| | ctat_core| | curvature| | sum_mirror |    | output_stage |
 | 1:8 HBT  | | VBE/R1a  | | _core    | | 4/9 PTAT + |PGO | MPO1 diode,  |
 | dVBE/R1  | |          | | VT ln(A  | | 10.5/8 CTAT|--->| R_F C_F gate |---> IOUT
 +----------+ +----------+ | IP'/IN') | | + 2 curv., | ICB| filter, MPO2 |
   PG PC NG    PGA PCA NGA | /R_C     | | x1/x4 bank |--->| and 7 steered|
      |           |        +----------+ | (RANGE)    |    | trim units   |
      |           |          PGC  NGC   +------------+    +--------------+
      |           |           |            ^    NS           ^ PGO   ^ GO, GS
      +-----+-----+-----------+------------+----+------------+       |
            |                                          +-------------+
      +-----------+                                    | trim_decode |<--- TRIM6..TRIM0
      |  startup  |<--- EN                             | pull-downs, |
      +-----------+                                    | selectors   |
  (power-down switches, kick until both cores run)     +-------------+
```

| Pin | Function |
|---|---|
| VDD | supply, 3.0 to 3.6 V |
| VSS | ground and substrate |
| EN | high runs the IP, low is power-down with leakage only |
| RANGE | low selects 10 uA, high selects 40 uA |
| TRIM6 to TRIM0 | trim code c, two's complement from -64 to +63; each pin has a weak pull-down while EN is high, so an open bus is c = 0, the untrimmed design, and with EN low a pin draws only leakage whatever it is driven to |
| IOUT | sources the current into a grounded load, compliance VSS to VDD - 1.0 V |

Each block is one hand-written SPICE subcircuit in `ip/`, and `ip/kedbiasref.sp` wires the seven of them with estimated wire loads between blocks. The devices are sg13_hv MOS, npn13G2, rppd and cap_cmim from the kit. The datasheet is `doc/datasheet.md`.

Every block is drawn from the kit's PCells by its own script in `layout/` (`make layout`, GDS in `build/layout/`), and every row of the IP simulates the C-only extraction of all seven (`make extracted`). Only the wiring between blocks in `ip/kedbiasref.sp` is still an estimate.

| Block | Drawn | Area |
|---|---|---|
| ptat_core | ![ptat_core](doc/plots/layout_ptat_core.png) | 30,536 um2 |
| ctat_core | ![ctat_core](doc/plots/layout_ctat_core.png) | 13,951 um2 |
| curvature_core | ![curvature_core](doc/plots/layout_curvature_core.png) | 24,893 um2 |
| sum_mirror | ![sum_mirror](doc/plots/layout_sum_mirror.png) | 22,190 um2 |
| startup | ![startup](doc/plots/layout_startup.png) | 10,260 um2 |
| output_stage | ![output_stage](doc/plots/layout_output_stage.png) | 48,929 um2 |
| trim_decode | ![trim_decode](doc/plots/layout_trim_decode.png) | 14,256 um2 |

There is no logic block. EN, RANGE and the trim code are decoded by transistor inverters inside the start-up circuit, the summing mirror and trim_decode.

## Results

The figures below are from one `signoff run signoff/kedbiasref.toml`, as `make test` runs it, at the five corners of the locked limits: the run of `.ci/run` on a clean clone of commit e76bd1b, made on two cores (`taskset -c 0,1`). All seven blocks are simulated from their C-only extraction (with the schematic's selft=0 on each npn13G2, see the design notes), and only the wiring between blocks is estimated. The worst corner is the one nearest its limit. The datasheet gives min, typ and max of each.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| nominal, low-range output | 9.8 to 10.2 uA | 10.14 uA | (typical only) | met |
| function, high-range output | 32 to 48 uA | 40.56 uA | 45.46 uA (res_fast_hbt_slow) | met |
| drift, low range, -40 to 125 C | 1.5 % | 0.14 % | 0.43 % (res_fast_hbt_slow) | met |
| drift_high, high range (own row) | 1.5 % | 0.15 % | 0.44 % (res_fast_hbt_slow) | met |
| drift_mismatch, low range, mean and 3 sigma of 50 samples (own row) | 1.5 % | 0.49 % | 0.48 % (res_slow_hbt_fast) | met |
| drift_high_mismatch, high range, the same (own row) | 1.5 % | 0.47 % | 0.45 % (res_slow_hbt_fast) | met |
| drift_stretch | 0.75 % | 0.14 % | 0.43 % (res_fast_hbt_slow) | met, stretch |
| line_regulation, 3.0 to 3.6 V | 1 % | 0.139 % | 0.149 % (res_slow_hbt_fast, 125 C) | met |
| supply_ripple at 100 kHz, low range | 1 %/V | 0.94 %/V | (typical only) | met, stretch |
| supply_ripple_high at 100 kHz, high range | 1 %/V | 0.76 %/V | (typical only) | met, stretch |
| range_ratio, 3 sigma of 50 samples | 1.5 % | -0.76 to 0.61 % | (typical only) | met |
| noise, 100 Hz to 1 MHz | 10 nA rms | 1.56 nA | 1.71 nA (fast) | met |
| startup_supply, error 20 us after ramp | 1 % | 0.119 % | 0.126 % (fast) | met |
| startup_enable, error 20 us after EN | 1 % | 0.085 % | 0.139 % (fast) | met |
| startup_enable_trim, the same at c = -64 and +63 (own row) | 1 % | 0.085 % | 0.139 % (fast) | met |
| startup_zero_state, error 20 us after release | 1 % | 0.085 % | 0.135 % (fast) | met |
| loop_peaking | 3 dB | 0 dB | 0 dB | met |
| supply_current, less output | 60 uA | 53.8 uA | (typical only) | met |
| powerdown_current, -40 and 125 C | 200 nA | 8.2 nA (125 C) | 12.2 nA (fast, 125 C) | met |
| powerdown_current_trim, every trim pin high, VDD and the pins' drivers (own row) | 200 nA | 8.4 nA (125 C) | 12.8 nA (fast, 125 C) | met |
| model_agreement, model against the transistors | 0.3 % | 0.067 % | 0.076 % (res_fast_hbt_slow) | met |
| trim_error, error of the code nearest 10.00 uA, 27 C, 3.3 V (own row) | 0.3 % | +0.071 % | -0.106 % (res_slow_hbt_fast) | met |
| trim_step, largest step between codes (own row) | 0.3 % | 0.283 % | 0.284 % (res_fast_hbt_slow) | met |
| trim_monotonic, smallest step (own row) | above 0 | 0.196 % | 0.193 % (res_slow_hbt_fast) | met |
| trim_range_low, untrimmed current that c = +63 brings to 10 uA (own row) | at most 8.74 uA | 8.704 uA | 8.704 uA | met |
| trim_range_high, untrimmed current that c = -64 brings to 10 uA (own row) | at least 11.39 uA | 11.79 uA | 11.79 uA | met |
| trim_bit_weight, worst bit weight against its 2^k steps (own row) | 0.5 steps | 0.073 steps | 0.074 steps | met |
| drift_trim, low range at c = -64 and +63 (own row) | 1.5 % | 0.15 % | 0.44 % (res_fast_hbt_slow) | met |
| drift_high_trim, high range at c = -64 and +63 (own row) | 1.5 % | 0.16 % | 0.45 % (res_fast_hbt_slow) | met |
| ratio_trim, 3 sigma of 50 samples at c = -64 and +63 (own row) | 1.5 % | -0.80 to 0.66 % | (typical only) | met |
| trim_change, error 20 us after a code change (own row) | 1 % | under 0.001 % | under 0.001 % | met |
| trim_glitch, time more than 2 % outside the two codes' band (own row) | 1 us | 0.023 us | 0.024 us (res_slow_hbt_fast) | met |
| trim_undriven, error 20 us after the ramp with the trim pins open (own row) | 1 % | 0.119 % | 0.126 % (fast) | met |
| supply_current_trim, at c = -64 and +63 (own row) | 60 uA | 55.3 uA (c = -64) | (typical only) | met |
| supply_ripple_trim, low range at c = -64 and +63 | 1 %/V | 0.95 %/V (c = -64) | (typical only) | met, stretch |
| supply_ripple_peak, low range, worst from 10 Hz to 10 MHz, every corner (own row) | 1 %/V | 9.7 %/V | 10.9 %/V (slow) | missed, stretch |

All 31 checked rows of the main configuration were met, the stretch rows printed, and both of its planted faults were caught: the run ended SIGNOFF PASS. drift_stretch, missed at res_fast_hbt_slow before the curvature core (0.89 %), is met at every corner with 0.43 % at the worst. The start-up errors are read against the operating point that the output settles to. The power-down figures include about 1.5 nA drawn by the 1 TOhm node shunts of the simulator options.

The error model (bench `model`, see the datasheet) printed at typical a drift yield of 100 % of 1000 draws in each range and a trimmed-accuracy yield of 100 % within 0.3 % (95 % lower bound 99.7 % each), from 20 fixed-seed mismatch samples of each block bench, and 0.71 nA rms of output noise from 0.1 to 10 Hz, against 0.74 nA from the `noise` bench on the whole IP (the model has no noise term for the curvature core). Its drift agrees with the transistors to 0.08 % or better at c = 0, -64 and +63 at every corner, and it splits the bow at typical into +0.27 % from rppd's tc2, +0.29 % from VBE curvature and -0.68 % from the curvature term, with 0.04 % left.

Each drawn block has its own configuration with DRC, LVS, extraction and one or more rows from its block benches. In the same run, the configurations of ptat_core, curvature_core, sum_mirror, startup, output_stage and trim_decode ended SIGNOFF PASS, and `signoff/ctat_core.toml` ended SIGNOFF OPEN on its own row ctat_slope, which misses at slow, res_slow_hbt_fast and res_fast_hbt_slow and is recorded as out of reach after three attempts (listed in `signoff/pending`, with the attempts in the design notes). The block rows are curvature_current (0.903 to 1.125 uA against 0.885 to 1.144 uA) and curvature_shape (3.655 to 3.689 against 3.62 to 3.73) of the curvature core, weight_balance (-0.14 to -0.08 % against 1.4 %) and weight_curv (-0.033 to -0.027 % against 1.5 %) of the summing mirror, release (13.0 to 22.2 us against 50 us) and kick_leakage (at most 7.2 pA against 1000 pA) of the start-up circuit, mirror_error of the output stage (0.089 to 0.108 % against 0.24 %), and of the trim decoder steering_level (at most 0.027 mV against 20 mV), pin_current (at most 0.86 uA a pin with EN high and VDD at 3.6 V, against 1 uA), pin_current_off (at most 0.19 nA for all seven pins with EN low, against 20 nA) and open_fall (at most 2.7 us, against 5 us). All eight planted faults were caught.

The absolute value is reported and not bound. Over the full cross of 135 MOS, rppd, MIM and npn13G2 skews at 3.3 V and 27 C (`make skews` on 4997d95, every block extracted), the low range reads 9.15 to 11.37 uA and follows the rppd sheet corner, and the drift stays between 0.05 and 0.44 % (high range 0.04 to 0.49 %, and 0.04 to 0.52 % at c = -64 and +63).

`make drift-mismatch` (4997d95, every block extracted, one IP running both ranges a seed) gave mean plus 3 sigma of 0.49 % (low range) and 0.52 % (high range) over 50 samples at typical, and 0.58 % and 0.50 % over 100 samples at res_slow_hbt_fast. `make crossings` (d1a4cdf) met every whole-IP row and every block row but one: the CTAT slope row missed in the three cases with wcs HBTs, as at the locked corners. That record predates the 16.5 K drift grid, the trim decoder's EN and the curvature core, and was not run again.

`make trim-skews` (c4637b5, record `doc/records/trim_skews.txt`, every block extracted) trimmed every one of the 135 skew combinations and of 60 mismatch samples (20 each at typical and at both rppd sheet corners) to within 0.13 % of 10.00 uA at 27 C and 3.3 V, from 8.97 to 11.13 uA untrimmed. Under mismatch 8 of the 60 samples have a slightly negative step (down to -0.037 %) at the carry from c = -1 to 0. The trim decoder has since been redrawn with EN and the curvature core added, and this record was not run again.

Open items and unmet stretch rows are listed in `signoff/pending`.

## CI time

The latest clean-clone run of `.ci/run`, on e76bd1b, passed under `taskset -c 0,1` with an empty HOME in 83 min 26 s and 163 CPU-minutes, still over the 75 minutes (`signoff/pending`, ci_two_cores). The run of eed7468, with the same decks, took 81 min 49 s and 160 CPU-minutes. In both, `make test` ran the IP's configuration beside the block configurations, so four runs shared the two cores for the first 31 minutes and the wall time of a run no longer reads as CPU time; the table below is from the run of 0cd9568, and the design notes (CI time, Two lanes) say what changed and what was not measured. The clean-clone run of `.ci/run` on 0cd9568 was made as a 2-core machine would make it: `taskset -c 0,1`, CI=true and an empty HOME, with nothing else of ours on those two cores. It passed in 80 min 20 s and 154 CPU-minutes (user plus system time). That is over the 75 minutes that leave room for a machine 1.6 times slower under CI's limit of 120 minutes, and the budget stands in `signoff/pending` (ci_two_cores). The apt and pip installs, layout, extraction, pytest and the ctat_core and curvature_core configurations took the first 2.4 minutes, the IP's configuration 68 minutes, and the other five block configurations the last 10 minutes. The table gives the CPU-minutes of each bench in that run, read as the wall time of each single-threaded run, from its deck to its last output, summed, with two runs sharing the two cores.

| Bench | Runs | CPU-minutes |
|---|---|---|
| drift | 115 | 42.6 |
| model | 5 | 23.1 |
| trim_search | 5 | 17.1 |
| ratio | 150 | 11.1 |
| startup_enable (c = 0, -64 and +63) | 15 | 6.4 |
| powerdown (c = 0 and -1) | 20 | 6.2 |
| powerdown under the fault start_hold_missing | 10 | 5.6 |
| trim_undriven | 5 | 5.6 |
| function | 5 | 3.4 |
| trim_bits under the fault trim_bits_crossed | 5 | 2.6 |
| trim_change | 5 | 2.1 |
| startup_supply | 5 | 1.8 |
| iq | 3 | 1.7 |
| startup_zero_state | 5 | 1.6 |
| trim_bits | 5 | 1.5 |
| loops | 5 | 1.2 |
| line | 10 | 1.1 |
| psrr | 7 | 0.8 |
| noise | 5 | 0.3 |
| startup block bench, and again under its fault | 20 | 7.7 |
| trim_decode and trim_pins block benches, and again under their faults | 20 | 6.7 |
| ptat_core, ctat_core, curvature_core, sum_mirror and output_stage block benches, and curvature_core and sum_mirror again under their faults | 35 | 4.7 |
| total of the benches | | 154.7 |

The model bench's figure is the wall time of its five corner runs, each a serial chain of ngspice runs; its run at typical, with 20 mismatch seeds of each block bench, took 15.4 minutes alone. Against the clean-clone run of da5eb0c (60 min 44 s, 116 CPU-minutes), the curvature core made every operating point slower to find, and the first clean-clone run with it (4997d95) took 97 minutes and 190 CPU-minutes. The decks now go straight to gmin stepping with 15 iterations a step, which took the drift bench from 53.6 to 42.6 CPU-minutes and the ratio bench from 22.7 to 11.1. The rest of the drift bench's cost is model set-up at each of its 22 temperature points, about 0.5 s each, which no simulator option that we tried changes. The design notes (CI time) give what was tried.

## Use

Two commands serve a fresh machine that has the IHP kit under `$PDK_ROOT`, ngspice and `signoff`:

    make            # the layout, the whole run of the IP at its five corners with the error model, and the datasheet plots
    make test       # the layout, pytest, the open items, and signoff run on every configuration in signoff/

`make test` is what CI runs (`.ci/run`, which first installs make and the Python packages of `requirements.txt` into `build/venv`). KLayout must be on the path as well. It runs the IP's configuration in the background, printing its output when it ends, beside the block configurations, which run one after another; it fails if any configuration exits non-zero.

Longer runs are make targets whose records are committed in `doc/records/`, failures included:

| Target | Record | What it runs |
|---|---|---|
| `make drift-mismatch` | `drift_mismatch_typ.txt`, `drift_mismatch_res_slow_hbt_fast.txt` | drift of both ranges over 50 fixed-seed mismatch samples at typical and 100 at res_slow_hbt_fast |
| `make crossings` | `crossings.txt` | each block's shortest bench at slow and cold, fast and hot at 3.0 V, and slow MOS against fast passives and the reverse |
| `make skews` | `skews.txt` | drift and function over the full cross of MOS, rppd, MIM and npn13G2 skews (135 combinations) at 3.3 V and 27 C |
| `make trim-skews` | `trim_skews.txt` | the trim search over the same 135 combinations, and over 20 fixed-seed mismatch samples at typical and at both rppd sheet corners |
| `make range-change` | `range_change.txt` | the settling of IOUT to 1 % after RANGE rises and falls while running, at the five corners |

The project needs `signoff`, the sign-off tool installed on the machine. It judges the benches against the locked limits in `signoff/kedbiasref.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints.

While designing, one bench runs at one corner with

    signoff sim signoff/kedbiasref.toml drift --corner typ

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, and must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/start_hold_missing.patch` | the device that holds the start-up node S at VSS in power-down is left out of `ip/startup.sp` | row powerdown_current in `signoff/kedbiasref.toml` |
| `tests/faults/array_strap_short.patch` | the unit position's collector strap in `layout/ptat_core.py` runs on into the array position above it | LVS in `signoff/ptat_core.toml` |
| `tests/faults/trim_bits_crossed.patch` | code bits 4 and 5 are wired to each other's steering pairs in `ip/kedbiasref.sp` | row trim_bit_weight in `signoff/kedbiasref.toml` |
| `tests/faults/ctat_copy_unit_missing.patch` | the CTAT summing copy in `ip/sum_mirror.sp` has nine units and the half unit in place of ten, which moves its weight from 10.5/8 to 9.5/8; the layout script counts the units from the schematic, so the drawn block matches it | row weight_balance in `signoff/sum_mirror.toml` |
| `tests/faults/kick_gate_on_eno.patch` | the CTAT core's kick device in `ip/startup.sp` takes its gate from ENO in place of S, so it stays on while the IP runs | row kick_leakage in `signoff/startup.toml` |
| `tests/faults/trim_sign_not_reversed.patch` | the sign bit in `ip/trim_decode.sp` is decoded as the other bits are, so its unit goes to IOUT while TRIM6 is high | row steering_level in `signoff/trim_decode.toml` |
| `tests/faults/pull_down_ungated.patch` | bit 0's pull-down in `ip/trim_decode.sp` has its enable switch on VDD in place of EN, so it stays on in power-down | row pin_current_off in `signoff/trim_decode.toml` |
| `tests/faults/curvature_copies_swapped.patch` | the curvature core's copies of I_P and I_N in `ip/curvature_core.sp` take each other's gates, so the logarithm follows I_N / I_P and I_C falls with temperature | row curvature_shape in `signoff/curvature_core.toml` |

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | the seven blocks and the top level |
| `layout/` | one KLayout script a drawn block, `common.py` with what they share, and `png.py` for their pictures |
| `benches/` | one ngspice deck for each bench, the block benches, the output load, the trim code driver, and in `benches/model/` the model's own decks (an rppd segment, the output stage with the trim decoder) |
| `kedbiasref/` | `measure.py` (box drift, line regulation, integrated noise), `model.py` (the error model), `model_bench.py` (the model's command bench), `plots.py`, `table.py` (the datasheet's table from a run), and `corners.py` (the configurations of `make crossings` and `make skews`) |
| `signoff/` | the configuration of the IP, one of kind analog for each drawn block, the copy of the locked limits, and the open items |
| `tests/` | pytest cases of the measurement code, the error model and the table, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, plots, and the records of the make targets and of the three CTAT slope attempts (`doc/records/`) |

The plots in `doc/plots/` are generated by `make plots` (`kedbiasref/plots.py` from the folders of the whole run that `make` or `make test` leaves in `build/signoff/kedbiasref/`, and `layout/png.py` from the GDS).
