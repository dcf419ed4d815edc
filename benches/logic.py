# ============================================================================
# logic.py    Trim register benches in Icarus
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ramuf_trim_reg.sv"

# bench source, top module, figures it must print
BENCHES = (
    ("ramuf_trim_reg_tb.sv",       "ramuf_trim_reg_tb",       ("cycles", "failures")),
    ("ramuf_trim_reg_reset_tb.sv", "ramuf_trim_reg_reset_tb", ("unknown_at_start", "unknown_outputs")),
)

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def work_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command: list, log: Path) -> str:
    result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def read_figures(text: str, names: tuple, source: str) -> dict:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"{source} printed {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return figures


def simulate(folder: Path, source: str, top: str, names: tuple) -> dict:
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL),
         str(ROOT / "benches" / source)], folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    return read_figures(output, names, source)


def main() -> int:
    folder = work_folder()
    figures = {}
    try:
        for source, top, names in BENCHES:
            figures.update(simulate(folder, source, top, names))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Guards against a bench that ran but checked nothing
    if figures["cycles"] <= 0:
        print("logic: the self-checking bench ran no cycle", file=sys.stderr)
        return 1
    if figures["unknown_at_start"] <= 0:
        print("logic: the reset bench saw no X before reset", file=sys.stderr)
        return 1

    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
