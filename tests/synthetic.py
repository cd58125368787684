# ============================================================================
# synthetic.py  Known cells and frequency grids for the tests
# ============================================================================

import tomllib

import numpy as np

from conftest import CASES
from wireladder.synth.model import branches, relaxation, series_impedance, shunt_admittance

with open(CASES / "synthetic.toml", "rb") as handle:
    DATA = tomllib.load(handle)


def training():
    grid = DATA["grid"]
    return 2 * np.pi * np.geomspace(grid["low"], grid["high"], grid["points"])


def held_out():
    grid = DATA["grid"]
    f = np.geomspace(grid["low"], grid["high"], grid["points"])
    middles = np.sqrt(f[1:] * f[:-1])
    rng = np.random.default_rng(grid["seed"])
    drawn = 10 ** rng.uniform(np.log10(grid["low"]), np.log10(grid["high"]), grid["drawn"])
    return 2 * np.pi * np.sort(np.concatenate([middles, drawn]))


def rate(silicon):
    return relaxation(DATA["silicon"][silicon])


def shunt(name, silicon):
    values = dict(DATA["shunt"][name])
    count = 2 if "Cox2" in values else 1
    for branch in branches(count):
        values[f"Gsi{branch}"] = rate(silicon) * values[f"Csi{branch}"]
    return values


def admittance(name, silicon, omega):
    return shunt_admittance(shunt(name, silicon), omega)


def series(name):
    cell = DATA["series"][name]
    count = len(cell["Rdc"])
    loops = len(cell["poles"])
    residues = np.zeros((loops, count, count))
    residues[:, 0, 0] = cell["c11"]
    if count == 2:
        residues[:, 1, 1] = cell["c22"]
        residues[:, 0, 1] = residues[:, 1, 0] = cell["c12"]
    return (np.diag(cell["Rdc"]), np.array(cell["L0"]), 2 * np.pi * np.array(cell["poles"]), residues)


def entry_series(name):
    """Rdc, L0 and per entry its own poles (rad/s) and residues."""
    cell = DATA["series"][name]
    if "poles" in cell:
        rdc, l0, poles, residues = series(name)
        keys = ["11"] if len(rdc) == 1 else ["11", "22", "12"]
        return rdc, l0, {key: (poles, residues[:, int(key[0]) - 1, int(key[1]) - 1]) for key in keys}
    keys = ["11", "22", "12"]
    return (np.diag(cell["Rdc"]), np.array(cell["L0"]),
            {key: (2 * np.pi * np.array(cell[f"poles{key}"]), np.array(cell[f"c{key}"])) for key in keys})


def impedance(name, omega):
    if "poles" in DATA["series"][name]:
        return series_impedance(*series(name), omega)
    rdc, l0, ports = entry_series(name)
    s = 1j * np.asarray(omega, dtype=float)
    z = np.zeros((len(s), 2, 2), complex)
    for key, (poles, residues) in ports.items():
        i, j = int(key[0]) - 1, int(key[1]) - 1
        z[:, i, j] = z[:, j, i] = (rdc[i, j] + s * l0[i, j]
                                   - sum(c * s**2 / (s + p) for p, c in zip(poles, residues)))
    return z
