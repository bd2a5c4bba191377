# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of sg13_lv devices and their look-up
# ---------------------------------------------------------------------------
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, built from ngspice sweeps.

Every quantity is taken as a magnitude, so a PMOS table reads like an NMOS
one (VGS means VSG, VDS means VSD, VSB means VBS of the PMOS).
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

# ---------------------------------------------------------------- grid

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff")
TEMPS = (27, -20, 85)

LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0)
VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
VGS_STEP, VGS_MAX = 0.01, 1.2
VDS_STEP, VDS_MAX = 0.025, 1.2
CGG_VGS_STEP = 0.05
CGG_VDS = 0.6
WIDTH_UM = 5.0

KEYS = ("l_um", "vsb", "vds", "vgs", "id_w", "vgs_c", "cgg_w")
BOLTZMANN_Q = 8.617333262e-5


class TableError(Exception):
    """A table is missing, garbled, or asked for a point it does not hold."""


def default_dir():
    return pathlib.Path(__file__).resolve().parent.parent / "build" / "gmid"


def table_name(device, corner, temp):
    return f"{device}_{corner}_{int(temp)}.npz"


# ---------------------------------------------------------------- table

class Table:
    """One device at one corner and temperature, per micrometre of width."""

    def __init__(self, arrays, device="", corner="", temp=27.0):
        missing = [key for key in KEYS if key not in arrays]
        if missing:
            raise TableError(f"table lacks {', '.join(missing)}")
        self.l_um = np.asarray(arrays["l_um"], float)
        self.vsb = np.asarray(arrays["vsb"], float)
        self.vds = np.asarray(arrays["vds"], float)
        self.vgs = np.asarray(arrays["vgs"], float)
        self.id_w = np.asarray(arrays["id_w"], float)
        self.vgs_c = np.asarray(arrays["vgs_c"], float)
        self.cgg_w = np.asarray(arrays["cgg_w"], float)
        self.device, self.corner, self.temp = device, corner, float(temp)
        self._check()
        self._derive()

    def _check(self):
        shape = (len(self.l_um), len(self.vsb), len(self.vds), len(self.vgs))
        if self.id_w.shape != shape:
            raise TableError(f"current array {self.id_w.shape} does not match axes {shape}")
        if self.cgg_w.shape != (len(self.l_um), len(self.vgs_c)):
            raise TableError("capacitance array does not match its axes")
        for name in ("l_um", "vsb", "vds", "vgs", "vgs_c"):
            axis = getattr(self, name)
            if len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"axis {name} is not strictly increasing")
        if not np.all(np.isfinite(self.id_w)) or np.any(self.id_w <= 0):
            raise TableError("current array holds a non-positive or non-finite value")
        if not np.all(np.isfinite(self.cgg_w)) or np.any(self.cgg_w <= 0):
            raise TableError("capacitance array holds a non-positive or non-finite value")

    def _derive(self):
        log_id = np.log(self.id_w)
        self.gm_id = np.gradient(log_id, self.vgs, axis=3)
        self.gds_id = np.gradient(log_id, self.vds, axis=2)
        # gmb is dID/dVBS, and VBS = -VSB
        self.gmb_id = -np.gradient(log_id, self.vsb, axis=1)

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}; build it with 'python3 -m milbridge.gmid build'")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
                meta = arrays.pop("meta", None)
        except (OSError, ValueError, EOFError) as error:
            raise TableError(f"table {path} cannot be read: {error}") from error
        device, corner, temp = "", "", 27.0
        if meta is not None:
            parts = str(meta).split()
            if len(parts) == 3:
                device, corner, temp = parts[0], parts[1], float(parts[2])
        return cls(arrays, device, corner, temp)

    # ------------------------------------------------------------ look-up

    def _bracket(self, axis, value, name):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise TableError(f"{name} = {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        weight = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, float(np.clip(weight, 0.0, 1.0))

    def _curve(self, array, l_um, vds, vsb):
        """Interpolate a 4-D array to one curve over VGS."""
        il, wl = self._bracket(self.l_um, l_um, "L (um)")
        ib, wb = self._bracket(self.vsb, vsb, "VSB (V)")
        id_, wd = self._bracket(self.vds, vds, "VDS (V)")
        curve = np.zeros(len(self.vgs))
        for dl, fl in ((0, 1 - wl), (1, wl)):
            for db, fb in ((0, 1 - wb), (1, wb)):
                for dd, fd in ((0, 1 - wd), (1, wd)):
                    factor = fl * fb * fd
                    if factor:
                        curve += factor * array[il + dl, ib + db, id_ + dd]
        return curve

    def _log_curve(self, l_um, vds, vsb):
        return np.exp(self._curve(np.log(self.id_w), l_um, vds, vsb))

    def max_gm_id(self, l_um, vds=0.6, vsb=0.0):
        return float(np.max(self._curve(self.gm_id, l_um, vds, vsb)))

    def slope_factor(self, l_um, vds=0.6, vsb=0.0):
        """n = 1 / (U_T max gm/ID), the weak-inversion slope factor."""
        thermal = BOLTZMANN_Q * (self.temp + 273.15)
        return 1.0 / (thermal * self.max_gm_id(l_um, vds, vsb))

    def lookup(self, l_um, gm_id, vds, vsb=0.0):
        """The operating point of a device of length l_um biased at gm_id."""
        ratio = self._curve(self.gm_id, l_um, vds, vsb)
        peak = int(np.argmax(ratio))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise TableError(
                f"gm/ID = {gm_id:g} S/A lies outside the table at L = {l_um:g} um "
                f"({ratio[-1]:.2f} to {ratio[peak]:.2f} S/A)")

        # gm/ID falls with VGS above its peak
        branch_vgs = self.vgs[peak:]
        branch = ratio[peak:]
        order = np.argsort(branch)
        vgs = float(np.interp(gm_id, branch[order], branch_vgs[order]))

        id_w = float(np.interp(vgs, self.vgs, self._log_curve(l_um, vds, vsb)))
        gds_id = float(np.interp(vgs, self.vgs, self._curve(self.gds_id, l_um, vds, vsb)))
        gmb_id = float(np.interp(vgs, self.vgs, self._curve(self.gmb_id, l_um, vds, vsb)))
        il, wl = self._bracket(self.l_um, l_um, "L (um)")
        cgg_curve = (1 - wl) * self.cgg_w[il] + wl * self.cgg_w[il + 1]
        if not self.vgs_c[0] <= vgs <= self.vgs_c[-1]:
            raise TableError(f"VGS = {vgs:g} V lies outside the capacitance table")
        cgg_w = float(np.interp(vgs, self.vgs_c, cgg_curve))
        gm_w = gm_id * id_w
        return {
            "vgs": vgs,
            "id_w": id_w,
            "gm_id": gm_id,
            "gm_gds": gm_id / gds_id if gds_id > 0 else math.inf,
            "n": 1.0 + gmb_id / gm_id,
            "ft": gm_w / (2 * math.pi * cgg_w),
        }


def load(device, corner="tt", temp=27, directory=None):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    directory = pathlib.Path(directory) if directory else default_dir()
    return Table.load(directory / table_name(device, corner, temp))


# ---------------------------------------------------------------- build

SWEEP_DECK = """\
gm/ID sweep {device} {corner} {temp} C
.lib {models}/cornerMOSlv.lib mos_{corner}
.temp {temp}
.param lval=1u
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
xm d g s b sg13_lv_{device} w={width}u l={{lval}} ng=1
.control
set wr_singlescale
set wr_vecnames
{loops}
quit
.endc
.end
"""


def _sweep_loops(device):
    sign = 1 if device == "nmos" else -1
    lines = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"alterparam lval={length}u")
        lines.append("reset")
        for bulk_index, vsb in enumerate(VSB_V):
            lines.append(f"alter vb dc={-sign * vsb:g}")
            lines.append(f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g} "
                         f"vd {sign * VDS_STEP:g} {sign * VDS_MAX:g} {sign * VDS_STEP:g}")
            lines.append(f"wrdata id_{index}_{bulk_index}.txt i(vd)")
        lines.append("alter vb dc=0")
        lines.append(f"alter vd dc={sign * CGG_VDS:g}")
        # counters live in the const plot, which every later plot sees
        lines.append("setplot const")
        lines.append("let k = 0")
        count = len(_cgg_grid())
        lines.append(f"let cg = vector({count})")
        lines.append(f"while k < {count}")
        lines.append(f"alter vg dc = {sign * CGG_VGS_STEP:g} * k")
        lines.append("op")
        lines.append(f"let cg[k] = @n.xm.nsg13_lv_{device}[cgg]")
        lines.append("let k = k + 1")
        lines.append("end")
        lines.append(f"print cg > cgg_{index}.txt")
    return "\n".join(lines)


def _axis(step, top, start=0.0):
    count = int(round((top - start) / step)) + 1
    return start + step * np.arange(count)


def _vgs_grid():
    return _axis(VGS_STEP, VGS_MAX)


def _vds_grid():
    return _axis(VDS_STEP, VDS_MAX, VDS_STEP)


def _cgg_grid():
    return _axis(CGG_VGS_STEP, VGS_MAX)


def _read_column(path, rows, column=-1):
    if not path.is_file():
        raise TableError(f"sweep output {path.name} is missing")
    values = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[column]))
    if len(values) != rows:
        raise TableError(f"sweep output {path.name} has {len(values)} rows, not {rows}")
    return np.array(values)


def _read_printed(path, rows):
    if not path.is_file():
        raise TableError(f"sweep output {path.name} is missing")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            values.append(float(fields[1]))
    if len(values) != rows:
        raise TableError(f"sweep output {path.name} has {len(values)} rows, not {rows}")
    return np.array(values)


def spiceinit_text(pdk_root):
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / name}'")
    return "\n".join(lines) + "\n"


def build_one(device, corner, temp, directory, pdk_root):
    work = pathlib.Path(directory) / "work" / f"{device}_{corner}_{temp}"
    work.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (work / ".spiceinit").write_text(spiceinit_text(pdk_root))
    deck = SWEEP_DECK.format(device=device, corner=corner, temp=temp, models=models,
                             width=WIDTH_UM, loops=_sweep_loops(device))
    (work / "sweep.sp").write_text(deck)
    for stale in work.glob("*.txt"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True,
                            text=True, timeout=1800)
    (work / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {work / 'sweep.sp'} (exit {result.returncode})")

    vgs, vds, vgs_c = _vgs_grid(), _vds_grid(), _cgg_grid()
    id_w = np.zeros((len(LENGTHS_UM), len(VSB_V), len(vds), len(vgs)))
    cgg_w = np.zeros((len(LENGTHS_UM), len(vgs_c)))
    for index in range(len(LENGTHS_UM)):
        for bulk_index in range(len(VSB_V)):
            column = _read_column(work / f"id_{index}_{bulk_index}.txt", len(vgs) * len(vds))
            # the inner sweep is VGS, the outer VDS
            id_w[index, bulk_index] = np.abs(column).reshape(len(vds), len(vgs)) / WIDTH_UM
        cgg_w[index] = np.abs(_read_printed(work / f"cgg_{index}.txt", len(vgs_c))) / WIDTH_UM

    # the floor keeps log(ID) finite where the sweep reads exactly zero
    id_w = np.maximum(id_w, 1e-21)
    target = pathlib.Path(directory) / table_name(device, corner, temp)
    np.savez_compressed(target, l_um=np.array(LENGTHS_UM), vsb=np.array(VSB_V), vds=vds,
                        vgs=vgs, id_w=id_w, vgs_c=vgs_c, cgg_w=cgg_w,
                        meta=np.array(f"{device} {corner} {temp}"))
    Table.load(target)
    return target


def build(directory=None, jobs=4):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    directory = pathlib.Path(directory) if directory else default_dir()
    directory.mkdir(parents=True, exist_ok=True)
    combos = [(d, c, t) for d in DEVICES for c in CORNERS for t in TEMPS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, d, c, t, directory, pdk_root) for d, c, t in combos]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m milbridge.gmid",
                                     description="gm/ID tables of sg13_lv devices")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="sweep both devices at every corner and temperature")
    make.add_argument("--dir", default=None)
    make.add_argument("--jobs", type=int, default=4)
    ask = commands.add_parser("lookup", help="operating point at a given gm/ID")
    ask.add_argument("--device", choices=DEVICES, required=True)
    ask.add_argument("--corner", default="tt", choices=CORNERS)
    ask.add_argument("--temp", type=int, default=27)
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--gmid", type=float, required=True, help="gm/ID in S/A")
    ask.add_argument("--vds", type=float, default=0.6)
    ask.add_argument("--vsb", type=float, default=0.0)
    ask.add_argument("--dir", default=None)
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            for path in build(args.dir, args.jobs):
                print(f"wrote {path}")
            return 0
        table = load(args.device, args.corner, args.temp, args.dir)
        point = table.lookup(args.l, args.gmid, args.vds, args.vsb)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"{args.device} {args.corner} {args.temp} C  L = {args.l:g} um  "
          f"VDS = {args.vds:g} V  VSB = {args.vsb:g} V")
    print(f"  gm/ID    {point['gm_id']:10.3f} S/A")
    print(f"  VGS      {point['vgs']:10.4f} V")
    print(f"  ID/W     {point['id_w'] * 1e9:10.4g} nA/um")
    print(f"  gm/gds   {point['gm_gds']:10.1f}")
    print(f"  n        {point['n']:10.3f}   (1/(UT gm/ID max) = "
          f"{table.slope_factor(args.l, args.vds, args.vsb):.3f})")
    print(f"  fT       {point['ft'] / 1e6:10.4g} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
