# ============================================================================
# l1_gate_offset.py    Floating-gate offsets of the filter at three temperatures
# ============================================================================
import sys
from pathlib import Path

from command import ROOT, environment, filter_harness, filter_instances, floating_gates, harness_net

sys.path.insert(0, str(ROOT / "python"))

from ramuf.ngspice import run_ngspice
from ramuf.spicedata import read_log_values
from ramuf.worst import highest

TEMPERATURES = (-40, 27, 105)

# Private n-well of each pseudo-resistor, area and perimeter as drawn by
# layout/ramuf_ddta.tcl. The well's junction to the substrate is in no device
# model and no extraction, so the kit's ps2nw diode is added to every well here.
WELL_AREA_UM2 = 13.94
WELL_PERIMETER_UM = 16.86
WELLS = ("Y1", "Y2", "Y3", "Z")
PS2NW = "sky130_fd_pr__model__parasitic__diode_ps2nw"


DECK = """\
* gate_offset_{temp}.sp    Filter operating point at {temp} C
.include {header}
.temp {temp}
.include {netlist}
{harness}
.include {pdk}/sky130A/libs.tech/ngspice/parasitics/{ps2nw}.model.spice
.param {ps2nw}__ajunction_mult={area_mult} {ps2nw}__pjunction_mult={perimeter_mult}
{wells}
VIN  vin_src 0 dc {{vcm}}
VRST rst_src 0 {{vdd}}

.control
op
{prints}
.endc
.end
"""


def junction_multipliers(process: str) -> tuple[str, str]:
    """The corner's ps2nw capacitance multipliers from the kit's own corner file."""
    path = Path(environment("PDK_ROOT")) / "sky130A" / "libs.tech" / "ngspice" / "corners" / process / "nonfet.spice"
    values = {}
    for line in path.read_text().splitlines():
        words = line.replace("+", " ").split()
        if len(words) >= 3 and words[0].startswith(PS2NW + "__") and words[1] == "=":
            values[words[0][len(PS2NW) + 2:]] = words[2]
    try:
        return values["ajunction_mult"], values["pjunction_mult"]
    except KeyError:
        raise SystemExit(f"l1_gate_offset: {path} gives no ps2nw multipliers") from None


def well_diodes() -> str:
    """One ps2nw diode for each private well, on the y input that the well is tied to."""
    lines = []
    for instance, pins in filter_instances():
        for well in WELLS:
            lines.append(f"dwell_{instance}_{well.lower()} 0 {harness_net(pins[well])} {PS2NW} "
                         f"area={WELL_AREA_UM2} pj={WELL_PERIMETER_UM}")
    return "\n".join(lines)


def main() -> int:
    folder = Path(environment("SIGNOFF_DIR"))
    harness = filter_harness()
    table = floating_gates()
    area_mult, perimeter_mult = junction_multipliers(environment("SIGNOFF_PROCESS"))
    wells = well_diodes()

    prints = []
    for label, gate, (first, second) in table:
        prints.append(f"let {label} = 1e3*(v({gate}) - (v({first}) + v({second}))/2)")
        prints.append(f'echo "{label} = $&{label}"')

    worst = {}
    for temp in TEMPERATURES:
        name = f"gate_offset_{temp}"
        deck = DECK.format(temp=temp, header=environment("SIGNOFF_HEADER"),
                           netlist=environment("SIGNOFF_NETLIST"), harness=harness,
                           pdk=environment("PDK_ROOT"), ps2nw=PS2NW, area_mult=area_mult,
                           perimeter_mult=perimeter_mult, wells=wells,
                           prints="\n".join(prints))
        result = run_ngspice(deck, folder, deck_name=f"{name}.sp", log_name=f"{name}.log", raw_files=[])
        values = read_log_values(result.log, [label for label, _, _ in table])
        largest = highest({label: abs(value) for label, value in values.items()})
        print(f"# {temp} C: worst gate {largest.name}, {values[largest.name]:+.3f} mV")
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"gate_offset_{tag}_mv = {largest.value:.4g}")
        worst[temp] = largest.value
    print(f"gate_offset_mv = {highest(worst).value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
