# ==============================================================================
# devices.py -- sg13_lv channel-length sweep
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from pistil import spicelog

LENGTHS_UM = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
WIDTH_UM = 1.0
EXTENSION_UM = 0.3
KIT = "ihp-sg13g2"
TIMEOUT_S = 120

# threshold at tt 27 C
VTH_VDS = 0.05
VTH_SWEEP_STOP = 0.8
VTH_SWEEP_STEP = 0.002
VTH_CURRENT_A = 100e-9

# on current at ss 0 C, off current at ff 70 C
ON_BIAS = 0.55
OFF_VDS = 0.35

# Bit cell devices that leak in retention, one of each role per cell, at
# their drawn widths, because narrow devices leak more per um than wide ones.
CELL_CANDIDATES = (
    ("pd", "nmos", 0.30, (0.13,)),
    ("pu", "pmos", 0.15, (0.25, 0.5, 0.75, 1.0)),
    ("wa", "nmos", 0.20, (0.13, 0.15, 0.18, 0.25)),
)
CELL_CHOICE_UM = {"pd": 0.13, "pu": 0.5, "wa": 0.18}
CELL_BUDGET_A = 0.54e-9

TYPES = ("nmos", "pmos")
POLARITY = {"nmos": 1.0, "pmos": -1.0}


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck writing
# ------------------------------------------------------------------------------

def _label(kind, length_um):
    return f"{kind[0]}{round(length_um * 1000):04d}"


def _device(name, kind, drain, gate, width_um, length_um):
    area = width_um * EXTENSION_UM
    perimeter = 2 * (width_um + EXTENSION_UM)
    return (f"X{name} {drain} {gate} 0 0 sg13_lv_{kind} w={width_um:g}u l={length_um:g}u "
            f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")


def _header(title, corner, temperature):
    return [
        title,
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature:g}",
        ".option method=gear reltol=1e-4",
        "",
    ]


def _bench(kind, label, gate, vds, width_um, length_um):
    drain = f"d{label}"
    return [
        f"Vd{label} {drain} 0 {POLARITY[kind] * vds:g}",
        _device(label, kind, drain, gate, width_um, length_um),
    ]


def threshold_deck():
    lines = _header("sg13_lv threshold sweep", "tt", 27)
    lines += ["Vg gn 0 0", "Egp gp 0 gn 0 -1", ""]
    for kind in TYPES:
        gate = "gn" if kind == "nmos" else "gp"
        for length in LENGTHS_UM:
            lines += _bench(kind, _label(kind, length), gate, VTH_VDS, WIDTH_UM, length)
    currents = " ".join(f"i(vd{_label(kind, length)})"
                        for kind in TYPES for length in LENGTHS_UM)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"dc Vg 0 {VTH_SWEEP_STOP:g} {VTH_SWEEP_STEP:g}",
        f"wrdata threshold.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(title, corner, temperature, vgs, vds, extra=()):
    lines = _header(title, corner, temperature)
    lines += [f"Vgn gn 0 {vgs:g}", f"Vgp gp 0 {-vgs:g}", ""]
    names = []
    for kind in TYPES:
        gate = "gn" if kind == "nmos" else "gp"
        for length in LENGTHS_UM:
            label = _label(kind, length)
            lines += _bench(kind, label, gate, vds, WIDTH_UM, length)
            names.append(f"i(vd{label})")
    for role, kind, width, length in extra:
        gate = "gn" if kind == "nmos" else "gp"
        label = f"{role}{round(length * 1000):04d}"
        lines += _bench(kind, label, gate, vds, width, length)
        names.append(f"i(vd{label})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        *[f"print {name}" for name in names],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

_OP_FALLBACK = re.compile(r"source stepping failed|transient op", re.IGNORECASE)


def check_log(text):
    """Raise on an ngspice error, or on an operating point that needed a transient."""
    spicelog.values(text)
    for line in text.splitlines():
        if _OP_FALLBACK.search(line):
            raise SweepError(f"operating point did not converge: {line.strip()}")
    return text


def op_currents(text, names):
    """Currents printed as `i(vd..) = value`, in the order of names."""
    check_log(text)
    found = spicelog.require(spicelog.values(text), names)
    currents = []
    for name in names:
        if len(found[name.lower()]) != 1:
            raise SweepError(f"{name} printed {len(found[name.lower()])} times")
        currents.append(found[name.lower()][0])
    return np.array(currents)


def parse_wrdata(text, count):
    """Sweep and a (points, count) array from a wrdata file of count vectors."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise SweepError(f"wrdata line {number}: {len(fields)} columns, "
                             f"expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SweepError(f"wrdata line {number}: {line.strip()}") from error

    if len(rows) < 2:
        raise SweepError("wrdata holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SweepError("wrdata holds a non-finite value")

    # every vector carries its own copy of the sweep
    sweep = table[:, 0]
    if not np.allclose(table[:, 0::2], sweep[:, None]):
        raise SweepError("wrdata vectors disagree on the sweep")
    return sweep, table[:, 1::2]


def threshold(vgs, current, level):
    """Gate voltage where |current| first reaches level, interpolated in log(I)."""
    magnitude = np.abs(np.asarray(current, dtype=float))
    vgs = np.asarray(vgs, dtype=float)
    if level <= 0 or vgs.shape != magnitude.shape or vgs.size < 2:
        raise SweepError("threshold needs matching sweeps and a positive level")
    if magnitude[0] >= level:
        raise SweepError("current exceeds the threshold level at the sweep start")

    above = np.flatnonzero(magnitude >= level)
    if above.size == 0:
        raise SweepError("current never reaches the threshold level")
    upper = above[0]
    lower = upper - 1
    log_low, log_high = np.log(magnitude[lower]), np.log(magnitude[upper])
    fraction = (np.log(level) - log_low) / (log_high - log_low)
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def _kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SweepError(f"no .spiceinit in {folder}")
    return folder


def run_deck(folder, name, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not installed")
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{name}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{name}: ngspice exited with {result.returncode}")
    return check_log(log)


def cell_devices():
    return [(role, kind, width, length) for role, kind, width, lengths in CELL_CANDIDATES
            for length in lengths]


def sweep():
    """Measure every type and length; returns rows and cell leakage in amps."""
    kit = _kit_folder()
    with tempfile.TemporaryDirectory(prefix="pistil-devices-") as name:
        folder = Path(name)
        shutil.copy(kit / ".spiceinit", folder / ".spiceinit")

        run_deck(folder, "threshold.sp", threshold_deck())
        output = (folder / "threshold.txt").read_text()
        vgs, currents = parse_wrdata(output, 2 * len(LENGTHS_UM))

        deck, on_names = bias_deck("sg13_lv on current", "ss", 0, ON_BIAS, ON_BIAS)
        on = op_currents(run_deck(folder, "on.sp", deck), on_names)

        deck, off_names = bias_deck("sg13_lv off current", "ff", 70, 0.0, OFF_VDS,
                                    cell_devices())
        off = op_currents(run_deck(folder, "off.sp", deck), off_names)

    # Drain current enters an NMOS, so its source reads negative.
    flows = np.array([-POLARITY[kind] for kind in TYPES for _ in LENGTHS_UM]
                     + [-POLARITY[kind] for _, kind, _, _ in cell_devices()])
    if np.any(np.sign(on) != flows[:on.size]):
        raise SweepError("an on current flows the wrong way")
    if np.any(np.sign(off) != flows):
        raise SweepError("an off current flows the wrong way")

    rows = []
    for index, (kind, length) in enumerate((kind, length) for kind in TYPES
                                           for length in LENGTHS_UM):
        level = VTH_CURRENT_A * WIDTH_UM / length
        vth = threshold(vgs, currents[:, index], level)
        ion = abs(on[index]) / WIDTH_UM
        ioff = abs(off[index]) / WIDTH_UM
        rows.append({"type": kind, "length_um": length, "vth_v": vth,
                     "ion_a_per_um": ion, "ioff_a_per_um": ioff, "ratio": ion / ioff})

    cell = [{"role": role, "width_um": width, "length_um": length, "leak_a": abs(current)}
            for (role, _, width, length), current in zip(cell_devices(), off[len(rows):])]
    return rows, cell


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def best_ratio_length(rows, kind):
    chosen = [row for row in rows if row["type"] == kind]
    if not chosen:
        raise SweepError(f"no {kind} rows")
    return max(chosen, key=lambda row: row["ratio"])["length_um"]


def cell_leakage(cell, choice):
    """Retention leakage of one cell with the given length for each role."""
    total = 0.0
    for role, length in choice.items():
        matches = [device["leak_a"] for device in cell
                   if device["role"] == role and abs(device["length_um"] - length) < 1e-9]
        if len(matches) != 1:
            raise SweepError(f"no single {role} device at L={length} um")
        total += matches[0]
    return total


def least_leaking(cell, role):
    devices = [device for device in cell if device["role"] == role]
    if not devices:
        raise SweepError(f"no {role} devices")
    return min(devices, key=lambda device: device["leak_a"])["length_um"]


def rule_choice(cell, budget):
    """Least-leaking pull-down and pull-up, then the longest write access in budget."""
    choice = {"pd": least_leaking(cell, "pd"), "pu": least_leaking(cell, "pu")}
    closing = [device["length_um"] for device in cell if device["role"] == "wa"
               and cell_leakage(cell, {**choice, "wa": device["length_um"]}) <= budget]
    choice["wa"] = max(closing) if closing else None
    return choice


def report(rows, cell):
    lines = [f"{'type':<6}{'l_um':>6}{'vth_mv':>9}{'ion_ua_per_um':>15}"
             f"{'ioff_pa_per_um':>16}{'on_off':>10}"]
    for row in rows:
        lines.append(f"{row['type']:<6}{row['length_um']:>6.2f}{row['vth_v'] * 1e3:>9.1f}"
                     f"{row['ion_a_per_um'] * 1e6:>15.3f}{row['ioff_a_per_um'] * 1e12:>16.2f}"
                     f"{row['ratio']:>10.3g}")
    lines.append("")
    for kind in TYPES:
        lines.append(f"{kind}_best_ratio_l_um = {best_ratio_length(rows, kind):g}")

    lines.append("")
    lines.append(f"{'role':<6}{'w_um':>6}{'l_um':>6}{'leak_pa':>10}")
    for device in cell:
        lines.append(f"{device['role']:<6}{device['width_um']:>6.2f}{device['length_um']:>6.2f}"
                     f"{device['leak_a'] * 1e12:>10.2f}")
    lines.append("")
    lines.append(f"cell_budget_pa = {CELL_BUDGET_A * 1e12:.2f}")
    lines.append(f"cell_leak_pa = {cell_leakage(cell, CELL_CHOICE_UM) * 1e12:.2f}")
    choice = rule_choice(cell, CELL_BUDGET_A)
    if choice["wa"] is None:
        lines.append("rule_wa_l_um = none")
        return "\n".join(lines)
    for role, length in choice.items():
        lines.append(f"rule_{role}_l_um = {length:g}")
    lines.append(f"rule_cell_leak_pa = {cell_leakage(cell, choice) * 1e12:.2f}")
    return "\n".join(lines)


def main():
    try:
        rows, cell = sweep()
    except (SweepError, spicelog.SpiceLogError, OSError) as error:
        print(f"pistil.devices: {error}", file=sys.stderr)
        return 1
    print(report(rows, cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
