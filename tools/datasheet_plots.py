#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py    Typical curves and THD sweeps of the datasheet
# ============================================================================
"""Usage: datasheet_plots.py

Runs the model, thd and noise benches at the typical corner through signoff
(at every temperature of their rows), sweeps the model's LP THD against amplitude and frequency, and plots the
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
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ramuf import model
from ramuf.spicedata import read_wrdata

# The model bench fits the DDTA's transfer over +-0.28 V of y1, so the sweep
# stops inside that span.
AMPLITUDES_V = (0.05, 0.1, 0.15, 0.2, 0.25)
FREQS_HZ     = (1e3, 2e3, 5e3, 10e3, 20e3, 40e3)
THD_POINT    = (0.2, 10e3)
CODE         = 12
VALUES       = ROOT / "build/signoff/ramuf/spec/values.csv"
OUT          = ROOT / "build/datasheet"


class PlotError(RuntimeError):
    pass


def simulate(bench: str) -> tuple[Path, dict[str, dict[str, float]]]:
    """Run one bench at tt through signoff, at every temperature of its rows.

    Returns the folder of its runs and the printed figures by condition
    ("tt", "tt temp=105").
    """
    folder = OUT / bench
    command = ["signoff", "sim", "signoff/ramuf.toml", bench, "--corner", "tt", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed:\n{done.stderr}")
    figures = {}
    for where, values in re.findall(rf"^{bench} (tt[^:]*): (.*)$", done.stdout, re.MULTILINE):
        figures[where] = {name: float(value) for name, value in
                          (item.split("=") for item in values.split(", "))}
    return folder / "spec" / bench, figures


def printed_figure(figures: dict, where: str, name: str) -> float:
    try:
        return figures[where][name]
    except KeyError:
        raise PlotError(f"no {name} at {where} in the printed figures") from None


def parameters(folder: Path, temp: float) -> Path:
    path = folder / "tt" / f"model_parameters_{temp:g}c_1.8v.json"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return path


def load_parameters(path: Path):
    record = json.loads(path.read_text())
    design = record["filter"]
    built = model.Filter(ddta={name: model.Ddta(**block) for name, block in design["ddta"].items()},
                         rset_hp=tuple(design["rset_hp"]), rset_bp=tuple(design["rset_bp"]),
                         c1=design["c1"], c2=design["c2"])
    noise = model.NoiseSources(**{key: np.array(value) for key, value in record["noise"].items()})
    shapes = dict(record["nonlinearity"])
    gates = shapes.pop("gates", None)
    if gates is not None:
        gates = model.GateLeak(**gates)
    return built, noise, model.Nonlinearity(**{key: None if value is None else tuple(value)
                                               for key, value in shapes.items()}, gates=gates)


# ============================================================================
# THD
# ============================================================================


def thd_curves(model_runs: Path) -> None:
    built, _, nonlinearity = load_parameters(parameters(model_runs, 27))
    _, printed = simulate("thd")
    bench = {"lp_thd_pct": printed_figure(printed, "tt temp=27", "lp_thd_pct")}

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


def noise_curve(model_runs: Path, model_figures: dict) -> None:
    built, sources, _ = load_parameters(parameters(model_runs, 105))
    folder, printed = simulate("noise")
    density = folder / "tt_temp_105" / "lp_noise_density.txt"
    if not density.exists():
        raise PlotError(f"{density} is missing")
    table = read_wrdata(density, ["onoise_spectrum"])
    model_uvrms = printed_figure(model_figures, "tt", "lp_noise_uvrms")
    bench_uvrms = printed_figure(printed, "tt temp=105", "lp_noise_uvrms")

    freq = table.scale
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.loglog(freq, 1e9 * table["onoise_spectrum"],
                label=f"transistors, .noise: {bench_uvrms:.1f} uVrms")
    axes.loglog(freq, 1e9 * model.lp_noise_density(built, CODE, sources, freq),
                label=f"model: {model_uvrms:.1f} uVrms")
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

    corners = {corner["name"]: corner for corner in
               tomllib.loads((ROOT / "signoff" / "ramuf.limits.toml").read_text())["corner"]}
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, by_temp in points.items():
        temps = sorted(by_temp)
        axes.plot(temps, [by_temp[temp] for temp in temps], "o-",
                  label=f"{corner}, {corners[corner]['vdd']:.2f} V")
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
        model_runs, model_figures = simulate("model")
        thd_curves(model_runs)
        noise_curve(model_runs, model_figures)
        fo_curve()
    except (PlotError, model.ModelError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
