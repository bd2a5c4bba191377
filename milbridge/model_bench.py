# ---------------------------------------------------------------------------
# model_bench.py  block simulations, model and transistor wake-up
# ---------------------------------------------------------------------------
"""The model bench: block simulations, the model, and the macro on transistors.

Every parameter of milbridge.model is measured here, at the corner that
signoff gives, on the netlists that signoff gives. The whole macro is then
simulated waking up, and the model's figures are printed beside the
transistors'.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time as clock

from milbridge import measure, model
from milbridge.gmid import spiceinit_text

LEAF_CELLS = ("bias", "opamp", "exc_switch")
BAND = 0.005
NOISE_BAND = (1.0, 1e3)
WIDE_BAND = (0.1, 1e5)

# device groups whose mismatch sets the untrimmed offset, as drawn in spice/opamp.spice
PAIR = {"width_um": 30.0, "length_um": 2.0, "fingers": 3, "units": 4}
MIRROR = {"width_um": 1.0, "length_um": 10.0}
SEGMENT = {"width_um": 1.0, "length_um": 1.85}
PAIR_VSD = 0.5
MIRROR_VDS = 0.2

MISMATCH_PARAMETERS = {
    "pmos_vt": "sg13g2_lv_pmos_delvto_mm",
    "pmos_beta": "sg13g2_lv_pmos_factuo_mm",
    "nmos_vt": "sg13g2_lv_nmos_delvto_mm",
    "nmos_beta": "sg13g2_lv_nmos_factuo_mm",
}

# ---------------------------------------------------------------- block transient
# Each segment starts at its time (us) with a trim code and a differential
# input (mV). The reference is enabled at 1 us and the amplifier at 40 us,
# in the sequencer's order, and each state is read 1 us before the next.
# The op-amps' enable is read on the AMP_ON edge, up to the first code's read.
BIAS_ON = 1.0
AMP_ON = 40.0
SEGMENTS = (
    (0.0, 8, 0.0),
    (110.0, 24, 0.0),
    (170.0, 16, 0.0),
    (230.0, 16, 5.0),
    (290.0, 16, -5.0),
    (350.0, 16, -10.0),
    (410.0, 16, -100.0),
    (430.0, 16, 100.0),
    (450.0, 16, 10.0),
)
STOP = 540.0
EDGE = 0.01
SLEW_WINDOW = (430.0, 450.0)
STATES = {"zero": (229.0, 0.0), "plus_half": (289.0, 5.0), "minus_half": (349.0, -5.0),
          "minus_full": (409.0, -10.0), "plus_full": (539.0, 10.0)}
CODE_READS = {8: 109.0, 24: 169.0, 16: 229.0}
ENABLE_WINDOW = (AMP_ON - 1.0, CODE_READS[8])
STEPS = ("1u", "0.5u", "0.25u")


class BenchError(Exception):
    """A simulation failed or gave no usable figure."""


class StoppedOnStep(BenchError):
    def __init__(self, name):
        super().__init__(f"{name}.sp stopped on a vanishing time step")


# ---------------------------------------------------------------- decks

CIRCUIT = """\
{title}
.include {header}
.include {netlist}
.include {root}/spice/inamp.spice

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {{vdd}}
vrs   vrs   0 dc {{vref}} ac 0
rref  vrs   vref 1k
ven   ens   0 {bias_en}
ren   ens   bias_en 1k
vam   ams   0 {amp_en}
ram   ams   amp_en 1k
vexc  excb  0 0
rexc  excb  exc_onb 1k

* ---------------------------------------------------------------- bridge at balance
xsw   vdd 0 exc_onb exc exc_switch
xr1   exc br_p 0 rppd w=1u l=38.19u
xr2   br_p 0   0 rppd w=1u l=38.19u
xr3   exc br_n 0 rppd w=1u l=38.19u
xr4   br_n 0   0 rppd w=1u l=38.19u

* The differential input is added in series with the bridge's outputs, half
* each way. vinp also refers the noise to the input, as in the noise bench.
vinp  inp   br_p {input_p}
vinn  inn   br_n {input_n}

* ---------------------------------------------------------------- trim code
{code_sources}

* ---------------------------------------------------------------- amplifier
vibn2 ibn2_bias ibn2 0
xbias vdd 0 bias_en ibn1 ibn2_bias ibn3 bias
xamp  vdd 0 vref inp inn vout ibn1 ibn2 amp_en t4 t3 t2 t1 t0 inamp
cl    vout 0 2p
{nodesets}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""

TRANSIENT_CONTROL = """\
set filetype=binary
save all
tran {step} {stop}u
write block.raw
"""

AC_CONTROL = """\
op
let dc_vref  = v(vref)
let dc_vcm   = (v(inp) + v(inn)) / 2
let dc_d     = v(inp) - v(inn)
let dc_x     = v(vout) - v(vref)
let dc_y     = v(xamp.out1) - v(vref)
let dc_ratio_a = (v(xamp.fb1) - v(vref)) / (v(xamp.out1) - v(xamp.fb1))
let dc_ratio_c = (v(vout) - v(xamp.fb2)) / (v(xamp.fb2) - v(xamp.out1))
let dc_idr_n = (v(xamp.xa2.tap16) - v(xamp.xa2.tap0)) / 16
let dc_idr_p = (v(xamp.xa2.tap16) - v(xamp.xa2.tap32)) / 16
print dc_vref dc_vcm dc_d dc_x dc_y dc_ratio_a dc_ratio_c dc_idr_n dc_idr_p

* open-loop gains with the AC source on VREF, which leaves both op-amps'
* common mode quiet
alter vrs acmag = 1
ac dec 10 0.1 1
let ac_a1 = mag(v(xamp.out1) / v(xamp.fb1))[0]
let ac_a2 = mag(v(vout) / v(xamp.fb2))[0]
print ac_a1 ac_a2
{loop}
"""

LOOP_CONTROL = """\
* A2's loop gain in place, from the error at its inputs
alter vrs acmag = 0
alter vinp acmag = 1
ac dec 40 10 100meg
let loop = v(xamp.fb2) / (v(inp) - v(xamp.fb2))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
"""

NOISE_CONTROL = """\
noise v(vout) vinp dec 20 {low:g} {high:g} 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let noise_total = inoise_total
print noise_total
noise v(vout) vinp dec 20 {wide_low:g} {wide_high:g} 1
setplot noise3
wrdata noise_wide.txt inoise_spectrum
"""

DEVICE_DECK = """\
model devices, pair and mirror sweeps and one string segment
.include {header}

* pair unit at its drain voltage, well on its source
vpd   pd 0 {pair_vd:g}
vpg   pg 0 0
xpair pd pg 0 0 sg13_lv_pmos w={pair_w:g}u l={pair_l:g}u ng={pair_ng}

* mirror bottom below its cascode
vnd   nd 0 {mirror_vd:g}
vng   ng 0 0
xmirror nd ng 0 0 sg13_lv_nmos w={mirror_w:g}u l={mirror_l:g}u ng=1

* one trim segment at 1 uA
iseg  0 seg 1u
xseg  seg 0 0 rppd w={segment_w:g}u l={segment_l:g}u

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let segment_r = v(seg) / 1e-6
print segment_r
dc vpg 0 -0.7 -0.002
let pair_i = abs(i(vpd))
wrdata pair.txt pair_i
dc vng 0 0.7 0.002
let mirror_i = abs(i(vnd))
wrdata mirror.txt mirror_i
quit
.endc
.end
"""


def pwl(points, edge=EDGE):
    """A PWL source through (time in us, value) steps with edge-long ramps."""
    parts = [f"0 {points[0][1]}"]
    for (start, value), (_, previous) in zip(points[1:], points):
        parts.append(f"{start:g}u {previous}")
        parts.append(f"{start + edge:g}u {value}")
    return "pwl(" + " ".join(parts) + ")"


def code_bits(code):
    if not 0 <= code < model.CODES:
        raise BenchError(f"code {code} is outside 0 to {model.CODES - 1}")
    return [(code >> pin) & 1 for pin in range(5)]


def code_sources(codes, final_code):
    """One source and 1 kohm per trim pin, stepping through (time, code)."""
    lines = []
    for pin in range(4, -1, -1):
        levels = [(start, "{vdd}" if code_bits(code)[pin] else "0") for start, code in codes]
        final = "{vdd}" if code_bits(final_code)[pin] else "0"
        if len({value for _, value in levels}) == 1:
            lines.append(f"vt{pin}s  t{pin}s 0 dc {final}")
        else:
            lines.append(f"vt{pin}s  t{pin}s 0 dc {final} {pwl(levels)}")
        lines.append(f"rt{pin}   t{pin}s t{pin} 1k")
    return "\n".join(lines)


def input_source(sign, millivolts):
    return f"dc {sign * millivolts / 2:g}m"


# ---------------------------------------------------------------- bench

class Bench:
    """Runs every deck in the folder and at the corner that signoff gives."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.pdk_root = environ["PDK_ROOT"]
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; run this bench under signoff") from error
        self.root = pathlib.Path(__file__).resolve().parent.parent
        self.log = []

    # ------------------------------------------------------------ running

    def simulate(self, name, deck):
        """Run one deck and return its output; any ngspice error fails the bench."""
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root) + "set numdgt=12\n")
        (self.folder / f"{name}.sp").write_text(deck)
        started = clock.monotonic()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=1200)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        self.log.append((name, clock.monotonic() - started))
        if re.search(r"(?i)timestep too small", text):
            raise StoppedOnStep(name)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {name}.sp")
        if re.search(r"(?im)^\s*(error|fatal)\b|no convergence|simulation\(s\) aborted|"
                     r"could not be simulated", text):
            raise BenchError(f"{name}.sp reported an error (see {name}.log)")
        return text

    def circuit(self, title, sources, control, nodesets=""):
        return CIRCUIT.format(title=title, header=self.header, netlist=self.netlist,
                              root=self.root, nodesets=nodesets, control=control, **sources)

    # ------------------------------------------------------------ block transient

    def block_transient(self):
        """Reference start-up, trim codes, input levels and a slewing edge, in place.

        Returns the raw file's names and points.
        """
        codes = [(start, code) for start, code, _ in SEGMENTS]
        inputs = [(start, millivolts) for start, _, millivolts in SEGMENTS]
        final_code, final_input = SEGMENTS[-1][1], SEGMENTS[-1][2]
        sources = {
            "bias_en": f"dc {{vdd}} {pwl([(0, 0), (BIAS_ON, '{vdd}')])}",
            "amp_en": f"dc {{vdd}} {pwl([(0, 0), (AMP_ON, '{vdd}')])}",
            "input_p": f"{input_source(1, final_input)} "
                       f"{pwl([(t, f'{v / 2:g}m') for t, v in inputs])}",
            "input_n": f"{input_source(-1, final_input)} "
                       f"{pwl([(t, f'{-v / 2:g}m') for t, v in inputs])}",
            "code_sources": code_sources(codes, final_code),
        }
        for step in STEPS:
            deck = self.circuit("model block transient, amplifier in place", sources,
                                TRANSIENT_CONTROL.format(step=step, stop=f"{STOP:g}"))
            try:
                self.simulate("block", deck)
            except StoppedOnStep:
                print(f"model: the block transient stopped on a time step with a {step} step",
                      file=sys.stderr)
                continue
            return measure.read_raw(self.folder / "block.raw")
        raise BenchError("the block transient stopped on a time step at every step size")

    # ------------------------------------------------------------ operating points

    def state_sources(self, millivolts, code=16, ac_input=0):
        return {
            "bias_en": "dc {vdd}",
            "amp_en": "dc {vdd}",
            "input_p": f"{input_source(1, millivolts)} ac {ac_input}",
            "input_n": input_source(-1, millivolts),
            "code_sources": code_sources([(0.0, code)], code),
        }

    @staticmethod
    def nodesets(state):
        # Newton finds no operating point at slow from scratch; the state of
        # the block transient at the same inputs starts it at the answer.
        return "\n".join(f".nodeset v({node})={value:.12g}" for node, value in sorted(state.items()))

    def in_place(self, label, millivolts, state, loop=False):
        control = AC_CONTROL.format(loop=LOOP_CONTROL if loop else "")
        deck = self.circuit(f"model in place, {label}", self.state_sources(millivolts),
                            control, self.nodesets(state))
        text = self.simulate(f"ac_{label}", deck)
        values = printed(text, ("dc_vref", "dc_vcm", "dc_d", "dc_x", "dc_y", "dc_ratio_a",
                                "dc_ratio_c", "dc_idr_n", "dc_idr_p", "ac_a1", "ac_a2"))
        if loop:
            columns = measure.read_columns(self.folder / "loop.txt",
                                           ("frequency", "loop_re", "loop_im"))
            values["loop_frequency"] = columns["frequency"]
            values["loop"] = columns["loop_re"] + 1j * columns["loop_im"]
        return values

    def noise(self, state):
        control = NOISE_CONTROL.format(low=NOISE_BAND[0], high=NOISE_BAND[1],
                                       wide_low=WIDE_BAND[0], wide_high=WIDE_BAND[1])
        deck = self.circuit("model input noise, amplifier in place",
                            self.state_sources(0.0, ac_input=1), control, self.nodesets(state))
        text = self.simulate("noise", deck)
        total = printed(text, ("noise_total",))["noise_total"]
        spectrum = measure.read_columns(self.folder / "noise.txt", ("frequency", "inoise_spectrum"))
        wide = measure.read_columns(self.folder / "noise_wide.txt", ("frequency", "inoise_spectrum"))
        return total, spectrum, wide

    # ------------------------------------------------------------ devices

    def devices(self):
        deck = DEVICE_DECK.format(
            header=self.header, pair_vd=-PAIR_VSD, pair_w=PAIR["width_um"],
            pair_l=PAIR["length_um"], pair_ng=PAIR["fingers"], mirror_vd=MIRROR_VDS,
            mirror_w=MIRROR["width_um"], mirror_l=MIRROR["length_um"],
            segment_w=SEGMENT["width_um"], segment_l=SEGMENT["length_um"])
        text = self.simulate("devices", deck)
        segment = printed(text, ("segment_r",))["segment_r"]
        pair = measure.read_columns(self.folder / "pair.txt", ("v-sweep", "pair_i"))
        mirror = measure.read_columns(self.folder / "mirror.txt", ("v-sweep", "mirror_i"))
        return segment, pair, mirror

    # ------------------------------------------------------------ whole macro

    def system(self):
        """The circuit of bench/system.sp, with its sequencer in d_cosim."""
        cosim = (self.root / "spice" / "sequencer_cosim.spice").read_text()
        (self.folder / "sequencer_cosim.spice").write_text(
            cosim_view(cosim, self.root, self.folder, self.pdk_root))
        source = (self.root / "bench" / "system.sp").read_text()
        self.simulate("system", system_deck(source, self.header, self.netlist, self.root))
        columns = measure.read_columns(self.folder / "system.txt", ("time",) + SYSTEM_VECTORS)
        return {name[2:-1].rsplit(".", 1)[-1] if name.startswith("v(") else name: column
                for name, column in columns.items()}


SYSTEM_VECTORS = ("v(vdd)", "v(pd)", "v(xdut.xcore.amp_en)", "v(vout)", "v(vref)", "v(inp)",
                  "v(inn)", "v(smp)")

SYSTEM_CONTROL = """
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save {vectors}
tran 20n 270u
wrdata system.txt {vectors}
quit
.endc
.end
"""


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def system_timing(source):
    """CLK frequency and PD's delay after a rising CLK edge, as the system deck drives them."""
    clock_match = re.search(r"(?m)^\.param\s+tclk\s*=\s*\{\s*1\s*/\s*(\S+?)\s*\}", source)
    pd_match = re.search(r"(?m)^\.param\s+tpd\s*=\s*\{\s*tclk0\s*\+\s*tclk\s*\+\s*(\S+?)\s*\}",
                         source)
    if not clock_match or not pd_match:
        raise BenchError("the system deck's CLK period or PD phase is not where the model reads it")
    return spice_number(clock_match.group(1)), spice_number(pd_match.group(1))


COSIM_FILE = "$ROOT/build/sequencer.vvp"
COSIM_COPY = "sequencer.vvp"


def cosim_view(text, root, folder, pdk_root):
    """The sequencer's d_cosim view for a run folder, with the vvp copied into it.

    ngspice lowercases every line of the circuit, string parameters
    included, so an absolute sim_args path fails where the project's path
    holds capitals. The vvp is copied beside the deck under a lowercase name
    and named relative to it.
    """
    if COSIM_FILE not in text:
        raise BenchError(f"the d_cosim view does not name {COSIM_FILE}")
    source = pathlib.Path(root) / "build" / "sequencer.vvp"
    if not source.is_file():
        raise BenchError(f"{source} is missing; make build writes it")
    shutil.copyfile(source, pathlib.Path(folder) / COSIM_COPY)
    return text.replace(COSIM_FILE, COSIM_COPY).replace("$PDK_ROOT", str(pdk_root))


def system_deck(source, header, netlist, root):
    """The system bench's circuit with signoff's header and cells and its own run.

    The leaf cells come from signoff's netlist, and the sequencer's d_cosim
    view from a copy beside the deck whose paths are filled in.
    """
    circuit, marker, _ = source.partition("\n.control")
    if not marker:
        raise BenchError("the system deck has no control section")
    lines = circuit.splitlines()
    kept = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\$ROOT/spice/(\w+)\.spice\s*$", line)
        if include and include.group(1) in LEAF_CELLS:
            continue
        if include and include.group(1) == "sequencer_cosim":
            kept.append(".include sequencer_cosim.spice")
            continue
        kept.append(line.replace("$ROOT", str(root)))
    vectors = " ".join(SYSTEM_VECTORS)
    return "\n".join(kept) + SYSTEM_CONTROL.format(vectors=vectors)


def printed(text, names):
    """Values that a deck printed as name = number; a missing one fails."""
    values = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise BenchError(f"{name} was not printed")
        try:
            value = float(matches[-1])
        except ValueError as error:
            raise BenchError(f"{name} is not a number: {matches[-1]!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


# ---------------------------------------------------------------- figures of blocks

def gm_id_at(voltage, current, target):
    """gm/ID of a swept device at one current, and its largest gm/ID."""
    order = sorted(range(len(voltage)), key=lambda index: abs(voltage[index]))
    gate = [abs(voltage[index]) for index in order]
    drain = [current[index] for index in order]
    logs, points = [], []
    for vg, i in zip(gate, drain):
        if i > 0:
            logs.append(math.log(i))
            points.append(vg)
    if len(points) < 3:
        raise BenchError("the sweep holds too few positive currents")
    ratios = [(logs[k + 1] - logs[k - 1]) / (points[k + 1] - points[k - 1])
              for k in range(1, len(points) - 1)]
    middle = points[1:-1]
    middle_logs = logs[1:-1]
    peak = max(ratios)
    goal = math.log(target)
    for k in range(len(middle_logs) - 1):
        if middle_logs[k] <= goal <= middle_logs[k + 1]:
            share = (goal - middle_logs[k]) / (middle_logs[k + 1] - middle_logs[k])
            return ratios[k] + share * (ratios[k + 1] - ratios[k]), peak
    raise BenchError(f"{target:g} A lies outside the sweep")


def kit_mismatch(pdk_root):
    """Threshold and current-factor sigmas of sg13_lv devices at 1 um2."""
    path = (pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
            / "sg13g2_moslv_mismatch.lib")
    if not path.is_file():
        raise BenchError(f"the kit's mismatch library is missing: {path}")
    text = path.read_text()
    values = {}
    for key, name in MISMATCH_PARAMETERS.items():
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{name} is not in the kit's mismatch library")
        values[key] = float(match.group(1))
    return values


# ---------------------------------------------------------------- figures

class Transient:
    """The block transient's waveforms, read by vector name."""

    def __init__(self, names, table):
        self.names, self.table = names, table
        self.time = table[:, 0]

    def wave(self, *names):
        for name in names:
            if name in self.names:
                return self.table[:, self.names.index(name)]
        raise BenchError(f"the block transient has no vector {names[0]}")

    def output(self, at_us):
        """VOUT - VREF and INP - INN at one time."""
        at = at_us * 1e-6
        x = measure.value_at(self.time, self.wave("v(vout)") - self.wave("v(vref)"), at)
        d = measure.value_at(self.time, self.wave("v(inp)") - self.wave("v(inn)"), at)
        return x, d

    def state(self, label):
        return measure.state_at(self.names, self.table, STATES[label][0] * 1e-6)


def block_figures(transient):
    """Start-up, trim step, slew and gain of the block transient, all on transistors."""
    time = transient.time
    current = transient.wave("i(vibn2)", "vibn2#branch")
    offsets = {code: transient.output(at)[0] / model.GAIN for code, at in CODE_READS.items()}
    step_low = (offsets[8] - offsets[16]) / 8
    step_high = (offsets[16] - offsets[24]) / 8
    (x_high, d_high), (x_low, d_low) = (transient.output(STATES[label][0])
                                        for label in ("plus_full", "minus_full"))
    return {
        "t_start_us": 1e6 * measure.startup_time(time, current, BIAS_ON * 1e-6, (AMP_ON - 1) * 1e-6),
        "step_transistor_mv": 1e3 * (offsets[8] - offsets[24]) / 16,
        "step_nonuniformity_mv": 1e3 * abs(step_low - step_high),
        "slew_v_per_us": 1e-6 * measure.slew_rate(time, transient.wave("v(vout)"),
                                                  SLEW_WINDOW[0] * 1e-6, SLEW_WINDOW[1] * 1e-6,
                                                  "rise"),
        "gain_error_transistor_pct": 100 * ((x_high - x_low) / (d_high - d_low) / model.GAIN - 1),
    }


def enable_figures(transient):
    """The op-amps' enable on the AMP_ON edge, with the reference running.

    The bias diode, the mirrors and the Miller node charge after AMP_EN, and
    the output swings up and back while they do. The enable ends where the
    output turns after that excursion, and its level there (VOUT - VREF) is
    where the loop starts to settle from.
    """
    time = transient.time
    start, stop = (at * 1e-6 for at in ENABLE_WINDOW)
    half = 0.5 * measure.value_at(time, transient.wave("v(vdd)"), start)
    edge = measure.crossing(time, transient.wave("v(amp_en)"), half, "rise", start, stop)
    level = transient.wave("v(vout)") - transient.wave("v(vref)")
    _, _, turn, turn_level = measure.excursion(time, level, edge, stop)
    return {"t_enable_us": 1e6 * (turn - edge), "enable_level_mv": 1e3 * turn_level}


def gain_model(in_place):
    """Open-loop gains against level, ratios and common mode for milbridge.model."""
    levels = in_place.values()
    full = in_place["plus_full"]
    return {
        "a1": model.level_gain([v["dc_y"] for v in levels], [v["ac_a1"] for v in levels]),
        "a2": model.level_gain([v["dc_x"] for v in levels], [v["ac_a2"] for v in levels]),
        "ratio_a": full["dc_ratio_a"],
        "ratio_c": full["dc_ratio_c"],
        "vcm": full["dc_vcm"],
        "vref": full["dc_vref"],
    }


def gain_figures(in_place, gains):
    full = in_place["plus_full"]
    return {
        "a1_gain_db": 20 * math.log10(full["ac_a1"]),
        "a2_gain_db": 20 * math.log10(full["ac_a2"]),
        "ratio_a": gains["ratio_a"],
        "ratio_c": gains["ratio_c"],
        "vcm_v": gains["vcm"],
        "crossover_khz": 1e-3 * measure.crossover(full["loop_frequency"], full["loop"]),
        "phase_margin_deg": measure.phase_margin(full["loop_frequency"], full["loop"]),
        "gain_error_model_pct": model.gain_error_pct(**gains),
        "fs_error_model_pct": model.full_scale_error_pct(**gains),
        "cm_term_model_uv": 1e6 * model.common_mode_term(gains["vcm"], gains["vref"], full["ac_a1"]),
    }


def trim_figures(balance, devices, nonuniformity, temp_c, pdk_root):
    """The trim law from the pair's slope factor and the drop of one segment at its current."""
    segment_r, pair, mirror = devices
    idr = (balance["dc_idr_n"] + balance["dc_idr_p"]) / 2
    drain_current = idr / segment_r
    pair_gm_id, pair_peak = gm_id_at(pair["v-sweep"], pair["pair_i"], drain_current / PAIR["units"])
    mirror_gm_id, _ = gm_id_at(mirror["v-sweep"], mirror["mirror_i"], drain_current)
    slope_factor = 1 / (model.BOLTZMANN_Q * (temp_c + model.KELVIN) * pair_peak)
    step = model.trim_step(slope_factor, idr)

    kit = kit_mismatch(pdk_root)
    pair_area = PAIR["units"] * PAIR["width_um"] * PAIR["length_um"]
    mirror_area = MIRROR["width_um"] * MIRROR["length_um"]
    pair_sigma = model.pelgrom_offset(kit["pmos_vt"], kit["pmos_beta"], pair_area, pair_gm_id)
    mirror_sigma = model.pelgrom_offset(kit["nmos_vt"], kit["nmos_beta"], mirror_area, mirror_gm_id)
    sigma = model.untrimmed_sigma(pair_sigma, mirror_sigma, pair_gm_id, mirror_gm_id)
    span = (model.trim_correction(0, slope_factor, idr)
            - model.trim_correction(model.CODES - 1, slope_factor, idr))
    return {
        "slope_factor": slope_factor,
        "idr_mv": 1e3 * idr,
        "drain_current_ua": 1e6 * drain_current,
        "pair_gm_id": pair_gm_id,
        "mirror_gm_id": mirror_gm_id,
        "step_model_mv": 1e3 * step,
        "span_model_mv": 1e3 * span,
        "residual_model_mv": 1e3 * model.trim_residual(step, nonuniformity),
        "offset_sigma_model_mv": 1e3 * sigma,
        "drift_model_uv_per_c_per_mv": 1e3 * model.trimmed_drift(1.0, temp_c),
        "drift_sigma_model_uv_per_c": 1e6 * model.trimmed_drift(sigma, temp_c),
    }


def wake_figures(result, gains, timing):
    """The model's wake-up: reference or AMP_EN, the op-amps' enable, slew and settling.

    After the enable the loop closes the step less the level where the
    enable left the output.
    """
    amp_enable = model.amp_enable_delay(*timing)
    enable = result["t_enable_us"] * 1e-6
    step = model.output(model.FULL_SCALE, **gains)
    error = step - result["enable_level_mv"] * 1e-3
    slew_rate = result["slew_v_per_us"] * 1e6
    crossover = result["crossover_khz"] * 1e3
    slew = model.slew_time(error, slew_rate, crossover)
    settle = model.closing_time(error, step, slew_rate, crossover, result["phase_margin_deg"],
                                BAND)
    wake = model.wake_time(result["t_start_us"] * 1e-6, amp_enable, enable, slew, settle)
    return {
        "t_amp_en_us": 1e6 * amp_enable,
        "t_slew_us": 1e6 * slew,
        "t_settle_us": 1e6 * settle,
        "wake_model_us": 1e6 * wake,
    }


def settle_error_pct(wake_model, amp_enable_model, wake_transistor, amp_enable_transistor):
    """The model's settling after AMP_EN against the transistors', in percent."""
    for name, value in (("wake_model", wake_model), ("amp_enable_model", amp_enable_model),
                        ("wake_transistor", wake_transistor),
                        ("amp_enable_transistor", amp_enable_transistor)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number ({value!r})")
    settled = wake_transistor - amp_enable_transistor
    if settled <= 0:
        raise BenchError("the transistors settle before AMP_EN")
    return 100 * ((wake_model - amp_enable_model) - settled) / settled


def figures(bench):
    started = clock.monotonic()
    devices = bench.devices()
    transient = Transient(*bench.block_transient())
    result = block_figures(transient)
    result.update(enable_figures(transient))

    # in place at every settled level, the loop at +full scale
    in_place = {label: bench.in_place(label, millivolts, transient.state(label),
                                      loop=(label == "plus_full"))
                for label, (_, millivolts) in STATES.items()}
    gains = gain_model(in_place)
    result.update(gain_figures(in_place, gains))

    total, spectrum, wide = bench.noise(transient.state("zero"))
    white, corner = measure.fit_noise(spectrum["frequency"], spectrum["inoise_spectrum"])
    result["noise_white_nv"] = 1e9 * white
    result["noise_corner_hz"] = corner
    result["noise_model_uvrms"] = 1e6 * model.noise_rms(white, corner, *NOISE_BAND)
    result["noise_transistor_uvrms"] = 1e6 * total

    result.update(trim_figures(in_place["zero"], devices, result["step_nonuniformity_mv"] / 1e3,
                               bench.temp, bench.pdk_root))
    timing = system_timing((bench.root / "bench" / "system.sp").read_text())
    result.update(wake_figures(result, gains, timing))

    # the whole macro on transistors
    wake, amp_enable, fs_error = system_figures(bench.system())
    result["wake_transistor_us"] = 1e6 * wake
    result["t_amp_en_transistor_us"] = 1e6 * amp_enable
    result["wake_error_pct"] = 100 * (result["wake_model_us"] - result["wake_transistor_us"]) \
        / result["wake_transistor_us"]
    result["settle_error_pct"] = settle_error_pct(result["wake_model_us"], result["t_amp_en_us"],
                                                  result["wake_transistor_us"],
                                                  result["t_amp_en_transistor_us"])
    result["fs_error_transistor_pct"] = fs_error
    result["bench_minutes"] = (clock.monotonic() - started) / 60

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "figures": result,
        "gain_levels": {label: {"x": v["dc_x"], "y": v["dc_y"], "d": v["dc_d"],
                                "a1": v["ac_a1"], "a2": v["ac_a2"]}
                        for label, v in in_place.items()},
        "transistor_points": {label: dict(zip(("x", "d"), transient.output(at)))
                              for label, (at, _) in STATES.items()},
        "vcm": gains["vcm"], "vref": gains["vref"],
        "ratio_a": gains["ratio_a"], "ratio_c": gains["ratio_c"],
        "noise_white": white, "noise_corner": corner,
        "noise_wide": {"frequency": list(wide["frequency"]),
                       "density": list(wide["inoise_spectrum"])},
        "runs": [{"deck": name, "seconds": seconds} for name, seconds in bench.log],
    }
    (bench.folder / "model.json").write_text(json.dumps(record, indent=1))
    return result


def system_figures(system):
    """Wake-up time, AMP_EN and +full-scale error of the whole macro, from its waveforms.

    Both times run from PD falling.
    """
    time = system["time"]
    half = 0.5 * system["vdd"][-1]
    pd = system["pd"]
    t_pd = measure.crossing(time, pd, half, "fall")
    t_amp_en = measure.crossing(time, system["amp_en"], half, "rise", after=t_pd)
    t_sample = measure.crossing(time, system["smp"], half, "rise")
    t_final = t_sample - 0.5e-6
    vout = measure.value_at(time, system["vout"], t_final)
    vref = measure.value_at(time, system["vref"], t_final)
    vd = (measure.value_at(time, system["inp"], t_final)
          - measure.value_at(time, system["inn"], t_final))
    band = BAND * abs(vout - vref)
    t_settle = measure.settling_time(time, system["vout"], t_pd, t_final, vout, band)
    return t_settle - t_pd, t_amp_en - t_pd, 100 * ((vout - vref) / (model.GAIN * vd) - 1)


def main():
    try:
        result = figures(Bench())
    except (BenchError, measure.MeasureError, model.ModelError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
