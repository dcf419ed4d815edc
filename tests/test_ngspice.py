# ============================================================================
# test_ngspice.py    Batch ngspice runner and its failure checks
# ============================================================================

import shutil

import pytest

from ramuf.ngspice import SimulationError, check_operating_point, error_lines, run_ngspice, solved_log

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

GOOD = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
write out.raw
echo "half = $&v(out)"
.endc
.end
"""


def test_error_lines_in_a_log():
    log = "\n".join([
        "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
        "error_count = 0",
        "error = 0",
        "Error: unknown subckt: x1 in out nosuch",
        "    Simulation interrupted due to error!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "tran simulation(s) aborted",
    ])
    assert error_lines(log) == log.splitlines()[3:]


@needs_ngspice
def test_good_run(tmp_path):
    run = run_ngspice(GOOD, tmp_path, raw_files=["out.raw"])
    assert run.raw_files == [tmp_path / "out.raw"]
    assert "half = 0.5" in run.log_text
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    assert run_ngspice(GOOD, tmp_path / "again").raw_files == [tmp_path / "again" / "out.raw"]


@needs_ngspice
def test_nonzero_exit_raises_with_the_tail(tmp_path):
    deck = GOOD.replace("R2 out 0 1k", "X1 out 0 nosuch")
    with pytest.raises(SimulationError, match="exited with status 1") as caught:
        run_ngspice(deck, tmp_path)
    assert "unknown subckt" in caught.value.tail


@needs_ngspice
def test_error_line_raises(tmp_path):
    deck = GOOD.replace("op\n", "op\nlet a = v(nonode) * 2\n")
    with pytest.raises(SimulationError, match="reported an error.*Error: RHS"):
        run_ngspice(deck, tmp_path, raw_files=["out.raw"])


@needs_ngspice
def test_missing_raw_raises(tmp_path):
    (tmp_path / "out.raw").write_text("stale")
    deck = GOOD.replace("write out.raw\n", "")
    with pytest.raises(SimulationError, match="left no raw file .*out.raw"):
        run_ngspice(deck, tmp_path, raw_files=["out.raw"])
    assert not (tmp_path / "out.raw").exists()
    with pytest.raises(SimulationError, match="left no raw file in"):
        run_ngspice(deck, tmp_path / "fresh")


FALLBACK = """* op that needs the transient fallback
.options itl1=3 gminsteps=0 srcsteps=0 noopiter
V1 a 0 5
R1 a b 1k
D1 b 0 dmod
D2 b c dmod
R2 c 0 1meg
.model dmod d is=1e-14
.control
op
print v(b)
.endc
.end
"""


@needs_ngspice
def test_transient_fallback_of_the_operating_point_raises(tmp_path):
    with pytest.raises(SimulationError, match="transient fallback"):
        run_ngspice(FALLBACK, tmp_path, raw_files=[])


def test_check_operating_point_reads_the_log(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: True gmin stepping completed\n")
    check_operating_point(good)
    bad = tmp_path / "bad.log"
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SimulationError, match="transient fallback"):
        check_operating_point(bad)
    with pytest.raises(SimulationError, match="cannot read"):
        check_operating_point(tmp_path / "missing.log")


def test_solved_log_gives_the_text_of_a_solved_run(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("half = 0.5\n")
    assert solved_log(good) == "half = 0.5\n"
    bad = tmp_path / "bad.log"
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SimulationError, match="transient fallback"):
        solved_log(bad)
