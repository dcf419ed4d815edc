# Ramuf

Ramuf is a second-order universal filter hard macro for the SKY130 process
(sky130A PDK). It gives low-pass, high-pass, band-pass, band-stop and all-pass
voltage outputs from one input around a 0.9 V common mode. The band-pass centre
is 80 kHz with Q = 1 after a one-time production trim by a 5-bit code, from a
1.62 to 1.98 V supply over -40 to 105 C.

The filter is built from five multiple-input MOS (MI-MOST) differential
difference transconductance amplifiers (DDTAs) and two grounded MIM integrating
capacitors. Each DDTA gives `w = y1 - y2 + y3` at a follower output and
`o = (z - VCM)/Rset` as a current, where Rset is `(37 + code)` units of
res_high_po. One trim code scales every Rset alike, so Q does not move with it.
The trim network is transmission gates on a tapped string: F drives the top of
68 units, a force tree returns the selected tap to VCM, and a sense tree reads
it for the V-to-I loop, so the switches carry no current in the sensed path.
The loop's NMOS pair has a PMOS pair beside it for z below that pair's reach,
so a full-scale input step, which takes HP's z 0.39 V from VCM, keeps every
V-to-I in control.

## 1 Block diagram

```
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
```

The inner connections take the z terminals, so no output follower sits in a
loop. Only xhp and xbp drive a capacitor from o, so the V-to-I cells of the
other three are turned off by their enable pin. The instance table is:

| instance | y1 | y2 | y3 | o | V-to-I |
|---|---|---|---|---|---|
| xbs | VIN | x1 | VCM | VCM | off |
| xhp | z_bs | x2 | VCM | x1 | on |
| xbp | x1 | VCM | VCM | x2 | on |
| xlp | x2 | VCM | VCM | VCM | off |
| xap | z_bs | z_bp | VCM | VCM | off |

## 2 Pins

The macro pins are listed below.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | in | 5 uA sourced by the system into an NMOS diode |
| VCM | in | 0.9 V from a buffer of at most 100 ohm, also the Rset return |
| VIN | in | signal around VCM, up to 200 mV peak, from a source of 1 kohm |
| LP, HP, BP, BS, AP | out | voltages around VCM, each loaded by up to 5 pF and 1 Mohm |
| TRIM[4:0] | in | static CMOS trim code; the system keeps the production code in non-volatile memory and writes it again after every reset |
| RST_N | in | low turns every pseudo-resistor on; must stay low until 20 us after VDD, VCM, IBIAS and the VIN common mode have all settled |

## 3 Results

The DDTA and the bias cell are drawn in Magic, and every row below simulates
their extractions in the filter, the DDTA's in all five instances, except where
the row names the schematic. The table gives the main figures with the bench
that made each one in `signoff run signoff/ramuf.toml` (corners tt, ss and ff at
their own temperatures and those the row adds). The model rows come from the
Python model with its parameters from the same corner's block benches. The
datasheet, `doc/datasheet.rst`, gives the full characteristics, curves and
limits. The full list of rows, met and unmet, is printed by `make test`, whose
last run ended SIGNOFF OPEN for both configurations: every row that fails
stands in `signoff/pending` with its figure and reason, together with the parts
not built yet, so neither configuration is signed off.

| figure | value | limit | run |
|---|---|---|---|
| outputs matching their ideal form at the trimmed code (tt / ss / ff) | 5 / 5 / 5 of 5 | 5 | `function` |
| BP fo and Q at the trimmed code 12, tt | 80.45 kHz, 1.008 | - | `function` |
| BS depth (tt / ss / ff) | -54.2 / -33.9 / -44.1 dB | -30 dB | `function` |
| worst output delay against the ideal (tt / ss / ff) | 49.5 / 80.1 / 50.4 ns | - | `function` |
| worst output offset from VCM, every corner and temperature | 9.7 mV (ff, 105 C) | 20 mV | `function` |
| worst output offset from VCM, 10 mismatch seeds at tt (unmet) | 56.2 mV | 20 mV | `function` |
| LP at the end of each of eight half periods of a +-200 mV, 10 kHz square wave (tt / ss / ff) | 0.03 / 0.03 / 0.60 dB | 1 dB | `step` |
| worst output offset 150 us after those eight half periods (tt / ss / ff) | 0.04 / 0.00 / 12.33 mV | 20 mV | `step` |
| trimmed BP fo, 27 C (tt / ss / ff) | 80.45 / 80.53 / 80.13 kHz | 77.6 to 82.4 kHz | `trim` |
| trimmed code (tt / ss / ff) | 12 / 2 / 27 | 0 to 31 | `trim` |
| trimmed BP fo over -40 to 105 C | 76.41 (ff, 105 C) to 82.42 kHz (ss, -40 C) | 70.4 to 89.6 kHz | `trim` |
| BP Q at the trimmed code, every corner and temperature | 1.000 to 1.022 | 0.9 to 1.1 | `trim` |
| trimmed BP fo and Q, 10 mismatch seeds at tt | 79.14 to 80.40 kHz, 0.993 to 1.029 | as above | `trim` |
| LP THD, 10 kHz, 200 mV, worst | 0.115 % (ff, 105 C) | 1 % (0.3 % stretch) | `thd` |
| model LP THD over the transistors', every corner and temperature | 0.76 to 1.09 | 0.67 to 1.5 | `thd` |
| LP noise, 1 to 100 kHz, 105 C (tt / ss / ff) | 101.1 / 101.2 / 106.4 uVrms | 150 uVrms | `noise` |
| supply current, tt | 372.5 uA | 400 uA | `supply` |
| least phase margin, DDA / follower (pins at 0 to 5 pF, 1.62 and 1.98 V) / V-to-I | 66.9 / 62.8 / 56.1 degrees | 55 degrees | `stability` |
| start-up settling, worst of -40 and 105 C | 5.5 us (ss, -40 C) | 1000 us | `startup` |
| model BP fo against the transistors at the procedure's code (tt / ss / ff) | -0.11 / -0.51 / +0.16 % | 2 % | `model` |
| model's own trimmed BP fo, 27 C (tt / ss / ff) | 80.36 / 80.12 / 80.27 kHz | 77.6 to 82.4 kHz | `model_trim` |
| model LP noise, 105 C (tt / ss / ff) | 100.8 / 87.6 / 123.4 uVrms | 150 uVrms | `model` |
| model LP THD, 10 kHz, 200 mV, worst | 0.127 % (ff, 105 C) | 1 % | `model` |
| trim yield, 200 draws of process, MOS process and mismatch at tt | 100 % | 99 % (stretch) | `model` |
| trim register cycles that differ from its reference model | 0 of 12,199 | 0 | `logic` |
| trim register output bits unknown after reset | 0 of 6 | 0 | `logic` |
| trim register routing violations | 0 | 0 | `flow` |
| trim register setup slack at 20 ns (slow / fast) | 13.04 / 15.08 ns | 0 ns | `flow` |
| trim register hold slack (slow / fast) | 0.37 / 0.11 ns | 0 ns | `flow` |

The trim register rows come from Icarus and from one run of the stock
OpenROAD flow on sky130hd, timed with a 5 % derate at the slow corner
(ss, 1.60 V, 100 C) and the fast one (ff, 1.95 V, -40 C). The routed register
has 72 cells, 30 of them taps, in 587 um2.

The drawn DDTA measures 29,511 um2 and the bias cell 822 um2. Both pass DRC
and LVS in `signoff run signoff/ramuf_ddta.toml`, which also holds the DDTA's
own rows on the extraction at tt, ss and ff. The table below gives them.

| figure | value | limit | run |
|---|---|---|---|
| Rset against (37 + code) units, codes 0, 12 and 31 | 0.0002 to 0.0006 % | 0.1 % | `l5_rset` |
| force tree drop at the largest Rset current | 3.9 to 38.3 mV (ss) | 50 mV | `l5_rset` |
| V-to-I loop margin, codes 0 and 31 | 57.2 to 87.6 degrees | 55 degrees | `vtoi_loop` |
| V-to-I o current against its line over z within VCM +-0.42 V, code 0, 1.62 and 1.98 V, every temperature | 1.0 to 3.5 % | 5 % | `vtoi_range` |
| y-to-o phase at the fo of every code (unmet) | -0.684 to +0.594 degrees | 0.3 degrees | `ddta` |
| capacitance on F, worst code (unmet at ss and tt) | 0.199 to 0.285 pF | 0.2 pF | `ddta` |
| least Vds - Vdsat at the signal peaks (unmet) | -92.3 mV (ff, 105 C) to 5.6 mV | 50 mV | `r5_headroom` |
| bias cell copy error, drain at 1.4 V | +5.3 to +7.2 % | 10 % | `bias` |

## 4 Getting started

The project needs `signoff`, the sign-off tool of this project, on the PATH,
together with ngspice, xschem, Magic, Netgen, KLayout, GNU make and gawk,
Python 3 with numpy, scipy, matplotlib and pytest, and the sky130A PDK under
`$PDK_ROOT`. The trim register also needs Icarus Verilog, Yosys, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; any other verdict is not.

To draw the DDTA and the bias cell into `build/layout/` and picture the DDTA
in `doc/layout.png` (the picture needs the klayout Python module, which
`$PYTHON_EXE` has):

```
make layout
$PYTHON_EXE tools/layout_png.py
```

To run the filter at the typical corner and write its Bode plot to
`doc/bode.png`:

```
make bode
```

To sweep the model's LP THD against amplitude and frequency and write the
datasheet's other curves (`doc/thd.png`, `doc/noise.png` and, from the last
`make test`, `doc/fo_temperature.png`), with the sweep's table in
`build/datasheet/thd_sweep.txt`:

```
make plots
```

To run the trim register's Icarus benches into `build/logic/`, and its flow
into `build/flow/` on two threads:

```
make logic
make flow
```

To run every test, the Python tests and then `signoff run` on each configuration
in `signoff/` (the filter and the drawn cells):

```
make test
```

`.ci/run` installs the packages that these need and then runs `make test`.
On a clean clone with 8 cores and an empty HOME it took 37 minutes before
the stability bench swept the pin loads, nearly all of them in `signoff run
signoff/ramuf.toml` (design notes, section 10). With the sweep, clean-clone
`.ci/run`s of this circuit and these benches took 32 and 33 minutes (1,687 and
1,782 s of filter rows) on one machine and 93 minutes on another, against an
aim of 30.

To run the function and trim benches at the crossings of process against
supply and passives, outside CI, with the results in `build/crossings.log`:

```
make crossings
```

![Bode plot at tt, extracted DDTA (make bode)](doc/bode.png)

![Layout of the DDTA (tools/layout_png.py)](doc/layout.png)

## 5 Contents

The sources are arranged as below.

| path | contents |
|---|---|
| `cells/` | hand-written leaf subcircuits of the DDTA and the bias cell |
| `xschem/` | the DDTA sheet, drawn with wires between its four leaf symbols, and the leaf symbols |
| `spice/ramuf.spice` | the filter, hand-written |
| `layout/ramuf_ddta.tcl` | the Magic script that draws the DDTA and the bias cell |
| `rtl/ramuf_trim_reg.sv` | the trim register, SystemVerilog |
| `flow/` | the ORFS settings, constraints and run script of the trim register |
| `benches/` | ngspice decks and their scripts, the crossings configuration, and the trim register's Icarus benches |
| `python/ramuf/` | trim procedure, the filter's model, measurement code and the flow's report reader |
| `tests/` | pytest tests, their cases and the planted faults |
| `tools/` | Bode plot, datasheet curves and layout picture |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
