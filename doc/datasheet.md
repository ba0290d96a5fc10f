# kedbiasref datasheet

kedbiasref sources 10 uA or 40 uA from a 3.0 to 3.6 V supply on IHP SG13G2. The current is the sum of a PTAT current, ln(8) VT/R1 from a 1:8 npn13G2 loop, and a CTAT current, VBE/R1a, copied by a cascoded summing mirror with weights 7/9 and 9/8. A bank of four equal NMOS units gives the 1:4 range step by mirror ratio alone, and a cascoded PMOS mirror with an RC-filtered gate drives the output. No trim is needed for the drift. Absolute trim of R1 will come later.

All figures here are simulated in ngspice with the kit's models, with the PTAT core, CTAT core and summing mirror from their C-only layout extraction and the start-up circuit and output stage from the schematic with estimated wire loads. Each names the bench that made it. Corner and limit figures are in the results table of the README.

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

RANGE switches the cascode gates of bank units 1 to 3 between the running cascode bias and VSS. The unit currents are copied through the output mirror, whose cascodes have a fixed bias from a separate 2.5 uA, so both ranges see the same cascode operating point.

The output gate filter is about 100 kOhm of rppd, laid over an n-well on VDD, and 13.4 pF of MIM. It filters the noise of everything before it above about 120 kHz and sets the settling after start-up.

## Typical curves

The drift of both ranges at 3.3 V, from the `drift` bench at the typical corner (core extracted):

![drift](plots/drift_typ.png)

The output current noise density of the low range into the bench load, from the `noise` bench at the typical corner (core extracted):

![noise](plots/noise_typ.png)

## Bench conditions

Every bench drives the whole IP through its pins. The output is loaded by a diode-connected sg13_hv NMOS (10/2 um) with 1 pF of MIM. EN and RANGE are driven through 1 kOhm with 10 ns edges, or tied to a rail through 1 kOhm in the DC benches. The corners are those of the locked limits (typical, slow, fast, and the two crossings of resistor and HBT skews).
