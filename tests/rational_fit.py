"""Vector fitting of an AC response: a second way to the dominant pole pair."""

from __future__ import annotations

import math

import numpy as np


def vector_fit(freq, h, poles_count, f_ref=1e6, iterations=30):
    """(poles in Hz as complex s/2pi, relative rms residual) of a proper rational fit of h over freq.

    The response is mirrored to negative frequencies so the poles come out in conjugate pairs; an unstable
    pole is reflected into the left half-plane at each step.
    """
    s = np.concatenate([2j * np.pi * freq, -2j * np.pi * freq[::-1]]) / (2 * np.pi * f_ref)
    target = np.concatenate([h, np.conj(h[::-1])])
    weight = 1 / np.abs(target)

    # starting poles spread in log f over the band, lightly damped
    lowest, highest = np.abs(s).min(), np.abs(s).max()
    spread = np.logspace(math.log10(3 * lowest), math.log10(highest / 3), poles_count // 2)
    poles = np.concatenate([-spread / 100 + 1j * spread, -spread / 100 - 1j * spread])

    # relocate the poles
    for _ in range(iterations):
        cauchy = 1 / (s[:, None] - poles[None, :])
        matrix = np.hstack([cauchy, np.ones((s.size, 1)), -target[:, None] * cauchy]) * weight[:, None]
        solution, *_ = np.linalg.lstsq(matrix, target * weight, rcond=None)
        sigma = solution[poles_count + 1:]
        poles = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(poles_count), sigma))
        poles = np.where(poles.real > 0, -poles.conj(), poles)

    # residues at the final poles
    cauchy = np.hstack([1 / (s[:, None] - poles[None, :]), np.ones((s.size, 1))])
    solution, *_ = np.linalg.lstsq(cauchy * weight[:, None], target * weight, rcond=None)
    rms = math.sqrt(np.mean(np.abs((cauchy @ solution - target) / target) ** 2))
    return poles * f_ref, rms


def dominant_pair(poles):
    """(f0, Q) of the complex pole pair nearest the origin."""
    pair = min((p for p in poles if p.imag > 1e-6 * abs(p)), key=abs)
    return abs(pair), abs(pair) / (-2 * pair.real)
