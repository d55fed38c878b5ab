import math
import sys

from coqara import measure, model, raw
from coqara.tone import tone

# LO power available from 50 ohm at each point, in dBm
LO_DBM = (-6, -3, 0, 3, 6)
LO_LINE = "Vlo lo_src 0 dc 0 sin(0 0.632456 {f_lo})"


def emf_of(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def lo_deck(text, dbm):
    """The conversion testbench with its LO source at another power."""
    if text.count(LO_LINE) != 1:
        raise model.ModelError(f"the conversion testbench lacks the line {LO_LINE!r}")
    return text.replace(LO_LINE, f"Vlo lo_src 0 dc 0 sin(0 {emf_of(dbm):.6g} {{f_lo}})")


def name_of(dbm):
    return f"lo_{'m' if dbm < 0 else 'p'}{abs(dbm)}"


def point_figures(path, dbm):
    """Gain, and the LO at the IF loads below this LO source's own available voltage."""
    plot = measure._single_tran(raw.read(path))
    time, start, end = measure._window(plot, measure.WINDOW)
    rf, intermediate = measure._conversion_tones(plot, measure.WINDOW)
    load_p = plot.find("load_p").real
    load_n = plot.find("load_n").real
    leak = max(abs(tone(time, wave, measure.F_LO, start, end)) for wave in (load_p, load_n, load_p - load_n))
    return {"gain_db": measure._gain_db(rf, intermediate),
            "lo_if_isolation_db": measure._ratio_db(emf_of(dbm) / 2, leak, "LO at the IF loads")}


def run_powers(root, folder, header, netlist, powers):
    """The transistors through the conversion testbench at these LO powers, side by side."""
    folder.mkdir(parents=True, exist_ok=True)
    text = model.whole_deck(root / "benches" / "model_conversion.sp", header, netlist, model.top_subcircuit(root))
    places = {dbm: folder / name_of(dbm) for dbm in powers}
    model.run_all([(place, "conversion", lo_deck(text, dbm)) for dbm, place in places.items()])
    figures = {}
    for dbm, place in places.items():
        for key, value in point_figures(place / "conversion.raw", dbm).items():
            figures[f"{name_of(dbm)}_{key}"] = value
    return figures


def bench(root, folder, header, netlist):
    return run_powers(root, folder, header, netlist, LO_DBM)


def main(argv=None):
    return model.serve("coqara.lo_power", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
