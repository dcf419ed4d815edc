# ============================================================================
# ngspice.py    Batch ngspice runs with failure checks
# ============================================================================

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

__all__ = ["SimulationError", "RunResult", "error_lines", "run_ngspice", "solved_log"]

TAIL_LINES = 40

# ngspice exits 0 after many failures, so its log is read as well.
_ERROR_PATTERNS = [
    re.compile(r"^\s*error\b(?!\s*=)", re.I),
    re.compile(r"^\s*fatal\b", re.I),
    re.compile(r"\berror!", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
]


class SimulationError(RuntimeError):
    """ngspice failed; the message carries the reason and the log tail."""

    def __init__(self, reason: str, log: Path | None = None, tail: str = ""):
        message = reason
        if tail:
            message += f"\n--- last lines of {log} ---\n{tail}"
        super().__init__(message)
        self.reason = reason
        self.log = log
        self.tail = tail


@dataclass
class RunResult:
    folder: Path
    deck: Path
    log: Path
    log_text: str
    raw_files: list[Path]


def error_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if any(p.search(line) for p in _ERROR_PATTERNS)]


def fell_back(log_text: str) -> bool:
    """True when an operating point came from ngspice's transient fallback,
    which leaves floating nodes wherever its ramp put them."""
    return re.search(r"^\s*Note: Transient op started", log_text, re.M) is not None


def check_operating_point(log) -> None:
    """Raise SimulationError when the run in `log` fell back to a transient operating point."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as exc:
        raise SimulationError(f"cannot read {log}: {exc}", log) from None
    if fell_back(text):
        raise SimulationError(f"an operating point in {log} came from ngspice's transient fallback", log)


def solved_log(log) -> str:
    """The text of `log`, after check_operating_point has passed it."""
    check_operating_point(log)
    return Path(log).read_text(errors="replace")


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_ngspice(
    deck_text: str,
    folder,
    deck_name: str = "run.sp",
    log_name: str = "run.log",
    raw_files: Sequence[str] | None = None,
    ngspice: str = "ngspice",
) -> RunResult:
    """Run `ngspice -b` on `deck_text` in `folder`, one thread, no time-out.

    raw_files names the raw files the deck writes: they are removed first and
    must all exist afterwards. None asks for at least one new *.raw file, and
    an empty list for none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    log = folder / log_name
    deck.write_text(deck_text)

    # One thread and the kit's own settings, as signoff gives its decks
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Stale raw files
    for name in raw_files or ():
        (folder / name).unlink(missing_ok=True)
    before = {path: path.stat().st_mtime_ns for path in folder.glob("*.raw")}

    try:
        with open(log, "w") as handle:
            process = subprocess.run(
                [ngspice, "-b", deck_name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=handle,
                stderr=subprocess.STDOUT,
                env=environment,
            )
    except OSError as exc:
        raise SimulationError(f"cannot run {ngspice}: {exc}", log) from None

    # Checks
    text = log.read_text(errors="replace")
    tail = "\n".join(text.splitlines()[-TAIL_LINES:])
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with status {process.returncode} on {deck}", log, tail)
    errors = error_lines(text)
    if errors:
        raise SimulationError(f"ngspice reported an error on {deck}: {errors[0].strip()}", log, tail)
    if fell_back(text):
        raise SimulationError(f"the operating point of {deck} came from ngspice's transient fallback", log, tail)
    if raw_files is None:
        written = sorted(
            path for path in folder.glob("*.raw")
            if path.stat().st_size > 0 and before.get(path) != path.stat().st_mtime_ns
        )
        if not written:
            raise SimulationError(f"ngspice left no raw file in {folder} for {deck}", log, tail)
    else:
        written = [folder / name for name in raw_files]
        for path in written:
            if not path.exists() or path.stat().st_size == 0:
                raise SimulationError(f"ngspice left no raw file {path} for {deck}", log, tail)
    return RunResult(folder=folder, deck=deck, log=log, log_text=text, raw_files=written)
