# ----------------------------------------------------------------------------
# device_table.py: fT and noise parameters of one npn13G2
# ----------------------------------------------------------------------------
"""Table of benches/device.sp: fT, NFmin and Ropt against collector current."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN   = 1.380649e-23
T0          = 290.0
POINT       = re.compile(r"^device ie (\S+) ic_ma (\S+) ft_ghz (\S+)")
NOISE       = re.compile(r"^noise ie (\S+) gs (\S+) bs (\S+) inoise (\S+)")


class TableError(Exception):
    pass


def noise_parameters(points):
    """Fmin, Rn and Yopt from F at several source admittances.

    F Gs = Rn (Gs^2 + Bs^2) + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn |Yopt|^2
    is linear in its four coefficients.
    """
    if len(points) < 4:
        raise TableError(f"{len(points)} noise points, at least 4 needed")
    rows, rhs = [], []
    for gs, bs, factor in points:
        rows.append([gs * gs + bs * bs, gs, bs, 1.0])
        rhs.append(factor * gs)
    (rn, x2, x3, x4), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    if rn <= 0:
        raise TableError(f"fit gave Rn {rn}")
    bopt = -x3 / (2 * rn)
    gopt_sq = x4 / rn - bopt * bopt
    if gopt_sq <= 0:
        raise TableError(f"fit gave Gopt^2 {gopt_sq}")
    gopt = math.sqrt(gopt_sq)
    fmin = x2 + 2 * rn * gopt
    return fmin, rn, complex(gopt, bopt)


def si(text):
    scale = {"m": 1e-3, "u": 1e-6}.get(text[-1], None)
    return float(text[:-1]) * scale if scale else float(text)


def read(log):
    devices, noise = {}, {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            devices[match[1]] = (float(match[2]), float(match[3]))
            continue
        match = NOISE.match(line.strip())
        if match:
            gs, bs, inoise = si(match[2]), si(match[3]), float(match[4])
            if not math.isfinite(inoise) or inoise <= 0:
                raise TableError(f"bad noise value in: {line.strip()}")
            factor = 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * gs)
            noise.setdefault(match[1], []).append((gs, bs, factor))
    if not devices:
        raise TableError("no device points in the log")
    missing = sorted(set(devices) - set(noise))
    if missing:
        raise TableError(f"no noise points for ie {missing} mA")
    return devices, noise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices, noise = read((folder / "run.log").read_text())
    print(f"{'ic_ma':>7} {'ft_ghz':>7} {'nfmin_db':>9} {'rn_ohm':>7} {'ropt_ohm':>9} {'xopt_ohm':>9}")
    rows = []
    for key in sorted(devices, key=si):
        ic, ft = devices[key]
        fmin, rn, yopt = noise_parameters(noise[key])
        zopt = 1 / yopt
        rows.append((ic, ft, 10 * math.log10(fmin)))
        print(f"{ic:7.3f} {ft:7.1f} {10 * math.log10(fmin):9.3f} {rn:7.1f} "
              f"{zopt.real:9.1f} {zopt.imag:9.1f}")

    peak = max(rows, key=lambda row: row[1])
    quiet = min(rows, key=lambda row: row[2])
    print(f"ft_peak_ghz = {peak[1]:.6g}")
    print(f"ft_peak_ma = {peak[0]:.6g}")
    print(f"nfmin_least_db = {quiet[2]:.6g}")
    print(f"nfmin_least_ma = {quiet[0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"device_table: {error}", file=sys.stderr)
        sys.exit(1)
