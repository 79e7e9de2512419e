#!/usr/bin/env python3
# ============================================================================
# channel_fit.py  ladder values of the package route
# ============================================================================
# Generates the section values written into spice/channel.spice (run with
# /usr/bin/python3, which has NumPy and SciPy). The route per side is
# R(f) = rdc + rs * sqrt(f / 1 GHz) and G(f) = gd * (f / 1 GHz), built from
# skin cells (R parallel L) and dielectric branches (R series C) whose
# weights come from non-negative least squares, then scaled together for
# 3 dB at 750 MHz between 50 ohm ports.

import numpy as np
from scipy.optimize import nnls

Z0 = 50.0
SECTIONS = 4
LADDER_DELAY = 5e-12
LINE_DELAY = 15e-12
RDC = 8.0
DIELECTRIC_SHARE = 5e-5
LOSS_DB = 3.0
FIT_HZ = np.logspace(np.log10(0.5e9), np.log10(20e9), 300)
SKIN_CORNERS = np.array([0.2e9, 0.6e9, 1.8e9, 5.4e9, 16e9, 48e9])
DIELECTRIC_CORNERS = np.array([0.6e9, 1.8e9, 5.4e9, 16e9, 48e9])


def corner_weights(corners, target):
    # A cell with corner fc contributes (f/fc)^2 / (1 + (f/fc)^2) of its value.
    basis = np.array([(FIT_HZ / fc) ** 2 / (1 + (FIT_HZ / fc) ** 2) for fc in corners]).T
    weights, _ = nnls(basis / target[:, None], np.ones_like(target))
    error = np.max(np.abs(basis @ weights / target - 1))
    return weights, error


def sections(rs, gd, skin, dielectric):
    series = [(rs * weight / SECTIONS, rs * weight / (2 * np.pi * fc) / SECTIONS, fc)
              for weight, fc in zip(skin, SKIN_CORNERS) if weight > 0]
    shunt = [(SECTIONS / (gd * weight), gd * weight / (2 * np.pi * fc) / SECTIONS, fc)
             for weight, fc in zip(dielectric, DIELECTRIC_CORNERS) if weight > 0]
    return series, shunt


def s21(frequency, series, shunt, rounding=None):
    keep = (lambda x: float(f"{x:.{rounding}g}")) if rounding else (lambda x: x)
    omega = 2 * np.pi * frequency
    z = keep(RDC / SECTIONS) + 1j * omega * keep(Z0 * LADDER_DELAY / SECTIONS)
    for r, l, _ in series:
        r, l = keep(r), keep(l)
        z = z + 1j * omega * l * r / (r + 1j * omega * l)
    y = 1j * omega * keep(LADDER_DELAY / Z0 / SECTIONS)
    for r, c, _ in shunt:
        r, c = keep(r), keep(c)
        y = y + 1j * omega * c / (1 + 1j * omega * r * c)
    chain = np.eye(2, dtype=complex)
    for _ in range(SECTIONS):
        chain = chain @ np.array([[1, z], [0, 1]]) @ np.array([[1, 0], [y, 1]])
    theta = omega * LINE_DELAY
    chain = chain @ np.array([[np.cos(theta), 1j * Z0 * np.sin(theta)],
                              [1j * np.sin(theta) / Z0, np.cos(theta)]])
    return 2 / (chain[0, 0] + chain[0, 1] / Z0 + chain[1, 0] * Z0 + chain[1, 1])


def loss_db(frequency, series, shunt, rounding=None):
    return -20 * np.log10(abs(s21(frequency, series, shunt, rounding)))


def main():
    skin, skin_error = corner_weights(SKIN_CORNERS, np.sqrt(FIT_HZ / 1e9))
    dielectric, dielectric_error = corner_weights(DIELECTRIC_CORNERS, FIT_HZ / 1e9)

    # scale rs and gd together until the loss at 750 MHz is 3 dB
    low, high = 0.0, 200.0
    for _ in range(100):
        middle = (low + high) / 2
        series, shunt = sections(middle, middle * DIELECTRIC_SHARE, skin, dielectric)
        if loss_db(750e6, series, shunt) < LOSS_DB:
            low = middle
        else:
            high = middle
    rs, gd = low, low * DIELECTRIC_SHARE
    series, shunt = sections(rs, gd, skin, dielectric)

    print(f"rs = {rs:.4g} ohm, gd = {gd * 1e3:.4g} mS")
    print(f"skin fit error {100 * skin_error:.2g} %, dielectric fit error {100 * dielectric_error:.2g} %")
    print(f"section: Rdc {RDC / SECTIONS:.3g} ohm, Lline {Z0 * LADDER_DELAY / SECTIONS * 1e12:.3g} pH, "
          f"Cline {LADDER_DELAY / Z0 / SECTIONS * 1e15:.3g} fF")
    for r, l, fc in series:
        print(f"skin       {fc / 1e9:5.1f} GHz  R {r:.3g} ohm  L {l * 1e12:.3g} pH")
    for r, c, fc in shunt:
        print(f"dielectric {fc / 1e9:5.1f} GHz  R {r:.3g} ohm  C {c * 1e15:.3g} fF")
    print(f"loss at 750 MHz with three-digit values: {loss_db(750e6, series, shunt, 3):.3f} dB")


if __name__ == "__main__":
    main()
