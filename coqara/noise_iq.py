import sys

from coqara import iq
from coqara.noise import Channel, channel_estimate, resistor_ratio, serve


def parts(channel):
    """Instance paths of the pair's noise deck by part, first match first, for one channel.

    The other channel's quad, load and buffer reach this channel's quad through the shared gm
    nodes, so they are counted with the RF side. Their noise at the IF is not commuted into this
    channel and is left out. A new device fails the run until it is placed here.
    """
    other = "q" if channel == "i" else "i"
    return (
        ("check", ("xrcheck.",)),
        ("switch", (f"xquad_{channel}.xmsw", f"rlo_{channel}", f"xrct_{channel}.")),
        ("bias", ("xbias.", "xmpd_iq.")),
        ("rf", ("rrf", "xbalun_rf.", "xgm.", f"xquad_{channel}.xmsrc", f"xquad_{channel}.xrkeep",
                f"xquad_{other}.", f"rlo_{other}", f"xrct_{other}.", f"xload_{other}.",
                f"xbuf_{other}.", f"rl{other}p", f"rl{other}n")),
        ("if", (f"xload_{channel}.", f"xbuf_{channel}.", f"rl{channel}p", f"rl{channel}n")),
    )


CHANNELS = {
    name: Channel(name, (f"ifc_{name}_p", f"ifc_{name}_n"), (f"load_{name}_p", f"load_{name}_n"), parts(name))
    for name in iq.CHANNELS
}


def estimate(folder, temperature):
    ratio = resistor_ratio(folder, temperature)
    channels = [channel_estimate(folder, CHANNELS[name]) for name in iq.CHANNELS]
    figures = [(key, channel[key]) for key in channels[0] for channel in channels]
    return figures + [("resistor_noise_ratio", ratio)]


def main(argv=None):
    return serve("coqara.noise_iq", estimate, argv)


if __name__ == "__main__":
    sys.exit(main())
