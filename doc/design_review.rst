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
