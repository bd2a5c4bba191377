# ---------------------------------------------------------------------------
# trim_figure.py  plot of offset against trim code at tt
# ---------------------------------------------------------------------------
"""Input-referred offset of the output op-amp against its trim code.

The nominal part is simulated at every code by the trim bench's own deck
(milbridge.trim.Bench), run by signoff as the command bench trim_codes of
figures/milbridge.toml. The spread of 100 mismatch samples (the offset at
code 16, the code that the search chose and the offset there) is read from
the run folder of `make mismatch`, which is made first if it is missing.
"""

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

from milbridge import trim
from milbridge.results import ResultError, read_figures, run_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "figures/milbridge.toml"
BENCH = "trim_codes"
LIMIT_MV = 0.5
SAMPLE_FIGURES = ("trim_code", "offset_untrimmed_mv", "offset_trimmed_mv")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


def offset_name(code):
    return f"offset_code_{code:02d}_mv"


# ---------------------------------------------------------------- bench

def sweep():
    """Print the nominal offset at every code, under signoff."""
    try:
        bench = trim.Bench()
        for code in range(trim.CODES):
            print(f"{offset_name(code)} = {bench.offset(code):.6g}", flush=True)
    except trim.TrimError as error:
        print(f"trim_figure: {error}", file=sys.stderr)
        return 1
    return 0


def read_sweep(folder):
    """Offsets in mV at codes 0 to 31 from the bench's print-out."""
    names = [offset_name(code) for code in range(trim.CODES)]
    values = read_figures(pathlib.Path(folder) / "command.log", names)
    return [values[name] for name in names]


def law_figures(offsets):
    if len(offsets) != trim.CODES:
        raise ResultError(f"{len(offsets)} offsets, not {trim.CODES}")
    span = offsets[0] - offsets[-1]
    return {
        "offset_code_00_mv": offsets[0],
        "offset_code_16_mv": offsets[trim.CENTRE],
        "offset_code_31_mv": offsets[-1],
        "span_mv": span,
        "step_mv": span / (trim.CODES - 1),
    }


# ---------------------------------------------------------------- mismatch samples

def read_samples(folder):
    """Return [(code, untrimmed mV, trimmed mV)] of every sample, in order.

    folder is the trim bench's folder of a mismatch run (spec/trim). The
    samples must be numbered from 1 without a gap, and each trimmed offset
    must match the one in the run's table (spec/values.csv), which signoff
    writes only once the whole run has finished.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ResultError(f"{folder} is missing")
    numbers = sorted(int(match[1]) for match in
                     (SAMPLE_FOLDER.match(path.name) for path in folder.iterdir())
                     if match)
    if not numbers:
        raise ResultError(f"{folder} holds no mismatch sample")
    if numbers != list(range(1, len(numbers) + 1)):
        raise ResultError(f"the samples in {folder} are not numbered 1 to {len(numbers)}")

    samples = []
    for number in numbers:
        values = read_figures(folder / f"tt_sample_{number}" / "command.log", SAMPLE_FIGURES)
        code = values["trim_code"]
        if code != int(code) or not 0 <= code < trim.CODES:
            raise ResultError(f"sample {number} chose code {code:g}")
        samples.append((int(code), values["offset_untrimmed_mv"], values["offset_trimmed_mv"]))

    table = read_trimmed_table(folder.parent / "values.csv")
    if sorted(table) != numbers:
        raise ResultError("the run's table and its sample folders hold different samples")
    for number, (_, _, trimmed) in zip(numbers, samples):
        if not math.isclose(table[number], trimmed, rel_tol=1e-4, abs_tol=1e-6):
            raise ResultError(f"sample {number} differs from the run's table")
    return samples


def read_trimmed_table(path):
    """{sample: trimmed offset in mV} from the offset_trimmed rows of values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing; the mismatch run did not finish")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != "offset_trimmed":
                continue
            match = re.fullmatch(r"tt sample (\d+)", line["where"] or "")
            if not match:
                raise ResultError(f"{path}: offset_trimmed at {line['where']!r}")
            try:
                table[int(match[1])] = float(line["value"])
            except (TypeError, ValueError):
                raise ResultError(f"{path}: {line['value']!r} is not a number") from None
    if not table:
        raise ResultError(f"{path} has no offset_trimmed row")
    return table


# ---------------------------------------------------------------- plot

def plot(offsets, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = list(range(trim.CODES))
    chosen = [sample[0] for sample in samples]
    untrimmed = [sample[1] for sample in samples]
    trimmed = [sample[2] for sample in samples]

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    axes.axhspan(-LIMIT_MV, LIMIT_MV, color="tab:green", alpha=0.25, lw=0,
                 label=f"specification after trim, within {LIMIT_MV:g} mV")
    axes.plot(codes, offsets, "-o", color="tab:blue", ms=3.5, lw=1.2,
              label="nominal part, no mismatch")
    axes.plot([trim.CENTRE] * len(samples), untrimmed, "o", mfc="none", color="0.45",
              ms=4, mew=0.8, label=f"{len(samples)} samples, untrimmed (code {trim.CENTRE})")
    axes.plot(chosen, trimmed, "o", color="tab:red", ms=3, alpha=0.6,
              label=f"{len(samples)} samples, trimmed (chosen code)")
    axes.set_xlabel("Trim code TRIM[4:0]")
    axes.set_ylabel("Input-referred offset (mV)")
    axes.set_xlim(-1, trim.CODES)
    axes.set_xticks(range(0, trim.CODES, 4))
    axes.grid(True, lw=0.4, alpha=0.5)
    axes.legend(loc="upper right", fontsize=8.5, framealpha=0.95)

    # chosen codes and trimmed offsets, enlarged
    inset = axes.inset_axes([0.06, 0.07, 0.36, 0.36])
    inset.axhspan(-LIMIT_MV, LIMIT_MV, color="tab:green", alpha=0.25, lw=0)
    inset.plot(chosen, trimmed, "o", color="tab:red", ms=3, alpha=0.6)
    for code in sorted(set(chosen)):
        inset.text(code, 0.62, str(chosen.count(code)), ha="center", fontsize=6.5)
    inset.set_xlim(min(chosen) - 1, max(chosen) + 1)
    inset.set_ylim(-0.8, 0.8)
    inset.set_xticks(range(min(chosen), max(chosen) + 1, 2))
    inset.tick_params(labelsize=7)
    inset.set_title("trimmed offset and samples at each chosen code", fontsize=7.5)
    inset.grid(True, lw=0.4, alpha=0.5)

    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={
        "Software": None, "Comment": "Generated by milbridge/trim_figure.py (make figures)"})
    pyplot.close(figure)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot offset against trim code at tt.")
    parser.add_argument("mode", nargs="?", choices=["plot", "sweep"], default="plot",
                        help="sweep is the bench that signoff runs")
    parser.add_argument("--out", default="build/figures/trim_codes", help="run folder")
    parser.add_argument("--mismatch", default="build/mismatch", help="make mismatch's run folder")
    parser.add_argument("--png", default="doc/figures/offset_trim.png")
    args = parser.parse_args(argv)
    if args.mode == "sweep":
        return sweep()

    try:
        mismatch = pathlib.Path(args.mismatch)
        if not mismatch.exists():
            result = subprocess.run(["make", "mismatch"], cwd=ROOT)
            if result.returncode != 0:
                raise ResultError(f"make mismatch exited {result.returncode}")
        samples = read_samples(mismatch / "spec" / "trim")
        offsets = read_sweep(run_bench(CONFIG, BENCH, args.out))
        figures = law_figures(offsets)
        plot(offsets, samples, args.png)
    except ResultError as error:
        print(f"trim_figure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    codes = [sample[0] for sample in samples]
    trimmed = [sample[2] for sample in samples]
    print(f"samples = {len(samples)}, codes {min(codes)} to {max(codes)}, "
          f"trimmed {min(trimmed):.4g} to {max(trimmed):.4g} mV")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
