import argparse
import sys
from functools import partial

from coqara import compression, measure, model, raw

# RF source EMF of each level, about 1.5 times that at the gates. The extracted pair compresses 1 dB
# between 31 and 52 mV at the gates over the locked corners and the crossings, so the levels are
# closest there and reach 66 mV. Eight levels run in one round on an eight-core runner.
LEVELS = (2.5e-3, 14e-3, 20e-3, 24e-3, 28e-3, 32e-3, 36e-3, 44e-3)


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
