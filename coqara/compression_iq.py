import argparse
import sys
from functools import partial

from coqara import compression, measure, model, raw

# RF source EMF of each level, about 1.5 times that at the gates. The pair compresses 1 dB between
# 16 mV (ff_hot) and 23 mV (ss_cold) at the gates on the schematic, so the levels are closest there
# and reach 60 mV. Eight levels run in one round on an eight-core runner.
LEVELS = (2.5e-3, 10e-3, 12.5e-3, 15e-3, 17.5e-3, 21e-3, 28e-3, 40e-3)


def bench(root, folder, header, netlist, workers=None):
    """Both channels' compression, each level a deck of its own, run side by side."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = root / "benches" / "compression_iq.sp"
    pair = model.whole_deck(deck, header, netlist, model.top_subcircuit(root, "coqara_iq"))
    places = [folder / f"level_{index}" for index in range(1, len(LEVELS) + 1)]
    jobs = [(place, "compression_iq", compression.level_deck(pair, level))
            for place, level in zip(places, LEVELS)]
    model.run_all(jobs, workers)

    plots = [measure._single_tran(raw.read(place / "compression_iq.raw")) for place in places]
    return measure.compression_iq_figures(plots)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqara.compression_iq")
    parser.add_argument("--workers", type=int, help="levels simulated at once (default: one per core)")
    options = parser.parse_args(argv)
    if options.workers is not None and options.workers < 1:
        parser.error("--workers must be at least 1")
    return model.serve("coqara.compression_iq", partial(bench, workers=options.workers), [])


if __name__ == "__main__":
    sys.exit(main())
