import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL_PREFIX = "sky130_fd_pr__"

DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": (0.15, 0.25, 0.5, 1.0, 2.0)},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": (0.35, 0.5, 1.0, 2.0)},
    "pfet_01v8": {"polarity": "p", "lengths": (0.15, 0.35, 0.5, 1.0, 2.0)},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": (0.35, 0.5, 1.0, 2.0)},
}

# The models are binned on W/nf at 0.42, 0.55, 1, 3, 5 and 7 um, and the current density at a given
# gm/ID bends at every edge, so each edge is a grid point. The grid is closest from 5 to 7 um, where
# nfet_01v8 at L = 0.15 um bends most.
FINGER_WIDTHS = (
    0.42, 0.48, 0.55, 0.7, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0,
    5.25, 5.5, 5.75, 6.0, 6.25, 6.5, 6.75, 7.0, 8.0, 10.0, 14.0, 20.0, 30.0, 50.0, 100.0,
)

CORNERS = {
    "tt": {"process": "tt", "temperature": 27},
    "ss_cold": {"process": "ss", "temperature": -40},
    "ff_hot": {"process": "ff", "temperature": 85},
}

VGS_STOP = 1.8
VGS_STEP = 0.01
VGS_POINTS = round(VGS_STOP / VGS_STEP) + 1
VDS = 0.9
DIFFUSION_LENGTH = 0.29  # um
PARALLEL_RUNS = 2  # the machine is shared

COLUMNS = ("l_um", "w_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "ft_hz", "gm_gds")
HEADER = ",".join(COLUMNS)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class TableError(Exception):
    pass


@dataclass
class Curve:
    vgs: np.ndarray
    id_w: np.ndarray
    gm_id: np.ndarray
    ft: np.ndarray
    gm_gds: np.ndarray


def finger_geometry(width, fingers):
    finger_width = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger_width * DIFFUSION_LENGTH,
        "as": sources * finger_width * DIFFUSION_LENGTH,
        "pd": 2 * drains * (finger_width + DIFFUSION_LENGTH),
        "ps": 2 * sources * (finger_width + DIFFUSION_LENGTH),
    }


def pdk_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def sweep_points():
    return [
        (device, length, width)
        for device, spec in DEVICES.items()
        for length in spec["lengths"]
        for width in FINGER_WIDTHS
    ]


def instance_name(index):
    return f"xd{index}"


def vector_names(index, device):
    inner = f"@m.{instance_name(index)}.m{MODEL_PREFIX}{device}"
    return {quantity: f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg")}


def build_deck(corner, library):
    spec = CORNERS[corner]
    lines = [
        f"* coqara gm/ID sweep, corner {corner}",
        f".lib {library} {spec['process']}",
        f".temp {spec['temperature']}",
        "",
        "* Each point has ngspice's own iteration limit, so a run that cannot converge ends with an error.",
        ".option itl1=100 itl2=50",
        "vg gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
        "",
    ]
    saves = []
    for index, (device, length, width) in enumerate(sweep_points()):
        polarity = DEVICES[device]["polarity"]
        drain, gate = ("dn", "gn") if polarity == "n" else ("dp", "gp")
        area = " ".join(f"{key}={value:.4f}" for key, value in finger_geometry(width, 1).items())
        lines.append(
            f"{instance_name(index)} {drain} {gate} 0 0 {MODEL_PREFIX}{device} "
            f"l={length} w={width} nf=1 {area}"
        )
        saves.extend(vector_names(index, device).values())
    lines.append("")
    lines.extend(f".save {name}" for name in saves)
    lines += [
        "",
        ".control",
        f"dc vg 0 {VGS_STOP} {VGS_STEP}",
        "set filetype=ascii",
        "write sweep.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bare_vector_name(name):
    name = name.lower()
    if name[:2] in ("i(", "v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_ascii_raw(path):
    text = path.read_text()
    header, separator, body = text.partition("Values:\n")
    if not separator:
        raise TableError(f"{path}: no Values section")

    names = []
    points = None
    in_variables = False
    for line in header.splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            # ngspice writes an unknown device parameter as an empty vector (dims=0) and then
            # misaligns the value block, so it is refused here instead of being read.
            if len(fields) != 3:
                raise TableError(f"{path}: vector {fields[1]} is empty (unknown device parameter?)")
            names.append(bare_vector_name(fields[1]))

    tokens = body.split()
    width = len(names) + 1
    if not names or points is None or len(tokens) != points * width:
        raise TableError(f"{path}: malformed value block")
    values = np.array(tokens, dtype=float).reshape(points, width)
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise TableError(f"{path}: point indices out of sequence")
    return {name: values[:, column + 1] for column, name in enumerate(names)}


def curves_from_vectors(vectors, corner):
    vgs = vectors.get("v-sweep")
    if vgs is None:
        raise TableError(f"{corner}: sweep vector missing from the ngspice output")
    if len(vgs) != VGS_POINTS:
        raise TableError(f"{corner}: expected {VGS_POINTS} sweep points, got {len(vgs)}")

    curves = {}
    for index, (device, length, width) in enumerate(sweep_points()):
        quantities = {}
        for quantity, name in vector_names(index, device).items():
            if name not in vectors:
                raise TableError(f"{corner}: vector {name} missing from the ngspice output")
            quantities[quantity] = vectors[name]

        # BSIM4 reports the PMOS id and gm as magnitudes, so both types share the formulas below
        # and a negative value fails the positivity check.
        drain_current = quantities["id"]
        gm = quantities["gm"]
        with np.errstate(divide="ignore", invalid="ignore"):
            curve = Curve(
                vgs=vgs,
                id_w=drain_current / width,
                gm_id=gm / drain_current,
                ft=gm / (2 * math.pi * quantities["cgg"]),
                gm_gds=gm / quantities["gds"],
            )
        for column in ("id_w", "gm_id", "ft", "gm_gds"):
            data = getattr(curve, column)
            bad = ~np.isfinite(data) | (data <= 0)
            if bad.any():
                first = float(vgs[np.argmax(bad)])
                raise TableError(
                    f"{corner}: {device} L={length} W={width} has a non-finite or non-positive {column} "
                    f"at VGS={first:.3f} V"
                )
        curves[(device, length, width)] = curve
    return curves


def run_deck(deck, name, label=""):
    """Vectors of an ascii raw file NAME.raw that ngspice writes from DECK in a fresh folder."""
    prefix = f"{label}: " if label else ""
    with tempfile.TemporaryDirectory(prefix=f"coqara_{name}_") as folder:
        run_folder = Path(folder)
        (run_folder / ".spiceinit").write_text(SPICEINIT)
        (run_folder / f"{name}.spice").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder))
        try:
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.spice"],
                cwd=run_folder,
                env=environment,
                capture_output=True,
                text=True,
            )
        except FileNotFoundError:
            raise TableError("ngspice not found on PATH") from None

        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raw = run_folder / f"{name}.raw"
        if result.returncode != 0:
            raise TableError(f"{prefix}ngspice exited with {result.returncode}\n{tail}")
        if not raw.exists():
            raise TableError(f"{prefix}ngspice wrote no {name}.raw\n{tail}")
        return read_ascii_raw(raw)


def run_corner(corner):
    return curves_from_vectors(run_deck(build_deck(corner, pdk_library()), "sweep", corner), corner)


# CSV FILES

def format_row(length, width, curve, index):
    return (
        f"{length:.3f},{width:.3f},{curve.vgs[index]:.3f},{curve.id_w[index]:.6e},"
        f"{curve.gm_id[index]:.6e},{curve.ft[index]:.6e},{curve.gm_gds[index]:.6e}"
    )


def write_tables(curves, corner, out):
    for device, spec in DEVICES.items():
        rows = [HEADER]
        for length in spec["lengths"]:
            for width in FINGER_WIDTHS:
                curve = curves[(device, length, width)]
                rows.extend(format_row(length, width, curve, index) for index in range(len(curve.vgs)))
        (out / f"{device}_{corner}.csv").write_text("\n".join(rows) + "\n")


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.csv"


def load_table(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"table {path} not found (run `make tables`)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise TableError(f"{path}: header is not {HEADER}")
    try:
        data = np.array([line.split(",") for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) == 0:
        raise TableError(f"{path}: expected {len(COLUMNS)} columns")
    if not np.isfinite(data).all():
        raise TableError(f"{path}: contains non-finite values")

    curves = {}
    for length, width in np.unique(data[:, :2], axis=0):
        block = data[(data[:, 0] == length) & (data[:, 1] == width)]
        block = block[np.argsort(block[:, 2])]
        if len(block) < 2 or (np.diff(block[:, 2]) <= 0).any():
            raise TableError(f"{path}: L={length:.3f} W={width:.3f} has repeated or too few VGS points")
        if width <= 0 or (block[:, 3:] <= 0).any():
            raise TableError(f"{path}: L={length:.3f} W={width:.3f} has a non-positive value")
        widths = curves.setdefault(round(float(length), 3), {})
        widths[round(float(width), 3)] = Curve(*(block[:, column] for column in range(2, 7)))
    return curves


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coqara.tables",
        description="Sweep the SKY130 devices in ngspice and write the gm/ID tables.",
    )
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    args = parser.parse_args(argv)

    if not pdk_library().exists():
        print(f"tables: error: {pdk_library()} not found (check PDK_ROOT)", file=sys.stderr)
        return 2

    start = time.monotonic()
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(PARALLEL_RUNS, len(args.corners))) as pool:
        jobs = {corner: pool.submit(run_corner, corner) for corner in args.corners}
        failures = []
        for corner, job in jobs.items():
            try:
                write_tables(job.result(), corner, args.out)
            except TableError as error:
                failures.append(str(error))
                # Stale tables of a failed corner are removed so that the sizer never reads them.
                for device in DEVICES:
                    table_path(args.out, device, corner).unlink(missing_ok=True)

    if failures:
        for failure in failures:
            print(f"tables: error: {failure}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start
    print(f"tables: {len(args.corners)} corners written to {args.out} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
