import argparse
import difflib
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from coqara.tables import DEVICES, MODEL_PREFIX, TableError, finger_geometry, load_table, table_path

SIZING_CORNER = "tt"
SWITCH_KEYWORD = "GM_ID_SW"
WIDTH_GRID = 100  # steps per um, W/nf lands on 0.01 um
LENGTH_TOLERANCE = 1e-6
BISECTIONS = 50
SIZED_KEYS = ("w", "ad", "as", "pd", "ps")
MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
TARGET_KEYS = {"file", "instance", "gm_id", "id", "w", "why"}


class SizingError(Exception):
    pass


@dataclass
class Target:
    file: str
    instance: str
    gm_id: float | None = None
    current: float | None = None
    width: float | None = None
    why: str | None = None


@dataclass
class DeviceLine:
    first: int  # index of the element line
    last: int  # index of the last continuation line
    indent: str
    tokens: list[str]

    @property
    def name(self):
        return self.tokens[0]


@dataclass
class Sizing:
    target: Target
    instance: str
    model: str
    length: float | None
    fingers: int
    width: float
    vgs: float | None = None
    ft: float | None = None
    geometry: dict = field(default_factory=dict)


# NUMBER FORMATS

def format_number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def format_milliamps(current):
    return np.format_float_positional(current * 1e3, precision=3, unique=False, fractional=False, trim="-")


# TARGETS FILE

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_targets(path, switch_gm_id):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"targets file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    unknown = set(document) - {"device"}
    if unknown:
        raise SizingError(f"{path}: unknown top-level keys {sorted(unknown)}")
    entries = document.get("device", [])
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[device]] entries")

    targets = []
    seen = set()
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: device #{number}"
        unknown = set(entry) - TARGET_KEYS
        if unknown:
            raise SizingError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("file", "instance"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise SizingError(f"{where}: '{key}' must be a non-empty string")
        netlist = str(Path(entry["file"]))
        where = f"{path}: {entry['instance']} in {netlist}"
        key = (netlist, entry["instance"].lower())
        if key in seen:
            raise SizingError(f"{where}: listed twice")
        seen.add(key)

        why = entry.get("why")
        if why is not None and (not isinstance(why, str) or "$" in why or "\n" in why):
            raise SizingError(f"{where}: 'why' must be a single-line string without '$'")
        target = Target(file=netlist, instance=entry["instance"], why=why or None)

        if "w" in entry:
            if "gm_id" in entry or "id" in entry:
                raise SizingError(f"{where}: give either w or gm_id and id, not both")
            if not is_number(entry["w"]) or entry["w"] <= 0:
                raise SizingError(f"{where}: w must be a positive number (um)")
            target.width = float(entry["w"])
        else:
            if "gm_id" not in entry or "id" not in entry:
                raise SizingError(f"{where}: needs gm_id and id, or w")
            gm_id = entry["gm_id"]
            if gm_id == SWITCH_KEYWORD:
                if switch_gm_id is None:
                    raise SizingError(f"{where}: gm_id is {SWITCH_KEYWORD} but --gm-id-sw was not given")
                gm_id = switch_gm_id
            if not is_number(gm_id) or gm_id <= 0:
                raise SizingError(f"{where}: gm_id must be a positive number or \"{SWITCH_KEYWORD}\"")
            if not is_number(entry["id"]) or entry["id"] <= 0:
                raise SizingError(f"{where}: id must be a positive number (A)")
            target.gm_id = float(gm_id)
            target.current = float(entry["id"])
        targets.append(target)
    return targets


# NETLIST PARSING

def split_comment(text):
    match = re.search(r"(^|\s)\$", text)
    if match is None:
        return text, None
    return text[: match.start()], text[match.end():].strip()


def tokenize(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quoted = False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def device_lines(lines):
    devices = []
    in_control = False
    index = 0
    while index < len(lines):
        stripped = lines[index].strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        if in_control or not stripped or stripped[0] in "*.+$;":
            index += 1
            continue

        body, _ = split_comment(lines[index])
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
            continuation, _ = split_comment(lines[last])
            body += " " + continuation.lstrip()[1:]
        indent = lines[index][: len(lines[index]) - len(lines[index].lstrip())]
        devices.append(DeviceLine(index, last, indent, tokenize(body)))
        index = last + 1
    return devices


def split_device(device, where):
    positional = []
    parameters = []
    for token in device.tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise SizingError(f"{where}: cannot parse parameter '{token}'")
            parameters.append((key, value))
        elif parameters:
            raise SizingError(f"{where}: unparsed token '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) != 5:
        raise SizingError(f"{where}: expected 4 nodes and a model, found {' '.join(positional)}")
    return positional[:-1], positional[-1], parameters


def is_mosfet(device):
    if device.name[0].lower() not in "xm":
        return False
    return any(MOSFET_MODEL.match(token) for token in device.tokens[1:] if "=" not in token)


# SIZING

def strong_inversion_branch(curve):
    # Walk back from the top of the sweep while gm/ID keeps rising. The PMOS curves carry a local
    # dip (leakage at short L, a model kink near threshold), so the global maximum is not used.
    start = len(curve.gm_id) - 1
    while start > 0 and curve.gm_id[start - 1] > curve.gm_id[start]:
        start -= 1
    return slice(start, None)


def look_up(curve, gm_id, label):
    branch = strong_inversion_branch(curve)
    gm = curve.gm_id[branch][::-1]
    peak, floor = gm[-1], gm[0]
    if gm_id > peak:
        raise SizingError(f"{label}: gm/ID {format_number(gm_id)} is above the strong-inversion peak {peak:.2f} 1/V of the table")
    if gm_id < floor:
        raise SizingError(f"{label}: gm/ID {format_number(gm_id)} is below the table range ({floor:.2f} 1/V at 1.8 V)")
    id_w = math.exp(np.interp(gm_id, gm, np.log(curve.id_w[branch][::-1])))
    vgs = float(np.interp(gm_id, gm, curve.vgs[branch][::-1]))
    ft = math.exp(np.interp(gm_id, gm, np.log(curve.ft[branch][::-1])))
    return id_w, vgs, ft


def finger_width(curves, gm_id, current, label):
    if len(curves) < 2:
        raise SizingError(f"{label}: the table holds {len(curves)} finger width(s), at least 2 are needed (run `make tables`)")
    points = []
    refusal = None
    for width in sorted(curves):
        try:
            id_w, vgs, ft = look_up(curves[width], gm_id, f"{label} at W/nf={format_number(width)}")
        except SizingError as error:
            refusal = refusal or error
            points.append(None)
        else:
            points.append((width, math.log(id_w), vgs, math.log(ft)))

    # Interpolation in 1/W
    def between(narrow, wide, width):
        share = (1 / narrow[0] - 1 / width) / (1 / narrow[0] - 1 / wide[0])
        return [low + share * (high - low) for low, high in zip(narrow[1:], wide[1:])]

    def excess(narrow, wide, width):
        return width * math.exp(between(narrow, wide, width)[0]) - current

    # The current of one finger is not monotonic in its width everywhere (nfet_01v8 at L = 0.15 um
    # between 5 and 7 um), so the narrowest finger that carries it is taken.
    for narrow, wide in zip(points, points[1:]):
        if narrow is None or wide is None:
            continue
        left, right = narrow[0], wide[0]
        start = excess(narrow, wide, left)
        if start * excess(narrow, wide, right) > 0:
            continue
        if start != 0:
            for _ in range(BISECTIONS):
                middle = 0.5 * (left + right)
                if excess(narrow, wide, middle) * start > 0:
                    left = middle
                else:
                    right = middle
        _, vgs, log_ft = between(narrow, wide, left)
        return left, vgs, math.exp(log_ft)

    if refusal is not None:
        raise refusal
    narrowest, widest = points[0][0], points[-1][0]
    if narrowest * math.exp(points[0][1]) > current:
        raise SizingError(f"{label}: W/nf would be under the narrowest tabulated {format_number(narrowest)} um, use fewer fingers")
    raise SizingError(f"{label}: W/nf would be over the widest tabulated {format_number(widest)} um, use more fingers")


def snap_width(width, fingers, label):
    steps = round(width / fingers * WIDTH_GRID)
    if steps < 1:
        raise SizingError(f"{label}: W/nf of {width / fingers:.4f} um is below the 0.01 um grid")
    return fingers * steps / WIDTH_GRID


class TableSet:
    def __init__(self, folder):
        self.folder = folder
        self.tables = {}

    def widths(self, device, length, label):
        if device not in DEVICES:
            raise SizingError(f"{label}: no gm/ID table for model {MODEL_PREFIX}{device}")
        if device not in self.tables:
            try:
                self.tables[device] = load_table(table_path(self.folder, device, SIZING_CORNER))
            except TableError as error:
                self.tables[device] = SizingError(str(error))
        table = self.tables[device]
        if isinstance(table, SizingError):
            raise table
        for tabulated, curves in table.items():
            if abs(tabulated - length) < LENGTH_TOLERANCE:
                return curves
        lengths = ", ".join(format_number(value) for value in table)
        raise SizingError(f"{label}: L={format_number(length)} is not tabulated for {device} (tabulated: {lengths})")


def parameter_value(parameters, name, label=""):
    matches = [value for key, value in parameters if key.lower() == name]
    if len(matches) > 1:
        raise SizingError(f"{label}: {name}= given {len(matches)} times")
    return matches[0] if matches else None


def size_device(target, instance, model, parameters, tables, label):
    fingers_text = parameter_value(parameters, "nf", label)
    length_text = parameter_value(parameters, "l", label)
    if fingers_text is None or not re.fullmatch(r"[1-9][0-9]*", fingers_text):
        raise SizingError(f"{label}: nf= must be written as a positive integer on the device line")
    fingers = int(fingers_text)

    length = None
    if length_text is not None:
        try:
            length = float(length_text)
        except ValueError:
            raise SizingError(f"{label}: l={length_text} is not a plain number") from None

    if target.width is not None:
        width = snap_width(target.width, fingers, label)
        sizing = Sizing(target, instance, model, length, fingers, width)
    else:
        if length is None:
            raise SizingError(f"{label}: l= is missing on the device line")
        multiplier = parameter_value(parameters, "mult", label) or parameter_value(parameters, "m", label)
        if multiplier is not None and multiplier != "1":
            raise SizingError(f"{label}: mult={multiplier} is not supported on a gm/ID sized device")
        device = model.lower().removeprefix(MODEL_PREFIX)
        curves = tables.widths(device, length, label)
        where = f"{label} ({device} L={format_number(length)})"
        finger, vgs, ft = finger_width(curves, target.gm_id, target.current / fingers, where)
        width = snap_width(finger * fingers, fingers, label)
        sizing = Sizing(target, instance, model, length, fingers, width, vgs, ft)

    sizing.geometry = finger_geometry(width, fingers)
    sizing.geometry["w"] = width
    return sizing


def comment_text(target):
    if target.width is not None:
        return target.why
    text = f"gm/ID {format_number(target.gm_id)} at {format_milliamps(target.current)} mA"
    return f"{text}, {target.why}" if target.why else text


def render_device(device, nodes, model, parameters, sizing, continued):
    owned = {"l", "nf", *SIZED_KEYS}
    ordered = []
    for key in ("l", "nf"):
        value = parameter_value(parameters, key)
        if value is not None:
            ordered.append(f"{key}={value}")
    ordered += [f"{key}={format_number(sizing.geometry[key])}" for key in SIZED_KEYS]
    ordered += [f"{key}={value}" for key, value in parameters if key.lower() not in owned]

    comment = comment_text(sizing.target)
    suffix = f" $ {comment}" if comment else ""
    head = " ".join([device.name, *nodes, model])
    if continued:
        return [f"{device.indent}{head}", f"{device.indent}+ {' '.join(ordered)}{suffix}"]
    return [f"{device.indent}{head} {' '.join(ordered)}{suffix}"]


def size_file(path, targets, tables, errors):
    try:
        original = Path(path).read_text()
    except FileNotFoundError:
        errors.append(f"netlist {path} not found")
        return None, None, []
    lines = original.split("\n")
    devices = device_lines(lines)

    replacements = {}
    sizings = []
    for target in targets:
        label = f"{path}: {target.instance}"
        matches = [device for device in devices if device.name.lower() == target.instance.lower()]
        if len(matches) != 1:
            errors.append(f"{label}: found {len(matches)} times, expected exactly once")
            continue
        device = matches[0]
        try:
            nodes, model, parameters = split_device(device, label)
            if not MOSFET_MODEL.match(model):
                raise SizingError(f"{label}: model {model} is not a SKY130 MOSFET")
            sizing = size_device(target, device.name, model, parameters, tables, label)
        except SizingError as error:
            errors.append(str(error))
            continue
        continued = device.last > device.first
        replacements[device.first] = (device, render_device(device, nodes, model, parameters, sizing, continued))
        sizings.append(sizing)

    output = []
    index = 0
    while index < len(lines):
        if index in replacements:
            device, rendered = replacements[index]
            output.extend(rendered)
            index = device.last + 1
        else:
            output.append(lines[index])
            index += 1
    return original, "\n".join(output), sizings


def untargeted_mosfets(paths, targets):
    named = {(target.file, target.instance.lower()) for target in targets}
    warnings = []
    for path in paths:
        lines = Path(path).read_text().split("\n")
        for device in device_lines(lines):
            if is_mosfet(device) and (str(Path(path)), device.name.lower()) not in named:
                warnings.append(f"{path}:{device.first + 1}: {device.name} has no sizing target")
    return warnings


# REPORT

def print_report(sizings):
    header = ("instance", "model", "L", "nf", "gm/ID", "ID mA", "W um", "W/nf um", "VGS V", "fT GHz")
    rows = []
    for sizing in sizings:
        target = sizing.target
        sized = target.width is None
        rows.append((
            sizing.instance,
            sizing.model.lower().removeprefix(MODEL_PREFIX),
            format_number(sizing.length) if sizing.length is not None else "-",
            str(sizing.fingers),
            format_number(target.gm_id) if sized else "-",
            format_milliamps(target.current) if sized else "-",
            format_number(sizing.width),
            format_number(sizing.width / sizing.fingers),
            f"{sizing.vgs:.3f}" if sized else "-",
            f"{sizing.ft / 1e9:.1f}" if sized else "-",
        ))
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


# COMMAND LINE

def run(args):
    targets = read_targets(args.targets, args.gm_id_sw)
    tables = TableSet(args.tables)

    by_file = {}
    for target in targets:
        by_file.setdefault(target.file, []).append(target)

    errors = []
    results = {}
    sizings = []
    for path, file_targets in by_file.items():
        original, text, file_sizings = size_file(path, file_targets, tables, errors)
        if text is not None:
            results[path] = (original, text)
        sizings.extend(file_sizings)
    if errors:
        raise SizingError("\n".join(dict.fromkeys(errors)))

    folders = {Path(path).parent for path in by_file}
    scanned = sorted({str(path) for folder in folders for path in folder.glob("*.spice")} | set(by_file))
    for warning in untargeted_mosfets(scanned, targets):
        print(f"size: warning: {warning}", file=sys.stderr)

    print_report(sizings)

    stale = []
    for path, (original, text) in results.items():
        if text == original:
            continue
        stale.append(path)
        if args.check:
            diff = difflib.unified_diff(
                original.splitlines(keepends=True),
                text.splitlines(keepends=True),
                fromfile=f"a/{path}",
                tofile=f"b/{path}",
            )
            sys.stdout.writelines(diff)
        else:
            Path(path).write_text(text)
            print(f"size: wrote {path}")

    if args.check and stale:
        print(f"size: {len(stale)} netlist(s) differ from {args.targets}, run `make size`", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coqara.size",
        description="Size the SKY130 devices of the spice/ netlists from the gm/ID tables.",
    )
    parser.add_argument("--tables", type=Path, default=Path("build/tables"))
    parser.add_argument("--targets", type=Path, default=Path("sizing/targets.toml"))
    parser.add_argument("--gm-id-sw", type=float, help="gm/ID of the quad switches (1/V)")
    parser.add_argument("--check", action="store_true", help="write nothing, fail with a diff if a netlist is stale")
    args = parser.parse_args(argv)

    try:
        return run(args)
    except SizingError as error:
        for line in str(error).splitlines():
            print(f"size: error: {line}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
