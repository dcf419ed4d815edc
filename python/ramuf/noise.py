# ============================================================================
# noise.py    Device contributions of an ngspice noise analysis
# ============================================================================

from __future__ import annotations

import math
import re

__all__ = ["NoiseError", "contributions"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


class NoiseError(ValueError):
    pass


def contributions(text: str) -> tuple[float, dict[str, float]]:
    """(onoise_total, {device: integrated rms}) from `print all` of a noise2 plot.

    The generator terms of a device (its .id, .1overf, ... lines) are left out,
    so each device appears once, with its own total.
    """
    total = None
    devices: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"unreadable line in the noise listing: {line.strip()!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}, not a noise figure")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total."):
            devices[name[len("onoise_total."):]] = value
    if total is None:
        raise NoiseError("the listing holds no onoise_total")
    if not devices:
        raise NoiseError("the listing holds no device contribution")
    # a device's terms carry its name plus one more field
    names = set(devices)
    own = {name: value for name, value in devices.items() if name.rsplit(".", 1)[0] not in names}
    return total, own
