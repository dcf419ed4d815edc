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
loop. The instance table is:

| instance | y1 | y2 | y3 | o |
|---|---|---|---|---|
| xbs | VIN | x1 | VCM | VCM |
| xhp | z_bs | x2 | VCM | x1 |
| xbp | x1 | VCM | VCM | x2 |
| xlp | x2 | VCM | VCM | VCM |
| xap | z_bs | z_bp | VCM | VCM |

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

The table below gives the main figures of the schematic netlists in ngspice,
with the bench that made each one. Every figure is from the schematic; no layout
is drawn yet, so none is extracted and no model exists yet. The full list of
rows, met and unmet, is printed by `make test`, and unmet rows stand in
`signoff/pending`.

| figure | value | limit | run |
|---|---|---|---|
| outputs matching their ideal form, tt | 5 of 5 | 5 | `function` at tt |
| BP fo at code 12, tt | 79.69 kHz | - | `function` at tt |
| Q, tt | 0.973 | 0.9 to 1.1 | `function` at tt |
| BS depth, tt | -36.1 dB | -30 dB | `function` at tt |
| trimmed BP fo, 27 C and the corner's supply (tt / ss / ff) | 79.69 / 81.18 / 79.86 kHz | 77.6 to 82.4 kHz | `trim` |
| trimmed code (tt / ss / ff) | 12 / 1 / 27 | 0 to 31 | `trim` |
| LP THD, 10 kHz, 200 mV, tt 27 C | 0.014 % | 1 % | `thd` |
| LP noise, 1 to 100 kHz, tt 105 C | 316 uVrms, not met | 150 uVrms | `noise` |
| supply current, tt | 408 uA, not met | 400 uA | `supply` |
| least phase margin, DDA / follower / V-to-I, tt 27 C | 72.9 / 68.9 / 61.5 degrees | 55 degrees | `stability` |
| start-up settling, tt, worst of -40 and 105 C | 24.0 us | 1000 us | `startup` |

## 4 Getting started

The project needs `signoff`, the sign-off tool of this project, on the PATH,
together with ngspice, xschem, GNU make and gawk, Python 3 with numpy, scipy,
matplotlib and pytest, and the sky130A PDK under `$PDK_ROOT`. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; any other verdict is not.

To run the filter at the typical corner and write its Bode plot to
`doc/bode.png`:

```
make bode
```

To run every test, the Python tests and then `signoff run` on each configuration
in `signoff/`:

```
make test
```

`.ci/run` installs the packages that these need and then runs `make test`.

![Bode plot at tt](doc/bode.png)

## 5 Contents

The sources are arranged as below.

| path | contents |
|---|---|
| `cells/` | leaf subcircuits of the DDTA and the bias cell |
| `xschem/` | schematics and symbols made from `cells/` by `tools/cir2sch.py` |
| `spice/ramuf.spice` | the filter, hand-written |
| `benches/` | ngspice decks and their scripts |
| `python/ramuf/` | trim procedure and measurement code |
| `tests/` | pytest tests and their cases |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes and plots |
