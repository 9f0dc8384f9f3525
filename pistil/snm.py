# ==============================================================================
# snm.py -- hold static noise margin from butterfly curves
# ==============================================================================

import sys

import numpy as np

from pistil import in_run_folder

ROOT2 = np.sqrt(2.0)
MIN_POINTS = 3

# Gaps below this count as touching curves, so rounding noise where the
# curves meet at a rail makes no extra crossing.
TOUCH_V = 1e-9


# ------------------------------------------------------------------------------
# Curve checks
# ------------------------------------------------------------------------------

def _curve(vtc, name):
    try:
        vin, vout = vtc
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: expected a pair of numeric arrays") from error

    if vin.ndim != 1 or vin.shape != vout.shape:
        raise ValueError(f"{name}: vin and vout must be 1-D and of equal length")
    if vin.size < MIN_POINTS:
        raise ValueError(f"{name}: {vin.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError(f"{name}: holds a non-finite value")
    if vout[np.argmax(vin)] > vout[np.argmin(vin)]:
        raise ValueError(f"{name}: output rises with input, not an inverter")
    return vin, vout


def _rotated(x, y, name):
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2

    # An inverter's slope never reaches +1, so u is strictly monotonic.
    step = np.diff(u)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if not np.all(step > 0):
        raise ValueError(f"{name}: not an inverting transfer curve")
    return u, v


# ------------------------------------------------------------------------------
# Lobes
# ------------------------------------------------------------------------------

def _runs(sign):
    """Contiguous runs of equal nonzero sign, as (sign, first, last) indices."""
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1][0] == sign[index]:
            runs[-1][2] = index
        else:
            runs.append([sign[index], index, index])
    return runs


def hold_snm(vtc_a, vtc_b):
    """Seevinck hold SNM of a cross-coupled pair, in volts.

    vtc_a is (V(QB) swept, V(Q)) and vtc_b is (V(Q) swept, V(QB)). Returns
    (snm, lobe1, lobe2), where lobe1 is the lobe holding Q low and QB high.
    A lobe the curves do not enclose gives 0.
    """
    qb_in, q_out = _curve(vtc_a, "vtc_a")
    q_in, qb_out = _curve(vtc_b, "vtc_b")

    u_a, v_a = _rotated(q_out, qb_in, "vtc_a")
    u_b, v_b = _rotated(q_in, qb_out, "vtc_b")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not high > low:
        raise ValueError("the two curves share no range of x - y")

    # Both curves are piecewise linear in u, so their gap peaks on a breakpoint.
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_b, v_b) - np.interp(u, u_a, v_a)

    sign = np.sign(gap)
    sign[np.abs(gap) <= TOUCH_V] = 0

    # B above A then A above B marks the metastable crossing between the lobes.
    # Each lobe spans everything on its side of it, so ripple near the crossing
    # cannot split a lobe.
    runs = _runs(sign)
    best = (0.0, 0.0)
    for before, after in zip(runs, runs[1:]):
        if before[0] > 0 and after[0] < 0:
            lobe1 = gap[:before[2] + 1].max() / ROOT2
            lobe2 = -gap[after[1]:].min() / ROOT2
            if min(lobe1, lobe2) > min(best):
                best = (float(lobe1), float(lobe2))

    lobe1, lobe2 = best
    return min(lobe1, lobe2), lobe1, lobe2


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Two columns (sweep, value) as ngspice wrdata writes them for one sweep."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error

    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: {len(rows)} rows, at least {MIN_POINTS} needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m pistil.snm FILE_A FILE_B", file=sys.stderr)
        return 2

    try:
        vtc_a = read_wrdata(in_run_folder(argv[0]))
        vtc_b = read_wrdata(in_run_folder(argv[1]))
        snm, lobe1, lobe2 = hold_snm(vtc_a, vtc_b)
    except (OSError, ValueError) as error:
        print(f"pistil.snm: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {snm * 1e3:.3f}")
    print(f"snm_lobe1_mv = {lobe1 * 1e3:.3f}")
    print(f"snm_lobe2_mv = {lobe2 * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
