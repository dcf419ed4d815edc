# ============================================================================
# command.py    Shared parts of the command benches
# ============================================================================
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


# ramuf_ddta pins in order
DDTA_PINS = "VDD VSS VBP RSTN VCM EN Y1 Y2 Y3 Z W O T0 T1 T2 T3 T4".split()


def filter_instances() -> list[tuple[str, dict[str, str]]]:
    """(instance, {pin: net}) of the five DDTAs in spice/ramuf.spice."""
    found = []
    for line in (ROOT / "spice" / "ramuf.spice").read_text().splitlines():
        words = line.split()
        if len(words) == len(DDTA_PINS) + 2 and words[-1] == "ramuf_ddta":
            found.append((words[0].lower(), dict(zip(DDTA_PINS, words[1:-1]))))
    if len(found) != 5:
        raise SystemExit(f"spice/ramuf.spice: expected five ramuf_ddta instances, found {len(found)}")
    return found


def bias_instance() -> str:
    """The instance name of the bias cell in spice/ramuf.spice."""
    found = [line.split()[0].lower() for line in (ROOT / "spice" / "ramuf.spice").read_text().splitlines()
             if line.split() and line.split()[-1] == "ramuf_bias"]
    if len(found) != 1:
        raise SystemExit(f"spice/ramuf.spice: expected one ramuf_bias instance, found {len(found)}")
    return found[0]


# macro pins that the harness names in lower case
MACRO_PINS = {"VIN": "vin", "VCM": "vcm"}


def harness_net(name: str) -> str:
    """A net of spice/ramuf.spice as the harness's XDUT instance shows it."""
    return MACRO_PINS.get(name, f"xdut.{name.lower()}")


def netlist_names(text: str) -> str:
    """`text` with the MI-MOST gate nodes named as this run's netlist names them.

    Magic's extraction flattens the input leaf's G1 and G2 to xin_g1 and
    xin_g2, the benches' spelling; the schematic keeps the path, xin.g1.
    """
    path = Path(environment("SIGNOFF_NETLIST"))
    try:
        netlist = path.read_text(errors="replace").lower()
    except OSError as exc:
        raise SystemExit(f"cannot read the run's netlist {path}: {exc}") from None
    if re.search(r"\bxin_g[12]\b", netlist):
        return text
    return re.sub(r"\.xin_g([12])\b", r".xin.g\1", text)


def floating_gates() -> list[tuple[str, str, tuple[str, str]]]:
    """(label, gate node, its two input nets) for both MI-MOST gates of every DDTA."""
    found = []
    for instance, pins in filter_instances():
        found.append((f"{instance}_g1", netlist_names(f"xdut.{instance}.xin_g1"),
                      (harness_net(pins["Y1"]), harness_net(pins["Y3"]))))
        found.append((f"{instance}_g2", netlist_names(f"xdut.{instance}.xin_g2"),
                      (harness_net(pins["Y2"]), harness_net(pins["Z"]))))
    return found


def filter_harness() -> str:
    """The filter, its pin loads and steady supplies, with $ROOT filled in."""
    text = ""
    for part in ("harness.inc", "supplies.inc"):
        text += (ROOT / "benches" / part).read_text()
    return netlist_names(text.replace("$ROOT", str(ROOT)))
