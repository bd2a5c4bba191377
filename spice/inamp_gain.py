#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# inamp_gain.py  gain resistor strings of the instrumentation amplifier
# ---------------------------------------------------------------------------
"""Print the Rb and Rd strings of spice/inamp.spice.

The strings sit between a BEGIN and an END marker in the amplifier's file.
With --check the file's lines are compared with the output instead.
"""

import argparse
import sys
from pathlib import Path

UNITS = 31
BEGIN = "* BEGIN written by spice/inamp_gain.py, change the script and not these lines"
END = "* END written by spice/inamp_gain.py"

RA_UNIT = "rppd w=0.5u l=76.65u"
RC_UNIT = "rppd w=0.5u l=192u"


def chain(prefix, top, bottom, unit):
    """UNITS resistors in series from top to bottom, internal nodes <prefix><k>."""
    lines = []
    for k in range(1, UNITS + 1):
        upper = top if k == 1 else f"{prefix}{k - 1}"
        lower = bottom if k == UNITS else f"{prefix}{k}"
        lines.append(f"{'x' + prefix + str(k):<6} {upper:<4} {lower:<4} vss {unit}")
    return lines


def strings():
    return ([BEGIN, "", "* Rb, 31 units of R_A from FB1 to VREF"]
            + chain("rb", "fb1", "vref", RA_UNIT)
            + ["", "* Rd, 31 units of R_C from FB2 to VOUT"]
            + chain("rd", "fb2", "vout", RC_UNIT)
            + ["", END])


def file_strings(text):
    lines = text.splitlines()
    try:
        start = lines.index(BEGIN)
        stop = lines.index(END)
    except ValueError:
        raise SystemExit("inamp_gain: markers not found in the amplifier file")
    return lines[start:stop + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", type=Path,
                        help="compare the strings of this file with the output")
    args = parser.parse_args(argv)

    if args.check is None:
        print("\n".join(strings()))
        return 0
    if file_strings(args.check.read_text()) != strings():
        print(f"inamp_gain: {args.check} differs from the generator", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
