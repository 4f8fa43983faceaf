"""Noise of the Tow-Thomas lowpass in closed form, ideal OTAs."""

from __future__ import annotations

import math

from scipy.integrate import quad

BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15
# the noise row's band
F_LOW_HZ = 10e3
F_HIGH_HZ = 2e6
ELEMENTS = ("rin", "rq", "r12", "r21")
POSITIONS = ("ota1", "ota2")


def _feedback(values, s):
    """Rq in parallel with C1, and its admittance."""
    rq_c1 = values["rq"] / (1 + s * values["rq"] * values["c1"])
    return rq_c1, 1 / rq_c1


def half_gains(values, frequency):
    """{resistor: gain from its series noise voltage to the half circuit's output} at one frequency.

    With ideal OTAs the noise current of Rin, R12 and Rq flows into OTA1's virtual ground as the input's
    does, so each is the lowpass H times Rin/R. R21's noise adds to OTA1's output as OTA2 sees it."""
    s = 2j * math.pi * frequency
    rq_c1, _ = _feedback(values, s)
    lowpass = rq_c1 * values["r12"] / (values["rin"] * (s * values["r21"] * values["c2"] * values["r12"] + rq_c1))
    return {
        "rin": lowpass,
        "r12": lowpass * values["rin"] / values["r12"],
        "rq": lowpass * values["rin"] / values["rq"],
        "r21": lowpass * values["rin"] / rq_c1,
    }


def ota_gains(values, frequency):
    """{position: gain from the OTA's differential input noise voltage to the differential output}.

    A noise voltage in series with OTA1's input moves its virtual ground: the current it drives through Rin,
    R12 and Rq with C1 returns through the loop. OTA2's moves its own virtual ground against R21 and C2."""
    s = 2j * math.pi * frequency
    _, y1 = _feedback(values, s)
    r12, r21, c2 = values["r12"], values["r21"], values["c2"]
    return {
        "ota1": (1 / values["rin"] + 1 / r12 + y1) / (1 / r12 + s * r21 * c2 * y1),
        "ota2": (1 + s * r21 * c2) / (1 / (r12 * y1) + s * r21 * c2),
    }


def _integral(density, f_low, f_high):
    """The integral of density(f) from f_low to f_high, taken over ln f."""
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz")
    value, error = quad(lambda u: density(math.exp(u)) * math.exp(u), math.log(f_low), math.log(f_high),
                        limit=400, epsabs=0.0, epsrel=1e-10)
    if not math.isfinite(value) or error > 1e-6 * abs(value):
        raise ValueError(f"the integral did not converge ({value:g}, error {error:g})")
    return value


def band_power(gain, ohm, f_low, f_high, celsius):
    """4kTR times the integral of |gain(f)|^2 from f_low to f_high, in V^2."""
    return 4 * BOLTZMANN * (celsius + ZERO_C_K) * ohm * _integral(lambda f: abs(gain(f)) ** 2, f_low, f_high)


def network_noise(values, f_low=F_LOW_HZ, f_high=F_HIGH_HZ, celsius=27.0):
    """{resistor: differential output noise power in V^2}, both halves of each resistor."""
    return {name: 2 * band_power(lambda f, name=name: half_gains(values, f)[name], values[name], f_low, f_high,
                                 celsius)
            for name in ELEMENTS}


def ota_noise(values, position, white_v2_hz, flicker_v2, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """Output noise power (V^2) of one OTA whose differential input noise density is white_v2_hz + flicker_v2/f."""
    if position not in POSITIONS:
        raise ValueError(f"position {position!r}: one of {', '.join(POSITIONS)}")
    if not (math.isfinite(white_v2_hz) and white_v2_hz >= 0 and math.isfinite(flicker_v2) and flicker_v2 >= 0):
        raise ValueError(f"noise densities {white_v2_hz!r}, {flicker_v2!r}: finite and >= 0 needed")
    return _integral(lambda f: abs(ota_gains(values, f)[position]) ** 2 * (white_v2_hz + flicker_v2 / f),
                     f_low, f_high)


def uvrms(power):
    return math.sqrt(power) * 1e6
