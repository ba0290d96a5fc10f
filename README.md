# kedbiasref

kedbiasref is a bias-current IP for a power-management chip on IHP SG13G2. It sources 10 uA or 40 uA, selected by one pin, and holds within 1.5 % of its 27 C value from -40 to 125 C without trim. A seven-bit trim code from the chip's fuses then sets the absolute value to within 0.3 % of 10 uA, in steps of 0.236 %, without moving the drift. It is quiet enough to bias the chip's LDO error amplifiers and oscillator directly.

The output is the weighted sum of a PTAT current and a CTAT current, both made across rppd resistors, with no bandgap voltage and no buffer amplifier in the path:

    I_REF = (Z20/Z1) ln(8) VT/R1 + (Z22/Z1a) VBE/R1a

The weights (7/9 and 9/8) balance the two slopes with the rppd temperature coefficient included, leaning a little to PTAT so that the tilt of the resistor and HBT skews is centred. R1 and R1a are series counts of one rppd segment, so the sheet-resistance corner moves only the absolute value. The trim code corrects that value at the output mirror, after the sum, so both terms scale alike and the drift and the ratio between ranges stay as they are.

## Block diagram

```
                 VDD
      +-----------+------------+--------------------+
      |           |            |                    |
 +----------+ +----------+ +------------+    +--------------+
 | ptat_core| | ctat_core| | sum_mirror |    | output_stage |
 | 1:8 HBT  | | VBE/R1a  | | 7/9 PTAT + |PGO | MPO1 diode,  |
 | dVBE/R1  | |          | | 9/8 CTAT,  |--->| R_F C_F gate |---> IOUT
 +----------+ +----------+ | x1/x4 bank | ICB| filter, MPO2 |
   PG PC NG    PGA PCA NGA | (RANGE)    |--->| and 7 steered|
      |           |        +------------+    | trim units   |
      |           |           ^    NS        +--------------+
      |           |           |    |            ^ PGO   ^ GO, GS
      +-----+-----+-----------+----+------------+       |
            |                                    +-------------+
      +-----------+                              | trim_decode |<--- TRIM6..TRIM0
      |  startup  |<--- EN                       | pull-downs, |
      +-----------+                              | selectors   |
  (power-down switches, kick until both cores run) +-------------+
```

| Pin | Function |
|---|---|
| VDD | supply, 3.0 to 3.6 V |
| VSS | ground and substrate |
| EN | high runs the IP, low is power-down with leakage only |
| RANGE | low selects 10 uA, high selects 40 uA |
| TRIM6 to TRIM0 | trim code c, two's complement from -64 to +63; each pin has a weak pull-down while EN is high, so an open bus is c = 0, the untrimmed design, and with EN low a pin draws only leakage whatever it is driven to |
| IOUT | sources the current into a grounded load, compliance VSS to VDD - 1.0 V |

Each block is one hand-written SPICE subcircuit in `ip/`, and `ip/kedbiasref.sp` wires the six of them with estimated wire loads between blocks. The devices are sg13_hv MOS, npn13G2, rppd and cap_cmim from the kit. The datasheet is `doc/datasheet.md`.

Every block is drawn from the kit's PCells by its own script in `layout/` (`make layout`, GDS in `build/layout/`), and every row of the IP simulates the C-only extraction of all six (`make extracted`). Only the wiring between blocks in `ip/kedbiasref.sp` is still an estimate.

| Block | Drawn | Area |
|---|---|---|
| ptat_core | ![ptat_core](doc/plots/layout_ptat_core.png) | 30,536 um2 |
| ctat_core | ![ctat_core](doc/plots/layout_ctat_core.png) | 13,951 um2 |
| sum_mirror | ![sum_mirror](doc/plots/layout_sum_mirror.png) | 21,271 um2 |
| startup | ![startup](doc/plots/layout_startup.png) | 8,943 um2 |
| output_stage | ![output_stage](doc/plots/layout_output_stage.png) | 48,929 um2 |
| trim_decode | ![trim_decode](doc/plots/layout_trim_decode.png) | 14,256 um2 |

There is no logic block. EN, RANGE and the trim code are decoded by transistor inverters inside the start-up circuit, the summing mirror and trim_decode.

## Results

The figures below are from one `signoff run signoff/kedbiasref.toml`, as `make test` runs it, at the five corners of the locked limits: the run of `.ci/run` on a clean clone of commit cffb36e. All six blocks are simulated from their C-only extraction (with the schematic's selft=0 on each npn13G2, see the design notes), and only the wiring between blocks is estimated. The worst corner is the one nearest its limit. The datasheet gives min, typ and max of each.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| nominal, low-range output | 9.8 to 10.2 uA | 9.92 uA | (typical only) | met |
| function, high-range output | 32 to 48 uA | 39.70 uA | 44.49 uA (res_fast_hbt_slow) | met |
| drift, low range, -40 to 125 C | 1.5 % | 0.66 % | 0.89 % (res_fast_hbt_slow) | met |
| drift_high, high range (own row) | 1.5 % | 0.68 % | 0.91 % (res_fast_hbt_slow) | met |
| drift_mismatch, low range, mean and 3 sigma of 50 samples (own row) | 1.5 % | 0.97 % | 1.22 % (res_slow_hbt_fast) | met |
| drift_high_mismatch, high range, the same (own row) | 1.5 % | 0.96 % | 1.11 % (res_slow_hbt_fast) | met |
| drift_stretch | 0.75 % | 0.66 % | 0.89 % (res_fast_hbt_slow) | missed, stretch |
| line_regulation, 3.0 to 3.6 V | 1 % | 0.060 % | 0.064 % (res_slow_hbt_fast, -40 C) | met |
| supply_ripple at 100 kHz | 1 %/V | 0.90 %/V | (typical only) | met, stretch |
| range_ratio, 3 sigma of 50 samples | 1.5 % | -0.97 to 0.78 % | (typical only) | met |
| noise, 100 Hz to 1 MHz | 10 nA rms | 1.55 nA | 1.70 nA (fast) | met |
| startup_supply, error 20 us after ramp | 1 % | 0.103 % | 0.103 % (typical) | met |
| startup_enable, error 20 us after EN | 1 % | 0.118 % | 0.121 % (res_slow_hbt_fast) | met |
| startup_zero_state, error 20 us after release | 1 % | 0.118 % | 0.122 % (res_slow_hbt_fast) | met |
| loop_peaking | 3 dB | 0 dB | 0 dB | met |
| supply_current, less output | 60 uA | 44.9 uA | (typical only) | met |
| powerdown_current, -40 and 125 C | 200 nA | 6.8 nA (125 C) | 10.2 nA (fast, 125 C) | met |
| model_agreement, model against the transistors | 0.3 % | 0.064 % | 0.077 % (fast) | met |
| trim_error, error of the code nearest 10.00 uA, 27 C, 3.3 V (own row) | 0.3 % | +0.029 % | +0.103 % (slow) | met |
| trim_step, largest step between codes (own row) | 0.3 % | 0.283 % | 0.284 % | met |
| trim_monotonic, smallest step (own row) | above 0 | 0.192 % | 0.190 % (res_slow_hbt_fast) | met |
| trim_range_low, untrimmed current that c = +63 brings to 10 uA (own row) | at most 8.74 uA | 8.703 uA | 8.704 uA | met |
| trim_range_high, untrimmed current that c = -64 brings to 10 uA (own row) | at least 11.39 uA | 11.78 uA | 11.78 uA | met |
| drift_trim, low range at c = -64 and +63 (own row) | 1.5 % | 0.66 % | 0.90 % (res_fast_hbt_slow) | met |
| drift_high_trim, high range at c = -64 and +63 (own row) | 1.5 % | 0.68 % | 0.92 % (res_fast_hbt_slow) | met |
| ratio_trim, 3 sigma of 50 samples at c = -64 and +63 (own row) | 1.5 % | -0.98 to 0.80 % | (typical only) | met |
| trim_change, error 20 us after a code change (own row) | 1 % | under 0.001 % | under 0.001 % | met |
| trim_glitch, time more than 2 % outside the two codes' band (own row) | 1 us | 0.018 us | 0.022 us (slow) | met |
| trim_undriven, error 20 us after the ramp with the trim pins open (own row) | 1 % | 0.103 % | 0.103 % (typical) | met |
| supply_current_trim, at c = -64 and +63 (own row) | 60 uA | 46.4 uA (c = -64) | (typical only) | met |
| supply_ripple_trim, at c = -64 and +63 | 1 %/V | 0.93 %/V (c = -64) | (typical only) | met, stretch |
| supply_ripple_peak, worst from 10 Hz to 10 MHz, every corner (own row) | 1 %/V | 9.8 %/V | 11.2 %/V (slow) | missed, stretch |

In that run all 28 checked rows of the main configuration were met and the stretch rows printed, but its two planted faults could not be applied to the drawn start-up circuit and the output stage's new FB pin, so it ended SIGNOFF FAIL. With the faults mended, the clean-clone run of 3c09c37 printed the same figures for every row, caught both faults and ended SIGNOFF PASS. The power-down figures include about 1.5 nA drawn by the 1 TOhm node shunts of the simulator options.

The error model (bench `model`, see the datasheet) printed at typical a drift yield of 100 % of 1000 draws in each range and a trimmed-accuracy yield of 100 % within 0.3 % (95 % lower bound 99.7 % each), from 20 fixed-seed mismatch samples of each block bench, and 0.76 nA rms of output noise from 0.1 to 10 Hz, against 0.76 nA from the `noise` bench on the whole IP. Its drift agrees with the transistors to 0.11 % or better at c = -64 and +63 at every corner.

Each drawn block has its own configuration with DRC, LVS, extraction and one or two rows from its block bench. In the clean-clone runs of 3c09c37 and 9e595a5, the configurations of ptat_core, sum_mirror, startup, output_stage and trim_decode ended SIGNOFF PASS, and `signoff/ctat_core.toml` ended SIGNOFF OPEN on its own row ctat_slope, which misses at slow, res_slow_hbt_fast and res_fast_hbt_slow and is recorded as out of reach after three attempts (listed in `signoff/pending`, with the attempts in the design notes). The block rows are release (12.8 to 22.1 us against 50 us) and kick_leakage (at most 3.2 pA against 1000 pA) of the start-up circuit, mirror_error of the output stage (0.090 to 0.109 % against 0.24 %) and steering_level of the trim decoder (at most 0.016 mV against 20 mV). All six planted faults were caught.

The absolute value is reported and not bound. Over the full cross of 135 MOS, rppd, MIM and npn13G2 skews at 3.3 V and 27 C (`make skews` on d1a4cdf, every block extracted), the low range reads 8.96 to 11.12 uA and follows the rppd sheet corner, and the drift stays between 0.60 and 0.89 % (high range 0.61 to 0.91 %, and 0.60 to 0.92 % at c = -64 and +63).

`make drift-mismatch` (d6be373, every block extracted, one IP running both ranges a seed) gave mean plus 3 sigma of 0.97 % (low range) and 0.96 % (high range) over 50 samples at typical, and 1.30 % and 1.20 % over 100 samples at res_slow_hbt_fast. `make crossings` (d1a4cdf, the same netlists) met every whole-IP row and every block row but one: the CTAT slope row missed in the three cases with wcs HBTs, as at the locked corners.

`make trim-skews` (c4637b5, record `doc/records/trim_skews.txt`, every block extracted) trimmed every one of the 135 skew combinations and of 60 mismatch samples (20 each at typical and at both rppd sheet corners) to within 0.13 % of 10.00 uA at 27 C and 3.3 V, from 8.97 to 11.13 uA untrimmed. Under mismatch 8 of the 60 samples have a slightly negative step (down to -0.037 %) at the carry from c = -1 to 0.

Open items and unmet stretch rows are listed in `signoff/pending`.

## CI time

The clean-clone run of `.ci/run` on 9e595a5 took 25 min 14 s on 8 cores and 162 CPU-minutes (user plus system time), with nothing else of ours running on the machine. Earlier runs with the same netlists took 28 min 10 s and 182 CPU-minutes (d574c66) and 32 min 14 s and 212 CPU-minutes (3c09c37). All are over the 120 CPU-minutes that CI aims at (listed in `signoff/pending`). The table gives the CPU-minutes of each bench in the run of 9e595a5, read as the wall time of each of its single-threaded runs, summed, with eight runs sharing the machine.

| Bench | Runs | CPU-minutes |
|---|---|---|
| drift | 115 | 49.9 |
| model | 5 | 17.5 |
| ratio | 150 | 15.8 |
| trim_search | 5 | 11.5 |
| trim_search under the fault trim_bits_crossed | 5 | 11.3 |
| function | 5 | 8.2 |
| powerdown under the fault start_hold_missing | 10 | 6.4 |
| powerdown | 10 | 6.1 |
| trim_undriven | 5 | 6.0 |
| trim_change | 5 | 5.8 |
| startup_enable | 5 | 2.7 |
| startup_zero_state | 5 | 2.6 |
| startup_supply | 5 | 2.6 |
| iq | 3 | 1.2 |
| line | 10 | 1.2 |
| loops | 5 | 1.0 |
| psrr | 7 | 0.7 |
| noise | 5 | 0.3 |
| the six block benches and their three faults (startup 4.2, trim_decode 1.6, the other four 1.5) | | 7.3 |
| total of the benches | | 158 |

The model bench's figure is the wall time of its five corner runs, each a serial chain of ngspice runs. Layout, DRC, LVS, extraction and pytest make up the rest of the 162. The same benches on the same netlists took from 162 to 212 CPU-minutes in the three runs, and the drift bench alone from 49.9 to 71.5; we have not found what makes the per-run time differ between runs. In the run of 135327b, with the start-up circuit, output stage and trim decoder as schematics, the drift bench took 45 CPU-minutes. The function bench grew because it now waits 240 us for the gate filter before it reads the high range (see the design notes).

## Use

Two commands serve a fresh machine that has the IHP kit under `$PDK_ROOT`, ngspice and `signoff`:

    make            # the layout, the whole run of the IP at its five corners with the error model, and the datasheet plots
    make test       # the layout, pytest, the open items, and signoff run on every configuration in signoff/

`make test` is what CI runs (`.ci/run`, which first installs make and the Python packages of `requirements.txt` into `build/venv`). KLayout must be on the path as well.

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
| `tests/faults/ctat_copy_unit_missing.patch` | the CTAT summing copy in `ip/sum_mirror.sp` has eight units in place of nine, which moves the model's CTAT weight from 9/8 to 1; the layout script counts the units from the schematic, so the drawn block matches it | row weight_balance in `signoff/sum_mirror.toml` |
| `tests/faults/kick_gate_on_eno.patch` | the CTAT core's kick device in `ip/startup.sp` takes its gate from ENO in place of S, so it stays on while the IP runs | row kick_leakage in `signoff/startup.toml` |
| `tests/faults/trim_sign_not_reversed.patch` | the sign bit in `ip/trim_decode.sp` is decoded as the other bits are, so its unit goes to IOUT while TRIM6 is high | row steering_level in `signoff/trim_decode.toml` |
| `tests/faults/pull_down_ungated.patch` | bit 0's pull-down in `ip/trim_decode.sp` has its enable switch on VDD in place of EN, so it stays on in power-down | row pin_current_off in `signoff/trim_decode.toml` |

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | the six blocks and the top level |
| `layout/` | one KLayout script a drawn block, `common.py` with what they share, and `png.py` for their pictures |
| `benches/` | one ngspice deck for each bench, the block benches, the output load, the trim code driver, and in `benches/model/` the model's own decks (an rppd segment, the output stage with the trim decoder) |
| `kedbiasref/` | `measure.py` (box drift, line regulation, integrated noise), `model.py` (the error model), `model_bench.py` (the model's command bench), `plots.py`, `table.py` (the datasheet's table from a run), and `corners.py` (the configurations of `make crossings` and `make skews`) |
| `signoff/` | the configuration of the IP, one of kind analog for each drawn block, the copy of the locked limits, and the open items |
| `tests/` | pytest cases of the measurement code, the error model and the table, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, plots, and the records of the make targets and of the three CTAT slope attempts (`doc/records/`) |

The plots in `doc/plots/` are generated by `make plots` (`kedbiasref/plots.py` from the folders of the whole run that `make` or `make test` leaves in `build/signoff/kedbiasref/`, and `layout/png.py` from the GDS).
