# ============================================================================
# test_trimmed.py    Seed operating point and decks of the trimmed benches
# ============================================================================

import importlib.util
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed
from ramuf.response import ResponseError, bp_fo_q
from ramuf.spicedata import SpiceDataError
from ramuf.trim import ap_sweep

CASES = Path(__file__).parent / "cases"


def _generator():
    spec = importlib.util.spec_from_file_location("make_raw", CASES / "make_raw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = _generator()


def op_raw(folder, nodes):
    plot = ("Operating Point", "real", [(name, "voltage" if name.startswith("v(") else "current")
                                         for name in nodes],
            [np.array([value]) for value in nodes.values()])
    path = folder / "seed_op.raw"
    path.write_bytes(GENERATOR.ascii_plot(plot))
    return path


# ============================================================================
# Seed
# ============================================================================


def test_nodesets_from_an_operating_point(tmp_path):
    path = op_raw(tmp_path, {"v(vdd)": 1.8, "v(vbias)": 1.8, "v(xdut.x1)": 0.8998531,
                             "v(xdut.xhp.xab_cz)": 1.31501, "i(vdd)": -3.2e-4, "v(xdut.xhp.xm1#body)": 0.1,
                             "v(trim3)": 1.8, "v(xdut.xhp.xvi_t3_n)": 0.0, "v(xdut.xbp.xvi.t0_n)": 1.8})
    seed = trimmed.Nodesets.from_raw(path)
    # nodes that a source or the code sets are left out
    assert seed.voltages == {"xdut.x1": 0.8998531, "xdut.xhp.xab_cz": 1.31501}

    harness = seed.lines().splitlines()
    assert harness == [".nodeset v(xdut.x1)=0.899853", ".nodeset v(xdut.xhp.xab_cz)=1.31501"]

    # DDTAs at the top level, as in the stability deck
    flat = seed.lines("").splitlines()
    assert flat == [".nodeset v(x1)=0.899853", ".nodeset v(xhp.xab_cz)=1.31501"]


def test_two_lone_ddtas_seed_the_filter(corner, monkeypatch):
    decks = []

    def run(deck, folder, deck_name, log_name, raw_files):
        decks.append(deck)
        path = op_raw(corner, {"v(vcm)": 0.9, "v(xon.xab_cz)": 1.31, "v(xoff.xab_cz)": 1.29,
                               "v(xon.xvi_tail_a)": 0.76, "v(xoff.xvi_t4_n)": 1.8, "v(xb.xm3_d)": 0.52})
        return SimpleNamespace(raw_files=[path])

    monkeypatch.setattr(trimmed, "run_ngspice", run)
    seed = trimmed.Nodesets.from_cells(corner, 16, trimmed.TESTER, "seed_op_cells")

    # the V-to-I of xhp and xbp is on, of xbs, xlp and xap off
    assert seed.voltages == {
        "xdut.xbs.xab_cz": 1.29, "xdut.xlp.xab_cz": 1.29, "xdut.xap.xab_cz": 1.29,
        "xdut.xhp.xab_cz": 1.31, "xdut.xbp.xab_cz": 1.31,
        "xdut.xhp.xvi_tail_a": 0.76, "xdut.xbp.xvi_tail_a": 0.76,
        "xdut.xbias.xm3_d": 0.52}
    assert re.search(r"^XON +vdd 0 \S+ +rstn vcm vdd ", decks[0], re.M)
    assert re.search(r"^XOFF +vdd 0 \S+ +rstn vcm 0 ", decks[0], re.M)
    assert "VT4 t4 0 {vdd*(floor(code/16)%2)}" in decks[0] and ".param code=16" in decks[0]


def test_nodesets_refuse_a_raw_without_voltages(tmp_path):
    path = op_raw(tmp_path, {"i(vdd)": -3.2e-4})
    with pytest.raises(SystemExit, match="no node voltages"):
        trimmed.Nodesets.from_raw(path)


def test_nodesets_refuse_a_truncated_raw(tmp_path):
    path = op_raw(tmp_path, {"v(vdd)": 1.8, "v(xdut.x1)": 0.9})
    data = path.read_bytes()
    path.write_bytes(data[:data.rindex(b"\t9.0")])
    with pytest.raises(SpiceDataError):
        trimmed.Nodesets.from_raw(path)


# ============================================================================
# Decks
# ============================================================================


# one gate line of each netlist's ramuf_ddta
EXTRACTED = "X0 xin_g2 RSTN Z Z sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35\n"
SCHEMATIC = "XIN VDD VSS VBP RSTN Y1 Y2 Y3 Z VBN O1 VBA ramuf_ddta_input\n"


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    return tmp_path


SEED = trimmed.Nodesets({"vdd": 1.8, "xdut.x1": 0.9})


@pytest.mark.parametrize("name", sorted(trimmed.BENCHES))
def test_every_bench_deck_renders_at_the_code(corner, name):
    deck = trimmed.render(trimmed.BENCHES[name], 27, SEED)
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and "$ROOT" not in deck
    assert lines[1] == f".include {corner / 'header.spice'}"
    assert lines[3] == f".include {corner / 'cells.spice'}"

    # One DDTA definition, from the netlist of the run
    assert "ramuf_ddta.spice" not in deck

    # The trimmed code and the seed come after the harness's own code, before .control
    codes = [index for index, line in enumerate(lines) if re.match(r"\.param code=", line)]
    control = next(index for index, line in enumerate(lines) if line.lower().startswith(".control"))
    assert lines[codes[-1]] == ".param code=27"
    assert codes[-1] < control and len(codes) == 2
    top = trimmed.BENCHES[name].top
    assert f".nodeset v({top}x1)=0.9" in lines[codes[-1]:control]


def test_gate_nodes_follow_the_netlist(corner):
    deck = trimmed.render(trimmed.BENCHES["function"], 12, SEED)
    assert ".nodeset v(xdut.xbs.xin_g1)={vcm}" in deck and ".xin.g" not in deck

    (corner / "cells.spice").write_text(SCHEMATIC)
    deck = trimmed.render(trimmed.BENCHES["function"], 12, SEED)
    assert ".nodeset v(xdut.xbs.xin.g1)={vcm}" in deck and ".xin_g" not in deck


def test_deck_without_control_is_refused(corner, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken.sp\n.include $ROOT/benches/harness.inc\n.end\n")
    with pytest.raises(SystemExit, match="no .control"):
        trimmed.render(trimmed.Bench(str(deck)), 12, SEED)


def test_missing_include_is_refused(corner, tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("* missing.sp\n.include $ROOT/benches/nothing.inc\n.control\n.endc\n.end\n")
    with pytest.raises(SystemExit, match="does not exist"):
        trimmed.render(trimmed.Bench(str(deck)), 12, SEED)


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit, match="no bench 'bode'"):
        trimmed.run_bench("bode")


# ============================================================================
# Tester
# ============================================================================


def slow_die_fo(code):
    """A die far below 80 kHz, whose BP band edges at the reset code lie
    below the tester's 20 kHz."""
    return 30e3 * (1 + 0.02 * (trimmed.RESET_CODE - code))


def biquad(kind, freq, fo):
    s = 1j * freq / fo
    numerator = {"ap": s * s - s + 1, "bp": s}[kind]
    return numerator / (s * s + s + 1)


def fake_ngspice(sweeps):
    def run(deck, folder, deck_name, log_name, raw_files):
        assert deck.count(f".include {os.environ['SIGNOFF_NETLIST']}") == 1
        assert "ramuf_ddta.spice" not in deck and ".subckt ramuf_ddta" not in deck.lower()
        code = int(re.search(r"^\.param code=(\d+)$", deck, re.M).group(1))
        written = re.search(r"^write \S+ (.+)$", deck, re.M).group(1).split()
        sweeps.append((code, written))
        freq = ap_sweep()
        fo = slow_die_fo(code)
        variables = [("frequency", "frequency grid=3")] + [(name, "voltage") for name in written]
        arrays = [freq + 0j] + [biquad(name[2:], freq, fo) for name in written]
        path = Path(folder) / raw_files[0]
        path.write_bytes(GENERATOR.ascii_plot(("AC Analysis", "complex", variables, arrays)))
        return SimpleNamespace(raw_files=[path])
    return run


def test_tester_reads_ap_alone(corner, monkeypatch):
    sweeps = []
    monkeypatch.setattr(trimmed, "run_ngspice", fake_ngspice(sweeps))
    record = trimmed.trim(trimmed.SimulatedDie(corner, nodesets=SEED))

    assert [code for code, _ in sweeps] == [step.code for step in record.steps]
    assert all(written == ["r_ap"] for _, written in sweeps)
    assert record.steps[0].f_ap_hz == pytest.approx(slow_die_fo(trimmed.RESET_CODE), rel=5e-4)

    # BP of the same die and sweep, which would have stopped the trim
    freq = ap_sweep()
    with pytest.raises(ResponseError):
        bp_fo_q(freq, biquad("bp", freq, slow_die_fo(trimmed.RESET_CODE)))


def test_field_run_reads_bp_and_ap(corner, monkeypatch):
    sweeps = []
    monkeypatch.setattr(trimmed, "run_ngspice", fake_ngspice(sweeps))
    die = trimmed.SimulatedDie(corner, nodesets=SEED)
    die.set_code(0)
    fo, q, crossing = die.measure("field")

    assert sweeps == [(0, ["r_bp", "r_ap"])]
    assert fo == pytest.approx(slow_die_fo(0), rel=1e-2)
    assert q == pytest.approx(1.0, rel=2e-2)
    assert crossing == pytest.approx(fo, rel=1e-2)
