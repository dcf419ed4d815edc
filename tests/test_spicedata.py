# ============================================================================
# test_spicedata.py    Raw file, wrdata and log readers
# ============================================================================

import atexit
import importlib.util
import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest

from ramuf.spicedata import SpiceDataError, read_log_values, read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"


def _generator():
    spec = importlib.util.spec_from_file_location("make_raw", CASES / "make_raw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = _generator()
PLOTS = GENERATOR.plots()

# The raw cases are written afresh for each session, so no raw file is kept
RAW = Path(tempfile.mkdtemp(prefix="ramuf_raw_cases_"))
atexit.register(shutil.rmtree, RAW, ignore_errors=True)
GENERATOR.write(RAW)


# ============================================================================
# Raw files
# ============================================================================


@pytest.mark.parametrize("name", ["ac_ascii.raw", "ac_binary.raw"])
def test_complex_ac_plot(name):
    raw = read_raw(RAW / name)
    assert len(raw.plots) == 1
    plot = raw.plot("ac")
    assert plot.is_complex and plot.plotname == "AC Analysis"
    f = plot["frequency"]
    assert f.dtype.kind == "f"
    np.testing.assert_allclose(f, PLOTS["ac"][3][0].real, rtol=1e-15)
    h = raw["V(OUT)"]
    np.testing.assert_allclose(h, 1 / (1 + 1j * f / GENERATOR.FC), rtol=1e-14)

    # Real and imaginary parts in their places
    assert np.degrees(np.angle(h[2])) == pytest.approx(-45.0, abs=1e-9)
    assert abs(h[2]) == pytest.approx(2 ** -0.5, rel=1e-12)


@pytest.mark.parametrize("name", ["multi_ascii.raw", "multi_binary.raw"])
def test_several_plots(name):
    raw = read_raw(RAW / name)
    assert [p.plotname for p in raw.plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert raw.plot("op")["v(out)"][0] == pytest.approx(0.9, rel=1e-15)
    tran = raw.plot("tran")
    t = tran["TIME"]
    np.testing.assert_allclose(tran["v(out)"], 0.9 + 0.2 * np.sin(2 * np.pi * GENERATOR.F_SINE * t), rtol=1e-14)
    np.testing.assert_allclose(tran["i(v1)"], -1e-3 * np.cos(2 * np.pi * GENERATOR.F_SINE * t), rtol=1e-14)
    assert raw.plot("AC Analysis")["v(in)"].dtype.kind == "c"
    assert raw["frequency"].size == 5
    with pytest.raises(SpiceDataError, match=rf"{name}: vector 'v\(out\)' is in several plots"):
        raw["v(out)"]


def test_ascii_and_binary_agree():
    ascii_raw, binary_raw = read_raw(RAW / "multi_ascii.raw"), read_raw(RAW / "multi_binary.raw")
    for a, b in zip(ascii_raw.plots, binary_raw.plots):
        assert a.names == b.names
        for name in a.names:
            np.testing.assert_allclose(a[name], b[name], rtol=1e-15, atol=0)


def test_real_noise_plot():
    plot = read_raw(RAW / "noise_binary.raw").plot("noise")
    assert not plot.is_complex
    np.testing.assert_allclose(plot["onoise_spectrum"], [3e-8, 2e-8, 5e-9], rtol=1e-15)


def test_missing_vector_or_plot():
    raw = read_raw(RAW / "ac_binary.raw")
    with pytest.raises(SpiceDataError, match=r"ac_binary\.raw: no vector 'v\(nope\)' in any plot"):
        raw["v(nope)"]
    with pytest.raises(SpiceDataError, match=r"ac_binary\.raw: no vector 'v\(nope\)' in plot 'AC Analysis'"):
        raw.plot(0)["v(nope)"]
    with pytest.raises(SpiceDataError, match=r"ac_binary\.raw: no plot 'tran'"):
        raw.plot("tran")


@pytest.mark.parametrize(
    "name, fault",
    [
        ("bad_truncated_binary.raw",   r"truncated binary data: header says 8 points, the file holds 7"),
        ("bad_truncated_ascii.raw",    r"truncated ASCII data: header says 8 points, the file ends in point 5"),
        ("bad_count_more_binary.raw",  r"truncated binary data: header says 9 points, the file holds 8"),
        ("bad_count_fewer_ascii.raw",  r"data after the 7 points"),
        ("bad_count_fewer_binary.raw", r"data after the 7 points"),
        ("bad_garbled_ascii.raw",      r"'v\(out\)' point 0 of 8: '9\.00000O000000000e-01' is not a number"),
        ("bad_nan_ascii.raw",          r"'v\(out\)' point 0 of 8 is not a finite number"),
        ("bad_not_raw.raw",            r"not a raw file header"),
        ("bad_empty.raw",              r"empty raw file"),
        ("no_such_file.raw",           r"cannot read raw file"),
    ],
)
def test_broken_raw_files_raise(name, fault):
    with pytest.raises(SpiceDataError, match=rf"{name}: .*{fault}") as caught:
        read_raw(RAW / name)
    assert str(RAW / name) in str(caught.value)


# ============================================================================
# wrdata tables
# ============================================================================


def test_wrdata_named_single_scale_complex():
    table = read_wrdata(CASES / "wrdata_ac_vecnames.txt", names=["v(out)"])
    assert table.scale_name == "frequency" and table.names == ["v(out)", "v(in)"]
    np.testing.assert_allclose(table["FREQUENCY"], [100, 316.227766, 1000])
    assert table["V(out)"][2] == pytest.approx(0.500487005 - 0.499999763j)
    np.testing.assert_allclose(table["v(in)"], [1, 1, 1])


def test_wrdata_named_scale_per_vector():
    table = read_wrdata(CASES / "wrdata_tran_vecnames.txt")
    assert table.scale_name == "time" and table.names == ["v(out)", "v(in)"]
    assert table["v(in)"][1] == pytest.approx(6.28318489e-04)
    assert table["v(out)"].dtype.kind == "f"


def test_wrdata_without_header():
    ac = read_wrdata(CASES / "wrdata_ac_plain.txt", names=["v(out)"], complex=True)
    assert ac["v(out)"][0] == pytest.approx(0.990118088 - 0.0989154172j)
    tran = read_wrdata(CASES / "wrdata_tran_plain.txt", names=["v(out)", "v(in)"])
    np.testing.assert_allclose(tran["v(in)"], [0, 6.28318489e-04, 6.81119378e-04])
    np.testing.assert_allclose(tran.scale, [0, 1e-7, 1.08403524e-07])


def test_wrdata_errors():
    with pytest.raises(SpiceDataError, match=r"wrdata_bad_garbled\.txt: line 3, column 2: '-4\.1315#428e-01' is not a number"):
        read_wrdata(CASES / "wrdata_bad_garbled.txt")
    with pytest.raises(SpiceDataError, match=r"wrdata_bad_ragged\.txt: line 2: 3 columns where the table has 4"):
        read_wrdata(CASES / "wrdata_bad_ragged.txt", names=["a", "b"])
    with pytest.raises(SpiceDataError, match=r"wrdata_ac_plain\.txt: .*no header line.*pass the vector names"):
        read_wrdata(CASES / "wrdata_ac_plain.txt")
    with pytest.raises(SpiceDataError, match=r"wrdata_ac_plain\.txt: 3 columns do not fit 2 complex"):
        read_wrdata(CASES / "wrdata_ac_plain.txt", names=["a", "b"], complex=True)
    with pytest.raises(SpiceDataError, match=r"wrdata_ac_vecnames\.txt: no vector 'v\(zz\)'"):
        read_wrdata(CASES / "wrdata_ac_vecnames.txt", names=["v(zz)"])
    with pytest.raises(SpiceDataError, match=r"bad_empty\.raw: empty wrdata table"):
        read_wrdata(RAW / "bad_empty.raw")


# ============================================================================
# Log figures
# ============================================================================


def test_log_values():
    figures = read_log_values(CASES / "log_ok.log", ["fo_khz", "q", "responses_ok", "v(y)", "tmax"])
    assert figures == {"fo_khz": 79.81, "q": 1.02, "responses_ok": 5.0, "v(y)": 0.88877530637, "tmax": 1e-3}


def test_log_errors():
    with pytest.raises(SpiceDataError, match=r"log_missing\.log: log has no 'q = \.\.\.' line"):
        read_log_values(CASES / "log_missing.log", ["fo_khz", "q"])
    with pytest.raises(SpiceDataError, match=r"log_not_number\.log: line 3: fo_khz = 'failed' is not a number"):
        read_log_values(CASES / "log_not_number.log", ["fo_khz", "q"])
    with pytest.raises(SpiceDataError, match=r"nothing\.log: cannot read log"):
        read_log_values(CASES / "nothing.log", ["q"])


# ============================================================================
# Files that ngspice itself writes
# ============================================================================

DECK = """* rc low-pass
V1 in 0 dc 1 ac 1 sin(0.9 0.2 1k)
R1 in out 1k
C1 out 0 159.15494309n
.control
set num_threads=1
set appendwrite
op
write both.raw
ac dec 10 100 10k
write both.raw
tran 20u 2m
write both.raw
set filetype=ascii
setplot op1
write both_ascii.raw
setplot ac1
write both_ascii.raw
setplot tran1
write both_ascii.raw
set wr_vecnames
set wr_singlescale
setplot ac1
wrdata ac.txt v(out) v(in)
echo "corner_hz = 1000"
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_reads_what_ngspice_writes(tmp_path):
    from ramuf.ngspice import run_ngspice

    run = run_ngspice(DECK, tmp_path, raw_files=["both.raw", "both_ascii.raw"])
    binary_raw, ascii_raw = read_raw(tmp_path / "both.raw"), read_raw(tmp_path / "both_ascii.raw")
    assert [p.plotname for p in binary_raw.plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    for a, b in zip(ascii_raw.plots, binary_raw.plots):
        assert a.names == b.names
        for name in a.names:
            np.testing.assert_allclose(a[name], b[name], rtol=1e-14, atol=1e-300)
    ac = binary_raw.plot("ac")
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 1j * ac.scale / 1000.0), rtol=1e-6)
    table = read_wrdata(tmp_path / "ac.txt")
    np.testing.assert_allclose(table["v(out)"], ac["v(out)"], rtol=1e-7)
    assert read_log_values(run.log, ["corner_hz"]) == {"corner_hz": 1000.0}
