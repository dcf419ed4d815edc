#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py    Typical curves and THD sweeps of the datasheet
# ============================================================================
"""Usage: datasheet_plots.py

Runs the model, thd and noise benches at the typical corner through signoff,
sweeps the model's LP THD against amplitude and frequency, and plots the
trimmed fo over temperature from the last `signoff run signoff/ramuf.toml`.
Writes doc/thd.png, doc/noise.png, doc/fo_temperature.png and
build/datasheet/thd_sweep.txt.
"""
import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf import model
from ramuf.spicedata import read_wrdata

AMPLITUDES_V = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
FREQS_HZ     = (1e3, 2e3, 5e3, 10e3, 20e3, 40e3)
THD_POINT    = (0.2, 10e3)
CODE         = 12
VALUES       = ROOT / "build/signoff/ramuf/spec/values.csv"
OUT          = ROOT / "build/datasheet"


class PlotError(RuntimeError):
    pass


def simulate(bench: str, temp: float | None = None) -> tuple[Path, dict[str, float]]:
    """Run one bench at tt through signoff; its run folder and printed figures."""
    folder = OUT / f"{bench}_{'nominal' if temp is None else f'{temp:g}C'}"
    command = ["signoff", "sim", "signoff/ramuf.toml", bench, "--corner", "tt", "--out", str(folder)]
    if temp is not None:
        command += ["--at", f"temp={temp:g}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed:\n{done.stderr}")
    figures = {name: float(value) for name, value in
               re.findall(r"^\s*([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", done.stdout, re.MULTILINE)}
    return folder, figures


def one_file(folder: Path, name: str) -> Path:
    found = sorted(folder.rglob(name))
    if len(found) != 1:
        raise PlotError(f"expected one {name} under {folder}, found {len(found)}")
    return found[0]


def load_parameters(path: Path):
    record = json.loads(path.read_text())
    design = record["filter"]
    built = model.Filter(ddta={name: model.Ddta(**block) for name, block in design["ddta"].items()},
                         rset_hp=tuple(design["rset_hp"]), rset_bp=tuple(design["rset_bp"]),
                         c1=design["c1"], c2=design["c2"])
    noise = model.NoiseSources(**{key: np.array(value) for key, value in record["noise"].items()})
    return built, noise, model.Nonlinearity(**{key: tuple(value) for key, value in
                                               record["nonlinearity"].items()})


# ============================================================================
# THD
# ============================================================================


def thd_curves() -> None:
    folder, _ = simulate("model")
    built, _, nonlinearity = load_parameters(one_file(folder, "model_parameters.json"))
    _, bench = simulate("thd")
    if "lp_thd_pct" not in bench:
        raise PlotError("the thd bench printed no lp_thd_pct")

    amplitude = model.thd_sweep(built, CODE, nonlinearity, AMPLITUDES_V, (THD_POINT[1],))
    frequency = model.thd_sweep(built, CODE, nonlinearity, (THD_POINT[0],), FREQS_HZ)
    lines = ["# LP THD of the model at tt, 27 C, code 12 (signoff sim signoff/ramuf.toml model)",
             "# amplitude_mv  freq_khz  thd_pct"]
    lines += [f"{1e3 * a:13.0f} {THD_POINT[1] / 1e3:9.1f} {value:9.4f}"
              for a, value in zip(AMPLITUDES_V, amplitude.thd_pct[:, 0])]
    lines += [f"{1e3 * THD_POINT[0]:13.0f} {f / 1e3:9.1f} {value:9.4f}"
              for f, value in zip(FREQS_HZ, frequency.thd_pct[0])]
    lines.append(f"# thd bench, transistors, 200 mV, 10 kHz: {bench['lp_thd_pct']:.4f} %")
    (OUT / "thd_sweep.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True)
    left.plot(1e3 * np.array(AMPLITUDES_V), amplitude.thd_pct[:, 0], "o-", label="model")
    left.plot(1e3 * THD_POINT[0], bench["lp_thd_pct"], "s", label="transistors")
    left.set_xlabel("amplitude at 10 kHz (mV peak)")
    left.set_ylabel("LP THD (%)")
    right.semilogx(np.array(FREQS_HZ), frequency.thd_pct[0], "o-", label="model")
    right.semilogx(THD_POINT[1], bench["lp_thd_pct"], "s", label="transistors")
    right.set_xlabel("frequency at 200 mV peak (Hz)")
    for axes in (left, right):
        axes.set_yscale("log")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize="small")
    figure.suptitle("LP THD at tt, 27 C, code 12", fontsize="medium")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "thd.png", dpi=80)


# ============================================================================
# Noise
# ============================================================================


def noise_curve() -> None:
    folder, model_figures = simulate("model", temp=105)
    built, sources, _ = load_parameters(one_file(folder, "model_parameters.json"))
    folder, bench = simulate("noise", temp=105)
    table = read_wrdata(one_file(folder, "lp_noise_density.txt"), ["onoise_spectrum"])

    freq = table.scale
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.loglog(freq, 1e9 * table["onoise_spectrum"],
                label=f"transistors, .noise: {bench['lp_noise_uvrms']:.1f} uVrms")
    axes.loglog(freq, 1e9 * model.lp_noise_density(built, CODE, sources, freq),
                label=f"model: {model_figures['lp_noise_uvrms']:.1f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("LP noise (nV/rtHz)")
    axes.set_title("LP output noise at tt, 105 C, code 12", fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise.png", dpi=80)


# ============================================================================
# Trimmed fo over temperature
# ============================================================================


def fo_curve() -> None:
    if not VALUES.exists():
        raise PlotError(f"{VALUES} is missing: run make test first")
    points: dict[str, dict[float, float]] = {}
    with VALUES.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ("fo_trim_27c", "fo_trim_temp"):
                continue
            corner, condition = row["where"].split(" ", 1)
            temp = float(condition.removeprefix("temp="))
            points.setdefault(corner, {})[temp] = float(row["value"])
    if set(points) != {"tt", "ss", "ff"} or any(len(by_temp) != 3 for by_temp in points.values()):
        raise PlotError(f"{VALUES} lacks trimmed fo at three temperatures for tt, ss and ff")

    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, by_temp in points.items():
        temps = sorted(by_temp)
        axes.plot(temps, [by_temp[temp] for temp in temps], "o-", label=corner)
    for limit in (70.4, 89.6):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("BP fo (kHz)")
    axes.set_title("Trimmed BP fo with the 27 C code, extracted DDTA", fontsize="medium")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "fo_temperature.png", dpi=80)


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        thd_curves()
        noise_curve()
        fo_curve()
    except (PlotError, model.ModelError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
