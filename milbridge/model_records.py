# ---------------------------------------------------------------------------
# model_records.py  linearity and noise-spectrum records from the model
# ---------------------------------------------------------------------------
"""Records too long for CI, made from the model bench's own runs.

Each record runs the model bench under signoff at its corners, takes the
block figures that the bench measured there, and evaluates the model over a
wider range than the bench prints. The text goes to build/ and a small
picture to doc/figures/.
"""

import argparse
import concurrent.futures
import json
import pathlib
import subprocess
import sys

import numpy as np

from milbridge import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/milbridge.toml"
CORNERS = ("tt", "slow", "fast")
INPUTS_MV = np.linspace(-10.0, 10.0, 41)
TRANSISTOR_POINTS = ("minus_full", "minus_half", "plus_half", "plus_full")
SPECTRUM_BAND = (0.1, 1e5)
FIGURE_SIZE = (8.0, 5.0)
FIGURE_DPI = 100


class RecordError(Exception):
    """A run failed or left no model record."""


# ---------------------------------------------------------------- runs

def run_bench(corner, folder):
    """Run the model bench at one corner and return the record it wrote."""
    folder = ROOT / folder
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder), "-j", "1"]
    log = folder.with_suffix(".txt")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited {result.returncode} (see {log})")
    found = sorted(folder.glob(f"spec/model/{corner}/model.json"))
    if len(found) != 1:
        raise RecordError(f"the model bench left no record in {folder}")
    return json.loads(found[0].read_text())


def run_corners(corners, folder, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_bench, corner, f"{folder}/{corner}") for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}


# ---------------------------------------------------------------- linearity

def model_curve(record, inputs_mv=INPUTS_MV):
    """Gain error of the model at each input, with gains that follow the output level."""
    levels = record["gain_levels"].values()
    a1 = model.level_gain([level["y"] for level in levels], [level["a1"] for level in levels])
    a2 = model.level_gain([level["x"] for level in levels], [level["a2"] for level in levels])
    return np.array([model.chord_error_pct(1e-3 * d, record["vcm"], record["vref"], a1, a2,
                                           record["ratio_a"], record["ratio_c"])
                     for d in inputs_mv])


def transistor_curve(record):
    """Gain error of the block transient's settled levels, through its zero-input output."""
    points = record["transistor_points"]
    zero = points["zero"]
    result = []
    for label in TRANSISTOR_POINTS:
        point = points[label]
        d = point["d"] - zero["d"]
        result.append((1e3 * point["d"], 100 * ((point["x"] - zero["x"]) / (model.GAIN * d) - 1)))
    return result


def linearity(jobs):
    records = run_corners(CORNERS, "build/records/linearity", jobs)
    curves = {corner: model_curve(records[corner]) for corner in CORNERS}
    points = {corner: transistor_curve(records[corner]) for corner in CORNERS}

    lines = ["# Gain error against input, (VOUT(d) - VOUT(0)) / (32 d) - 1 in percent.",
             "# Written by python3 -m milbridge.model_records linearity from",
             f"# signoff sim {CONFIG} model --corner C at tt, slow and fast.",
             "# model: milbridge.model with the block figures of that run (extracted op-amp)",
             "# transistors: the same run's block transient, settled levels at trim code 16",
             "",
             "d_mV     " + "  ".join(f"{corner + '_model_pct':>15}" for corner in CORNERS)]
    for index, d in enumerate(INPUTS_MV):
        lines.append(f"{d:7.2f}  " + "  ".join(f"{curves[corner][index]:15.4f}" for corner in CORNERS))
    lines += ["", "corner  d_mV      transistor_pct  model_pct"]
    for corner in CORNERS:
        for d, error in points[corner]:
            estimate = model_curve(records[corner], [d])[0]
            lines.append(f"{corner:6}  {d:8.3f}  {error:14.4f}  {estimate:9.4f}")
    lines += ["", "corner  model_min_pct  model_max_pct  gain_error_model_pct  gain_error_transistor_pct"]
    for corner in CORNERS:
        figures = records[corner]["figures"]
        lines.append(f"{corner:6}  {curves[corner].min():13.4f}  {curves[corner].max():13.4f}  "
                     f"{figures['gain_error_model_pct']:20.4f}  "
                     f"{figures['gain_error_transistor_pct']:25.4f}")
    text = "\n".join(lines) + "\n"
    (ROOT / "build" / "linearity.txt").write_text(text)
    print(text, end="")

    def draw(axes):
        colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
        for corner in CORNERS:
            axes.plot(INPUTS_MV, curves[corner], color=colours[corner], label=f"model, {corner}")
            d, error = zip(*points[corner])
            axes.plot(d, error, "o", color=colours[corner], label=f"transistors, {corner}")
        axes.set_xlabel("differential input (mV)")
        axes.set_ylabel("gain error (%)")
        axes.set_title("Gain error against input, trim code 16, extracted op-amp")

    picture("gain_error.png", draw, "python3 -m milbridge.model_records linearity")


# ---------------------------------------------------------------- noise spectrum

def noise_spectrum():
    record = run_bench("tt", ROOT / "build" / "records" / "noise_spectrum")
    wide = record["noise_wide"]
    frequency = np.asarray(wide["frequency"])
    density = np.asarray(wide["density"])
    keep = (frequency >= SPECTRUM_BAND[0] * 0.999) & (frequency <= SPECTRUM_BAND[1] * 1.001)
    frequency, density = frequency[keep], density[keep]
    if len(frequency) < 10:
        raise RecordError("the wide noise sweep holds too few points")
    white, corner = record["noise_white"], record["noise_corner"]
    fitted = np.array([model.noise_density(f, white, corner) for f in frequency])

    figures = record["figures"]
    lines = ["# Input-referred noise density at tt, in nV/rtHz.",
             "# Written by python3 -m milbridge.model_records noise-spectrum from",
             f"# signoff sim {CONFIG} model --corner tt.",
             "# noise: ngspice .noise of the amplifier in place (extracted op-amp), bridge at balance",
             f"# model: white {1e9 * white:.2f} nV/rtHz with a {corner:.0f} Hz 1/f corner, "
             "fitted from 1 Hz to 1 kHz",
             f"# 1 Hz to 1 kHz: model {figures['noise_model_uvrms']:.3f} uVrms, "
             f".noise {figures['noise_transistor_uvrms']:.3f} uVrms",
             "",
             "frequency_hz    noise_nv    model_nv   model_over_noise"]
    for f, measured, estimate in zip(frequency, density, fitted):
        lines.append(f"{f:12.4g}  {1e9 * measured:10.3f}  {1e9 * estimate:10.3f}  {estimate / measured:17.4f}")
    text = "\n".join(lines) + "\n"
    (ROOT / "build" / "noise_spectrum.txt").write_text(text)
    print(text, end="")

    def draw(axes):
        axes.loglog(frequency, 1e9 * density, color="black", label="ngspice .noise, tt, extracted op-amp")
        axes.loglog(frequency, 1e9 * fitted, "--", color="tab:blue",
                    label=f"model: {1e9 * white:.0f} nV/rtHz, corner {corner:.0f} Hz")
        axes.axvspan(1.0, 1e3, color="0.92", label="fitted and integrated band")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input noise (nV/rtHz)")
        axes.set_title("Input-referred noise, source: ngspice .noise (small-signal)")

    picture("noise_spectrum.png", draw, "python3 -m milbridge.model_records noise-spectrum")


# ---------------------------------------------------------------- pictures

def picture(name, draw, command):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError as error:
        raise RecordError("matplotlib is not installed") from error
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    draw(axes)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Made by {command}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    target = ROOT / "doc" / "figures" / name
    figure.savefig(target, dpi=FIGURE_DPI, metadata={"Software": command})
    pyplot.close(figure)
    print(f"wrote {target.relative_to(ROOT)}")


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m milbridge.model_records")
    records = parser.add_subparsers(dest="record", required=True)
    sweep = records.add_parser("linearity", help="model gain error over full scale at tt, slow and fast")
    sweep.add_argument("--jobs", type=int, default=3)
    records.add_parser("noise-spectrum", help="model and .noise input spectra at tt")
    args = parser.parse_args(argv)
    try:
        if args.record == "linearity":
            linearity(args.jobs)
        else:
            noise_spectrum()
    except (RecordError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
