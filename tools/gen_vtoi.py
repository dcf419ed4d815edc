#!/usr/bin/env python3
# ============================================================================
# gen_vtoi.py    Types out the V-to-I cell netlist
# ============================================================================
"""Usage: gen_vtoi.py OUT.cir [name=value ...]"""
import sys
from collections import defaultdict

S = dict(
    mp_w=16, mp_l=2,         # mirror PMOS
    cd_w=40, cd_l=10,        # drive node MOS capacitor
    mpc_w=16, mpc_l=1,       # PMOS cascodes
    mn_w=2, mn_l=2, mn_n=2,  # sinks, lines per side
    mnc_w=4, mnc_l=0.5,      # NMOS cascodes
    pair_w=4, pair_l=0.5,
    load_w=0.5, load_l=1,
    load_model="pfet_01v8_lvt",
    tail_w=1, tail_l=2,
    bn_w=0.42, bn_l=8,       # cascode_n diode
    bnsrc_w=1,               # PMOS copy feeding it (L=2)
    bp_w=0.5, bp_l=4,        # cascode_p diode
    bpsrc_w=0.5,             # NMOS copy feeding it (L=2)
    sw_p_w=25, sw_p_n=4, sw_p_l=0.35,
    sw_n_w=5, sw_n_l=0.42,
    ru_l=3.225,
    cf=(17, 17),             # (w, l) of the Z to O lead MIM, or None
)
for arg in sys.argv[2:]:
    k, v = arg.split("=")
    S[k] = eval(v)

lines = []
terms = defaultdict(int)
PINS = "VDD VSS VCM VBP VBN Z FB F O T0 T1 T2 T3 T4".split()


def fmt(x):
    return f"{x:.4g}"


def mos(name, d, g, s, b, model, w, l):
    a = w * 0.29
    p = 2 * (w + 0.29)
    lines.append(f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} L={fmt(l)} W={fmt(w)} nf=1 "
                 f"ad={fmt(a)} as={fmt(a)} pd={fmt(p)} ps={fmt(p)}")
    for n in (d, g, s, b):
        terms[n] += 1


def comment(text):
    lines.append(f"* {text}")


def blank():
    lines.append("")


def rule(title):
    lines.append("* " + "-" * 76)
    lines.append(f"* {title}")
    lines.append("* " + "-" * 76)


rule("loop amplifier")
comment("low threshold pair, keeps the tail in saturation with Z at 0.65 V")
mos("XM1", "ota_mirror", "FB", "ota_tail", "VSS", "nfet_01v8_lvt", S["pair_w"], S["pair_l"])
mos("XM2", "drive", "Z", "ota_tail", "VSS", "nfet_01v8_lvt", S["pair_w"], S["pair_l"])
comment("load mirror, low threshold so its gate sits near the Rset mirror's")
mos("XM3", "ota_mirror", "ota_mirror", "VDD", "VDD", S["load_model"], S["load_w"], S["load_l"])
mos("XM4", "drive", "ota_mirror", "VDD", "VDD", S["load_model"], S["load_w"], S["load_l"])
comment(f"tail, VBN copy at {5 * S['tail_w'] / 2:g} uA")
mos("XM5", "ota_tail", "VBN", "VSS", "VSS", "nfet_01v8", S["tail_w"], S["tail_l"])
blank()

rule("Rset current mirror")
comment("long channel, strong inversion, Vov 0.21 V")
mos("XM6", "source_f", "drive", "VDD", "VDD", "pfet_01v8_lvt", S["mp_w"], S["mp_l"])
mos("XM7", "source_o", "drive", "VDD", "VDD", "pfet_01v8_lvt", S["mp_w"], S["mp_l"])
comment("loop compensation")
mos("XM56", "VDD", "drive", "VDD", "VDD", "pfet_01v8", S["cd_w"], S["cd_l"])
comment("drains held equal; L=1 gives Ro near 40 Mohm at O")
mos("XM8", "F", "cascode_p", "source_f", "VDD", "pfet_01v8_lvt", S["mpc_w"], S["mpc_l"])
mos("XM9", "O", "cascode_p", "source_o", "VDD", "pfet_01v8_lvt", S["mpc_w"], S["mpc_l"])
comment(f"I0 sinks, VBN copies at {5 * S['mn_w'] * S['mn_n'] / 2:g} uA per side")
k = 10
for side, node in (("f", "sink_f"), ("o", "sink_o")):
    for i in range(S["mn_n"]):
        mos(f"XM{k}", node, "VBN", "VSS", "VSS", "nfet_01v8", S["mn_w"], S["mn_l"])
        k += 1
comment("sink cascodes")
mos(f"XM{k}", "F", "cascode_n", "sink_f", "VSS", "nfet_01v8", S["mnc_w"], S["mnc_l"]); k += 1
mos(f"XM{k}", "O", "cascode_n", "sink_o", "VSS", "nfet_01v8", S["mnc_w"], S["mnc_l"]); k += 1
blank()

rule("cascode bias")
comment(f"VBP copy at {5 * S['bnsrc_w'] / 4:g} uA")
mos(f"XM{k}", "cascode_n", "VBP", "VDD", "VDD", "pfet_01v8", S["bnsrc_w"], 2); k += 1
comment("long diode, sink drains near 0.25 V")
mos(f"XM{k}", "cascode_n", "cascode_n", "VSS", "VSS", "nfet_01v8", S["bn_w"], S["bn_l"]); k += 1
comment(f"VBN copy at {5 * S['bpsrc_w'] / 2:g} uA")
mos(f"XM{k}", "cascode_p", "VBN", "VSS", "VSS", "nfet_01v8", S["bpsrc_w"], 2); k += 1
comment("long diode, mirror drains near VDD - 0.38 V")
mos(f"XM{k}", "cascode_p", "cascode_p", "VDD", "VDD", "pfet_01v8_lvt", S["bp_w"], S["bp_l"]); k += 1
blank()

rule("Rset")
# nodes: F, r1..r67, VCM; fixed 37 then 16 8 4 2 1
nodes = ["F"] + [f"r{i}" for i in range(1, 68)] + ["VCM"]
comment("unit resistors, about 1.02 kohm with heads")
for i in range(68):
    a, b = nodes[i], nodes[i + 1]
    lines.append(f"XR{i + 1} {a} {b} VSS sky130_fd_pr__res_high_po_1p41 L={fmt(S['ru_l'])}")
    terms[a] += 1
    terms[b] += 1
blank()

rule("segment switches")
seg = [(4, 16, 37, 53), (3, 8, 53, 61), (2, 4, 61, 65), (1, 2, 65, 67), (0, 1, 67, 68)]
comment("The PMOS carries each switch at 1.62 V, so its well sits on the VCM-side terminal.")
for bit, units, top, bottom in seg:
    a, b = nodes[top], nodes[bottom]
    for i in range(S["sw_p_n"]):
        mos(f"XM{k}", a, f"T{bit}", b, b, "pfet_01v8_lvt", S["sw_p_w"], S["sw_p_l"]); k += 1
    mos(f"XM{k}", a, f"T{bit}_n", b, "VSS", "nfet_01v8_lvt", S["sw_n_w"], S["sw_n_l"]); k += 1
blank()
comment("bit inverters")
for bit, *_ in seg[::-1]:
    mos(f"XM{k}", f"T{bit}_n", f"T{bit}", "VDD", "VDD", "pfet_01v8", 0.84, 0.15); k += 1
    mos(f"XM{k}", f"T{bit}_n", f"T{bit}", "VSS", "VSS", "nfet_01v8", 0.42, 0.15); k += 1
blank()

if S["cf"]:
    rule("lead from Z to O")
    comment("Cf adds s Cf z to o, a lead of Cf/C1 at fo that cancels the DDA lag of the damping loop.")
    comment("It sits outside the V-to-I loop, which a capacitor on F would slow.")
    w, l = S["cf"]
    lines.append(f"XC1 O Z sky130_fd_pr__cap_mim_m3_1 W={fmt(w)} L={fmt(l)}")
    terms["O"] += 1
    terms["Z"] += 1
    blank()

rule("wire loads")
for n in sorted(terms, key=lambda x: (len(x), x)):
    if n in PINS and n != "F":
        continue
    c = 0.5 * terms[n] + 1
    lines.append(f"Cw_{n} {n} VSS {c:g}f")

head = f"""* ============================================================================
* ramuf_ddta_vtoi.cir    Rset V-to-I converter with trim segments
* ============================================================================
* Generated by tools/gen_vtoi.py
.subckt ramuf_ddta_vtoi {' '.join(PINS)}
*.PININFO VDD:B VSS:B VCM:B VBP:I VBN:I Z:I FB:I F:B O:O T0:I T1:I T2:I T3:I T4:I
"""
with open(sys.argv[1], "w") as out:
    out.write(head + "\n".join(lines) + "\n.ends\n")
