import argparse
import csv
import math
import sys

from coqara import measure, model, raw

# RF source EMF of each level, from 3 mV at the gates to past the 1 dB point at every corner, closest
# around it
LEVELS = (2.5e-3, 14e-3, 20e-3, 26e-3, 32e-3, 40e-3)
LEVEL_LINE = ".param f_rf=2.44g f_lo=2.34g a_rf=2.5m"

# Per-tone EMF of the two-tone levels, -46.5 and -40.5 dBm available, each tone about 12 dB or
# more under the 1 dB point at every corner
TWO_TONE_LEVELS = (3e-3, 6e-3)
TWO_TONE_LINE = ".param f_rf=2.44g f_rf2=2.45g f_lo=2.34g a_rf=3m"


def level_deck(text, level, line=LEVEL_LINE):
    """The compression or two-tone testbench at one RF level."""
    if text.count(line) != 1:
        raise model.ModelError(f"the testbench lacks the line {line!r}")
    default = line.rpartition("a_rf=")[2]
    return text.replace(line, line.replace(f"a_rf={default}", f"a_rf={level:g}"))


def compression_point(folders):
    plots = [measure._single_tran(raw.read(folder / "compression.raw")) for folder in folders]
    return measure._compression(plots, argparse.Namespace(details=False), {})


def source_p1db_dbm(folders):
    """Available power of the RF source at the 1 dB point, from the gain at each level against the
    level's source EMF."""
    gains = []
    for folder in folders:
        rf, intermediate = measure._conversion_tones(
            measure._single_tran(raw.read(folder / "compression.raw")), measure.WINDOW)
        gains.append(measure._gain_db(rf, intermediate))
    try:
        emf, _ = measure.compression_point(LEVELS, gains)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None
    return measure.available_dbm(emf)


def rf_input_figures(folder, out):
    plots = [plot for plot in raw.read(folder / "rf_input.raw") if plot.types[0].lower() == "frequency"]
    if len(plots) != 1:
        raise measure.MeasureError(f"{folder / 'rf_input.raw'}: expected one AC plot, found {len(plots)}")
    figures, rows = measure.rf_input(plots[0])
    with open(out, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "transfer_db", "reflection_db"])
        writer.writerows([f"{frequency:.6g}", f"{transfer:.4f}", f"{reflection:.4f}"]
                         for frequency, transfer, reflection in rows)
    return figures


def two_tone_figures(folders):
    lower, upper = (measure.two_tone_tones(measure._single_tran(raw.read(folder / "two_tone.raw")))
                    for folder in folders)
    return measure.intercept(lower) | {"im3_slope": measure.im3_slope(lower, upper)}


def bench(root, folder, header, netlist):
    """The transistors' compression at every level, each level a deck of its own beside the fit,
    then the fitted model through the same decks. The RF input match and the two-tone levels run
    in the same pools."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(root, folder / "coqara.osdi")
    benches = root / "benches"
    deck = benches / "compression.sp"
    two_tone = benches / "two_tone.sp"

    top = model.top_subcircuit(root)
    transistors = model.whole_deck(deck, header, netlist, top)
    places = [folder / f"transistor_{index}" for index in range(1, len(LEVELS) + 1)]
    jobs = [(place, "compression", level_deck(transistors, level)) for place, level in zip(places, LEVELS)]

    # RF INPUT AND TWO TONES
    jobs.append((folder / "rf_input", "rf_input", model.whole_deck(benches / "rf_input.sp", header, netlist, top)))
    two_tone_transistors = model.whole_deck(two_tone, header, netlist, top)
    two_tone_places = [folder / f"two_tone_transistor_{index}" for index in range(1, len(TWO_TONE_LEVELS) + 1)]
    jobs += [(place, "two_tone", level_deck(two_tone_transistors, level, TWO_TONE_LINE))
             for place, level in zip(two_tone_places, TWO_TONE_LEVELS)]

    parameters, _ = model.fit(folder, header, netlist, root, large_signal=True, others=jobs)
    card = model.model_card(parameters)
    (folder / "coqara_fit.model").write_text(card)

    # FITTED MODEL
    fitted = model.whole_deck(deck, header, netlist, model.model_subcircuit(root), osdi, card)
    model_places = [folder / f"model_{index}" for index in range(1, len(LEVELS) + 1)]
    model_jobs = [(place, "compression", level_deck(fitted, level)) for place, level in zip(model_places, LEVELS)]
    two_tone_fitted = model.whole_deck(two_tone, header, netlist, model.model_subcircuit(root), osdi, card)
    two_tone_model_places = [folder / f"two_tone_model_{index}" for index in range(1, len(TWO_TONE_LEVELS) + 1)]
    model_jobs += [(place, "two_tone", level_deck(two_tone_fitted, level, TWO_TONE_LINE))
                   for place, level in zip(two_tone_model_places, TWO_TONE_LEVELS)]
    model.run_all(model_jobs)

    found = compression_point(places)
    figures = {"p1db_mv": found["p1db_mv"], "p1db_dbm": source_p1db_dbm(places),
               "gain_small_db": found["gain_small_db"]}
    figures |= rf_input_figures(folder / "rf_input", folder / "rf_input.csv")
    intercept = two_tone_figures(two_tone_places)
    figures |= intercept
    figures |= model.fit_figures(parameters)

    # A model that never compresses 1 dB over the levels has no P1dB, and one without third-order
    # products has no IIP3. Each missing error figure fails its row.
    try:
        fitted_intercept = two_tone_figures(two_tone_model_places)
    except measure.MeasureError as error:
        print(f"coqara.compression: no iip3_error_db, {' '.join(str(error).split())}", file=sys.stderr)
    else:
        figures |= {
            "iip3_model_dbm": fitted_intercept["iip3_dbm"],
            "im3_slope_model": fitted_intercept["im3_slope"],
            "iip3_error_db": fitted_intercept["iip3_dbm"] - intercept["iip3_dbm"],
        }

    try:
        fitted_point = compression_point(model_places)
    except measure.MeasureError as error:
        print(f"coqara.compression: no p1db_error_db, {' '.join(str(error).split())}", file=sys.stderr)
        return figures
    return figures | {
        "p1db_model_mv": fitted_point["p1db_mv"],
        "gain_small_model_db": fitted_point["gain_small_db"],
        "p1db_error_db": 20 * math.log10(fitted_point["p1db_mv"] / found["p1db_mv"]),
    }


def main(argv=None):
    return model.serve("coqara.compression", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
