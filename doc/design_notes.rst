.. ===========================================================================
.. design_notes.rst    Design failures met on the way, with cause and fix
.. ===========================================================================

=========================
Ramuf design notes
=========================

Each note gives a failure seen in simulation or in layout, its cause and the
fix that was taken. Sections 1 and 2 record the first-cut circuit, and
section 3 its repairs, on the schematic. From section 4 on, figures are from
the extracted layout unless a note says otherwise. Conditions are the typical
corner (tt, 1.8 V, 27 C) unless a note names another. Notes marked open are
also rows of ``signoff/pending``.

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

3 Repairs of the first-cut circuit
==================================

3.1 Follower too slow for the phase tolerance
---------------------------------------------

The first follower's 5 pF Miller capacitor against the 5 pF pin gave about
1.5 MHz, 95 ns from z to w at tt and 120 ns at ff and 105 C, most of the output
delay. It became a Miller two-stage at about 20 uA with a 0.88 pF capacitor
and a nulling resistor of about 31 kohm, 13 to 24 ns over the corners. A first
trial with 72 kohm of nulling resistor held 71 to 78 degrees into 5 pF but fell
to 4 degrees at tt into 0.2 pF, because above the zero the loop gain levels off
near gm1 Rz, so the resistor was made smaller and the output device shorter.
Section 12.1 gives the sizes that the light pin loads later set.

3.2 Follower offset from a short output device
----------------------------------------------

With the output PMOS at L = 0.5 um and W = 36 um the follower's offset reached
4.7 mV at ff and 1.98 V, because that device's current follows its
drain-source voltage and the first stage divides the change by only about 36.
Halving its width and sizing the mirror so that its node sits at the output
device's gate brought the worst offset to 0.93 mV.

3.3 Follower input headroom
---------------------------

With the pair's bulk on VSS, the input Vgs of 0.59 V and the tail's saturation
voltage starved the tail below z = 0.66 V at ss and -40 C, and the delay grew
from 15.6 to 26.8 ns there. The pair now sits in an isolated p-well tied to the
tail, which lowers its Vgs by about 60 mV, and the deep n-well is drawn for it.

3.4 Class-AB control fed in parallel
------------------------------------

The class-AB control current entered O1 from its own source and left through a
VBN sink, so M1 carried a standing current unlike M2's and the two drains sat
0.5 V apart. This gave a gate offset of about 6 mV (54 mV at LP), and the sink
with the VBN diode behind it gave 18 % of the LP noise power. The control
current now flows from one VBP unit through the floating control into M1, and
the output NMOS equals the FVF tail at the same current, so both drains rest at
one level. A cascode on M5 holds M2's source at the level of the control feed,
whose drain otherwise sat near triode at ff and 105 C (10 mV of offset). The
worst output offset is now 7.1 mV, and the input and class-AB stages give
3,200 uV^2 of LP noise power at 105 C against 22,600 before.

3.5 Class-AB stack at 1.62 V and -40 C
--------------------------------------

The output NMOS, the floating pair and the low-threshold output PMOS barely fit
between the rails at ss, and the VBA sink and a VBP-unit source for VBB had no
room left. The floating-pair devices and the cascode on M5 sit in wells tied to
their sources, and VBB is fed from a low-threshold copy of the PMOS stack.

3.6 Sizes without a model bin
-----------------------------

Several sizes (nfet_01v8 L = 1 um with 1 um fingers, nfet_01v8_lvt L = 1 um with
2 and 2.5 um fingers) stop ngspice with "Dsub is negative" or "Pclm < 0" when
model checks are on, but ran silently with the kit's ``ng_nomodcheck``, and one
such run read 9 degrees of phase margin too many. Every size in the cells was
run once with model checks on, and the offending ones were changed.

3.7 Standing sinks in the V-to-I
--------------------------------

The eight I0 sinks of xhp and xbp gave 72 % of the LP noise power. Runs of one
device at tt and 105 C showed that no sink near 10 uA fits the budget: a W = 16,
L = 16 um NMOS still gives 0.54 nA over 1 to 100 kHz against about 1.2 nA for
the whole cell. The V-to-I is now a class-AB push-pull whose mirrors carry about
1.6 uA at rest, with a symmetric loop amplifier whose load diodes are cascoded
below the gate tap, so every copy sees the diode's drain voltage. The V-to-I
cells now give about 3,100 uV^2 at 105 C against 76,500 before.

3.8 Loop margin from an ideal break
-----------------------------------

Breaking the V-to-I loop with an ideal source at FB hid the pair's gate load on
F and read 69.7 degrees where the loaded loop has 59.6. The pair was made
smaller, a 5.8 kohm resistor was placed in series with each 1.8 pF compensation
capacitor, and margins are judged only on loaded loops.

3.9 Disabled V-to-I nodes and the operating point
-------------------------------------------------

In the three V-to-I cells that are off, nodes left to leakage made gmin and
source stepping fail, and ngspice fell back to a transient that left the
floating gates charged: LP sat 376 mV below VCM and THD read 2.54 % at tt. Five
idle nodes are now held at a rail while EN is low. The benches also set the
MI-MOST gates, the integrating nodes and the z nodes to VCM as a starting point
of the operating point, and every bench refuses an operating point that came
from the transient fallback.

3.10 Floating gates and the well leakage
----------------------------------------

With the kit's ps2nw diode added to each private well (area 13.94 um2,
perimeter 16.86 um), wells tied to the middle node of their pseudo-resistor
moved the gate by 33 mV at ff and 105 C, because the well's leakage returned
through the gate-side half. The wells are now tied to their own y input, which
supplies the leakage, and the worst gate offset at ff and 105 C is 0.12 mV
on the extracted DDTA (``l1_gate_offset``). Note that at -40 C ngspice's gmin across the added
junction, not its leakage, dominated the old figure (290 mV).

3.11 Reset switches too weak at 1.62 V and -40 C
------------------------------------------------

Once the start-up bench judged against the operating point, it found LP 70 mV,
BS 38 mV and AP 172 mV off after power-up at ss and -40 C, in both VCM orders.
The standard-threshold reset switches, with their sources near 0.9 V and their
gates at 0 V, were barely on, so the filter had not settled when RST_N rose
and the floating gates kept the error. The switches are now low-threshold PMOS
(L = 0.35 um, W = 0.42 um), and the outputs settle 4.5 us after VDD at ss.

3.12 Command benches without the kit's ngspice settings
-------------------------------------------------------

The command benches wrote a ``.spiceinit`` with one thread only, so their runs
lacked the kit's ``ngbehavior=hsa`` and read floating-gate offsets of 52 to 85
mV at 105 C that the plain decks, with the kit's settings, do not show. The
project's ngspice runner now gives every run the kit's settings.

3.13 DDA lag against the z-to-o capacitor
-----------------------------------------

With the faster DDAs the 0.58 pF lead capacitor from z to o over-compensated:
BS missed by 18.5 degrees at ss. On the extracted DDTA the y-to-o phase at
80 kHz read +0.30 degrees at tt and +0.38 degrees at ss, because the wiring
adds to that lead. The capacitor was made 15.4 by 15.4 um (about 0.48 pF), which
gave +0.16, +0.25 and -0.09 degrees at tt, ss and ff (``ddta_io_phase``), and
the wider trim switches of note 7.1 took it to 13.7 um.

4 Layout
========

4.1 Generator geometry
----------------------

Device positions are taken from Magic's own cell box, which reaches 0.055 um
past the GDS box where a p-well overhangs, and a leaf is placed by its origin
for the same reason (``getcell ... child 0 0``). A leaf placed by its lower
left corner sat 0.055 um off and left two port stubs 0.285 um apart.

4.2 Shared guard rings
----------------------

Devices share a guard ring only when their heights match: the generator's
guard metal1 stops 0.14 um short of the tap ends, and devices of different
width leave tap rows offset, which breaks the contact spacing in both decks.
Such devices keep rings of their own with their centres 0.5 um apart.

4.3 MIM spacing
---------------

KLayout's deck wants 1.2 um between MIM bottom plates and from a bottom plate
to other metal3, and Magic wants 1.34 um from the capacitor layer to unrelated
metal3, a track joined to the plate included. Bottom plates are therefore tied
through the generator's metal4 strip, and tracks keep clear of every plate.

4.4 Stale cells in the layout folder
------------------------------------

A second run of the script loaded the leaves from the ``.mag`` files of the
first, whose generated devices were never saved, and Magic could not write the
GDS. The script now saves nothing but the GDS, and ``make layout`` starts from
an empty folder.

4.5 Variables in the drawing procedures
---------------------------------------

A loop variable named like a floor-plan value (``width``, ``drain``) overwrote
it, which shrank the rails to 0.48 um in one leaf and broke the bias cell in
another. Each leaf is drawn inside a procedure of its own, and arrays carry
names no loop uses.

5 Crossings
===========

``make crossings`` ran the function and trim benches once at four corners
outside the locked set, on the extracted DDTA with the follower of section
12.1: the slow process at 1.98 V, the fast process at 1.62 V, and
each process with the passives of the other extreme. Each runs at its process's temperature (-40 C
for ss, 105 C for ff). Both benches trim the die at 27 C and 1.8 V and then
measure at the corner. The table below gives the results; no case failed.

.. list-table::
   :header-rows: 1

   * - corner
     - outputs matching
     - worst output offset
     - output delay
     - trimmed code
     - trimmed BP fo at the corner
     - Q
     - k_ap error
   * - ss, 1.98 V, -40 C, high R and C
     - 5 of 5
     - 5.6 mV
     - 55.0 ns
     - 2
     - 82.23 kHz
     - 1.013
     - +0.066 %
   * - ff, 1.62 V, 105 C, low R and C
     - 5 of 5
     - 6.2 mV
     - 50.9 ns
     - 27
     - 75.98 kHz
     - 1.005
     - -0.166 %
   * - ss, 1.62 V, -40 C, low R and C
     - 5 of 5
     - 9.1 mV
     - 36.8 ns
     - 28
     - 82.05 kHz
     - 1.006
     - -0.288 %
   * - ff, 1.98 V, 105 C, high R and C
     - 5 of 5
     - 9.7 mV
     - 72.5 ns
     - 2
     - 75.20 kHz
     - 1.012
     - +0.228 %

Every trim passed its own verification at 27 C.

6 Trim register
===============

6.1 Writes while the reset release settles
------------------------------------------

The two-flop synchroniser holds the register in reset for the first two rising
edges after ``rst_n`` rises, so a write on either edge is lost and the code
stays 16. The system must therefore wait at least three clock edges after
release before it writes the code from non-volatile memory. The directed case
of the bench writes on both edges and expects them to be ignored.

6.2 Hold buffers on the inputs
------------------------------

The inputs carry a minimum input delay of 0 against the clock, and the built
clock tree reaches the registers about 0.5 ns late, so 11 endpoints fell short
of the 0.1 ns hold margin after the tree. The flow's repair added 8 delay
cells, which leave 0.11 ns of hold slack at the fast corner. The routed register has 72 cells: 16 from
synthesis, 14 port buffers, 8 hold delays, 4 clock buffers and 30 taps.

6.3 Tie cell of the synchroniser
--------------------------------

The first synchroniser stage loads a constant 1, which comes from a
``conb_1`` tie cell. The flow keeps one free site on each side of it at every
legalisation (``flow/conb_padding.tcl``), because ``conb_1`` beside some cells
breaks npc.2 in the kit's deck. The kit's DRC deck was not run on the routed
register.

6.4 Icarus and automatic tasks
------------------------------

Icarus 13.0 ended with a segmentation fault when an automatic task of the
bench waited on a clock edge. The bench tasks are static; none of them is
called recursively.

7 Model
=======

7.1 DC transfer bent by the pseudo-resistors
--------------------------------------------

The first model bench fitted the DDTA's transfer polynomials to a DC sweep of
y1. At ss and 105 C the sweep bent by 7.5 mV near +0.21 V and the model's LP
THD read 2.02 %, against 0.081 % from the transistors' thd bench at
that corner. At DC the floating gates sit where the pseudo-resistors' leakage
divides the inputs, and that division bends when hot, while the signal sees
the capacitive division. The transfer is now read on a 50 us ramp of y1, slow
against the DDTA and fast against the gates' hold time of milliseconds, and
the model's THD at ss and 105 C is 0.046 %. The DC sweep also took 94 s for
181 points, each through gmin stepping; the ramp takes 2 s.

7.2 Input conductance below zero
--------------------------------

At 80 kHz the y1 input of a DDTA reads a conductance of -3.3e-11 S beside
0.28 pF, because the gate follows its input with a small lag. The model first
refused any negative conductance and stopped the bench. It now holds only the
capacitances non-negative; the term is 4,000 times below the capacitor's
admittance.

7.3 Process spreads of the passives
-----------------------------------

The kit's process Monte-Carlo switch moved the Rset unit by 0.1 % over three
seeds, because its process terms for res_high_po are written around a mean of
zero. The yield study therefore takes the spreads of the Rset unit and the MIM
unit from the kit's own high and low corner files, read as three sigma, and
draws mismatch from the kit's mismatch model on copies simulated in one run.

7.4 THD when hot and at ff
--------------------------

The model's LP THD at tt and 105 C read 0.013 % in the steady state against
0.022 % from the thd bench, and fell with temperature while the transistors'
rose. Each attempt below gives the model's figure against the transistors' at
the same corner and code (``thd`` bench, extraction). The code was 12 at tt
throughout, and at ff 12 in the third attempt and the trimmed 27 in the
fourth.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - attempt
     - model change
     - model over transistors
   * - 1
     - each pseudo-resistor as the conduction of one input element from a DC
       sweep, in a balanced steady state
     - 0.59 at tt and 105 C
   * - 2
     - the gates' charge drift as a perturbation of that steady state over
       the bench's window
     - 1.53 at tt and 105 C
   * - 3
     - the gate charges as states of the time-domain solution, started from
       the operating point as the bench starts, read over its window of
       100 us and four periods
     - 0.89, 0.96 and 1.46 at tt and -40, 27 and 105 C, but 0.33 at ff and
       27 C and 0.55 at ff and 105 C
   * - 4
     - the pair's common mode read on its own ramp (below)
     - 1.05, 1.07 and 1.14 at tt, 1.16, 0.86 and 0.95 at ff

At tt and 105 C the bench's figure comes mostly from the gates' charge moving
in its 500 us window. At the operating point each gate sits where the leakage
divides its inputs, and the signal then pumps charge through the
pseudo-resistors' diode-like conduction (17.2 pA at +0.1 V against -1.94 pA
at -0.1 V across one element at tt and 105 C) toward a balance that takes
about 10 ms. The steady-state THD of a running filter is the lower figure.

At ff the third attempt still read 0.086 % against 0.157 % at 105 C, and the
DDA's polynomial alone gave 0.113 % of it. That polynomial was read on a ramp
of y1 with y2 at VCM, and was applied to the input difference. But gate 2 is
held on gate 1, so the pair's common mode follows y1 and not the difference.
In xhp, y1 (z of xbs) and y2 (x2) swing together by about 200 mV, and the
difference stays small, so the model evaluated the curvature where it is flat.
A second ramp moves y1 and y2 together and reads the common-mode transfer
alone, and each DDTA's z is now the difference term of the first ramp less its
common-mode part, plus the common-mode part at y1. With that the model reads
0.144 % against 0.152 % at ff and 105 C on the trimmed code. The model bench
prints the steady state, and its agreement row
(``model_thd_agreement``, inside the thd bench) compares the bench-like
figure with the transistors at every corner and temperature of the thd row.
On the redrawn DDTA it reads 0.81 (ff, 27 C) to 1.08 (ss, 27 C) in
``make test``.

7.5 Ramp past the V-to-I's range
--------------------------------

On the tapped Rset the model bench stopped at tt with a negative V-to-I gain
from the fit. At -40 C the ramp of y1 to -0.45 V drove z past the V-to-I's
range: the o current jumped from 10 to 90 uA at the turn of the ramp and
recovered only 4 us later, at -0.38 V, inside the fit. At ss, 1.62 V and
-40 C the overload started between -0.32 and -0.35 V and lasted 10 us (before
the repair of section 11.1). The ramp now spans +-0.30 V and the fit +-0.28 V.
That covers the largest DDTA input that a sine of 200 mV peak gives (about
0.22 V), not the 0.4 V that a full-scale step gives HP's z, so the model says
nothing of steps. The ``step`` bench judges them on the transistors.

8 Trim network
==============

8.1 Segment switch resistance (replaced)
----------------------------------------

At code 0 the five closed PMOS segment switches took 0.71 % of Rset at tt and
0.86 % at ss and -40 C, at 1.62 V (``l5_rset``), against the 0.3 % planned; the
first cut took 1.45 %. Their gate drive cannot rise at the VCM end of Rset, so
only width lowers the share. The NMOS halves of the transmission gates stay
out: at the VCM end and 1.62 V they added under 3 % of the conductance. A
second try, 520 um in the schematic alone, read 0.298 % at tt and 0.352 % at ss
and -40 C. Each switch is now 676 um wide in 26 fingers of 26 um, 3.25 times
the 208 um of the first repair, and ``l5_rset`` reads 0.223 % at tt and
0.272 % at ss and -40 C on the drawn DDTA.

The switches no longer fit beside the lower row of the V-to-I, so they stand in
a row of their own above Rset, with the tap tracks below them and the gate
tracks over their fingers, and XC1 sits left of that row. The V-to-I grew from
76.9 to 96.0 um in height and the DDTA from 19,942 to 22,872 um2.

The gate capacitance of a closed switch, about 2 pF, loads a tap a few kohm
from VCM and adds a lead to o that depends on the code. At code 12 it raised the
schematic's y-to-o phase by 0.13 degrees, and the extracted DDTA read +0.40
degrees at ss. XC1 went from 15.4 to 13.7 um a side, which gives +0.16, +0.21
and -0.08 degrees at tt, ss and ff (``ddta_io_phase``). At tt the function bench
meets 5 of 5 outputs with fo at 80.30 kHz and Q at 1.0055 at code 12, the trim
bench keeps code 12 with fo from 77.5 to 82.1 kHz over -40 to 105 C, and the
least margins are 71.9, 72.1 and 73.4 degrees for the DDA, the follower and the
V-to-I (``stability``), and 69.8, 78.9 and 77.5 degrees at ss.

The redrawn switches also moved ``k_ap_spread`` at ss from +0.38 % to
+0.50 %, past its 0.5 %. BP fo over the AP crossing at 27 C and each corner's
trimmed code read 1.00315 at tt, 1.00816 at ss and 1.00116 at ff: the closed
switches' gate capacitance adds a lead that grows as the code falls, and ss
trims to code 2. ``k_ap`` is now 1.0047, the middle of the three, rather than
the typical die's own ratio, which leaves each corner within 0.36 % of it.

Still missed: the sign-off extraction holds capacitance only. A resistance
extraction of the V-to-I with Magic's ``extresist``, with the tap nets made
ports, reads 0.53 % at the r37 track at ss, 1.62 V and -40 C against 0.27 %
without resistance. The single via1 and via2 cuts, guard lines and straps on
the path through the five switches add about 110 ohm in series, while the
channels leave the wiring about 12 ohm of the budget. Via arrays and direct
metal2 links between neighbouring switches would bring it to about 35 ohm by a
hand count, so 0.3 % with wiring also needs wider switches still.

The segment switches were then replaced by the tapped Rset string of the plan,
section 3: F drives the top of one 68-unit string, the force tree of
transmission gates returns the tap ``37 + code`` units down to VCM, and a sense
tree reads that tap. The switches carry no Rset current in the sense path, so
their resistance leaves the figure (``l5_rset`` reads 0.0003 % at tt and
0.0006 % at ss on the extraction, ``signoff sim signoff/ramuf_ddta.toml
l5_rset``).

8.2 Tree order and the capacitance on F
---------------------------------------

With the trees selecting the least significant bit at the taps, every other
tap along the string had its level-0 switch closed, so at code 31 tree nodes
hung on taps that swing with the signal, and F read 0.40 pF against the
plan's 0.2 pF (schematic, tt). The trees now select the most significant bit
at the taps, which keeps the closed level-0 switches within 16 taps of the
selected one: 0.15 pF at tt on the schematic. In the layout each tap strap
first ran beside its tree-node line over the whole switch (7.7 fF a tap), F
rose from the string on metal2, and a feedback track ran beside O. The straps
now stop at the switch gates, F rises on metal4, and XM1A's gate lands on F's
own track, which brought F to 0.197 pF at code 31 at tt on the extraction
(``ddta`` bench).

8.3 Force tree width
--------------------

One force PMOS of W = 8 um measured 3.3 kohm at ss, 1.62 V and -40 C, so
five in series took 80 mV and the V-to-I loop latched. The tree went to
32 um PMOS and 8 um NMOS, and then to 16 um for both halves, which took F
from 0.219 to 0.180 pF at code 15 at tt (extraction). The drop across the
tree at the largest Rset current is 5.2 mV at tt and 39.8 mV at ss, 1.62 V,
-40 C, within the plan's 50 mV (``force_tree_drop``).

8.4 A second operating point of the loop pair
---------------------------------------------

Widening the differential-difference loop pairs to W = 32 um and L = 0.5 um
raised the tail's margin at ss from 6 to 41 mV, but the loop then found a
second operating point with F near VSS at ss, both pairs steered fully in
opposite directions. Removing the cascodes of the loop's mirrors gave the same
state. Both were reverted, and the pairs stay at W = 8 um, L = 1 um. A start-up
transient with F forced low did not find the state with these pairs, but the
operating-point benches alone cannot exclude it.

8.5 Rset unit length
--------------------

The kit's resistor generator draws the unit at L = 3.23 um, not the 3.225 um
of the schematic, which put the extracted Rset 0.113 % high against the
schematic's units and failed ``l5_rset``. The schematic now gives 3.23 um.

8.6 Headroom bench on the extraction
------------------------------------

The extraction names devices by number and often swaps drain and source, so
the first headroom bench found 14 diode-connected devices cut off. The bench
now finds cut-off devices by their current, orders a series pair by its
distance from the bulk, and prints each device's nets.

8.7 Headroom repairs
--------------------

The class-AB XMD6 was a short copy at 0.17 V of drain and carried 0.65 (ss)
to 1.25 (ff) of MD1's current, so M9's rest current moved with the corner. It
is now fed by a long-channel half-unit mirror, and M9 rests at 7.8, 10.6 and
13.9 uA at ss, tt and ff. The follower tail on one VBN unit kept -0.6 mV at
ss. It now has its own bias at an eighth of the density and keeps 86 mV.
XM20 followed the wider loop tails to W = 16 um to keep its current.

8.8 Schematic and layout fingers
--------------------------------

The kit's models give a multi-finger instance another current than the same
fingers drawn apart, while Magic extracts one device a finger. Every ratioed
device is now written as repeated nf=1 instances of the drawn finger width.
With that, one DDTA at tt and code 12 with its inputs at VCM draws 96.74 uA
on the schematic and 96.75 uA on the extraction, and its worst offset is
0.122 mV at z on the schematic against -0.291 mV at w on the extraction
(``ddta`` bench of ``signoff/ramuf_ddta.toml``, tt).

8.9 Layout slips
----------------

- Two dummies shared one instance name, so the script moved the first one and
  VBN shorted to gate_n. Every dummy now has its own name.
- In the shared channel band, metal2 falling from the upper row overlapped
  metal2 rising from the lower row (compensation resistor to VBN and to the
  sense node, XM23 to the tail bias). The resistor and the XM10 to XM23
  spacing moved.
- The class-AB feed mirror's n-well merged with the private wells of MA and
  MD2 and shorted two gates to VDD. The mirror sits 1.27 um higher.
- XM8A's drain via sat on the Miller capacitor's bottom-plate riser, which
  shorted the feed to W. The drain now leaves on metal1.
- The follower's tail-bias well stood 3.8 um from the pair's deep n-well
  against 4.5 um, and 16 um force NMOS fingers broke the latch-up rule
  (134 errors). The well moved and p-tap strips now stand between the
  columns.

8.10 k_ap, trim range and lead capacitor on the tapped string
-------------------------------------------------------------

Each was derived again on the redrawn DDTA from the ``trim`` bench of
``signoff run signoff/ramuf.toml`` at 27 C and each corner's trimmed code.
BP fo over the AP crossing reads 1.00415 at tt, 1.00879 at ss and 1.00115 at
ff, whose middle is 1.0050, within 0.03 % of the 1.0047 in use. One code step
moves fo by 1.5 to 2.7 %, so ``k_ap`` stays at 1.0047, which leaves the three
corners at -0.05, +0.41 and -0.35 % (``k_ap_spread``, within 0.5 %).

The procedure finds codes 2, 12 and 27 at ss, tt and ff, as on the previous
DDTA, because the string keeps its 68 units and the tap of code 0 at 37 units.
That leaves two codes, about 5 % of fo, at the slow end and four, about 6 %,
at the fast end for mismatch, so the trim range stays at 37 to 68 units.

XC1 (13.7 by 13.7 um, O to Z), which gives the phase lead, stays as drawn.
With it the y-to-o phase at tt runs from -0.46 degrees at code 0 to +0.47
degrees at code 31, centred over the code range, so a larger or smaller lead
moves one end further out (section 9.1).

9 Open
======

9.1 Y-to-o phase over the code (open)
-------------------------------------

The DDTA's y-to-o phase at the fo of each code (``ddta_io_phase``, every code
0 to 31) reaches +0.485 degrees at tt, +0.594 degrees at ss and -0.684
degrees at ff on the extraction, against +-0.3. The
V-to-I loop's lag grows as 1/Rset squared, which a fixed lead from XC1 cannot
follow. Three attempts: the compensation halved to 0.45 pF narrowed the spread
over the code from 0.77 to 0.60 degrees but left 41.6 degrees of loop margin;
0.65 pF with a zero resistor of L = 64 um gave 0.67 degrees at about 55
degrees of margin; W = 32 um loop pairs moved code 0 from -0.447 to -0.317
degrees but gave the second operating point of section 8.4. The force tree
at 16 um then brought code 31 from 0.398 to 0.368 degrees.

9.2 Capacitance on F (open)
---------------------------

At ss the force tree's resistance lifts the selected tap, and the closed
subtrees' capacitance then shows at F: 0.270 pF at code 31 on the extraction
against 0.2 pF before the repair of section 11.1. The three attempts of
sections 8.2 and 8.3 and the wiring changes of section 8.2 took it from 0.274
to 0.270 pF at ss, while tt went to 0.197 pF. The PMOS loop pair of section 11.1 then added about 14 fF with its
gate and route: 0.285 pF at ss, 0.211 pF at tt and 0.199 pF at ff.

9.3 Saturation margin when hot (open)
-------------------------------------

The least Vds - Vdsat over the DDTA's saturated devices at both signal peaks
(``saturation_margin``) is -92.3 mV at ff and 105 C and -31.7 mV at tt and
105 C on the extraction, where the pull-up cascode XM9A/B of the V-to-I leaves
saturation at the low peak, and -11.1 to +5.6 mV at the other corners and
temperatures, where the Rset mirror XM24 and XM25 sits at the edge of
saturation under the high-threshold cascodes of section 11.1 (the input FVF
tail XM3 sets the 5.3 mV at ss and 105 C) (18.1 to 42.3 mV
at ss and tt before them). At the low peak, on the off side, XM24's gate at
about 0.26 V cannot hold XM8 and XM9 both saturated.
Three attempts: the XMD6 feed, the follower tail bias, wider tails and XM20,
XM15 and XM13 took ss at -40 C from -0.6 to 22.4 mV but left ff at -92 mV;
W = 32 um loop pairs took the ss tail from 6.3 to 41.3 mV; removing the
cascodes took ff at 105 C from -92.6 to 7.7 mV. The last two gave the second
operating point of section 8.4 and were reverted. The input FVF tail XM3 also
keeps only 4 to 5 mV at ss and 105 C.

9.4 Output offset under mismatch (open)
---------------------------------------

Under the kit's mismatch model the worst output offset over 10 samples at tt
is 56.2 mV on the extraction of the DDTA with the follower of section 12.1,
6.7 to 56.2 mV over the samples with 6 of 10 over 20 mV
(``output_offset_mismatch``, ``make test``). The follower's device list
changed, and with it every output's offset in every sample, so these are not
the earlier ten samples moved by the follower. With the PMOS loop pair of
section 11.1 it was 40.2 mV (11.8 to 40.2 mV, 7 of 10 over), and before that
repair 61.1 mV on the extraction and 47.2 mV at AP on the schematic (the
function bench, 10 samples). The DC of x1 and x2
is set where the o currents of xhp and xbp are zero, so at LP the V-to-I
offsets of xhp and xbp add to the input offsets of the four DDAs on the path,
and at AP the V-to-I offset of xbp counts twice. A 1 mV source in series with
each gate of one DDTA in turn (154 devices, tt, code 13, schematic) with the
kit's Pelgrom coefficients gave 19.1 mV of sigma at LP and 24.1 mV at AP. The
V-to-I loop amplifier's mirrors hold 64 % of AP's variance, the MI-MOST pair
12 %, the loop pairs 10 % and the Rset mirrors 9 %.

Three attempts, each on the schematic at tt with the same 10 samples (the
function bench, one run a sample):

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - attempt
     - sizes
     - worst offset and cost
   * - 0
     - as drawn
     - 47.2 mV (AP), 4 of 10 samples over 20 mV
   * - 1
     - MI-MOST pair W = 40 um, L = 1 um with 1 pF input capacitors (gate
       division 0.486), V-to-I loop pairs W = 16 um, L = 2 um, every loop
       mirror at L = 3 um with its W/L kept
     - 27.6 mV, 5 of 5 responses on every sample, +2,260 um2 of gate and
       +4,413 um2 of MIM for the filter
   * - 2
     - attempt 1 with the Rset mirrors at L = 4 um, the NMOS fold at
       12/4 um and the pair's current feeds at 8/4 um
     - 16.8 mV, 5 of 5 responses, supply 374.1 uA, but BS depth -38.0 to
       -42.9 dB against about -50 dB, and +5,695 um2 of gate
   * - 3
     - attempt 2 with the pair at W = 80 um and 1.6 pF, the PMOS loop
       mirrors at 16/4 um
     - 8.7 mV on two samples, one of which had BS 1.01 dB off (4 of 5);
       stopped

Attempt 2 meets the limit on the schematic but was not run through the DDTA's
own rows (y-to-o phase, F capacitance, loop margin, headroom) or drawn, and
the larger loop-amplifier gates slow the V-to-I loop, which likely costs the
notch depth.

10 Simulation
=============

10.1 Operating points under SPARSE 1.3
--------------------------------------

With the tapped Rset the DDTA grew from 90 to 417 MOSFETs, and on the
five-DDTA extraction ngspice's default solver, SPARSE 1.3, failed Newton at
most operating points and fell to gmin stepping: 1.5 to 3 minutes an
operating point, and a clean-clone ``.ci/run`` of about 100 minutes. KLU
solves the same points with the same results. From the last CI run's decks at
tt and 27 C: the thd transient took 363 s against 877 s, with the same LP
THD, 0.01082 %, and the same harmonics, and a trim AC run gave AP within
2.7e-9 of the SPARSE result. Every filter and model deck now selects KLU,
except the noise decks, since KLU gives wrong ``.noise`` results. KLU refuses
a ``.nodeset`` on a node that only sources meet (vbias), so the seed leaves
out the nodes that a source sets.

10.2 Seeds that held the trim bits
----------------------------------

With KLU a clean-clone ``.ci/run`` still took 70 minutes, and most operating
points still went through gmin stepping, about 2,500 iterations each on the
filter. The seed of each bench, solved at the reset code 16, also held the
trim bits and their inverters in the V-to-I cells at code 16; at any other
code those nodesets fought the trim sources and Newton failed. Left out, the
trim's AC run at code 12 from the code-16 seed took 9 iterations (3.6 s)
against 2,374 (27 s). The seed itself now starts from two lone DDTAs with the
bias cell, one with its V-to-I on and one off, whose rest voltages seed the
five instances: 1,459 cheap iterations on the two DDTAs and 12 on the filter,
12 s against 26 s, landing within 0.6 uV of the point that gmin stepping
finds. A row away from 27 C and 1.8 V takes its own seed the same way. The
function bench at tt and its three temperatures then took 84 s on 8 cores,
with the figures of the last CI run.

With these and the thd step of section 10.4, and the model's own trim run
as a bench of its own so that the fault aimed at ``model_trim_fo`` runs it
alone, a clean-clone ``.ci/run`` took 27 minutes (1,476 s of filter rows and
127 s of faults), with the same figures as the 70-minute run.

10.3 A die that the tester cannot trim
--------------------------------------

The planted fault that feeds xhp's y2 from x1 stopped the function bench
itself: the tester found no AP crossing, the bench exited with an error, and
the fault check counts an error as not caught. A die that fails the
procedure keeps the reset code, so the bench now prints
``trim_verify_ok = 0`` and code 16 and runs its own deck there; under the
fault it reads 0 of 5 responses.

10.4 THD time step
------------------

The thd bench's transient, 500 us at most 50 ns a step, took the longest of
any run. At most 100 ns a step, 1,000 steps a period of the 10 kHz tone, the
LP THD from the last CI run's decks read 0.01082 % at tt and 27 C and 0.00598
% at ff and 27 C, against 0.01082 and 0.00599 % at 50 ns, with the second to
fifth harmonics within 0.5 dB, in 199 s against 364 s side by side. The bench
now steps at most 100 ns.

10.5 Schematic runs
-------------------

The benches named the MI-MOST gates as Magic's extraction flattens them
(``xin_g1``), so a ``--schematic`` run of a filter bench failed on its
nodesets. They now name the gates as the run's netlist does. On the
schematic at tt the function bench trims to code 13 (12 on the extraction),
with BP fo 79.20 kHz at 27 C and output offsets of 1.4 to 6.1 mV over -40 to
105 C (``signoff sim signoff/ramuf.toml function --corner tt --schematic
--samples 0``).

10.6 Step time step
-------------------

The ``step`` bench first stepped at most 100 ns, as the thd bench, and took
about 5.5 minutes a corner on the extraction, among the last rows to finish in a
40-minute clean-clone ``.ci/run``. Its figures are levels settled over 50 us,
so it now steps at most 250 ns. At ss and ff the rows read the same to
0.004 dB and 0.07 mV, HP's z and x1 and x2 the same to 1 mV, and the
transient took 1.7 against 4.5 minutes at ff.

11 Input steps
==============

11.1 V-to-I overload on a full-scale step
-----------------------------------------

A square wave of +-200 mV at 10 kHz with 10 ns edges, through 1 kohm, stopped
the filter at ss, 1.62 V and -40 C (``step`` bench, code 2). The first falling
edge drove x2 to the ground rail, and from the fourth edge on x1 and x2 swung
between the rails. LP ended the sixth and eighth half periods at +292 mV
against an input of -200 mV, and 150 us after VIN returned to VCM LP was
489 mV, AP 459 mV and BS 196 mV from their operating points on the extraction
(481 mV at LP on the schematic). Only RST_N cleared it.

A full-scale step passes whole through HP while LP still holds the previous
level, so xhp's z moves 0.4 V from VCM. Every other bench drove sines, which
take a DDTA input to about 0.22 V. Pair A of the V-to-I loop (low-threshold
NMOS, F against Z) lost its tail voltage once F and Z fell about 0.3 V below
VCM at ss and -40 C. Pair B, on the force tree's drop, then held F near VSS
and o jumped to about 100 uA, so the integrators ran to the rails. While a
node sat at a rail, the pseudo-resistors between it and the MI-MOST gates that
it drives were far from zero bias and moved the gates' charge.

The ``vtoi_range`` bench ramps z of one DDTA to +-0.5 V and back at code 0,
at 1.62 and 1.98 V, and judges the o current against its line over
VCM +-0.42 V, HP's reach of 0.39 V with 30 mV for offsets. Before the repair
it read 447 to 1645 % at every corner and temperature but 105 C at tt and ff
(3.95 and 4.76 %), with the loop latched until z came back near VCM. Three
attempts were made on the schematic, each judged by a ramp of z at tt, ss and
ff, at both supply ends and at -40, 27 and 105 C:

- Native 3.3 V NMOS (``nfet_03v3_nvt``, L = 0.9 um) for both loop pairs held
  the low end to -0.55 V, but pair A's drains, at the low-threshold load diodes
  (0.83 V at ss and -40 C), left the high end at +0.3 V (-16 % at +0.4 V).
- A PMOS pair beside pair A, its tail current steered into pair A's tail so
  that the two always shared one current, stayed within 0.2 % over +-0.5 V at
  most corners, but at ss and 1.62 V the loop latched with F at VDD, because the
  steered current failed with the PMOS tail's headroom.
- The PMOS pair with its own tail, dumped to VSS by a switch on the tails' bias
  while F and Z sit above it. With a switch of the pair's own W/L the hand-over
  added gain to pair A near VCM - 0.3 V and bent the transfer by +3.4 % at
  ss; taking out the F cascode of the Rset mirror for headroom lowered the
  positive half's gain by 3 to 7 %, from the mirror's unequal drains.

The third attempt was kept. The switch (XM49A to XM49D) has eight times the
pair's W/L, so the hand-over lies below the sines' reach. The pair (pair A',
XM48A and XM48B) is short and narrow, because at W = 16 um and L = 1 um its gate on F
took the V-to-I loop's margin at ff to 54.98 degrees at code 31, against 59.9
before (``vtoi_loop``). The cascodes XM26 and XM27 of the Rset mirror are
high-threshold devices, which lift the mirror drains, so F reaches
VCM + 0.42 V at 1.62 V and 105 C with the o current within 3.5 % of its line,
against 4.7 % with standard-threshold cascodes (schematic, ff, code 0). In
exchange the mirror devices sit up to 11 mV under Vdsat at the signal peaks
at -40 and 27 C (``saturation_margin``, open, section 9.3). Pair A' folds into
the opposite loads through XM50 and XM51, and its tail XM47 adds 4.7 uA to
each enabled V-to-I. At VCM the switch takes the whole tail current, so the
loop's offset and noise in normal operation stay pair A's. The layout adds
the pair and the switch at the end of the upper row and the fold at the end of
the lower row, and widens the V-to-I cell from 138 to 147 um, the DDTA from
158.3 to 159.5 um.

In ``make test`` on that extraction the ``step`` rows read 0.03, 0.03 and
0.59 dB for LP's level and 0.04, 0.00 and 12.35 mV for the outputs at rest
(tt, ss, ff), HP's z stays within 0.39 V of VCM and x1 and x2 within 0.63 to
1.18 V, and ``vtoi_range`` reads 1.0 to 3.5 % over the three corners and
three temperatures. At ff and 105 C LP's level at the end of each half period
rises by 3.1 to 3.9 mV a period while the square wave runs. The filter's
V-to-I margin at ff is 56.1 degrees (59.0 before), the supply at tt 384.0 uA
(374.2 before), and the worst output offset over 10 mismatch samples 40.2 mV
(61.1 before).

12 Pin loads
============

12.1 Follower margin under light pin loads
------------------------------------------

The stability bench loaded every pin with 5 pF and 1 Mohm at the corner's
supply only, so neither the light end of the pins' load range (up to 5 pF and
1 Mohm) nor ss at 1.98 V was run. With 0 to 0.5 pF beside the 1 Mohm the
least follower margin was 20.5 degrees at ss and -40 C (xbs, 1.98 V, no
capacitance, crossing at 164 MHz), 39.0 degrees at ss and 27 C and 40.9
degrees at tt and -40 C (extracted, before the repair).

Above the zero of the 0.88 pF Miller capacitor and its 31 kohm nulling
resistor, the loop gain of an unloaded output levels off near
gm1 (Rz - 1/gm2), about 1.7 at ss and -40 C, and so crosses unity only where
the parasitic poles have taken the phase. The heavy end pulls the other way:
at ff and 105 C the 5 pF pin pole, gm2/CL, sat at 4.7 MHz, below the loop's
unity-gain frequency of 8.3 MHz, and only the zero held the margin there.
gm1 Rz moves by a factor of about two between ss at -40 C and ff at 105 C.

The stability bench now runs a second deck at each supply end, with 0, 0.2,
0.5, 1, 2 and 5 pF beside the 1 Mohm on every pin, and the follower figure is
the least margin of all of them.

Three attempts were made on the schematic DDTA alone, its follower read as
T = H / (1 - H) from W/Z. The light end is the least margin with 0.2 to 1 pF
at ss, 1.98 V and -40 C, the heavy end the margin with 5 pF at ff, 1.62 V and
105 C:

- The nulling resistor alone, 4 x 16 to 4 x 28 um (about 16 to 27 kohm):
  16 kohm gave 105.7 degrees at the light end and 48.2 at the heavy end,
  19 kohm 112.6 and 52.3, 23 kohm 86.1 (0.2 pF, crossing at 85 MHz) and 56.2,
  27 kohm 54.1 and 59.9. A Miller capacitor of 1.25 or 1.46 pF with 19 kohm
  gave 61.7 and 65.9 degrees at the heavy end, but left the unloaded loop
  gain within 0.5 dB of unity up to 40 MHz at the light end.
- Cascode compensation, the Miller capacitor into the source of a PMOS
  cascode on the mirror's output and no resistor: the local loop through the
  cascode peaked, and with 0 to 1 pF the loop gain crossed unity two to six
  times at ss and tt.
- Lower gm1 and higher gm2: the tail halved to 2.5 uA (one unit), the output
  device from four to six units of 4.5/0.5 um and the resistor to 4 x 22 um
  (about 21 kohm). gm1 (Rz - 1/gm2) is about 0.6 at ss and -40 C, the 5 pF pin
  pole at ff and 105 C rises to 5.2 MHz, and the loop's unity-gain frequency
  falls to about 4.3 MHz there. The schematic read 109.4 degrees at the light
  end and 62.6 at the heavy end.

The third attempt was kept. Its price is delay: z to w takes 35.5, 35.1 and
40.6 ns (tt; ss, 1.62 V, -40 C; ff, 1.62 V, 105 C; schematic, 5 pF) against
19.0, 18.7 and 21.7 ns before, and each follower draws 2.5 uA less. The layout
drops the second tail unit, shortens the resistor column, and moves the
mirror load and its diode 1.2 um left for the six output units.

The followers' delay lowers the AP crossing against BP fo. In the first
``make test`` after the repair, BP fo over the AP crossing at 27 C read
1.00609, 1.01109 and 1.00274 at tt, ss and ff, which left ss 0.64 % off the
``k_ap`` of 1.0047 (``k_ap_spread``, 0.5 %). ``k_ap`` moved to 1.0069, the
middle of the three.

In ``make test`` on the extraction the least follower margin is now
69.1 / 75.4 / 62.8 degrees (tt / ss / ff, over -40, 27 and
105 C, both supply ends and 0 to 5 pF), each at 5 pF; with no capacitance it
is 98.3 degrees or more. The worst output delay against the ideal is
49.5 / 80.1 / 50.4 ns (tt / ss / ff) against 33.0 / 63.4 / 33.0 before, and the supply
current 372.5 uA against 384.0.
