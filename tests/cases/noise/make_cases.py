"""Writes the test records of benches/measure/noise.py beside this file.

Usage: python3 tests/cases/noise/make_cases.py

Each record is a wrdata table in the layout of benches/blocks/noise.sp, built in
closed form at 27 C with the figures known exactly (stated beside each case and
checked in tests/test_noise.py).
"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = HERE              # where write() puts the records (a test points it elsewhere)
KT4 = 4 * 1.380649e-23 * (27 + 273.15)
RZ = 15e3
RS = 3 * RZ             # the sense resistor, three units of the Z load's resistor
GAIN_V = 1.3            # |V(Z) - V(VMID)| over the source voltage
FREQ = 10 ** np.linspace(2, 7, 101)      # 100 Hz to 10 MHz, 20 points a decade


def write(name, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(os.path.join(OUT, name), "w", encoding="ascii") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{v: .9e}" for v in row) + "\n")


def record(name, density, zt, gain=-1.0 + 0j, zl_scale=1.0, rs_scale=1.0,
           gn_scale=1.0):
    """density: I(Z) noise (A/sqrt(Hz)) at FREQ; zt: complex transimpedance."""
    ones = np.ones_like(FREQ)
    hv = GAIN_V * ones
    write(name, {
        "frequency": FREQ,
        "vn": density * np.abs(zt),
        "gn": hv * gn_scale,
        "vn_zl": zl_scale * np.sqrt(KT4 * np.abs(zt)),
        "vn_rs": rs_scale * np.sqrt(KT4 * RS) * hv,
        "h_re": gain.real * ones,
        "h_im": gain.imag * ones,
        "hv_re": hv,
        "hv_im": 0 * ones,
        "zt_re": zt.real,
        "zt_im": zt.imag,
    })


def main():
    flat = RZ * np.ones_like(FREQ) + 0j
    white = 10e-12 * np.ones_like(FREQ)
    # white, 10 pA/sqrt(Hz): in_rms = 10 pA * sqrt(1e6 - 1e3) = 9.99500 nA,
    # zload_pct = 4kT/RZ / (10 pA)^2 * 100 = 1.10488 %
    record("noise_white.dat", white, flat)
    # 1/f, 10 pA/sqrt(Hz) at 10 kHz: in_rms = sqrt(1e-18 ln 1000) = 2.62826 nA
    record("noise_flicker.dat", 10e-12 * np.sqrt(1e4 / FREQ), flat)
    # white I(Z) behind a transimpedance with a pole at 2 MHz: the same figures as
    # noise_white, rz_kohm = 15 / sqrt(1 + (1e3/2e6)^2) = 14.99998
    record("noise_zt_pole.dat", white, RZ / (1 + 1j * FREQ / 2e6))
    # faults: CCII+, halved channel, a Z load without noise, at twice its thermal
    # noise power, a sense resistor at twice its thermal noise power and at that of
    # one unit, a noise run off the AC run's operating point (gain 3% off)
    record("noise_ccii_plus.dat", white, flat, gain=1.0 + 0j)
    record("noise_half_gain.dat", white, flat, gain=-0.5 + 0j)
    record("noise_silent_load.dat", white, flat, zl_scale=0.0)
    record("noise_load_double.dat", white, flat, zl_scale=math.sqrt(2))
    record("noise_sense_double.dat", white, flat, rs_scale=math.sqrt(2))
    record("noise_sense_one_unit.dat", white, flat, rs_scale=math.sqrt(1 / 3))
    record("noise_gain_off.dat", white, flat, gn_scale=1.03)


if __name__ == "__main__":
    main()
