# ============================================================================
# touchstone.py  Two-port Touchstone version 1 files
# ============================================================================

import numpy as np

from ..files import write_atomically

REFERENCE = 50.0


def scattering(admittance, reference=REFERENCE):
    unit = np.eye(2)[None]
    scaled = reference * np.asarray(admittance)
    return np.linalg.solve((unit + scaled).transpose(0, 2, 1), (unit - scaled).transpose(0, 2, 1)).transpose(0, 2, 1)


def render_s2p(frequencies, admittance, notes, reference=REFERENCE):
    lines = [f"! {note}" for note in notes]
    lines.append(f"# HZ S RI R {reference:g}")
    for frequency, s in zip(frequencies, scattering(admittance, reference)):
        # Version 1 orders the two-port entries S11, S21, S12, S22
        entries = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{frequency:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in entries))
    return "\n".join(lines) + "\n"


def write_s2p(path, frequencies, admittance, notes, reference=REFERENCE):
    return write_atomically(path, render_s2p(frequencies, admittance, notes, reference))
