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

## Supply ripple at 100 kHz

The stretch row asks for 1 %/V at 100 kHz. The schematic gives 4.2 %/V at typical. The ripple rises 20 dB a decade up to 100 kHz, so it is capacitive. In an AC run by hand on the schematic (not kept), at 100 kHz the core gate PG sits 6.6 mV/V off VDD and PGA 3.4 mV/V, which moves the summing copies by about 0.3 uA/V. That reaches NS and then PGO, and R_F C_F (160 kHz corner) passes it to the output. A lower filter corner would cut it, but the start-up limit of 20 us leaves no room for a slower filter. This row is open.
