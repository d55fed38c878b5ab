import sys

from coqara import lo_power, model

STRONG_DBM = 6


def gain_change(figures):
    """Gain at the strong LO less the gain at 0 dBm."""
    gains = []
    for dbm in (STRONG_DBM, 0):
        key = f"{lo_power.name_of(dbm)}_gain_db"
        if key not in figures:
            raise model.ModelError(f"no gain at {dbm} dBm of LO")
        gains.append(figures[key])
    return gains[0] - gains[1]


def bench(root, folder, header, netlist):
    figures = lo_power.run_powers(root, folder, header, netlist, (0, STRONG_DBM))
    gains = {key: value for key, value in figures.items() if key.endswith("_gain_db")}
    return gains | {"gain_change_db": gain_change(figures)}


def main(argv=None):
    return model.serve("coqara.lo_drive", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
