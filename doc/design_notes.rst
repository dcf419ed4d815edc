.. ===========================================================================
.. design_notes.rst    Design failures met on the way, with cause and fix
.. ===========================================================================

=========================
Ramuf design notes
=========================

Each note gives a failure seen in simulation of the schematic, its cause and
the fix that was taken. Figures are from ngspice on the schematic netlists
exported by ``make``, at the typical corner (tt, 1.8 V, 27 C) unless a note
says otherwise. Notes marked open are also rows of ``signoff/pending``.

1 Leaf cells
============

1.1 V-to-I mirror on standard-threshold PMOS
--------------------------------------------

The first V-to-I cell used ``pfet_01v8`` for the Rset mirror. At ss, 1.62 V
and -40 C its source-gate voltage left the loop amplifier's output near the
rail, and the loop gain fell to about 7 dB. The mirror and its cascode diode
were moved to ``pfet_01v8_lvt``, which restored a loop gain near 44 dB.

1.2 V-to-I loop without compensation
------------------------------------

The local loop that forces z across Rset first showed a phase margin of 38
degrees. A PMOS capacitor on the mirror gate node (``drive``) now sets the
dominant pole. Its area was raised again when the mirror was widened
(note 2.1), and the stability bench finds 61.5 degrees at tt and 55.5
degrees at ss and -40 C, its least.

1.3 Input pair offset from drain-induced barrier lowering
---------------------------------------------------------

With L = 0.5 um the MI-MOST pair showed a systematic offset of several
millivolts, because M1's drain (the class-AB input) and M2's drain (the FVF
node) sit about 0.5 V apart. L = 1 um reduced it. A gate offset of 6.3 mV
(12.5 mV at z) is still left at 27 C and 9.3 mV at 105 C (note 3.3).

1.4 DDA phase margin at the slow corner
---------------------------------------

The first class-AB stage ran at half its present quiescent current and gave
43 degrees at ss. Doubling the output current raised it to 58 degrees. The
lead capacitor of note 2.3 then loaded z by about 0.5 pF and the margin of
xbs at ss and -40 C fell to 47 degrees. A 9 kohm res_high_po in series with
the Miller capacitor adds a left-half-plane zero, and the least DDA margin is
now 63.6 degrees there (CI run) and 72.9 degrees at tt (stability bench).

1.5 Follower margin at ff and -40 C
-----------------------------------

The follower held only 53.4 degrees at ff and -40 C. The triode PMOS in
series with its Miller capacitor was lengthened from 1 to 1.5 um, which
gives 61 degrees there and 69 degrees at tt.

2 Filter and power-up
=====================

2.1 Lossy integrators from a starved mirror
-------------------------------------------

The first assembly met four of five outputs. BS missed by 3.3 dB at 0.95 fo
and every output lagged. The o current of xbp led z by 5.9 degrees at 20 kHz,
falling as 1/f, which is the signature of a finite output resistance on the
40 pF node. The Rset mirror had 3 mV of Vds above Vdsat, so o saw about
3 Mohm. The cascode bias was lowered, the mirror and its cascode were widened
to 16 um and the cascode lengthened to 1 um, which gives about 40 Mohm and
takes the low-frequency lead below 0.3 degrees.

2.2 VCM moves with the signal
-----------------------------

Every Rset returns its current to VCM, and so do the three unused o
terminals. Through the 100 ohm source of the VCM pin this moves VCM by
1.2 % of VIN at 20 kHz. Measured against ground, HP erred by 0.9 dB near
0.35 fo. The ports define every signal around VCM, so the function, trim and
Bode benches take the outputs and VIN against the VCM pin.

2.3 BP peak above the notch
---------------------------

Each DDA lags by about 0.4 degrees at 80 kHz, and the damping loop holds two
of them. This raised the BP peak about 1 % above the notch, and BS erred by
1.9 dB near 0.95 fo. A 0.58 pF MIM from z to o in every V-to-I cell adds
s Cf z to the o current, a lead of Cf/C1 at fo, which is independent of the
code. The first trial placed it from F to ground, where it cut the V-to-I
loop margin to 17 to 28 degrees, so it now sits outside that loop. The phase lead
also acts in the loop through C2 and lowers Q to 0.973. The integrating
capacitors were redrawn (38.5 pF per node) for the added load, which puts
fo at 79.7 kHz at code 12. BS now meets its form by 0.77 dB against 1 dB
(function bench).

2.4 V-to-I loop out of range at 1.62 V
--------------------------------------

At 1.62 V, LP distortion reached 3.3 % at every temperature (thd bench at ss,
and at tt with VDD at 1.62 V). The cascode bias of the Rset mirror sat
0.52 V below VDD, so the cascode left saturation once z rose 0.1 V above
VCM. The loop amplifier's standard-threshold PMOS load also took about 1 V,
which left its input pair without drain voltage near the top of the swing
and gave a systematic offset of 7.4 mV. The cascode diode was shortened to
put the mirror drains 0.38 V below VDD, and the load moved to low-threshold
PMOS whose gate sits near the mirror's. THD is now 0.29 % or less at every
corner and temperature, and the loop offset is below 1 mV at 27 C.

2.5 Power-up with a late VCM
----------------------------

When RST_N is released 20 us after VDD while VCM still ramps, LP stays at
0.32 V, BS at 0.58 V and AP at 0.66 V for at least 1 ms at -40 C, with
floating-gate offsets up to 102 mV. The port rule for RST_N now counts from
the last of VDD, VCM, IBIAS and the VIN common mode to settle, and the
vcm_last bench holds the gate offset below 10 mV under that rule.

3 Open
======

3.1 Supply current (open)
-------------------------

The supply bench reads 408 uA at tt against 400 uA. Each DDTA takes about
81 uA: input stage 20 uA, class-AB stage 24 uA, V-to-I 25 uA and follower
12 uA. Halving the input stage's VBN branch with a 1 um diode raised the
total to 454 uA instead, because the narrow diode sets a higher VBN for
every mirror that copies it. The bias tree must be redrawn with one device
width per mirror.

3.2 LP noise (open)
-------------------

The noise bench reads 316 uVrms at 105 C against 150 uVrms. About 70 % of
the power is flicker noise of the I0 sinks of the V-to-I cells of xhp and
xbp (nfet 2 by 2 um), whose noise reaches the integrating nodes directly.
The sinks need far more gate area at a lower transconductance.

3.3 Output offsets (open)
-------------------------

The MI-MOST pair keeps the systematic gate offset of note 1.3 (12.5 mV at
z), and every DDA adds it on the way to LP. The operating point of the
function deck puts LP 54 mV above VCM at 27 C and 82 mV at 105 C. Equal drain
voltages for M1 and M2 (a cascode or level shift on one side) would remove
the cause.

3.4 Trim switch resistance (open)
---------------------------------

At code 0 the five closed segment switches take 1.45 % of Rset at 1.62 V
and 1.37 % at 1.8 V (tt, l5_rset bench), against the 0.3 % planned. Rset(0)
moves by only 0.07 % between the two supplies, but the switch share itself
varies with process and temperature. The PMOS switches need about five
times their present width, or a gate drive below VSS.
