import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from coqara.size import MOSFET_MODEL, SizingError, device_lines, format_milliamps, format_number, read_targets, split_device
from coqara.tables import CORNERS, MODEL_PREFIX, VDS, TableError, pdk_library, run_deck

CORNER = "tt"
SERVO_GAIN = 1e4
VDS_TOLERANCE = 1e-3  # V
CURRENT_TOLERANCE = 1e-3  # relative
VGS_LIMIT = 1.8  # V
TOLERANCE = 2.0  # %, default for --tolerance


class LandingError(Exception):
    pass


@dataclass
class Probe:
    instance: str
    device: str
    parameters: list
    gm_id: float
    current: float

    @property
    def polarity(self):
        return "p" if self.device.startswith("pfet") else "n"


@dataclass
class Landing:
    probe: Probe
    gm_id: float
    vgs: float

    @property
    def error(self):
        return (self.gm_id / self.probe.gm_id - 1) * 100


# PROBES

def probes_from_targets(targets):
    probes = []
    for target in targets:
        if target.width is not None:
            continue
        label = f"{target.file}: {target.instance}"
        try:
            lines = Path(target.file).read_text().split("\n")
        except FileNotFoundError:
            raise LandingError(f"netlist {target.file} not found") from None
        matches = [device for device in device_lines(lines) if device.name.lower() == target.instance.lower()]
        if len(matches) != 1:
            raise LandingError(f"{label}: found {len(matches)} times, expected exactly once")
        _, model, parameters = split_device(matches[0], label)
        if not MOSFET_MODEL.match(model):
            raise LandingError(f"{label}: model {model} is not a SKY130 MOSFET")
        device = model.lower().removeprefix(MODEL_PREFIX)
        probes.append(Probe(matches[0].name, device, parameters, target.gm_id, target.current))
    if not probes:
        raise LandingError("no device is sized by gm/ID")
    return probes


# DECK

def vector_names(index, probe):
    inner = f"@m.xp{index}.m{MODEL_PREFIX}{probe.device}"
    return {"gm": f"{inner}[gm]", "id": f"{inner}[id]", "drain": f"d{index}", "gate": f"g{index}"}


def build_deck(probes, library):
    spec = CORNERS[CORNER]
    lines = [
        f"* coqara gm/ID landing, corner {CORNER}",
        f".lib {library} {spec['process']}",
        f".temp {spec['temperature']}",
        "",
        f"vrn rn 0 {VDS}",
        f"vrp rp 0 {-VDS}",
        "",
    ]
    saves = []
    for index, probe in enumerate(probes):
        parameters = " ".join(f"{key}={value}" for key, value in probe.parameters)
        drain, gate = f"d{index}", f"g{index}"

        # Each gate is servoed until the drain, fed by the intended current, sits at the reference,
        # so the op lands at exactly that current and |VDS| within VGS / SERVO_GAIN.
        if probe.polarity == "n":
            lines.append(f"i{index} 0 {drain} {probe.current:.6e}")
            lines.append(f"e{index} {gate} 0 {drain} rn {SERVO_GAIN:g}")
        else:
            lines.append(f"i{index} {drain} 0 {probe.current:.6e}")
            lines.append(f"e{index} {gate} 0 {drain} rp {SERVO_GAIN:g}")
        lines.append(f"xp{index} {drain} {gate} 0 0 {MODEL_PREFIX}{probe.device} {parameters}")
        lines.append("")
        names = vector_names(index, probe)
        saves += [names["gm"], names["id"], f"v({drain})", f"v({gate})"]
    lines.extend(f".save {name}" for name in saves)
    lines += [
        "",
        ".control",
        "op",
        "set filetype=ascii",
        "write landing.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RESULTS

def landings_from_vectors(vectors, probes):
    landings = []
    for index, probe in enumerate(probes):
        names = vector_names(index, probe)
        values = {}
        for key, name in names.items():
            if name not in vectors or len(vectors[name]) != 1:
                raise LandingError(f"{probe.instance}: vector {name} missing from the ngspice output")
            values[key] = float(vectors[name][0])

        reference = VDS if probe.polarity == "n" else -VDS
        if abs(values["drain"] - reference) > VDS_TOLERANCE:
            raise LandingError(f"{probe.instance}: the servo left VDS at {values['drain']:.4f} V")
        if abs(values["gate"]) > VGS_LIMIT:
            raise LandingError(f"{probe.instance}: needs a |VGS| of {abs(values['gate']):.3f} V")
        # BSIM4 reports the PMOS id and gm as magnitudes, as in the tables
        if values["id"] <= 0 or values["gm"] <= 0:
            raise LandingError(f"{probe.instance}: non-positive id or gm from ngspice")
        if abs(values["id"] / probe.current - 1) > CURRENT_TOLERANCE:
            raise LandingError(f"{probe.instance}: drain current {values['id']:.4e} A, intended {probe.current:.4e} A")
        landings.append(Landing(probe, values["gm"] / values["id"], abs(values["gate"])))
    return landings


def simulate(probes):
    library = pdk_library()
    if not library.exists():
        raise LandingError(f"{library} not found (check PDK_ROOT)")
    try:
        vectors = run_deck(build_deck(probes, library), "landing")
    except TableError as error:
        raise LandingError(str(error)) from None
    return landings_from_vectors(vectors, probes)


def parameter(probe, name):
    return next((value for key, value in probe.parameters if key.lower() == name), "-")


def print_report(landings):
    header = ("instance", "model", "L", "nf", "W um", "ID mA", "VGS V", "gm/ID", "simulated", "off %")
    rows = []
    for landing in landings:
        probe = landing.probe
        rows.append((
            probe.instance,
            probe.device,
            parameter(probe, "l"),
            parameter(probe, "nf"),
            parameter(probe, "w"),
            format_milliamps(probe.current),
            f"{landing.vgs:.3f}",
            format_number(probe.gm_id),
            f"{landing.gm_id:.2f}",
            f"{landing.error:+.2f}",
        ))
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coqara.landing",
        description="Simulate each gm/ID-sized device alone at tt and compare its gm/ID with the intent.",
    )
    parser.add_argument("--targets", type=Path, default=Path("sizing/targets.toml"))
    parser.add_argument("--gm-id-sw", type=float, help="gm/ID of the quad switches (1/V)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest gm/ID error allowed (%%)")
    args = parser.parse_args(argv)

    try:
        probes = probes_from_targets(read_targets(args.targets, args.gm_id_sw))
        landings = simulate(probes)
    except (LandingError, SizingError) as error:
        for line in str(error).splitlines():
            print(f"landing: error: {line}", file=sys.stderr)
        return 2

    print_report(landings)
    outside = [landing for landing in landings if abs(landing.error) > args.tolerance]
    worst = max(landings, key=lambda landing: abs(landing.error))
    print(f"landing: worst {worst.probe.instance} at {worst.error:+.2f} %, tolerance {format_number(args.tolerance)} %")
    if outside:
        print(f"landing: {len(outside)} device(s) off their gm/ID by more than {format_number(args.tolerance)} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
