# ---------------------------------------------------------------------------
# trim.py  offset trim-code search of the instrumentation amplifier
# ---------------------------------------------------------------------------
"""Trim-code search on the transistor-level amplifier.

The offset law of the output op-amp is monotonic in the code, in either
direction, so the search reads both ends of the range and then bisects the
sign change: seven settled simulations for five bits.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

BITS = 5
CODES = 1 << BITS
CENTRE = CODES // 2
GAIN = 32.0
DRIFT_TEMPS = (-20.0, 85.0)
STEPS = ("1u", "0.5u", "0.25u")


class TrimError(Exception):
    """A simulation gave no usable offset, or the search was misused."""


# ---------------------------------------------------------------- search

def search(measure, bits=BITS):
    """Find the code whose offset lies nearest zero.

    measure(code) returns the input-referred offset in mV. The law may rise
    or fall with the code. Each code is simulated at most once.
    """
    codes = 1 << bits
    seen = {}

    def offset(code):
        if code not in seen:
            value = measure(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"code {code} gave no finite offset ({value!r})")
            seen[code] = float(value)
        return seen[code]

    low, high = 0, codes - 1
    if offset(low) == 0.0:
        return low, seen
    if offset(high) == 0.0:
        return high, seen

    # same sign at both ends: the span cannot reach zero, so the nearer end wins
    if (offset(low) > 0) == (offset(high) > 0):
        best = min((low, high), key=lambda code: abs(offset(code)))
        return best, seen

    while high - low > 1:
        middle = (low + high) // 2
        if (offset(middle) > 0) == (offset(low) > 0):
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: (abs(offset(code)), code))
    return best, seen


def bits_of(code, bits=BITS):
    if not 0 <= code < (1 << bits):
        raise TrimError(f"code {code} is outside 0 to {(1 << bits) - 1}")
    return [(code >> (bits - 1 - index)) & 1 for index in range(bits)]


# ---------------------------------------------------------------- simulation

DECK = """\
trim search, code {code}
.include {header}
.include {netlist}
.include {root}/spice/inamp.spice

* The macro starts powered down, where the operating point converges. The
* reference is enabled at 1 us and the amplifier at 40 us, in the sequencer's
* order. Newton finds no operating point with both enabled at -20 C, and with
* one enable for both the transient stopped on a time step in some samples.
vdd  vdd 0 {vdd}
vrs  vrs 0 {vref}
rref vrs vref 1k

* bridge at balance: both arms through the bridge's 5 kohm output resistance
vcm  cm 0 {{0.4875*{vdd}}}
rinp cm inp 5k
rinn cm inn 5k

* bias and amplifier, enabled
ven  ens 0 pwl(0 0 1u 0 1.01u {vdd})
ren  ens bias_en 1k
vamp ams 0 pwl(0 0 40u 0 40.01u {vdd})
ramp ams amp_en 1k
xbias vdd 0 bias_en ibn1 ibn2 ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0 inamp
cload vout 0 2p

* trim code
{code_sources}

.control
set noaskquit
{analyses}
quit
.endc
.end
"""


def code_sources(code, vdd):
    lines = []
    for index, bit in enumerate(bits_of(code)):
        pin = BITS - 1 - index
        lines.append(f"vt{pin} ts{pin} 0 {vdd if bit else 0}")
        lines.append(f"rt{pin} ts{pin} t{pin} 1k")
    return "\n".join(lines)


def stopped_on_step(text):
    return re.search(r"(?i)timestep too small", text) is not None


def analyses(temps, step=STEPS[0]):
    """Settle after the enable edge at each temperature and print the offset.

    A failed meas keeps its old value, so each starts from a marker that an
    unmeasured output leaves in place.
    """
    lines = []
    for index, temp in enumerate(temps):
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += [f"tran {step} 800u",
                  "let output = v(vout) - v(vref)",
                  "let settled = -999",
                  "meas tran settled find output at = 790u >> meas.log",
                  "if settled = -999",
                  f'  echo "error: offset_{index} was not measured"',
                  "end",
                  f"let offset_{index} = 1000 * settled / {GAIN:g}",
                  f'echo "offset_{index}_mv = $&offset_{index}"']
    return "\n".join(lines)


def parse_offsets(text, count):
    """The offsets in mV that a trim deck printed, in order."""
    if re.search(r"(?im)^\s*(error|fatal)\b|no convergence|timestep too small", text):
        raise TrimError("the simulation reported an error")
    values = []
    for index in range(count):
        match = re.search(rf"(?m)^offset_{index}_mv = (\S+)\s*$", text)
        if not match:
            raise TrimError(f"offset_{index}_mv is missing from the simulation output")
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise TrimError(f"offset_{index}_mv is not a number: {match.group(1)!r}") from error
        if not math.isfinite(value):
            raise TrimError(f"offset_{index}_mv is not finite")
        values.append(value)
    return values


class Bench:
    """Runs the trim deck in the folder and at the corner that signoff gives."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ.get("SIGNOFF_VREF", "0.6"))
        except KeyError as error:
            raise TrimError(f"{error.args[0]} is not set; run this bench under signoff") from error
        self.root = pathlib.Path(__file__).resolve().parent.parent
        self.pdk_root = environ.get("PDK_ROOT", "")
        self.runs = 0

    def _spiceinit(self):
        from milbridge.gmid import spiceinit_text
        if not self.pdk_root:
            raise TrimError("PDK_ROOT is not set")
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root))

    def run(self, code, temps=(None,)):
        """Offsets at a code, one per temperature.

        ngspice can stop on a vanishing time step at an enable edge. The deck
        is then run again with a shorter maximum step, which moves the time
        points, and a deck that stops at every step fails the bench.
        """
        self._spiceinit()
        for step in STEPS:
            deck = DECK.format(code=code, header=self.header, netlist=self.netlist,
                               root=self.root, vdd=self.vdd, vref=self.vref,
                               code_sources=code_sources(code, "{vdd}"),
                               analyses=analyses(temps, step))
            name = f"trim_{code:02d}_{self.runs}"
            self.runs += 1
            (self.folder / f"{name}.sp").write_text(deck)
            text = self.simulate(name)
            if not stopped_on_step(text):
                return parse_offsets(text, len(temps))
            print(f"trim: {name}.sp stopped on a time step with a {step} step",
                  file=sys.stderr)
        raise TrimError(f"code {code} stopped on a time step at every step size")

    def simulate(self, name):
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise TrimError(f"ngspice exited {result.returncode} on {name}.sp")
        return text

    def offset(self, code):
        return self.run(code)[0]


# ---------------------------------------------------------------- figures

def figures(bench):
    best, seen = search(bench.offset)
    for code in (0, CENTRE, CODES - 1):
        if code not in seen:
            seen[code] = bench.offset(code)
    cold, hot = bench.run(best, DRIFT_TEMPS)
    span = seen[0] - seen[CODES - 1]
    return {
        "trim_code": best,
        "offset_untrimmed_mv": seen[CENTRE],
        "offset_trimmed_mv": seen[best],
        "span_mv": span,
        "step_mv": span / (CODES - 1),
        "drift_uv_per_c": 1000 * (hot - cold) / (DRIFT_TEMPS[1] - DRIFT_TEMPS[0]),
    }


def main():
    try:
        result = figures(Bench())
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
