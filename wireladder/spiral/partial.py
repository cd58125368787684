# ============================================================================
# partial.py  Partial inductances of bars and straight filaments
# ============================================================================

import numpy as np
from scipy.constants import mu_0

# Lengths inside this module are in micrometres, results in henry
SCALE = mu_0 / (4 * np.pi) * 1e-6

# Centre distance in bar sizes beyond which bars are taken as filaments
FAR   = 10.0


# ----------------------------------------------------------------------------
# Parallel rectangular bars, Hoer and Love
# ----------------------------------------------------------------------------

def hoer_love_term(x, y, z):
    # The logarithms are taken as asinh, which differs from ln(x + rho) by a
    # term linear in x that the alternating corner sum removes exactly.
    x2, y2, z2 = x * x, y * y, z * z
    rho = np.sqrt(x2 + y2 + z2)
    with np.errstate(divide="ignore", invalid="ignore"):
        def logarithm(u, v2, w2):
            base = np.sqrt(v2 + w2)
            return np.where(base > 0, u * np.arcsinh(u / np.where(base > 0, base, 1.0)), 0.0)

        def angle(a, b, c):
            return np.where(c * rho != 0, np.arctan(a * b / np.where(c * rho != 0, c * rho, 1.0)), 0.0)

        total = ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * logarithm(x, y2, z2)
                 + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * logarithm(y, x2, z2)
                 + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * logarithm(z, x2, y2)
                 + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * z2 * x2) * rho / 60
                 - x * y * z * z2 / 6 * angle(x, y, z)
                 - x * y * y2 * z / 6 * angle(x, z, y)
                 - x2 * x * y * z / 6 * angle(y, z, x))
    return total


def bars(lateral, width_1, width_2, vertical, thickness_1, thickness_2, axial, length_1, length_2):
    # Bar 2 starts lateral, vertical and axial from bar 1's lower corner
    lateral, vertical, axial = (np.asarray(v, float) for v in (lateral, vertical, axial))
    q = (lateral - width_1, lateral + width_2 - width_1, lateral + width_2, lateral)
    r = (vertical - thickness_1, vertical + thickness_2 - thickness_1, vertical + thickness_2, vertical)
    s = (axial - length_1, axial + length_2 - length_1, axial + length_2, axial)
    total = np.zeros(np.broadcast(lateral, vertical, axial).shape)
    for i in range(4):
        for j in range(4):
            for k in range(4):
                sign = 1.0 if (i + j + k) % 2 == 0 else -1.0
                total = total + sign * hoer_love_term(q[i], r[j], s[k])
    return SCALE * total / (width_1 * thickness_1 * width_2 * thickness_2)


def parallel_bars(lateral, width_1, width_2, vertical, thickness_1, thickness_2, axial, length_1, length_2):
    # Far apart the bars act as filaments at their centres, which also spares
    # the Hoer and Love sum its cancellation between large terms.
    values = np.broadcast_arrays(*(np.asarray(v, float) for v in (
        lateral, width_1, width_2, vertical, thickness_1, thickness_2, axial, length_1, length_2)))
    lateral, width_1, width_2, vertical, thickness_1, thickness_2, axial, length_1, length_2 = values
    centre = np.hypot(lateral + (width_2 - width_1) / 2, vertical + (thickness_2 - thickness_1) / 2)
    far = centre > FAR * np.maximum.reduce([width_1, width_2, thickness_1, thickness_2])
    near = ~far
    result = np.empty(lateral.shape)
    result[far] = parallel_filaments(centre[far], axial[far], length_1[far], length_2[far]).real
    result[near] = bars(*(v[near] for v in values))
    return result


# ----------------------------------------------------------------------------
# Straight filaments
# ----------------------------------------------------------------------------

def parallel_filaments(separation, axial, length_1, length_2):
    # separation may be complex, for the image at complex depth
    d2 = np.asarray(separation) ** 2

    def term(s):
        root = np.sqrt(s * s + d2)
        return s * np.log(s + root) - root

    axial = np.asarray(axial, float)
    total = (term(axial + length_2) - term(axial + length_2 - length_1)
             - term(axial) + term(axial - length_1))
    return SCALE * total


def inclined_term(s, t, cosine, sine, d):
    d = np.asarray(d)
    r = np.sqrt(s * s + t * t - 2 * s * t * cosine + d * d)
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.where(s != 0, s * np.log(np.where(s != 0, t - cosine * s + r, 1.0)), 0.0)
        second = np.where(t != 0, t * np.log(np.where(t != 0, s - cosine * t + r, 1.0)), 0.0)
        flat = d == 0
        safe = np.where(flat, 1.0, d)
        third = np.where(flat, 0.0, safe / sine * np.arctan((s * t * sine**2 + safe**2 * cosine)
                                                            / (safe * np.where(flat, 1.0, r) * sine)))
    return first + second - third


def inclined_filaments(start_1, direction_1, length_1, start_2, direction_2, length_2, vertical):
    # Filaments in horizontal planes vertical apart, directions unit vectors
    # in the plane, so the common perpendicular is vertical.
    start_1, start_2 = np.asarray(start_1, float), np.asarray(start_2, float)
    u, v = np.asarray(direction_1, float), np.asarray(direction_2, float)
    cosine = np.sum(u * v, axis=-1)
    sine = np.abs(u[..., 0] * v[..., 1] - u[..., 1] * v[..., 0])
    w = start_1 - start_2
    wu, wv = np.sum(w * u, axis=-1), np.sum(w * v, axis=-1)
    # Feet of the common perpendicular in each filament's own parameter
    foot_1 = (cosine * wv - wu) / sine**2
    foot_2 = (wv - cosine * wu) / sine**2
    s0, s1 = -foot_1, length_1 - foot_1
    t0, t1 = -foot_2, length_2 - foot_2
    total = (inclined_term(s1, t1, cosine, sine, vertical) - inclined_term(s1, t0, cosine, sine, vertical)
             - inclined_term(s0, t1, cosine, sine, vertical) + inclined_term(s0, t0, cosine, sine, vertical))
    return SCALE * cosine * total
