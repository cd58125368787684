# ============================================================================
# compare.py  Series fit against scikit-rf vector fitting
# ============================================================================

import logging
import tempfile
import warnings
from pathlib import Path

import numpy as np

from ..synth import rows
from ..synth.model import cell_impedance
from ..synth.series import elements
from .structure import band, semidefinite_misses

ELEMENT_LETTERS = "RLCKEFGHV"


def own_element_count(series):
    """Elements of the figure 9 series part: each self one-port, two copies of
    the z12 one-port, and per direction a sense source, a CCCS and a VCVS."""
    def port(item):
        return ("Rdc" in item) + 1 + 3 * len(item["loops"])
    count = port(series["11"])
    if "22" in series:
        count += port(series["22"]) + 2 * port(series["12"]) + 6
    return count


def spice_element_count(text):
    lines = [line.strip() for line in text.splitlines()]
    return sum(1 for line in lines if line[:1].upper() in ELEMENT_LETTERS)


def impedance_from_scattering(s, z0):
    unit = np.eye(s.shape[1])
    return z0 * (unit + s) @ np.linalg.inv(unit - s)


def scikit_fit(omega, z, poles):
    """scikit-rf's vector fit of the S-matrix of Z(w), real poles only, with its
    passivity enforcement afterwards. The reference is the geometric mean of
    R11 and R22 at the lowest frequency, so that S stays away from the identity."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    count = z.shape[1]
    z0 = float(np.prod([z[0, k, k].real for k in range(count)]) ** (1.0 / count))
    frequency = skrf.Frequency.from_f(omega / 2 / np.pi, unit="Hz")
    fitter = VectorFitting(skrf.Network(frequency=frequency, z=z, z0=z0))
    logging.disable(logging.WARNING)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fitter.vector_fit(n_poles_real=poles, n_poles_cmplx=0, init_pole_spacing="log",
                              parameter_type="s")
            if not fitter.is_passive():
                fitter.passivity_enforce()
            passive = bool(fitter.is_passive())
    finally:
        logging.disable(logging.NOTSET)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "model.sp"
        fitter.write_spice_subcircuit_s(str(path))
        netlist = path.read_text()

    def model(omega_out):
        freqs = omega_out / 2 / np.pi
        s = np.array([[fitter.get_model_response(i, j, freqs) for j in range(count)]
                      for i in range(count)])
        return impedance_from_scattering(np.moveaxis(s, 2, 0), z0)

    return model, passive, spice_element_count(netlist)


def compare(omega, z, omega_held, z_held, fit, f_max):
    """Held-out rows and element counts of the own fit and of scikit-rf, whose
    shared poles number as many as the own fit's poles of every entry together."""
    series = elements(fit)
    own = cell_impedance(series, omega_held)
    checked = band(f_max)
    passive = not semidefinite_misses("Re Z", cell_impedance(series, checked), checked)
    poles = sum(len(found["poles"]) for found in fit["ports"].values())
    model, scikit_passive, scikit_count = scikit_fit(omega, z, poles)
    return {
        "poles":  poles,
        "own":    {"rows": rows.worst(rows.series_errors(own, z_held, omega_held)),
                   "elements": own_element_count(series), "passive": passive},
        "scikit": {"rows": rows.worst(rows.series_errors(model(omega_held), z_held, omega_held)),
                   "elements": scikit_count, "passive": scikit_passive},
    }
