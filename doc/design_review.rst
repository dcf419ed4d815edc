.. ===========================================================================
.. design_review.rst    Review findings on the Ramuf plan and their cover
.. ===========================================================================

=====================
Ramuf design review
=====================

1 Findings on the plan
======================

The plan of the filter was reviewed against its specification before any
circuit was drawn. Each finding below gives the failing case, its severity,
the fix taken into the plan and the test or run that covers it. Block bench
figures are from the schematic at tt (1.8 V, 27 C) and were made by the
command given under the table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - An o mirrored from the class-AB output carries the Miller, feedback
       and follower currents at z, so 1 pF of Cc at 100 kohm fills the BS
       notch to -20.6 dB and Q falls to 0.935.
     - high
     - The V-to-I cell forces z across Rset in its own loop and mirrors only
       the Rset current. Net y-to-o phase of xhp and xbp within 0.3 degrees.
     - ``r1_phase`` prints io/vy phase at 80 kHz into 40 pF:
       +0.36 degrees, from a DDA lag of 0.40 degrees and the z-to-o capacitor. ``function_tt``,
       ``q_trim``.
   * - R2
     - A BS rule of 1 dB down to -30 dB spans only +-1.6 % at Q = 1, so a
       perfect biquad with fo 0.2 % high fails.
     - high
     - Magnitude and phase are judged only where the ideal is above -20 dB,
       with a separate notch depth of -30 dB in 0.9 to 1.1 fo.
     - pytest: fo 0.3 % off passes, a -20 dB notch fails, swapped phase sign
       fails.
   * - R3
     - Amplifier lag puts the AP crossing below BP fo, so a trim to the
       crossing overshoots 82.4 kHz after rounding.
     - high
     - BP fo is the BP peak everywhere, and the crossing is converted by
       k_ap of the typical schematic.
     - ``trim`` prints BP fo and the AP crossing side by side (1.0194 at
       tt); pytest with two 5 MHz poles on the AP path.
   * - R4
     - The trim range ignored the 0.9 pF of loads on each cap node, so code
       13 gave 77 kHz.
     - medium
     - C1 and C2 are drawn so that each node totals 40 pF with its loads.
     - ``trim`` prints ``code``: 12 at tt, 1 at ss.
   * - R5
     - With the gates near 0.9 V and a weak-inversion FVF tail, M2 keeps
       0.1 V of Vds at rest and none at the LP peak.
     - medium
     - M3 in strong inversion, 50 mV of saturation margin at both peaks.
     - ``r5_headroom`` prints the least Vds - Vdsat of M1, M2 and M3 with y1
       at +-200 mV: 71 mV (M3 at -200 mV). ``thd``.
   * - L1
     - gmin against Tohm pseudo-resistors sets a floating gate to a rail
       cold, which turns the pair off.
     - high
     - Each pseudo-resistor and its switch sit in a private n-well tied to
       their middle node.
     - ``l1_gate_offset`` prints the worst gate offset from its inputs'
       mean: 0.020, 0.023 and 0.0006 mV at -40, 27 and 105 C.
   * - L2
     - A crossing finder on the wrapped AP phase finds no -180 degree sign
       change.
     - high
     - The crossing is found on the unwrapped phase.
     - pytest with a wrapped phase of known crossing.
   * - L3
     - Power-up charge on the floating gates decays over milliseconds hot and
       never cold.
     - high
     - RST_N closes a switch across every pseudo-resistor for at least 20 us
       after power-up.
     - ``startup`` at -40 and 105 C in both orders: 21.6 and 24.0 us at tt.
       ``noise`` at 105 C.
   * - L4
     - At the kit's extremes the code formula gives 30.6 (ff) or -1 (slow),
       which wraps.
     - medium
     - Rset = (37 + code) Ru, clamp to 0 to 31 with a flag, verify within
       +-1.5 %, start from reset.
     - ``trim`` prints ``code`` and ``clamped`` at every corner (1 at ss,
       27 at ff); pytest with fo_mid of 103 and 55 kHz.
   * - L5
     - The NMOS half of a transmission gate is off at the VCM end at 1.62 V,
       so fo moves -0.8 % at ss.
     - medium
     - Closed switches below 0.3 % of Rset(0), carried by the PMOS.
     - ``l5_rset`` prints Rset(0) at 1.62 and 1.8 V: 36.85 and 36.83 kohm,
       switches 1.45 and 1.37 % of Rset(0). The 0.3 % is not met yet.
   * - B1
     - Every capacitance that the o current carries leads the path by Cz/C,
       so 0.5 pF copied to o gives Q = 0.92.
     - high
     - o copies the Rset current alone, F keeps its capacitance small, and
       C1 = C2 = 40 pF. The one capacitance now added to o (0.58 pF from z)
       is placed on purpose to cancel the DDA lag.
     - ``function_tt``, ``q_trim``.
   * - B2
     - Trapped gate charge decays slowly and gmin to a rail-tied bulk sets
       the gate at the operating point.
     - high
     - As L1 and L3.
     - As L1 and L3.
   * - B3
     - Output followers with 5 pF pins inside the damping loop and the AP
       path put BP fo 5.8 % above the AP crossing.
     - high
     - Inner connections take z, never w.
     - ``trim`` (BP fo over AP crossing), ``fo_trim_27c``.
   * - B4
     - The noise target left out the pseudo-resistors and the output
       devices copied to o.
     - medium
     - Budget by term, pseudo-resistors of 40 Gohm or more at 105 C, o from
       the V-to-I mirror in strong inversion.
     - ``noise`` at 105 C: 316 uVrms, not met (design notes, section 3.2).

The block bench figures were made by
``signoff sim signoff/ramuf.toml BENCH --corner tt`` with BENCH one of
``r1_phase``, ``r5_headroom``, ``l1_gate_offset`` and ``l5_rset``.

2 Second review of the plan
===========================

A second reading of the plan found four further cases. Each is listed below
with what the simulation showed and how it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - case
     - failing case
     - outcome
     - test or run
   * - 1
     - A quasi-floating gate on the class-AB output would keep the bias of
       the supply at reset, so a later step from 1.98 to 1.62 V starves the
       stage that drives z.
     - Does not hold for this design. The class-AB control is a DC-coupled
       translinear loop, so the output current follows the supply. A probe on
       the xlp output pair in a copy of the ``vdd_step`` deck read 14.5 uA
       at 1.98 V and 11.2 uA at 1.62 V, as after a power-up at that supply.
     - ``vdd_step`` at -40 C, rows ``vdd_step_idd`` (ratio 0.997 and 1.000
       at tt) and ``vdd_step_settle`` (7.3 us).
   * - 2
     - RST_N timed from VDD alone releases the floating gates while a slow
       VCM still ramps, which leaves wrong charge on them.
     - Held. With the bad timing, LP stays at 0.32 V for at least 1 ms at
       -40 C. RST_N must now stay low until 20 us after VDD, VCM, IBIAS and
       the VIN common mode have all settled.
     - ``vcm_last`` at -40 C, rows ``vcm_last`` (gate offset 0.47 mV at
       tt) and ``vcm_last_settle``.
   * - 3
     - A fixed k_ap gives the wrong code away from 80 kHz, so the verify
       step rejects good dies.
     - Held for a fixed k_ap. The procedure scales k_ap - 1 with the
       measured frequency and recomputes the code once from the second
       measurement before it verifies.
     - pytest on the die with RC 28.1 % high (code 1, verified). ``trim``
       prints ``verify_ok``, row ``trim_verify``.
   * - 4
     - Every reset returns the trim register to code 16, so a trimmed die
       loses its code at the next power-up.
     - Not built yet. The port table states that the system keeps the code
       in non-volatile memory and writes it with ``lock`` after every reset.
     - Trim register and its logic bench are pending.

3 Review of the first-cut circuit
=================================

The first-cut circuit was read against its specification with its benches and
logs at tt, ss and ff. The findings below give the failing case, its severity,
the fix taken and the run that covers it, with the figure before and after.
Before figures are from the first-cut schematic. After figures are from the
rows' benches on the extracted DDTA and bias cell in ``signoff run
signoff/ramuf.toml``, unless the row names the schematic or a block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - id
     - failing case
     - severity
     - fix taken
     - run and figure, before and after
   * - D1
     - Every output lags its ideal by a pure delay of 117 to 163 ns, 7 to 12
       of the 15 degrees allowed at 2 fo, so BS misses at ss and ff.
     - high
     - A Miller two-stage follower at 20 uA, 13 to 24 ns from z to w; a
       class-AB control fed in series into the pair, 7 ns from y1 to z.
     - ``function`` prints the worst output's delay: 146 ns at tt before;
       29.0, 28.5 and 41.4 ns at tt, ss and ff after. ``function`` 5 of 5 at every corner (4 of 5 at ss
       and ff before).
   * - D2
     - LP noise 290 to 336 uVrms at 105 C against 150; the V-to-I sinks 72 %
       of the power, the VBN diodes and the class-AB sinks 9 % each.
     - high
     - A V-to-I with class-AB mirrors at about 1.6 uA and no standing sinks;
       no VBN copy left in the class-AB stage; the budget spread over the
       whole DDTA.
     - ``noise`` at 105 C: 316 uVrms at tt before; 85.1, 83.7 and 83.2 uVrms at tt, ss and ff after. The bench
       names its largest contributors in comment lines.
   * - D3
     - Supply current 408 uA against 400; three V-to-I cells serve no
       response and return their currents through VCM.
     - medium
     - An enable pin on the V-to-I, tied off in xbs, xlp and xap; one unit
       width for every copy of VBP and VBN.
     - ``idd`` at tt: 408 uA before, 319.6 uA after. ``function`` prints the
       VCM movement: 1.19 % before, 0.30 % after (tt).
   * - D4
     - LP sits 54 mV above VCM at 27 C and 82 mV at 105 C, from unequal
       standing currents and drain voltages in the MI-MOST pair.
     - medium
     - Equal currents in M1 and M2 from the series control feed, the output
       NMOS equal to the FVF tail, a cascode on M5.
     - Own row ``output_offset`` (20 mV, every corner and temperature):
       54 mV at tt before; 7.1 mV at worst (ff, 105 C) after.
   * - D5
     - The schematics were written by a program with labels and no wires, and
       ``make`` rewrote committed sources.
     - medium
     - ``ramuf_ddta`` drawn in xschem with wires between its four leaf
       symbols; the leaves hand-written SPICE behind hand-drawn symbols; no
       generator in the build.
     - ``make`` on a clean clone leaves ``git status`` clean (checked in the
       clone that ran ``.ci/run``).
   * - D6
     - The start-up bench judged settling against the end of its own run, so
       an output stuck at a wrong level would look settled.
     - medium
     - The bench takes the operating point from ``op`` in the same deck and
       judges against it.
     - ``startup``: 24.0 us before, 4.5 us at worst (ss, -40 C) after. The new judgement found
       a real fault at ss and -40 C (design notes, section 3.11).
   * - D7
     - The private wells' junction to the substrate is in no model, so its hot
       leakage onto the floating gates was never simulated.
     - medium
     - The kit's ps2nw diode with the drawn well (13.94 um2, 16.86 um) in the
       gate-offset bench; wells tied to their y inputs instead of the middle
       node.
     - ``l1_gate_offset`` at ff and 105 C: 33 mV with the diode and the old
       wells, 0.12 mV after.
   * - D8
     - ss ran only at 1.62 V, ff only at 1.98 V, and the passives always
       moved with the transistors.
     - medium
     - ``make crossings`` runs function and trim at the four crossings.
     - Results in the design notes, section 5: 5 of 5 and a verified trim in
       all four cases.
   * - D9
     - The closed trim switches take 1.45 % of Rset(0) at 1.62 V against
       0.3 %.
     - low
     - PMOS-only switches, widened in three steps to 676 um each, drawn in a
       row of their own.
     - ``l5_rset`` at 1.62 V and -40 C: 1.45 % before, 0.22 % at tt and
       0.27 % at ss on the drawn DDTA; 0.53 % at ss with the wiring's
       resistance, which the sign-off extraction leaves out. Listed in
       ``signoff/pending``.

Two further repairs follow from these. ``k_ap`` was derived again from the
typical filter with the extracted DDTA (1.0031, from 1.0198), and the own row
``k_ap_spread`` holds each corner's BP fo over the AP crossing within 0.5 % of
it: -0.24 % at ff to +0.38 % at ss. With the wider trim switches drawn, ``k_ap``
moved to 1.0047, the middle of the three corners' ratios. The stability bench no longer edits the netlist: it takes each
unity-gain loop's gain from its closed-loop response, T = H / (1 - H). At tt on
the first-cut schematic it read least margins of 72.85, 69.51 and 62.72
degrees (DDA, follower, V-to-I) against 72.94, 68.86 and 61.54 degrees from
double injection on the same schematic (``stability`` bench of the first cut,
rerun here); on the extraction the least margins are 68.9, 64.3 and 68.2 degrees over every corner and temperature.

4 Review of the revised plan
============================

A reading of the revised plan found the cases below. Each is given with the
outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - failing case
     - outcome
   * - E1
     - Cutting the V-to-I sinks alone leaves the input stages' noise, so the
       noise row is not met by the V-to-I work alone.
     - Held. The input and class-AB stages were redrawn for noise as well
       (22,600 to 3,200 uV^2 of LP noise power at tt and 105 C, schematic),
       and the V-to-I cells went from 76,500 to about 3,100 uV^2.
   * - E2
     - With three V-to-I cells off the old stability bench finds no loop in
       them, and once the DDTA is drawn it edits a netlist that is no longer
       simulated.
     - Held. The V-to-I loop is judged in xhp and xbp only, and the bench
       reads closed-loop responses of the extracted filter with one injection
       at a time on each DDTA's y3 input (figures above).
   * - E3
     - ``k_ap`` came from the first-cut schematic, so faster followers and the
       extraction would make every die trim low unseen.
     - Held. ``k_ap`` was 1.0031 from the extracted typical filter, with the
       row ``k_ap_spread``. Once the wider trim switches were drawn, the
       corners' ratios spread from 1.0012 to 1.0082, so ``k_ap`` is now
       1.0047, their middle.
   * - E4
     - The DDTA netlist carried estimated wire loads, which LVS refuses.
     - Held. The wire loads are gone from the DDTA's leaves and sheet and
       from the bias cell; the extraction brings the real ones
       (``signoff/ramuf_ddta.toml``, DRC and LVS clean).
   * - E5
     - A circuit slip moves the model and the transistors alike, so the
       model's agreement row cannot catch it, and the trim-yield row is a
       stretch row that gates nothing.
     - Held. The model bench also prints its own figures on the
       specification's limits as rows of their own (``model_trim_fo``,
       ``model_noise``, ``model_thd``). The planted slip
       ``xbp_trim_reversed`` (the trim bus of xbp in the order of the macro
       pins) moves the model's trimmed fo out of 77.6 to 82.4 kHz.

5 Review of the built filter
============================

The filter as built (DDTA and bias cell drawn, model, trim register,
datasheet) was read as at a design review after one run of ``.ci/run`` on a
clean clone, with operating points on the schematic and the extraction at tt
and ss, the DDTA's y-to-o phase swept over the code, and deliberate slips in a
copy of the Python package and of the benches. The findings below give the
failing case, its severity, the fix taken and the run that covers it, with the
figure before and after. Before figures are the review's. After figures come
from ``signoff run`` in ``make test`` (section 9 of the design notes names
the one-corner runs), on the extraction unless a row says otherwise. Rows
still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - id
     - failing case
     - severity
     - fix taken
     - run and figure, before and after
   * - G1
     - Every filter bench but trim ran at code 12, which a trimmed ss die
       (code 2) or ff die (code 27) never takes, so function, noise, THD,
       stability and the DDTA's phase row were judged away from the
       product's condition.
     - high
     - Every filter bench trims its own die with the production procedure at
       27 C and 1.8 V, runs its deck at that code, and prints ``code``. The
       DDTA row sweeps every code at the fo that code gives, and the
       crossings run prints ``k_ap_error_pct``.
     - Every filter row prints its code (codes 12, 2 and 27 at tt, ss and ff). ``ddta_io_phase`` at every
       code: +0.21 degrees at code 12 and -0.33 at code 2 at ss before;
       -0.684 to +0.594 degrees over tt, ss and ff after (open, design notes, section 9.1).
   * - G2
     - Multi-finger instances in the schematic carried another current than
       the drawn single fingers: V-to-I F to Z 10.8 mV against 0.24 mV, LP
       and AP offset 20.4 and 20.7 mV against under 0.4 mV, supply 313.0
       against 319.6 uA.
     - high
     - Every ratioed device written as repeated nf=1 instances of the drawn
       finger width.
     - ``ddta`` bench at tt, one DDTA: supply 96.74 uA on the schematic
       against 96.75 uA on the extraction, worst offset 0.122 against
       0.291 mV.
   * - G3
     - At ss, 1.62 V and -40 C XM20 sat in triode, XMD6 halved M9's rest
       current, and the follower tail kept about 10 mV at the LP and HP
       peaks. ``r5_headroom`` looked at the input pair alone.
     - high
     - XMD6 fed by a long-channel mirror, the follower tail on its own bias,
       wider loop tails and XM20. ``r5_headroom`` now covers every device
       meant to be saturated at both signal peaks, with its own row at
       50 mV.
     - ``saturation_margin``: XM20 in triode at ss and -40 C before (0.099 V against a Vdsat of 0.145 V, schematic); after, -92.3 mV at ff and 105 C and -31.7 mV at tt and 105 C, where the V-to-I's pull-up cascode XM9 leaves saturation at the low peak, and at most 5.6 mV elsewhere with the high-threshold Rset cascodes of G14 (open, design notes, section 9.3).
   * - G4
     - The PMOS segment switches took 0.53 % of Rset(0) with their wiring
       against 0.3 %, put about 2 pF on every tap and 10 pF on each TRIM
       pin.
     - medium
     - A tapped Rset string with force and sense trees of transmission
       gates (plan, section 3), with a differential-difference loop pair.
     - ``l5_rset`` (new row, within 0.1 % at codes 0, 12 and 31): 0.53 % with wiring before (segment switches, Magic extresist outside the sign-off); 0.0002 to 0.0006 % after.
       ``force_tree_drop``: 3.9 to 38.3 mV over the corners, 50 mV allowed. ``vtoi_phase_margin`` at codes 0 and
       31: 57.2 to 87.6 degrees. ``f_capacitance``: about 2 pF on every tap before; 0.199 to 0.285 pF on F after (open at ss and tt, section 9.2).
   * - G5
     - The benches picked their worst cases with their own min and max, so
       a flipped pick passed every test.
     - medium
     - Every worst-case pick goes through the one helper that pytest checks
       with unequal values in both orders.
     - pytest ``test_worst.py``; stability, start-up, VCM-last and the model
       import the helper.
   * - G6
     - The noise and supply benches never checked their operating point.
     - medium
     - Both refuse a failed operating point.
     - ``noise`` and ``supply`` stop on a failed operating point, as the
       others do.
   * - G7
     - ``k_ap`` was the middle of the three corners' ratios that then judged
       it, and no mismatch sample or crossing judged it.
     - medium
     - ``k_ap_spread`` also on the 10 mismatch samples, and the crossings
       print ``k_ap_error_pct``.
     - ``k_ap_mismatch``: -0.174 to -0.018 % over the 10 samples at tt
       (``make test``). Crossings: -0.288 to +0.228 % over four crossings
       (``make crossings``).
   * - G8
     - The model's THD read 0.003 against 0.022 % at tt and 105 C and 0.046
       against 0.081 % at ss, with no row comparing them.
     - medium
     - The floating gates' conduction and the pair's common mode in the
       model, and a row on the model's THD over the transistors'.
     - ``model_thd_agreement`` (0.67 to 1.5): 0.76 to 1.09 over tt, ss and ff at -40, 27 and 105 C on the trimmed code (``thd`` bench in ``make test``). Attempts in the design
       notes, section 7.4.
   * - G9
     - The 200 yield draws never varied the MOS process.
     - low
     - One die-wide MOS draw along the kit's ss to ff line, and the
       datasheet says how each spread was obtained.
     - ``model`` at tt: the 200 draws with the MOS process in ``trim_yield``.
   * - G10
     - Rset mirrors without dummies, the Z bus over the input MIMs, the VBN
       bus over the Miller capacitor, one 0.3 um line of VDD and VSS to each
       upper leaf.
     - low
     - Mirrors and sinks interdigitated between dummies, both buses moved
       off, metal5 and 1 um metal4 supply straps.
     - DRC and LVS of ``signoff/ramuf_ddta.toml``: clean.
   * - G11
     - The output offset was never simulated under mismatch, and there was
       no PSRR figure.
     - low
     - ``output_offset_mismatch`` on 10 samples; ``make psrr`` gives VDD to
       LP and BP at 1 and 80 kHz.
     - ``output_offset_mismatch``: 56.2 mV on the extraction of the drawn
       DDTA (6.7 to 56.2 mV, 6 of 10 samples over), against 20 mV (open,
       design notes, section 9.4). PSRR in
       the datasheet, section 3.1.
   * - G12
     - The command benches included both the extracted and the schematic
       DDTA, and the tester's measurement also read BP.
     - low
     - One definition of each cell included, and the procedure reads AP
       alone.
     - pytest: the tester's decks hold one DDTA; a die at 30 kHz trims.
   * - G13
     - Antenna rules are not run, and density only on a finished tile.
     - low
     - Taken up with the whole macro drawn (plan, section 8.3).
     - Pending ``macro_layout``.
   * - G14
     - A +-200 mV input step overloads the V-to-I at ss; integrators rail.
     - high
     - PMOS loop pair, high-threshold Rset cascodes.
     - ``step`` at ss: 60 dB, 489 mV before; 0.03 dB, 0.00 mV after.
       ``vtoi_range``: 1645 % before; 3.5 % after.
   * - G15
     - Follower margin 20.5 degrees, unloaded pin, ss, 1.98 V, -40 C.
     - high
     - Tail halved, six output units, nulling resistor 21 kohm.
     - ``stability``, 0 to 5 pF, both supplies: 20.5 before; 62.8 after.

6 Review of the plan for the modes, the second centre and the macro
===================================================================

The plan of the next work (current outputs, a current input, a 40 kHz centre
and the whole macro drawn) was read against the specification and the built
circuit, by hand calculation and small ngspice decks of the V-to-I cell. The
findings below are on that plan. Each fix was taken into the plan before any
of that work was built, so none has a run yet. The parts they guard stand in
``signoff/pending`` under their own keys until they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 30 18

   * - id
     - failing case
     - severity
     - fix taken into the plan
     - run that will cover it
   * - H1
     - With the current outputs enabled, five V-to-I cells at 25.3 uA and
       five output copies at 1.65 uA bring the supply to 403.7 uA at tt,
       over the specification's 400 uA before any signal. The o terminals of
       xbs, xlp and xap would also return their signal current into VCM.
     - high
     - The supply holds 400 uA in every mode, so the current modes must find
       at least 25 uA elsewhere, and the o branches of those three DDTAs stay
       off.
     - supply current row in each of the four modes (pending
       ``current_outputs``)
   * - H2
     - A resistor on the IIN pin shares the input current with the source's
       own 1 Mohm, so the current-mode and transimpedance gains are 4.3 to
       5.4 % low over the corners.
     - high
     - IIN becomes a virtual ground. A new leaf holds it at VCM and mirrors
       its current into Rin, a tapped string set by the same code as Rset.
     - current-mode gain and input impedance rows (pending
       ``current_input``)
   * - H3
     - With the trim trees between F and the selected tap, the V-to-I loop's
       step overshoot at ss grows from 3.0 % to 61.4 %, about 18 degrees of
       margin.
     - high
     - F drives the top of the string, the force tree returns the selected
       tap to VCM, and a differential-difference loop pair forces
       V(F) - V(tap) = V(z) - VCM, so both trees sit on a quiet node.
     - built with this circuit (section 5, G4), V-to-I margin row
   * - H4
     - Units above the selected tap sit at z, so F would carry about
       0.76 pF at code 2 against the plan's 0.2 pF, with 1.1 degrees of lead
       per path and a notch near -27 dB.
     - high
     - Removed by the fix of H3. F is held within 0.2 pF at every code.
     - built with this circuit, F capacitance printed by the Rset bench
   * - H5
     - Doubling Rset and Rin for the 40 kHz centre doubles the swing on Rin
       (400 mV at y1), and at 1.62 V the V-to-I cascode leaves saturation at
       the LP and HP peaks with a 2 % copy error.
     - medium
     - The second centre doubles C1 and C2 with bottom-plate switches, so
       every resistor, current and swing stays as at 80 kHz. The macro's
       area budget becomes 0.3 mm2.
     - 40 kHz centre rows (pending ``second_centre``)
