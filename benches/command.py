# ============================================================================
# command.py    Shared parts of the command benches
# ============================================================================
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


def filter_harness() -> str:
    """The filter, its pin loads and steady supplies, with $ROOT filled in."""
    text = ""
    for part in ("harness.inc", "supplies.inc"):
        text += (ROOT / "benches" / part).read_text()
    return text.replace("$ROOT", str(ROOT))
