Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification and the plan. They worked concrete
cases by hand from the kit's models, with no simulation, and reported only
faults that they could show with a failing case. The plan was fixed before
the first circuit. A second reading of the plan and the specification added
case R2-1 after the first circuit existed, and a review of the first circuit
over corners and mismatch added cases R3-1 to R3-3. The trim plan had a review of its own,
by a reviewer with no part in it who read the built netlists and worked
cases by hand from the kit's model files. The first trim plan switched
segments of R1 and R1a, and cases TR0 to TR5 moved the code to the output
mirror. Cases RP1 and OS1 come from the design notes, from runs made while
the output stage was drawn, and had no separate reviewer. A later review of
the built trim decoder, by a reviewer with no part in it, added cases CM1
and CM6, and the same review read the plan's curvature correction and added
cases CM2 to CM4. Case CC1 comes from the design notes, from runs made while
the curvature core was built, and case RP2 from runs on the whole IP with
every block drawn.

The last column names the bench or run that covers each case. Rows are judged
by ``signoff run signoff/kedbiasref.toml`` at every corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The drain of the non-diode NMOS of each core sits on the PMOS diode
       and follows the 0.6 V supply range. Its VGS shift adds to the 54 mV
       of delta-VBE, about 1.7 % of the output against the 1 % line limit,
       and the same gap bends the drift over temperature.
     - serious
     - Both cores cascode their NMOS pair (MN3C, MN4C) with a self-biased
       cascode, resistor RBN in the MN4 diode branch.
     - ``line`` bench, row line_regulation at both temperature ends;
       ``drift`` bench
   * - DR2
     - A self-biased cascode resistor in the output diode carries 10 or
       40 uA. Sized for one range it starves the other, and the high range
       falls short at the slow corner.
     - serious
     - MPO1C and MPO2C take their gate (ICB) from a stack fed by a fixed
       2.5 uA from a quarter unit of the bank, the same in both ranges.
       Compliance is VDD - 1.0 V.
     - ``function`` bench, row function: high range with the load's source
       lifted so that IOUT sits near VDD - 1.0 V; row range_ratio
   * - DR3
     - Node S of the start-up circuit floats in power-down. After a short
       enable pulse S stays high and the kick devices fight the pull-ups
       for tens of uA.
     - serious
     - An NMOS on the inverted enable (MDS) holds S at VSS in power-down.
     - ``powerdown`` bench, entered after a 0.5 us and a 0.25 us enable
       pulse, at -40 and 125 C
   * - DR4
     - The kit draws one 10 % Is error for every npn13G2 instance. With four
       devices a position, sigma(delta-VBE) is 1.37 mV and a -3 sigma part
       drifts 1.55 % at the HBT-fast corners.
     - serious
     - Each of the nine array positions holds 16 separate npn13G2 (144 in
       all), sigma(delta-VBE) 0.69 mV.
     - ``make drift-mismatch``, 50 fixed-seed samples of the drift bench at
       typical, recorded in ``doc/records/drift_mismatch_typ.txt``; the
       model bench's 1000-sample yield at typical
   * - DR5
     - MPO1 and MPO2 work at different gm/ID in the two ranges, so their VT
       mismatch does not cancel in the ratio. At 25 um2 a 50-sample run can
       print over 1.5 %.
     - moderate
     - MPO1 and MPO2 are 40/4 um (160 um2). Common centroid follows with
       the layout.
     - ``ratio`` bench, row range_ratio (50 samples at typical)
   * - DR6
     - A pull-up on the filtered gate PGF leaks through R_F at 125 C, and
       each nA moves IOUT by about 10 nA.
     - moderate
     - No switch on PGF. Only PGO is pulled up, and PGF follows through R_F.
     - ``drift`` bench at the fast corner
   * - DR7
     - Off devices (cascodes of units 1 to 3, kick devices) leak into the
       signal path at 125 C, about +0.6 % with no line in the drift budget.
     - moderate
     - Off devices are long (kick devices 10 um, switched cascodes 2 um,
       power-down switches 4 um), S is held at VSS once the cores run, and
       the budget carries 0.2 % of leakage.
     - ``drift`` bench at the fast corner, both ranges
   * - DR8
     - The drift budget added its terms in RSS, but they all pull the same
       way at 125 C.
     - moderate
     - The budget is a linear sum (1.0 %).
     - ``drift`` bench at every corner
   * - DR9
     - The PTAT loop's return ratio cannot fall below 0.45 and is about
       0.65 in weak inversion, so its mirror noise gain is about 2.
     - moderate
     - The noise budget uses that gain.
     - ``loops`` bench; ``noise`` bench
   * - DR10
     - In the CTAT core I*RB falls with temperature, leaving about 30 mV on
       its self-biased cascode at the fast corner.
     - moderate
     - RB and RBN of the CTAT core are 220 um of rppd (0.3 V at 5 uA). An
       operating point at the fast corner, 125 C and 3.0 V, run by hand on
       the schematic and not kept, left 0.19 V on the CTAT pair drains and
       0.33 V on its mirror.
     - ``line`` bench at -40 and 125 C at every corner; ``ctat_core`` block
       bench (pair VDS and mirror VSD at both temperature ends), run by
       ``make crossings``
   * - DR11
     - If the output devices run in weak inversion, gm(MPO2) at 125 C lifts
       the kT/C noise of C_F from 1 nA to 5.5 nA.
     - moderate
     - The fixed cascode bias keeps the output devices at their planned
       overdrive. C_F is 82 x 82 um of MIM (about 10 pF).
     - ``noise`` bench at the fast corner
   * - R2-1
     - High-range drift is never held to 1.5 %. With a fixed cascode gate the
       output mirror can leave saturation at 125 C and 40 uA while every
       locked row passes.
     - serious
     - The cascode bias stack has one threshold (MB1) and one resistor
       (RCB), so it tracks the cascode over temperature and holds 0.47 to
       0.54 V on MPO1 and MPO2 at 40 uA. The drift bench runs both ranges.
     - own row drift_high in ``signoff/kedbiasref.toml`` (``drift`` bench,
       every corner)
   * - R3-1
     - Drift under mismatch at res_slow_hbt_fast: 100 samples gave a mean
       of 1.05 % and sigma 0.18 %, so mean plus 3 sigma was 1.58 % and two
       high-range samples were over 1.5 %. The skews tilt the CTAT term
       against fixed weights, and the kit's Is draw for every npn13G2
       tilts the PTAT term.
     - serious
     - CTAT weight 9/8 in place of 8/7, which centres the tilt between the
       two skew crossings, and 32 npn13G2 a position in place of 16.
     - own rows drift_mismatch and drift_high_mismatch (50 samples at typ
       and res_slow_hbt_fast); ``make drift-mismatch`` records 100 samples
       at res_slow_hbt_fast
   * - R3-2
     - Supply ripple at 100 kHz is 4.2 %/V at typical against the 1 %/V
       stretch goal, and a capacitor from PG to VDD does not help.
     - moderate (stretch)
     - An AC probe found the path (capacitance of the core gate nets and
       rppd bodies to the substrate, multiplied by the core loops, and the
       body of R_F on PGF). R_F now lies over an n-well on VDD and C_F is
       13.4 pF, which gives 2.7 %/V on the schematic and 3.8 %/V with
       the core extracted. Still missed and listed.
     - ``psrr`` bench at typical (row supply_ripple, stretch)
   * - R3-3
     - No block has a bench of its own, so the crossings cannot be run
       block by block and DR10 has no CTAT-core bench.
     - moderate
     - One bench for each of ptat_core, ctat_core and sum_mirror, printing
       the figures that the error model takes, each with a row in its own
       configuration.
     - ``signoff/ptat_core.toml``, ``signoff/ctat_core.toml``,
       ``signoff/sum_mirror.toml``; ``make crossings``
   * - TR0
     - Trim by R1 alone: at the wcs sheet (8.96 uA) the PTAT term must rise
       about 28 % to reach 10 uA, which tilts the output by about
       +330 ppm/K, 3.2 % of drift at 125 C.
     - serious
     - The code never scales one term alone. It scales the output mirror,
       after the sum, so both terms move together.
     - own rows drift_trim and drift_high_trim at c = -64 and +63, every
       corner
   * - TR1
     - R1 switches at the slow corner (3.0 V, -40 C) get about 0.1 V of
       overdrive from any VSS-referenced gate rail, about 200 Ohm at c = 0
       (1.9 % of R1) and a 1.9 % step. Sizing them for 40 Ohm puts about
       21 pF of gate on the R1 chain.
     - serious
     - No switch in a core loop and no gate rail. The steering cascodes
       switch between ICB and VDD, as the RANGE bank does.
     - own rows trim_step and trim_monotonic, every corner; ``loops`` bench
   * - TR2
     - Six bits cannot cover the skew spread with 3 sigma of mismatch
       (8.74 to 11.39 uA) within a 0.5 % step.
     - serious
     - Seven bits, c from -64 to +63, linear in current with a step of
       0.236 % of the c = 0 output.
     - own rows trim_range_low, trim_range_high and trim_error, every
       corner; ``make trim-skews``
   * - TR3
     - Equal switch resistances in the R1 chain change by four at the carry
       from c = -1 to 0, so the step grows from 0.39 to 0.64 %.
     - moderate
     - No resistance in series with R1 changes with the code. The unit
       currents set each step, and the small units are stacks of the same
       finger as the large ones.
     - own rows trim_step and trim_monotonic, every corner
   * - TR4
     - A code change while running puts about 1 pC of switch charge into
       the PTAT loop and dips the output by 7 to 21 steps through the
       filter.
     - serious
     - Steering keeps each unit's drain still, and nothing switches on PGF
       or in a core. The steering gates still share their charge with ICB,
       which is held by 2 pF to VDD (see the design notes).
     - ``trim_change`` bench, own rows trim_change and trim_glitch, every
       corner
   * - TR5
     - At the carry from c = -1 to 0, if the 64 unit turns off before the
       lower units turn on, the output passes through a value 10.7 % below
       both codes.
     - serious
     - Each steering pair switches make-before-break: the gate that goes to
       ICB is driven by a transmission gate and the one that goes to VDD by
       a weak pull-up, so both cascodes conduct for a moment and the unit's
       drain never floats.
     - ``trim_change`` bench at the carry in both directions, own row
       trim_glitch (2 % for at most 1 us), every corner
   * - RP1
     - Supply ripple reaches the output through capacitance to the
       substrate from the core gate nets, the RB bodies and the body of R_F,
       and the core loops multiply it: 4.2 %/V at 100 kHz in the first
       circuit, 3.8 %/V with the core extracted.
     - moderate (stretch row)
     - The gate filter corner is moved to 8 kHz (1 MOhm, 20 pF) with a
       bypass of R_F closed only at start-up. R_F lies over the VDD n-well,
       C_F has its bottom plate on VDD, and the drawn PGF wiring lies over
       the VDD well past the extractor's fringe halo (see the design notes,
       attempts 2 and 3).
     - rows supply_ripple and supply_ripple_trim at typical, the ``psrr``
       bench at every corner, row supply_ripple_peak (10 Hz to 10 MHz)
   * - RP2
     - High range at typical, every block extracted: 1.18 %/V at 100 kHz.
       MPO2 kept 0.40 V at 40 uA.
     - minor (stretch row)
     - MB1 narrowed to 1/1 um, so MPO2 keeps 0.47 to 0.54 V.
     - row supply_ripple_high at typical
   * - OS1
     - The output stage, which sets the delivered current, the ratio
       between ranges, the trim steps and most of the ripple, was simulated
       from its schematic with 20 fF estimated on PGF, while the drawn
       filter nets carry more.
     - moderate
     - The output stage, the start-up circuit and the trim decoder are
       drawn and extracted, and every row simulates all six blocks from
       their extraction. Only the wiring between blocks is estimated.
     - row mirror_error of ``signoff/output_stage.toml`` at every corner,
       and every row of ``signoff/kedbiasref.toml``
   * - CM1
     - The trim decoder had no EN input and its pull-downs were always on.
       With EN low and the fuse register holding c = -1 (every pin high),
       3.6 to 12.4 uA flowed through the trim pins' drivers (``powerdown``
       bench at c = -1, slow and fast, both temperature ends, before the
       fix), against leakage only.
     - serious
     - trim_decode takes EN. Each pull-down sits over an enable switch with
       its gate on EN, and each bit's first gate is a NAND with EN, so a
       pin driven high or left open draws only leakage in power-down and
       the steering gates rest at c = 0.
     - own row powerdown_current_trim (``powerdown`` bench at c = -1,
       counting VDD and the trim pins' drivers, both temperature ends,
       every corner); row pin_current_off of ``signoff/trim_decode.toml``
       and its planted fault pull_down_ungated
   * - CM2
     - A copy of I_N added to the 8x side of the PTAT pair, offered as a
       route to a T ln T term, makes none. I_P R1 = VT ln 8 - VT ln(1 + j
       I_N/I_P) only takes a fixed share of the CTAT current off the PTAT
       term, and its second-order part bends the curve the wrong way.
     - serious
     - Not built. The T ln T term comes from the curvature core, outside
       both core loops: VT ln(A I_P'/I_N')/R_C from two npn13G2 groups fed
       by separate six-unit copies of I_P and I_N, added with weight 2. The
       error model splits the bow at typical into +0.27 % from rppd's tc2,
       +0.29 % from VBE curvature and -0.68 % from the third term.
     - rows drift and drift_stretch at every corner (0.10 to 0.43 % in
       the clean-clone CI run of 0cd9568, against 0.61 to 0.89 %
       before); the model bench's split of the bow at typical; row
       curvature_shape of
       ``signoff/curvature_core.toml`` and its planted fault
       curvature_copies_swapped
   * - CM3
     - Pushed to p = 1.5, the same injection leaves the PTAT loop with no
       operating point at the slow corner and -40 C, and at p near 1 it
       turns the pair's offset and the Is draw into a tilt of about 2.1 %
       at 3 sigma.
     - serious
     - No current ratio that depends on I_P is shifted inside the delta-VBE
       loop. The PTAT core is unchanged, and the curvature core only copies
       its current.
     - rows startup_zero_state at every corner (0.03 to 0.14 %) and
       drift_mismatch and drift_high_mismatch at typical and
       res_slow_hbt_fast (0.49 and 0.48 % low range, 0.52 and 0.41 % high
       range), in the clean-clone CI run of 0cd9568
   * - CM4
     - Feeding the CTAT HBT with k I_P at k = 4 adds 21 uA, 65.9 uA at
       c = 0 against 60 uA, and no k that the supply allows reaches the
       0.5 % budget.
     - serious
     - Not taken. The curvature core adds about 8.9 uA: two six-unit
       copies, the loop and the summing copy.
     - rows supply_current and supply_current_trim at typical (53.8 uA at
       c = 0 and 55.3 uA at c = -64, clean-clone CI run of 0cd9568); row
       drift_stretch at every corner
   * - CC1
     - The curvature loop has a zero-current state that the cores' running
       does not leave. From a supply ramp it stayed there and the start-up
       circuit, with a sense on NGC in its release stack, kicked the cores
       for ever (144 % error at 30 us, typical). With every block extracted
       the sense and a cascode gate on NG also left the operating points at
       -40 C unsolved in most decks.
     - serious
     - XMK3 kicks PGC with the cores and a 15 nA trickle from PG into NGC
       leaves the loop no zero state, so the release stack senses the cores
       only. MN4 is a plain diode, so NGC never floats. Every deck of the
       whole IP steps gmin finely.
     - rows startup_supply, startup_enable and startup_zero_state at every
       corner; every row of ``signoff/kedbiasref.toml`` with no failed
       operating point
   * - CM6
     - The always-on 0.5/160 um pull-down drew about 1.2 uA from a pin held
       high at 3.6 V (1.76 uA at ff, -40 C), over the 1 uA a pin budgeted.
     - moderate
     - The pull-down is 0.3/200 um. It draws at most 0.86 uA at 3.6 V at
       every corner, and an open pin on 0.2 pF still falls below VDD/3
       within 2.7 us of EN at ss, 3.0 V and 125 C.
     - rows pin_current (VDD at 3.6 V at every corner) and open_fall of
       ``signoff/trim_decode.toml`` (``trim_pins`` bench, -40 and 125 C);
       own row trim_undriven

Cases that held in the review: current directions along the whole path, the
loop arrangement (NMOS diode over the unit HBT, PMOS diode over the resistor
branch), core headroom at the slow corner, HBT ratings, power-down entry,
start-up settling, supply current, power-down leakage with S held low, and
CI time until the trim units were added, when a whole run took 42 minutes on
8 cores. The design notes (CI time) give the faster decks, with which the
clean-clone run of da5eb0c on two cores took 61 minutes and 116 CPU-minutes.
With the curvature core in, the clean-clone run of 0cd9568 on two cores took
80 minutes and 154 CPU-minutes, over the 75 minutes, and the budget stands in
``signoff/pending`` (ci_two_cores).
