# ------------------------------------------------------------------------------
# model.py    Sampled z-domain model of the Osarq loop
# ------------------------------------------------------------------------------
"""The loop is sampled once a reference cycle.

With t[n] the feedback edge time less the reference edge time, in seconds,
the TDC reads e[n] = t[n] / step, the filter applies the code offset

    c[n] = K * (alpha * e[n-M] + rho * sum(e[0..n-M-L]))

the proportional term M cycles late and the integral term L = 3 cycles
later still, as the logic forms them, and the DCO moves the next feedback
edge by

    t[n+1] = t[n] - kdco * c[n] / (f_ref * f_dco).

K = G / P is the logic's normalisation, with G the fine gain register
(f_ref / kdco) and P the period in TDC steps. When both are exact the loop
gain g = K * kdco / (f_ref * f_dco * step) is one and the transfer from
reference phase to output phase is

    H(z) = D(z) / (z - 1 + D(z)),   D(z) = z^-M * g * (alpha + rho * z^-L / (1 - z^-1)).
"""

from dataclasses import dataclass

import numpy as np

ALPHA = 2.0 ** -4
RHO = 3.0 * 2.0 ** -13


@dataclass
class Loop:
    f_ref: float = 125e6
    n_div: int = 32
    kdco_hz: float = 25e3        # true fine gain, Hz per LSB
    step_s: float = 8e-12        # true TDC step
    k_codes: float = None        # K as the logic holds it, codes per TDC step
    alpha: float = ALPHA
    rho: float = RHO
    proportional_lag: int = 1
    integral_lag: int = 3

    @property
    def f_dco(self):
        return self.f_ref * self.n_div

    @property
    def k_ideal(self):
        return self.f_ref / self.kdco_hz * self.step_s * self.f_dco

    @property
    def gain(self):
        k = self.k_ideal if self.k_codes is None else self.k_codes
        return k * self.kdco_hz / (self.f_ref * self.f_dco * self.step_s)


def transfer(loop, freqs_hz):
    z = np.exp(2j * np.pi * np.asarray(freqs_hz, dtype=float) / loop.f_ref)
    d = loop.gain * z ** -loop.proportional_lag * (loop.alpha + loop.rho * z ** -loop.integral_lag / (1.0 - 1.0 / z))
    return d / (z - 1.0 + d)


def bandwidth_and_peaking(loop, points=20000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the reference-to-output transfer."""
    freqs = np.logspace(3, np.log10(0.499 * loop.f_ref), points)
    magnitude = 20.0 * np.log10(np.abs(transfer(loop, freqs)))
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("transfer never crosses -3 dB inside the Nyquist band")
    i = below[0]
    f3 = np.interp(-3.0, [magnitude[i], magnitude[i - 1]], [freqs[i], freqs[i - 1]])
    return f3, max(0.0, float(magnitude.max()))


def step_response(loop, shift_s, cycles, shift_at=8, quantize=False):
    """Feedback-minus-reference edge time of each cycle, REF moved later by shift_s at shift_at."""
    k = loop.k_ideal if loop.k_codes is None else loop.k_codes
    seconds_per_code = loop.kdco_hz / (loop.f_ref * loop.f_dco)
    feedback = 0.0
    readings = np.zeros(cycles)
    edge_error = np.zeros(cycles)
    for n in range(cycles):
        reference = shift_s if n >= shift_at else 0.0
        edge_error[n] = feedback - reference
        readings[n] = edge_error[n] / loop.step_s
        if quantize:
            readings[n] = np.floor(readings[n] + 0.5)

        # this interval runs on an older reading, the integral on older ones still
        lag = loop.proportional_lag
        previous = readings[n - lag] if n >= lag else 0.0
        total = readings[:max(0, n - lag - loop.integral_lag + 1)].sum()
        code = k * (loop.alpha * previous + loop.rho * total)
        feedback -= seconds_per_code * code
    return edge_error


def error_spread(errors):
    """Least, greatest and rms of a set of errors, the rms taken about zero."""
    values = np.asarray(list(errors), dtype=float)
    if values.size == 0:
        raise ValueError("no errors to spread")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"errors that are not numbers: {values}")
    return float(values.min()), float(values.max()), float(np.sqrt(np.mean(values ** 2)))

