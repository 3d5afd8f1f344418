"""Largest input-referred noise contributions, read from the totals that benches/noise.sp prints."""

import math
import os
import pathlib
import re
import sys

from measure import MeasureError

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
         ".rd", ".rg", ".rs", "_thermal", "_1overf")
SHOWN = 8


def read_totals(path):
    """Integrated input-referred noise (V rms) of the whole bench and of each device."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read noise totals ({error.strerror})") from error

    total = None
    devices = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or not line.lstrip().startswith(("inoise_total", "onoise_total")):
            if line.strip():
                raise MeasureError(f"{path}:{number}: not a noise total: {line.strip()[:60]}")
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a name and a value: {line.strip()[:60]}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({text_value})") from error
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {value} is no noise voltage")
        if not name.startswith("inoise_total"):
            continue
        if name == "inoise_total":
            total = value
            continue
        if name.endswith(PARTS):
            continue
        device = instance(name[len("inoise_total") + 1:])
        devices[device] = math.hypot(devices.get(device, 0.0), value)

    if total is None:
        raise MeasureError(f"{path}: no inoise_total")
    if not devices:
        raise MeasureError(f"{path}: no device contributions")
    return total, devices


def instance(name):
    """Instance path of a device entry: m.x1.x2.model and r.x1.x2.rbody become x1.x2."""
    fields = name.split(".")
    if fields[0] in ("m", "r") and len(fields) > 2:
        return ".".join(fields[1:-1])
    return name


def largest(devices, count=SHOWN):
    """The `count` largest contributions, largest first."""
    return sorted(devices.items(), key=lambda item: item[1], reverse=True)[:count]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        total, devices = read_totals(folder / "noise_totals.txt")
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    shown = largest(devices)
    for device, value in shown:
        label = re.sub(r"\W", "_", device)
        print(f"noise_{label}_uvrms = {value * 1e6:.4g}")
    share = sum(value ** 2 for _, value in shown) / total ** 2
    print(f"noise_shown_share_pct = {100 * share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
