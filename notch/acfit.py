"""The biquad read off a complex AC response (architecture.md, "Trim and test mode").

Near 60 Hz the filter is H(s) = (n2 s^2 + n1 s + n0) / (s^2 + d1 s + d0); the buffer's and mirrors' poles
lie decades above. Multiplying out, H d1 s + H d0 - n2 s^2 - n1 s - n0 = -H s^2 is linear in
(d1, d0, n2, n1, n0), so a least-squares fit over the band gives the pole frequency sqrt(d0) / 2 pi,
Q = sqrt(d0) / d1 and the zero frequency sqrt(n0 / n2) / 2 pi. n2 is C2 / (C2 + Cp(y)); n1 / (n2 w0) is
the residue e of design-review F4 (lossy integrators, positive; excess phase of g1 and g2, negative).
"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Biquad:
    f_pole: float
    q: float
    f_zero: float
    e: float  # the numerator's s term over n2 w0: |H| at the zero is about |e| Q


def fit(f, h, band=(30.0, 120.0)):
    """Fit the biquad to H sampled at frequencies f (Hz) within band."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    keep = (f >= band[0]) & (f <= band[1])
    if keep.sum() < 8:
        raise ValueError(f"only {keep.sum()} points of the response lie in {band} Hz")
    s, h = 2j * math.pi * f[keep], h[keep]
    a = np.column_stack([h * s, h, -s ** 2, -s, -np.ones_like(s)])
    b = -h * s ** 2
    x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
    d1, d0, n2, n1, n0 = x
    if d0 <= 0 or n0 <= 0 or d1 <= 0 or n2 <= 0:
        raise ValueError(f"the response is not a notch biquad near 60 Hz (d1={d1:.4g}, d0={d0:.4g}, n2={n2:.4g}, n0={n0:.4g})")
    w0 = math.sqrt(d0)
    return Biquad(w0 / (2 * math.pi), w0 / d1, math.sqrt(n0 / n2) / (2 * math.pi), n1 / (n2 * w0))


def minimum(f, h):
    """Frequency and |H| of the response's minimum, refined by a parabola through the three least samples in dB."""
    f, g = np.asarray(f, float), 20 * np.log10(np.abs(h))
    i = int(np.argmin(g))
    if i in (0, len(g) - 1):
        raise ValueError(f"the least gain lies at the sweep's edge ({f[i]:.4g} Hz)")
    y0, y1, y2 = g[i - 1:i + 2]
    step = (f[i + 1] - f[i - 1]) / 2
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) if y0 - 2 * y1 + y2 > 0 else 0.0
    return f[i] + shift * step, y1 - 0.25 * (y0 - y2) * shift


def gain_db(f, h, at):
    """|H| in dB at frequency at, interpolated in dB between samples."""
    return float(np.interp(at, f, 20 * np.log10(np.abs(h))))
