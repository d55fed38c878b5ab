import cmath
import math

CHANNELS = ("i", "q")

# The wanted sideband has I ahead of Q by this much at the IF
QUADRATURE_DEG = 90.0


class QuadratureError(ValueError):
    pass


def _phasor(value, name):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise QuadratureError(f"{name} phasor {value!r} is not a number") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise QuadratureError(f"{name} phasor {value!r} is not finite")
    if value == 0:
        raise QuadratureError(f"{name} phasor is zero, so the channel carries no IF tone")
    return value


def wrap_deg(angle):
    """An angle in degrees wrapped into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def gain_error_db(in_phase, quadrature):
    in_phase = _phasor(in_phase, "I")
    quadrature = _phasor(quadrature, "Q")
    return 20 * math.log10(abs(quadrature) / abs(in_phase))


def phase_error_deg(in_phase, quadrature):
    in_phase = _phasor(in_phase, "I")
    quadrature = _phasor(quadrature, "Q")
    lead = math.degrees(cmath.phase(in_phase) - cmath.phase(quadrature))
    return wrap_deg(lead - QUADRATURE_DEG)


def image_rejection_db(ratio, phase_deg):
    """Wanted over image power after an ideal IF combiner, for an amplitude ratio Q/I and a phase
    error in degrees."""
    ratio = float(ratio)
    phase_deg = float(phase_deg)
    if not (math.isfinite(ratio) and ratio > 0):
        raise QuadratureError(f"amplitude ratio must be finite and positive, got {ratio!r}")
    if not math.isfinite(phase_deg):
        raise QuadratureError(f"phase error must be finite, got {phase_deg!r}")
    cross = 2 * ratio * math.cos(math.radians(phase_deg))
    wanted = 1 + ratio**2 + cross
    image = 1 + ratio**2 - cross
    if wanted <= 0 or image <= 0:
        raise QuadratureError(
            f"one sideband cancels exactly (ratio {ratio!r}, phase error {phase_deg!r} deg), "
            "so the image rejection in dB is unbounded"
        )
    return 10 * math.log10(wanted / image)


def quadrature_figures(in_phase, quadrature):
    """Gain and phase error of Q against I and the image rejection they allow."""
    gain_error = gain_error_db(in_phase, quadrature)
    phase_error = phase_error_deg(in_phase, quadrature)
    return {
        "iq_gain_error_db": gain_error,
        "iq_phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(10 ** (gain_error / 20), phase_error),
    }

