.. ===========================================================================
.. datasheet.rst    Ramuf filter macro datasheet
.. ===========================================================================

=======================================================
Ramuf: trimmed universal filter macro, SKY130 datasheet
=======================================================

1 Description
=============

Ramuf is a second-order universal filter hard macro for the SKY130 process.
From one input around a 0.9 V common mode it gives low-pass, high-pass,
band-pass, band-stop and all-pass voltage outputs. The band-pass centre is
trimmed to 80 kHz with Q = 1 by a 5-bit code at 27 C, and the macro runs from
1.62 to 1.98 V over -40 to 105 C. It serves the vibration and acoustic-emission
channel of a condition-monitoring chip.

The filter is built from five differential difference transconductance
amplifiers (DDTAs) and two grounded MIM integrating capacitors. Each DDTA has a
single multiple-input MOS (MI-MOST) differential pair. Its four 0.5 pF inputs
are MIM capacitors shunted by pseudo-resistors, and its tail is a flipped
voltage follower. A DDTA gives ``z = y1 - y2 + y3`` about VCM, a buffered copy
``w`` of z on the pin, and an output current ``o = (z - VCM)/Rset``. Every Rset
is ``(37 + code)`` equal units of res_high_po, so one code scales fo and leaves
Q alone. The trim network is transmission gates on a tapped string: F drives
the top of a string of 68 units, a force tree of transmission gates returns
the tap ``37 + code`` units down to VCM, and a sense tree reads that tap for
the V-to-I loop, which holds ``V(F) - V(tap) = V(z) - VCM``. The trees sit near
VCM and carry no current in the sensed path, so neither their resistance nor
their capacitance enters Rset or F. The loop's NMOS pair compares F with z, and
a PMOS pair takes over when both fall below that pair's reach, so the V-to-I
follows z over VCM +-0.42 V at either supply end. A full-scale step of VIN
passes whole through HP and takes HP's z 0.39 V from VCM, twice the reach of
a sine of the same peak.

The features are listed below.

- Five simultaneous responses from one input, each within 1 dB and 15 degrees
  of its ideal biquad form from 0.2 to 2 fo at every corner.
- BP fo 80 kHz within 3 % after trim at every process and supply corner, and
  within 12 % over -40 to 105 C with the same code.
- LP noise of 100 to 106 uVrms from 1 to 100 kHz at 105 C, and LP THD at or below
  0.12 % at 10 kHz and 200 mV peak.
- 372 uA from 1.8 V at the typical corner.
- A synthesisable trim register with a lock, which the system loads from its
  non-volatile memory after every reset.
- A Python model of the filter's errors, noise and distortion, with its
  parameters taken from block simulations.

2 Block diagram and pins
========================

2.1 Block diagram
-----------------

The inner connections take the z terminals, so no output follower sits inside
a loop. Only xhp and xbp drive an integrating node from o. The V-to-I cells of
the other three are off by their enable pin.

::

             +-------------------------+ x1
             |             +-----------|-----------------+ x2
             v             v           |                 |
           +-----+ z_bs  +-----+  o    |   +-----+  o    |    +-----+
    VIN -->| xbs |---+-->| xhp |-------+-->| xbp |-------+--->| xlp |--> LP
           +-----+   |   +-----+       |   +-----+       |    +-----+
              |      |      |         C1      |         C2
              BS     |      HP         =      BP         =
                     |   +-----+              | z_bp
                     +-->| xap |<-------------+
                         +-----+
                            |
                            AP

The instances are connected as the table below gives.

.. list-table::
   :header-rows: 1

   * - instance
     - y1
     - y2
     - y3
     - o
     - V-to-I
   * - xbs
     - VIN
     - x1
     - VCM
     - VCM
     - off
   * - xhp
     - z_bs
     - x2
     - VCM
     - x1
     - on
   * - xbp
     - x1
     - VCM
     - VCM
     - x2
     - on
   * - xlp
     - x2
     - VCM
     - VCM
     - VCM
     - off
   * - xap
     - z_bs
     - z_bp
     - VCM
     - VCM
     - off

With equal Rset on xhp and xbp and ideal DDTAs, ``w0 = 1/(Rset sqrt(C1 C2))``
and ``Q = sqrt(C1/C2)``. Each integrating node holds four 9.6 pF MIM units,
which with the o terminal and the MI-MOST inputs on it make about 39.4 pF at
the typical corner.

2.2 Pins
--------

The macro pins are listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - in
     - 5 uA sourced by the system into an NMOS diode
   * - VCM
     - in
     - 0.9 V from a buffer of at most 100 ohm, also the Rset return
   * - VIN
     - in
     - signal around VCM, up to 200 mV peak, from a source of 1 kohm
   * - LP, HP, BP, BS, AP
     - out
     - voltages around VCM, each for a load of up to 5 pF and 1 Mohm
   * - TRIM[4:0]
     - in
     - static CMOS trim code, TRIM0 the least significant bit
   * - RST_N
     - in
     - low turns every pseudo-resistor on; held low until 20 us after VDD,
       VCM, IBIAS and the VIN common mode have settled

2.3 Trim register
-----------------

``ramuf_trim_reg`` (``rtl/ramuf_trim_reg.sv``) holds the code that drives
TRIM[4:0]. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - 50 MHz clock
   * - rst_n
     - in
     - active low, asserted asynchronously and released through two flip-flops;
       driven by the same reset as RST_N
   * - wr
     - in
     - write strobe, sampled on the rising edge of clk
   * - code_in[4:0]
     - in
     - code loaded by a write
   * - lock
     - in
     - a write with lock high also sets locked
   * - trim[4:0]
     - out
     - the code, to TRIM[4:0]; 16 after reset
   * - locked
     - out
     - high once a write has locked the code; only reset clears it

A write loads ``code_in`` while ``locked`` is low. Once ``locked`` is set,
every write is ignored until the next reset.

3 Electrical characteristics
============================

The corners are the locked ones of the specification: tt at 1.80 V and 27 C,
ss at 1.62 V and -40 C with high resistors and capacitors, and ff at 1.98 V and
105 C with low resistors and capacitors. Rows that name other temperatures run
at the corner's process and supply and at each temperature given. Unless a row
says otherwise, VIN is driven through 1 kohm, VCM through 100 ohm, every output
is loaded by 5 pF and 1 Mohm, and the code is the one that the trim procedure
(section 5) finds for that die at 27 C and 1.8 V in the same bench.

3.1 Filter
----------

The figures below come from ``signoff run signoff/ramuf.toml`` in ``make
test``, which ended SIGNOFF OPEN (the unmet rows are in section 9), with the
DDTA and the bias cell as their Magic extractions in all five instances
(extracted). Each gives the bench that made it, and the tt / ss / ff column is
at each corner's own temperature unless the condition names others.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 12 12

   * - parameter
     - condition
     - tt / ss / ff
     - limit
     - bench
   * - outputs matching their ideal form
     - trimmed code
     - 5 / 5 / 5 of 5
     - 5
     - function
   * - BP fo, Q
     - trimmed code
     - 80.45 kHz, 1.008 (tt, code 12)
     - -
     - function
   * - BS depth between 0.9 and 1.1 fo
     - trimmed code
     - -54.2 / -33.9 / -44.1 dB
     - -30 dB
     - function
   * - worst output delay against the ideal
     - trimmed code
     - 49.5 / 80.1 / 50.4 ns
     - -
     - function
   * - worst output offset from VCM
     - -40, 27, 105 C
     - 6.7 / 9.1 / 9.7 mV
     - 20 mV
     - function
   * - worst output offset from VCM, mismatch (unmet)
     - tt, 10 seeds
     - 6.7 to 56.2 mV
     - 20 mV
     - function
   * - LP at the end of each half period against the input, +-200 mV
       square wave at 10 kHz, 10 ns edges, eight half periods
     - trimmed code
     - 0.03 / 0.03 / 0.60 dB
     - 1 dB
     - step
   * - worst output offset 150 us after those eight half periods
     - trimmed code
     - 0.04 / 0.00 / 12.33 mV
     - 20 mV
     - step
   * - trimmed code
     - trimmed at 27 C, 1.8 V
     - 12 / 2 / 27
     - 0 to 31
     - trim
   * - trimmed BP fo
     - 27 C, corner supply
     - 80.45 / 80.53 / 80.13 kHz
     - 77.6 to 82.4 kHz
     - trim
   * - trimmed BP fo
     - -40 C and 105 C, 27 C code
     - 76.41 to 82.42 kHz
     - 70.4 to 89.6 kHz
     - trim
   * - BP Q at the trimmed code
     - -40, 27, 105 C
     - 1.000 to 1.022
     - 0.9 to 1.1
     - trim
   * - trimmed BP fo and Q, mismatch
     - tt, 10 seeds
     - 79.14 to 80.40 kHz, 0.993 to 1.029
     - as above
     - trim
   * - BP fo over the AP crossing against k_ap
     - 27 C
     - -0.08 / +0.42 / -0.41 %
     - +-0.5 %
     - trim
   * - BP fo over the AP crossing against k_ap, mismatch
     - tt, 10 seeds, 27 C
     - -0.174 to -0.018 %
     - +-0.5 %
     - trim
   * - LP THD, 10 kHz, 200 mV peak
     - -40, 27, 105 C
     - 0.027 / 0.058 / 0.115 % worst
     - 1 % (0.3 % stretch)
     - thd
   * - LP noise, 1 to 100 kHz
     - 105 C
     - 101.1 / 101.2 / 106.4 uVrms
     - 150 uVrms
     - noise
   * - supply current
     - 1.8 V
     - 372.5 uA (tt)
     - 400 uA
     - supply
   * - least phase margin of the five w followers
     - -40, 27, 105 C; 1.62 and 1.98 V; each pin at 0, 0.2, 0.5, 1, 2 and
       5 pF beside 1 Mohm
     - 69.1 / 75.4 / 62.8 deg
     - 55 deg
     - stability
   * - least phase margin of the five DDA loops
     - -40, 27, 105 C
     - 74.7 / 75.1 / 66.9 deg
     - 55 deg
     - stability
   * - least phase margin of the V-to-I loops of xhp and xbp
     - -40, 27, 105 C
     - 71.1 / 84.3 / 56.1 deg
     - 55 deg
     - stability
   * - start-up, VDD at 90 % to every output within 20 mV
     - -40 and 105 C
     - 2.9 / 5.5 / 1.9 us
     - 1000 us
     - startup
   * - floating-gate offset, VCM settling 100 us after VDD
     - -40 C
     - 1.24 / 0.93 / 1.62 mV
     - 10 mV
     - vcm_last

The supply current is simulated on the extracted cells, which the row's
schematic condition covers.

The supply rejection comes from an AC run of the trimmed filter with 1 V of
ripple on VDD and VIN held at VCM (``make psrr``, tt, code 12, extracted). No
row holds it. The table below gives the ratio of the ripple to the output.

.. list-table::
   :header-rows: 1

   * - output
     - 1 kHz
     - 80 kHz
   * - LP
     - 32.7 dB
     - 33.7 dB
   * - BP
     - 62.8 dB
     - 28.6 dB

3.2 Trim register
-----------------

The register's figures come from the ``logic`` and ``flow`` benches of the same
run, which have no process corner of their own. The table below gives them.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - limit
   * - cycles that differ from the reference model (12,199 cycles, directed
       case and three seeds)
     - 0
     - 0
   * - outputs X or Z after reset
     - 0 of 6
     - 0
   * - routing violations (ORFS, sky130hd)
     - 0
     - 0
   * - worst setup slack, slow and fast corners with a 5 % derate
     - 13.04 ns
     - 0 ns
   * - worst hold slack, slow and fast corners with a 5 % derate
     - 0.11 ns
     - 0 ns
   * - clock period
     - 20 ns
     - 20 ns
   * - cells, core area
     - 72, 587 um2
     - -

4 Typical curves
================

The curves of this section come from the extracted DDTA (``make bode`` and
``make plots``, after the ``make test`` whose figures section 3 gives).

The Bode plot below is the function bench at tt with its trimmed code, 12, on
the extracted DDTA (``make bode``).

.. image:: bode.png

The trimmed BP fo over temperature below holds the 27 C code of each corner at
that corner's supply (trim bench, extracted).

.. image:: fo_temperature.png

The LP THD below is the model's, swept against amplitude at 10 kHz and against
frequency at 200 mV peak at tt and 27 C, with the thd bench's transistor point
at 10 kHz and 200 mV beside it (``make plots``). The model carries the DDTA's
static transfer through the filter and leaves out its dynamic errors. The
amplitude sweep stops at 250 mV peak, inside the span over which the model
bench fits that transfer.

.. image:: thd.png

The sweep gave the values below.

.. list-table::
   :header-rows: 1

   * - amplitude, frequency
     - LP THD, model
   * - 50 mV, 10 kHz
     - 0.0028 %
   * - 100 mV, 10 kHz
     - 0.0057 %
   * - 150 mV, 10 kHz
     - 0.0088 %
   * - 200 mV, 10 kHz
     - 0.0122 % (thd bench, transistors: 0.0117 %)
   * - 250 mV, 10 kHz
     - 0.0163 %
   * - 200 mV, 1 kHz
     - 0.0123 %
   * - 200 mV, 20 kHz
     - 0.0119 %
   * - 200 mV, 40 kHz
     - 0.0102 %

The LP noise density at tt and 105 C is given below, from the noise bench's
``.noise`` run on the extracted filter and from the model (``make plots``).

.. image:: noise.png

5 Trim
======

5.1 Procedure
-------------

The production procedure (``python/ramuf/trim.py``) runs at 27 C and 1.8 V from
reset, which gives code 16. It finds the AP -180 degree crossing on the
unwrapped phase and multiplies it by ``k(f) = 1 + (k_ap - 1) f / 80 kHz``, with
``k_ap = 1.0069``, the middle of the BP fo over AP crossing ratios of the
extracted filter at the three corners, to estimate BP fo, because the lag of
xap and of the followers puts the crossing below BP fo. It
then applies

    ``code = round((37 + 16) fo / 80 kHz - 37)``,

clamped to 0 to 31 with the clamp flagged, recomputes the code once from a
measurement at that code, and verifies with a last measurement, which fails the
die outside 1.5 % of 80 kHz. The code then goes to the system's non-volatile
memory. One code step moves fo by 1.5 to 2.7 %, and the codes span 0.755 to
1.388 times the resistance of code 12.

5.2 Yield
---------

The model's trim yield is 100 % of 200 draws at tt (``model`` bench, row
``trim_yield``, in ``make test``): every draw trimmed to within -0.96 to
+1.19 % of 80 kHz at 27 C, none clamped and none failed the procedure's
verification. Each draw is the typical model with its parameters moved by the
one-sigma spreads below, drawn with a fixed seed and trimmed by the same Python
procedure with the model as its die.

.. list-table::
   :header-rows: 1

   * - spread
     - one sigma
     - obtained from
   * - Rset unit, every Rset of the die together
     - 4.66 %
     - the kit's low and high res_high_po corner files, read as three sigma
   * - MIM unit, C1 and C2 together
     - 3.83 %
     - the kit's low and high MIM corner files, read as three sigma
   * - Rset of xhp and of xbp, each on its own
     - 0.21 %
     - 40 strings of 49 units under the kit's mismatch model, one run
   * - C1 and C2, each on its own
     - 0.003 %
     - 40 arrays of four units under the kit's mismatch model, one run
   * - tracking of each DDTA input
     - 0.00078
     - 8 DDTA copies under the kit's mismatch model, one run
   * - first pole of each DDA
     - 0.23 ns
     - the same copies
   * - o current against z/Rset of xhp and of xbp
     - 1.83 %
     - the same copies, less the Rset string's own spread
   * - MOS process, every DDTA of the die together: tracking a1 and a2
     - -0.000045
     - one DDTA at the kit's ss and ff MOS corners, read as three sigma
   * - MOS process: first pole of each DDA
     - under 0.005 ns
     - the same two runs
   * - MOS process: o current against z/Rset
     - -0.25 %
     - the same two runs

The MOS process is one normal draw a die, shared by the five DDTAs, that
moves their tracking, first pole and o current together along the line from
the kit's ss to its ff corner. Resistors and capacitors keep their own
process draws, so the MOS draw holds what the trim cannot remove, the BP fo
over AP crossing ratio that sets the procedure's estimate. The figures above
are toward ff, from the same run.

6 Power-up, reset and the trim code
===================================

RST_N must stay low until 20 us after VDD, VCM, IBIAS and the VIN common mode
have all settled. While it is low, every pseudo-resistor is shorted, so the
floating gates settle to the mean of their inputs within microseconds. After
release the pseudo-resistors hold them there. From VDD at 90 % with RST_N
released 20 us later, every output is within 20 mV of its operating point
after 5.5 us at most (section 3.1). With VCM arriving 100 us after VDD, the
gates end within 1.6 mV of the mean of their inputs.

The trim register comes out of reset with code 16 and ``locked`` low. Its
release passes through two flip-flops, so a write on either of the first two
rising edges of clk after ``rst_n`` rises is lost. After every reset the system
waits at least three clock edges, then writes the production code from its
non-volatile memory with ``lock`` high. The code is then fixed until the next
reset, and a stray write cannot change it.

7 Layout
========

The DDTA is drawn by one Magic Tcl script (``layout/ramuf_ddta.tcl``) from the
kit's device generators, and measures 29,511 um2 (159.5 by 185.0 um). The
same script draws the bias cell, 822 um2. Both pass the kit's KLayout and Magic
DRC and LVS (``signoff run signoff/ramuf_ddta.toml``). The MI-MOST pair is
drawn in common centroid with dummies, the four input MIMs as a 2 by 2 array
with each gate on a diagonal, and the follower pair in an isolated p-well. The
Rset string runs as one row of 68 units with a dummy at each end. Each tap
leaves on its own short strap to its level-0 switches. The force tree stands
as one band above the string, with level 0 at the taps, and the sense tree
lies below it. The Rset mirrors, the sinks and the class-AB stacks are interdigitated
between dummies, the Z and VBN buses keep clear of the input MIMs and the
Miller capacitor, and metal5 straps feed VDD and VSS to every upper leaf. The
integrating capacitors are eight 69 by 69 um MIM units at the filter level.

.. image:: layout.png

8 Model
=======

8.1 Equations
-------------

The model (``python/ramuf/model.py``) solves the filter from each DDTA's
errors, following the non-ideal analysis of "Mixed-Mode Universal Filter Using
Differential Difference Transconductance Amplifiers" (M. Kumngern et al.),
section 2.2, Non-Ideality Analysis. Each DDTA has its tracking gains from y to
z with a first pole, its follower gain and pole, its o current against z/Rset
with a pole, the Ro//Co of its o terminal, and the admittance of its y
inputs. With ``g = gamma/Rset`` for xhp and xbp and the node totals Cx and Gx
of each integrating node, the denominator to second order in s is

    ``d2 = Cx1 Cx2 - k_damp t_damp Cx2``

    ``d1 = Cx1 Gx2 + Cx2 Gx1 + k_damp Cx2 - k_damp t_damp Gx2 - k_loop t_loop``

    ``d0 = Gx1 Gx2 + k_damp Gx2 + k_loop``

with ``k_damp = g_hp a_hp1 a_bs2``, ``k_loop = g_hp g_bp a_hp2 a_bp1`` and the
summed first poles ``t_damp`` and ``t_loop`` of each loop, so that
``w0^2 = d0/d2`` and ``Q = sqrt(d0 d2)/d1``. The responses themselves are
evaluated in full, and BP fo and Q are read from them as the benches read
them. The noise of each DDTA (at z, at w and out of o) is carried to LP
through the filter's transfer functions and integrated from 1 to 100 kHz.
The distortion comes from the DDTA's static transfer, read on a slow ramp of
y1 and on a common ramp of y1 and y2 and fitted by polynomials, and from the
conduction of the floating gates' pseudo-resistors, in a time-domain solution
of the filter. The pair's common mode follows y1, so each DDTA's z takes the
difference term at y1 - y2 + y3 and the common-mode term at y1.

8.2 Parameters
--------------

The ``model`` bench takes every parameter from block benches that it runs
itself at the corner: one DDTA with the bias cell in its filter loads (AC at
80 kHz for each input and the o terminal, o current at every code, ``.noise``
at z, w and o, and the ramp), the Rset unit and the MIM unit. The capacitor
units and the trim wiring of each instance are read from ``spice/ramuf.spice``.
The DDTA is its extraction, as in every other bench.

8.3 Agreement
-------------

The ``model`` bench trims the transistor filter with the production procedure
and compares BP fo at that code with the model's at the same code (row
``model_fo``, at most 2 %). The table below gives the figures of the model
against the transistors, from ``make test``; the thd bench runs the model at its own die, code,
temperature and supply (row ``model_thd_agreement``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - BP fo at the procedure's code, model against transistors
     - -0.11 %
     - -0.51 %
     - +0.16 %
   * - BP Q, model / transistors
     - 0.999 / 1.008
     - 0.998 / 1.022
     - 1.003 / 1.002
   * - model's own trimmed BP fo at 27 C (row ``model_trim_fo``, ``model_trim``
       bench)
     - 80.36 kHz
     - 80.12 kHz
     - 80.27 kHz
   * - LP noise at 105 C, model / noise bench
     - 100.8 / 101.1 uVrms
     - 87.6 / 101.2 uVrms
     - 123.4 / 106.4 uVrms
   * - LP THD at 105 C, model in the steady state (row ``model_thd``)
     - 0.010 %
     - 0.046 %
     - 0.127 %
   * - LP THD at 105 C, model over the thd bench's window / thd bench
     - 0.029 / 0.027 %
     - 0.061 / 0.058 %
     - 0.112 / 0.115 %

At tt and 105 C the model's noise splits into 28.5 uVrms from xbs's z, 58.8
and 69.1 uVrms from the o currents of xhp and xbp, and 33.5 uVrms from xlp's
follower output. At ss the model reads 13.4 % below the noise bench, and at
ff 16.0 % above it; no row compares the two. A circuit slip moves the model
and the transistors alike, so the model also holds its own figures to the
specification's limits (rows ``model_trim_fo``, ``model_noise`` and
``model_thd``).

9 Known limits
==============

The list below gives what is not met or not covered, each with its figure. The
first four are rows of ``signoff/pending``, each after three recorded attempts
(design notes, section 9).

- The DDTA's y-to-o phase at the fo of each code spans -0.684 to +0.594
  degrees over tt, ss and ff against +-0.3 (``ddta_io_phase``). The V-to-I
  loop's lag grows as the code falls, and one lead capacitor cannot follow it.
  The filter rows at each corner's trimmed code hold all the same.
- The capacitance on F reaches 0.285 pF at code 31 at ss against the plan's
  0.2 pF (``f_capacitance``), 0.211 pF at tt and 0.199 pF at ff. The PMOS
  loop pair's gate and its route add about 14 fF.
- The least Vds - Vdsat over the DDTA's saturated devices at the signal
  peaks is -92.3 mV at ff and 105 C and -31.7 mV at tt and 105 C, where the
  V-to-I's pull-up cascode leaves saturation at the low peak, and at most
  5.6 mV elsewhere, where the Rset mirror sits at the edge of saturation under
  its high-threshold cascodes (the input FVF tail at ss and 105 C), against
  50 mV (``saturation_margin``).
- The worst output offset under mismatch exceeds 20 mV: 56.2 mV on the
  extraction of the drawn DDTA over 10 samples at tt, 6 of them over
  (``output_offset_mismatch``).
- The current outputs, the current input, the 40 kHz centre and the whole
  macro's layout are not built yet.
- THD against amplitude and frequency comes from the model only; the
  transistors were run at 10 kHz and 200 mV. The model's static transfer is
  fitted over +-0.28 V at a DDTA input, the reach of a sine of 200 mV peak,
  so the amplitude sweep of section 4 stops at 250 mV peak. The model says
  nothing of steps, which take HP's z to 0.39 V; the ``step`` bench judges
  them on the transistors.
- After eight half periods of the +-200 mV square wave at ff and 105 C, LP
  is 12.3 mV and AP 9.6 mV from their operating points 150 us after VIN
  returns to VCM, and LP's level at the end of each half period rises by 3.1
  to 3.9 mV a period while the square wave runs. Both are within the rows'
  limits after eight half periods. A longer square wave at ff, 105 C and
  1.98 V keeps moving LP and AP, so that LP's level then misses 1 dB and both
  outputs end more than 20 mV from their operating points.
- The model's LP noise at 105 C reads 13.4 % below the noise bench at ss and
  16.0 % above it at ff (section 8.3); no row compares the two.
- Noise figures come from ``.noise``. The transistors' noise is silent in a
  transient run, and the reset switches are static in normal operation.
- The kit's DRC deck was not run on the routed trim register, and the flow's
  own LVS was not run. Antenna rules are not run by the sign-off.
