# kedbiasref

kedbiasref is a bias-current IP for a power-management chip on IHP SG13G2. It sources 10 uA or 40 uA, selected by one pin, and holds within 1.5 % of its 27 C value from -40 to 125 C without trim. It is quiet enough to bias the chip's LDO error amplifiers and oscillator directly.

The output is the weighted sum of a PTAT current and a CTAT current, both made across rppd resistors, with no bandgap voltage and no buffer amplifier in the path:

    I_REF = (Z20/Z1) ln(8) VT/R1 + (Z22/Z1a) VBE/R1a

The weights (7/9 and 8/7) balance the two slopes with the rppd temperature coefficient included. R1 and R1a are series counts of one rppd segment, so the sheet-resistance corner moves only the absolute value, which is not bound.

## Block diagram

```
                 VDD
      +-----------+------------+--------------------+
      |           |            |                    |
 +----------+ +----------+ +------------+    +--------------+
 | ptat_core| | ctat_core| | sum_mirror |    | output_stage |
 | 1:8 HBT  | | VBE/R1a  | | 7/9 PTAT + |PGO | MPO1 diode,  |
 | dVBE/R1  | |          | | 8/7 CTAT,  |--->| R_F C_F gate |---> IOUT
 +----------+ +----------+ | x1/x4 bank | ICB| filter, MPO2 |
   PG PC NG    PGA PCA NGA | (RANGE)    |--->| cascoded     |
      |           |        +------------+    +--------------+
      |           |           ^    NS             ^ PGO
      +-----+-----+-----------+----+--------------+
            |                                     
      +-----------+
      |  startup  |<--- EN   (power-down switches, kick until both cores run)
      +-----------+
```

| Pin | Function |
|---|---|
| VDD | supply, 3.0 to 3.6 V |
| VSS | ground and substrate |
| EN | high runs the IP, low is power-down with leakage only |
| RANGE | low selects 10 uA, high selects 40 uA |
| IOUT | sources the current into a grounded load, compliance VSS to VDD - 1.0 V |

Each block is one hand-written SPICE subcircuit in `ip/`, and `ip/kedbiasref.sp` wires them with estimated wire loads. The devices are sg13_hv MOS, npn13G2, rppd and cap_cmim from the kit. The datasheet is `doc/datasheet.md`.

## Results

All figures below are from the schematic (no block is drawn yet), simulated by `signoff run signoff/kedbiasref.toml` as `make test` runs it, at the five corners of the locked limits. The worst corner is the one nearest its limit.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| nominal, low-range output | 9.8 to 10.2 uA | 10.01 uA | (typical only) | met |
| function, high-range output | 32 to 48 uA | 40.06 uA | 44.89 uA (res_fast_hbt_slow) | met |
| drift, low range, -40 to 125 C | 1.5 % | 0.75 % | 1.05 % (res_slow_hbt_fast) | met |
| drift_high, high range (own row) | 1.5 % | 0.72 % | 1.02 % (res_slow_hbt_fast) | met |
| drift_stretch | 0.75 % | 0.75 % | 1.05 % (res_slow_hbt_fast) | missed, stretch |
| line_regulation, 3.0 to 3.6 V | 1 % | 0.028 % | 0.029 % (fast, 125 C) | met |
| supply_ripple at 100 kHz | 1 %/V | 4.2 %/V | (typical only) | missed, stretch |
| range_ratio, 3 sigma of 50 samples | 1.5 % | 0.66 % | (typical only) | met |
| noise, 100 Hz to 1 MHz | 10 nA rms | 2.14 nA | 2.42 nA (fast) | met |
| startup_supply, error 20 us after ramp | 1 % | 0.000 % | 0.0001 % (res_slow_hbt_fast) | met |
| startup_enable, error 20 us after EN | 1 % | 0.000 % | 0.001 % (res_slow_hbt_fast) | met |
| startup_zero_state, error 20 us after release | 1 % | 0.000 % | 0.001 % (res_slow_hbt_fast) | met |
| loop_peaking | 3 dB | 0 dB | 0 dB | met |
| supply_current, less output | 60 uA | 43.6 uA | (typical only) | met |
| powerdown_current, -40 and 125 C | 200 nA | 1.75 nA (125 C) | 4.60 nA (fast, 125 C) | met |
| model_agreement | 0.3 % | | | open, the error model is not built |

The absolute value is reported and not bound. The low range reads 9.04 uA (res_slow_hbt_fast) to 11.22 uA (res_fast_hbt_slow) over the five corners in the function bench, which follows the rppd sheet corner. At the compliance point of the function bench (IOUT 0.95 to 1.05 V below VDD) the high range falls by 0.11 % at most (fast corner).

A drift run over 50 fixed-seed mismatch samples at typical (`make drift-mismatch`, schematic) gave 0.62 to 1.05 % in low range and 0.61 to 1.22 % in high range. Its record is `doc/records/drift_mismatch_typ.txt`.

Open items, unmet stretch rows and parts not built yet are listed in `signoff/pending`.

## Use

Two commands serve a fresh machine that has the IHP kit under `$PDK_ROOT`, ngspice and `signoff`:

    make            # typical-corner characterisation and the datasheet plots
    make test       # pytest, the open items, and signoff run on every configuration in signoff/

`make test` is what CI runs (`.ci/run`, which first installs make and the Python packages of `requirements.txt` into `build/venv`).

The project needs `signoff`, the sign-off tool installed on the machine. It judges the benches against the locked limits in `signoff/kedbiasref.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints.

While designing, one bench runs at one corner with

    signoff sim signoff/kedbiasref.toml drift --corner typ

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | the five blocks and the top level |
| `benches/` | one ngspice deck for each bench, and the output load |
| `kedbiasref/` | `measure.py` (box drift, line regulation, integrated noise) and `plots.py` |
| `signoff/` | the configuration, the copy of the locked limits, and the open items |
| `tests/` | pytest cases of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design notes and plots |

The plots in `doc/plots/` are generated by `make plots` (`kedbiasref/plots.py`) from the typical runs of `make`.
