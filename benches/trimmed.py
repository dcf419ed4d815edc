# ============================================================================
# trimmed.py    Filter benches at the procedure's trimmed code
# ============================================================================
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from command import ROOT, bias_instance, environment, filter_harness, filter_instances, netlist_names

sys.path.insert(0, str(ROOT / "python"))

from ramuf.ngspice import run_ngspice
from ramuf.response import ResponseError, ap_crossing, bp_fo_q
from ramuf.spicedata import read_log_values, read_raw
from ramuf.trim import (
    AP_POINTS_PER_DECADE,
    AP_START_HZ,
    AP_STOP_HZ,
    RESET_CODE,
    TRIM_TEMP_C,
    TRIM_VDD,
    TrimRecord,
    trim,
)

# The later .temp and .param lines override the header's own.
TESTER = f".temp {TRIM_TEMP_C:g}\n.param vdd={TRIM_VDD:g}"

# The specification's supply range
SUPPLY_ENDS = (1.62, 1.98)
ROW = "* row temperature and corner supply"

# ----------------------------------------------------------------------------
# Decks of the tester
# ----------------------------------------------------------------------------
# The filter on this run's header and netlist, at one code
DECK_HEAD = """\
* {name}.sp    Filter {what} at code {code}
.include {header}
{conditions}
.include {netlist}
{harness}
.param code={code}
{nodesets}
VRST rst_src 0 {{vdd}}
"""

SEED_DECK = DECK_HEAD + """\
VIN  vin_src 0 dc {{vcm}}

.control
op
write {name}.raw all
.endc
.end
"""

AC_DECK = DECK_HEAD + """\
VIN  vin_src 0 dc {{vcm}} ac 1

.control
ac dec {points} {start:g} {stop:g}
let vi = v(vin) - v(vcm)
{responses}
write {name}.raw {vectors}
.endc
.end
"""


# Two DDTAs at rest with the bias cell, the V-to-I of one on and of the other
# off, as in the filter; VCM and IBIAS as in the harness
CELL_DECK = """\
* {name}.sp    Two DDTAs at rest at code {code}
.include {header}
{conditions}
.include {netlist}
.param code={code} vcm=0.9 ibias=5u
VDD  vdd   0 {{vdd}}
VCMS vcm   0 {{vcm}}
IIB  vdd   ibias {{ibias}}
VRST rst_n 0 {{vdd}}
{trims}
XB   vdd 0 ibias rst_n rstn ib_on ib_off ib_3 ib_4 ib_5 ramuf_bias
VB3  vdd ib_3 0.9
VB4  vdd ib_4 0.9
VB5  vdd ib_5 0.9
XON  vdd 0 ib_on  rstn vcm vdd vcm vcm vcm z_on  w_on  vcm t0 t1 t2 t3 t4 ramuf_ddta
XOFF vdd 0 ib_off rstn vcm 0   vcm vcm vcm z_off w_off vcm t0 t1 t2 t3 t4 ramuf_ddta
.nodeset v(xon.xin_g1)={{vcm}} v(xon.xin_g2)={{vcm}} v(z_on)={{vcm}}
.nodeset v(xoff.xin_g1)={{vcm}} v(xoff.xin_g2)={{vcm}} v(z_off)={{vcm}}
.options klu

.control
op
write {name}.raw all
.endc
.end
"""


# ============================================================================
# Operating point seed
# ============================================================================


# Nodes that a source sets need no seed, and KLU refuses a .nodeset on vbias,
# where no device but the sources meets the node.
SOURCE_NODES = {"vdd", "vbias", "vcm_src", "vin_src", "rst_src",
                "t0_src", "t1_src", "t2_src", "t3_src", "t4_src"}

# Trim bits and their inverters follow the code. Held at another code's levels
# they fight the sources, and Newton then fails at every code but the seed's.
CODE_NODES = re.compile(r"trim[0-4]|.*\bxvi[._]t[0-4]_n")


class Nodesets:
    """Node voltages of one solved operating point, given back as .nodeset lines.

    From ngspice's own start the DDTAs' bias and loop nodes need gmin stepping
    for each operating point; from these voltages the same point, at any
    code, takes about ten iterations. They steer only where Newton starts.
    """

    _shared: "Nodesets | None" = None

    def __init__(self, voltages: dict[str, float]):
        if not voltages:
            raise SystemExit("trimmed: the seed operating point holds no node voltages")
        self.voltages = voltages

    @classmethod
    def solve(cls, folder: Path, code: int = RESET_CODE, conditions: str = TESTER,
              name: str = "seed_op") -> "Nodesets":
        """The filter's operating point, started from two lone DDTAs'."""
        start = cls.from_cells(folder, code, conditions, f"{name}_cells")
        deck = SEED_DECK.format(name=name, what="operating point", code=code, header=environment("SIGNOFF_HEADER"),
                                conditions=conditions, netlist=environment("SIGNOFF_NETLIST"),
                                harness=filter_harness(), nodesets=start.lines())
        result = run_ngspice(deck, folder, deck_name=f"{name}.sp", log_name=f"{name}.log",
                             raw_files=[f"{name}.raw"])
        return cls.from_raw(result.raw_files[0])

    @classmethod
    def from_cells(cls, folder: Path, code: int, conditions: str, name: str) -> "Nodesets":
        """Each DDTA of the filter and its bias cell seeded from two DDTAs at rest.

        On the filter Newton needs gmin stepping, about 2,500 iterations; two
        lone DDTAs take about 1,500 far cheaper ones, and from their voltages
        the filter's point then takes about a dozen.
        """
        trims = "\n".join(f"VT{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})%2)}}" for bit in range(5))
        deck = CELL_DECK.format(name=name, code=code, header=environment("SIGNOFF_HEADER"),
                                conditions=conditions, netlist=environment("SIGNOFF_NETLIST"), trims=trims)
        result = run_ngspice(netlist_names(deck), folder, deck_name=f"{name}.sp", log_name=f"{name}.log",
                             raw_files=[f"{name}.raw"])
        cells = cls.from_raw(result.raw_files[0]).voltages
        copies = [(f"xdut.{instance}.", "xon." if pins["EN"].upper() == "VDD" else "xoff.")
                  for instance, pins in filter_instances()]
        copies.append((f"xdut.{bias_instance()}.", "xb."))
        voltages = {}
        for target, copy in copies:
            voltages.update({target + node[len(copy):]: value for node, value in cells.items()
                             if node.startswith(copy)})
        return cls(voltages)

    @classmethod
    def from_raw(cls, path) -> "Nodesets":
        """Every node voltage of an operating-point raw file, device-internal nodes left out."""
        plot = read_raw(path).plot(0)
        voltages = {}
        for name in plot.names:
            match = re.fullmatch(r"v\((.+)\)", name)
            node = match.group(1) if match else "#"
            if "#" not in node and node not in SOURCE_NODES and not CODE_NODES.fullmatch(node):
                voltages[node] = float(plot[name].real[0])
        return cls(voltages)

    @classmethod
    def shared(cls, folder: Path) -> "Nodesets":
        """One seed for every run of this bench, solved at its first use."""
        if cls._shared is None:
            cls._shared = cls.solve(folder)
        return cls._shared

    def lines(self, top: str = "xdut.") -> str:
        """Lines for a deck whose filter is the instance `top`, or whose DDTAs
        sit at the top level when `top` is empty."""
        lines = []
        for node, value in self.voltages.items():
            if top != "xdut." and node.startswith("xdut."):
                node = top + node[len("xdut."):]
            lines.append(f".nodeset v({node})={value:.6g}")
        return "\n".join(lines)


# ============================================================================
# Tester
# ============================================================================


class SimulatedDie:
    """The filter at one set of conditions, one AC run for each code.

    The procedure reaches it through `set_code` and `ap_crossing`, which reads
    AP alone, as the tester does; `measure` also reads BP fo and Q, for a
    field run.
    """

    def __init__(self, folder: Path, conditions: str = TESTER, points: int = AP_POINTS_PER_DECADE,
                 nodesets: "Nodesets | None" = None):
        self.folder = folder
        self.conditions = conditions
        self.points = points
        self.nodesets = nodesets
        self.code = RESET_CODE
        self.runs = 0

    def set_code(self, code: int) -> None:
        self.code = int(code)

    def _sweep(self, tag: str, outputs: tuple[str, ...]):
        if self.nodesets is None:
            self.nodesets = Nodesets.shared(self.folder)
        self.runs += 1
        name = f"{tag}_{self.runs:02d}_code{self.code}"
        responses = "\n".join(f"let r_{output} = (v({output}) - v(vcm))/vi" for output in outputs)
        deck = AC_DECK.format(name=name, what="AC", code=self.code, header=environment("SIGNOFF_HEADER"),
                              conditions=self.conditions, netlist=environment("SIGNOFF_NETLIST"),
                              harness=filter_harness(), nodesets=self.nodesets.lines(),
                              points=self.points, start=AP_START_HZ, stop=AP_STOP_HZ,
                              responses=responses, vectors=" ".join(f"r_{output}" for output in outputs))
        result = run_ngspice(deck, self.folder, deck_name=f"{name}.sp", log_name=f"{name}.log",
                             raw_files=[f"{name}.raw"])
        plot = read_raw(result.raw_files[0]).plot("ac")
        return plot.scale.real, plot

    def ap_crossing(self) -> float:
        freq, plot = self._sweep("trim", ("ap",))
        return ap_crossing(freq, plot["r_ap"])

    def measure(self, tag: str) -> tuple[float, float, float]:
        """BP fo, BP Q and the AP crossing, all in Hz but Q."""
        freq, plot = self._sweep(tag, ("bp", "ap"))
        fo, q = bp_fo_q(freq, plot["r_bp"])
        return fo, q, ap_crossing(freq, plot["r_ap"])


def trim_die(folder: Path) -> tuple[TrimRecord, Nodesets]:
    """The production procedure on this die, and the seed for its later runs."""
    nodesets = Nodesets.shared(folder)
    record = trim(SimulatedDie(folder, nodesets=nodesets))
    return record, nodesets


def trim_comments(record: TrimRecord) -> list[str]:
    lines = [f"# trimmed at {TRIM_TEMP_C:g} C and {TRIM_VDD:g} V"]
    for step in record.steps:
        lines.append(f"# code {step.code:2d}: AP crossing {step.f_ap_hz / 1e3:.3f} kHz, "
                     f"fo estimate {step.fo_est_hz / 1e3:.3f} kHz")
    return lines


# ============================================================================
# Bench decks at the trimmed code
# ============================================================================


@dataclass(frozen=True)
class Bench:
    deck: str                         # under benches/
    raws: tuple[str, ...] = ()        # raw files the deck must leave
    echoed: tuple[str, ...] = ()      # figures the deck prints in its log
    post: str | None = None           # script under benches/ that reads the run
    top: str = "xdut."                # where the filter's nodes sit
    ends: "Bench | None" = None       # a deck run again at each supply end, in its own folder


STABILITY_RAWS = tuple(f"stability_{name}.raw" for name in ("bs", "hp", "bp", "lp", "ap"))
FOLLOWER_RAWS = tuple(f"follower_{load}.raw" for load in ("0", "0.2p", "0.5p", "1p", "2p", "5p"))

BENCHES = {
    "function":  Bench("function.sp", ("function_op.raw", "function.raw"), post="function.py"),
    "thd":       Bench("thd.sp", ("thd.raw",), post="thd.py"),
    "noise":     Bench("noise.sp", echoed=("lp_noise_uvrms",), post="noise.py"),
    "stability": Bench("stability.sp", STABILITY_RAWS, post="stability.py", top="",
                       ends=Bench("stability_follower.sp", FOLLOWER_RAWS, top="")),
    "startup":   Bench("startup.sp", ("startup_op.raw", "startup_vcm_first.raw", "startup_vcm_with.raw"),
                       post="startup.py"),
    "supply":    Bench("supply.sp", echoed=("idd_ua",), post="supply.py"),
    "vdd_step":  Bench("vdd_step.sp", ("vdd_step.raw", "vdd_step_low.raw"), post="vdd_step.py"),
    "vcm_last":  Bench("vcm_last.sp", ("vcm_last.raw",), post="vcm_last.py"),
    "psrr":      Bench("psrr.sp", ("psrr.raw",), post="psrr.py"),
    "step":      Bench("step.sp", ("step.raw",), post="step.py"),
}


def inline(text: str) -> str:
    """The deck with $ROOT filled in and the benches' own .inc files written out."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith(".inc"):
            path = Path(words[1])
            if not path.is_file():
                raise SystemExit(f"trimmed: {path} does not exist")
            lines.append(inline(path.read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def render(bench: Bench, code: int, nodesets: Nodesets, conditions: str = ROW) -> str:
    """The bench's deck on this corner's header and netlist, at `code`."""
    title, _, body = (ROOT / "benches" / bench.deck).read_text().partition("\n")
    body = netlist_names(inline(body))
    control = re.search(r"^\.control\b", body, re.M | re.I)
    if control is None:
        raise SystemExit(f"trimmed: {bench.deck} has no .control section")
    settings = f"\n* trimmed code\n.param code={code}\n{nodesets.lines(bench.top)}\n\n"
    return (f"{title}\n.include {environment('SIGNOFF_HEADER')}\n{conditions}\n"
            f".include {environment('SIGNOFF_NETLIST')}\n"
            f"{body[:control.start()]}{settings}{body[control.start():]}\n")


def run_bench(name: str) -> int:
    if name not in BENCHES:
        raise SystemExit(f"trimmed: no bench {name!r}; benches are {', '.join(BENCHES)}")
    bench = BENCHES[name]
    folder = Path(environment("SIGNOFF_DIR"))

    # Trim at 27 C and 1.8 V. A die whose AP crossing the tester cannot find
    # fails the procedure and keeps the reset code, where the bench still runs.
    try:
        record, nodesets = trim_die(folder)
    except ResponseError as exc:
        print(f"# trim failed at the tester: {exc}")
        code, verify_ok, nodesets = RESET_CODE, False, Nodesets.shared(folder)
    else:
        for line in trim_comments(record):
            print(line)
        code, verify_ok = record.final_code, record.verify_ok
    print(f"code = {code}")
    print(f"trim_verify_ok = {int(verify_ok)}")

    # From the seed at the tester's conditions Newton failed at -40 C, so a
    # row away from them takes one seed at its own conditions.
    conditions = (float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")))
    if conditions != (TRIM_TEMP_C, TRIM_VDD):
        nodesets = Nodesets.solve(folder, code, ROW, "row_op")

    # Own deck at the row's temperature and the corner's supply
    deck = render(bench, code, nodesets)
    result = run_ngspice(deck, folder, deck_name=bench.deck, log_name="run.log",
                         raw_files=list(bench.raws))
    if bench.echoed:
        for figure, value in read_log_values(result.log, bench.echoed).items():
            print(f"{figure} = {value:.6g}")
    sys.stdout.flush()

    # The second deck at the row's temperature and each supply end, each with
    # its own seed; from the other end's, every AC's operating point took
    # gmin stepping.
    if bench.ends:
        for supply in SUPPLY_ENDS:
            where = folder / f"vdd_{supply:g}"
            ends = f"* row temperature and supply end\n.param vdd={supply:g}"
            if conditions[1] == supply:
                seed = nodesets
            else:
                seed = Nodesets.solve(where, code, ends, "row_op")
            run_ngspice(render(bench.ends, code, seed, ends), where, deck_name=bench.ends.deck,
                        log_name="run.log", raw_files=list(bench.ends.raws))

    # Post script on the same folder
    if bench.post:
        process = subprocess.run([sys.executable, str(ROOT / "benches" / bench.post)], cwd=ROOT,
                                 env=dict(os.environ, SIGNOFF_DIR=str(folder),
                                           RAMUF_CODE=str(code)))
        if process.returncode != 0:
            print(f"trimmed: {bench.post} failed with status {process.returncode}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: trimmed.py BENCH")
    sys.exit(run_bench(sys.argv[1]))
