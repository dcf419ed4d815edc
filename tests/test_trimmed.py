# ============================================================================
# test_trimmed.py    Seed operating point and decks of the trimmed benches
# ============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed
from ramuf.spicedata import SpiceDataError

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
    path = op_raw(tmp_path, {"v(vdd)": 1.8, "v(xdut.x1)": 0.8998531, "v(xdut.xhp.xab_cz)": 1.31501,
                             "i(vdd)": -3.2e-4, "v(xdut.xhp.xm1#body)": 0.1})
    seed = trimmed.Nodesets.from_raw(path)
    assert seed.voltages == {"vdd": 1.8, "xdut.x1": 0.8998531, "xdut.xhp.xab_cz": 1.31501}

    harness = seed.lines().splitlines()
    assert harness == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.x1)=0.899853",
                       ".nodeset v(xdut.xhp.xab_cz)=1.31501"]

    # DDTAs at the top level, as in the stability deck
    flat = seed.lines("").splitlines()
    assert flat == [".nodeset v(vdd)=1.8", ".nodeset v(x1)=0.899853", ".nodeset v(xhp.xab_cz)=1.31501"]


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


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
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
    with pytest.raises(SystemExit, match="no bench 'fucntion'"):
        trimmed.run_bench("fucntion")
