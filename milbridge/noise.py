# ---------------------------------------------------------------------------
# noise.py  noise-power shares of the amplifier's device groups
# ---------------------------------------------------------------------------
"""Noise-power shares from ngspice's integrated .noise results.

The noise bench writes every onoise_total vector of its noise2 plot with
`print all`. Each device has one total (its path and model instance, such as
n.xamp.xa1.xinn0.nsg13_lv_pmos) and one vector for each of its sources, whose
names carry a suffix (_flicker, _idid, "_body thermal noise" and so on).
"""

import os
import pathlib
import re
import sys

DEVICES_FILE = "noise_devices.txt"

GROUPS = {
    "pair":   re.compile(r"^xin[np]\d*$"),
    "mirror": re.compile(r"^xm[34]$"),
}

LINE = re.compile(r"^\s*onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")


class NoiseError(Exception):
    """The noise listing is missing, garbled or holds no total."""


# ---------------------------------------------------------------- parsing

def device_totals(text):
    """Return the total output noise and {device path: rms} from a listing.

    A device's total is the vector with the shortest last name component
    among those that share its path, since its sources only add suffixes.
    """
    total = None
    by_path = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"line {number} is not name = value: {line.strip()!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise NoiseError(f"line {number} has no number: {line.strip()!r}") from None
        name = match["name"]
        if name is None:
            total = value
            continue
        path, _, leaf = name.rpartition(".")
        if not path:
            continue
        kept = by_path.get(path)
        if kept is None or len(leaf) < len(kept[0]):
            by_path[path] = (leaf, value)
    if total is None or total <= 0:
        raise NoiseError("no positive onoise_total in the listing")
    return total, {path: value for path, (_, value) in by_path.items()}


def shares(text):
    """Percent of the output noise power in each group and in the rest."""
    total, devices = device_totals(text)
    power = {group: 0.0 for group in GROUPS}
    counted = {group: 0 for group in GROUPS}
    for path, rms in devices.items():
        instance = path.split(".")[-1]
        for group, pattern in GROUPS.items():
            if pattern.match(instance):
                power[group] += rms * rms
                counted[group] += 1
                break
    result = {group: 100.0 * power[group] / total ** 2 for group in GROUPS}
    result["other"] = 100.0 - sum(result.values())
    return result, counted


# ---------------------------------------------------------------- bench entry

def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = pathlib.Path(environ.get("SIGNOFF_DIR", "."))
    listing = folder / DEVICES_FILE
    try:
        result, counted = shares(listing.read_text())
    except (OSError, NoiseError) as error:
        print(f"noise shares: {error}", file=sys.stderr)
        return 1

    # An extracted op-amp renames its devices, so its groups can't be told
    # apart; the shares are then left out rather than printed as zero.
    if not all(counted.values()):
        missing = ", ".join(group for group, count in counted.items() if not count)
        print(f"note: no {missing} devices by schematic name, shares not printed")
        return 0
    for group, value in result.items():
        print(f"{group}_share_pct = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
