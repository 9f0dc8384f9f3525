# ==============================================================================
# model_fit.py -- model parameters from the block runs
# ==============================================================================

import numpy as np

from pistil import spicelog

# figures that the block runs print, by run
DC_FIGURES = ("cell_leak_na", "column_leak_na", "periphery_leak_na", "rbl_cap_ff", "replica_cap_ff") + tuple(
    f"trip_mv_{code}" for code in range(8)
)
REPLICA_FIGURES = ("detect_mv", "ref_mv")

# read path timing from the access run's waveforms
READ_PATH_FIGURES = ("decode_ns", "replica_wl_ns", "strobe_ns", "latch_ns", "address_ns", "access_transistor_ns")

# parameter names in the order the model's table lists them
PARAMETERS = (
    ("vdd_v", "vret_v", "temp_c")
    + tuple(f"trip_mv_{code}" for code in range(8))
    + (
        "ref_mv", "rbl_high_mv", "rbl_low_mv", "decode_ns", "rbl_cap_ff", "cell_current_ua",
        "buffer_ns", "replica_wl_ns", "replica_cap_ff", "replica_current_ua", "detect_mv",
        "strobe_ns", "latch_ns", "cell_leak_na", "column_leak_na", "periphery_leak_na",
    )
)


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def parse_sweep(text, name="sweep"):
    """Level and current columns of an ngspice wrdata file, levels rising."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FitError(f"{name} line {number}: expected two columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{name} line {number}: not a number") from None
    if len(rows) < 3:
        raise FitError(f"{name}: fewer than three points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{name}: non-finite value")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise FitError(f"{name}: levels do not rise")
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Read path waveforms
# ------------------------------------------------------------------------------

# columns of the access run's wrdata file
ACCESS_WAVES = ("v(clk)", "v(a0q)", "v(rwl62)", "v(rwl63)", "v(xrep.rwl)", "v(xrep.det)", "v(strobe)", "v(dout)")

# timed reads: falling clock edge (s), the wordline read and DOUT's edge
TIMED_READS = ((625e-9, "v(rwl63)", "fall"), (875e-9, "v(rwl62)", "rise"))

# captures of A0: rising clock edge (s) and the edge of the flip-flop's output
ADDRESS_CAPTURES = ((500e-9, "rise"), (750e-9, "fall"))

# clock edges are searched this far either side of the times above
EDGE_WINDOW_S = 20e-9
PERIOD_S = 250e-9

# A read is timed up to 25 ns before the next falling edge, as in the macro
# access bench, so a DOUT edge after the rising edge still gives a figure.
READ_WINDOW_S = 225e-9


def parse_waves(text, names, name="waves"):
    """Time and the named columns of an ngspice wrdata file with one time column and a header."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise FitError(f"{name}: empty")
    _, header = lines[0]
    if header[0] != "time":
        raise FitError(f"{name}: the header does not start with time")
    for wanted in names:
        if header.count(wanted) != 1:
            raise FitError(f"{name}: no single column {wanted}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise FitError(f"{name} line {number}: expected {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{name} line {number}: not a number") from None
    if len(rows) < 3:
        raise FitError(f"{name}: fewer than three points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{name}: non-finite value")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise FitError(f"{name}: time does not rise")
    return table[:, 0], {wanted: table[:, header.index(wanted)] for wanted in names}


def crossings(times, values, level, edge, start, stop):
    """Times within [start, stop] at which values pass level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise FitError(f"edge must be rise or fall, not {edge}")
    before = values[:-1] - level
    after = values[1:] - level
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    found = times[index] + fraction * (times[index + 1] - times[index])
    return [float(time) for time in found if start <= time <= stop]


def edge_time(times, values, level, edge, start, stop, what):
    found = crossings(times, values, level, edge, start, stop)
    if not found:
        raise FitError(f"no {edge} of {what} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return found[0]


def read_path_timing(times, waves, vdd):
    """Stage delays of the timed reads and the address capture, the worst of each, in ns."""
    half = float(vdd) / 2
    clock = waves["v(clk)"]
    stages = {name: [] for name in READ_PATH_FIGURES}

    for nominal, wordline, dout_edge in TIMED_READS:
        fall = edge_time(times, clock, half, "fall", nominal - EDGE_WINDOW_S, nominal + EDGE_WINDOW_S, "the clock")
        end = fall + READ_WINDOW_S
        if times[-1] < end:
            raise FitError(f"the run ends before the read from {fall * 1e9:.1f} ns is over")

        # DOUT must move exactly once, in its own direction, within the read
        moves = {edge: crossings(times, waves["v(dout)"], half, edge, fall, end) for edge in ("rise", "fall")}
        if len(moves[dout_edge]) != 1 or len(moves["rise"]) + len(moves["fall"]) != 1:
            raise FitError(f"DOUT did not {dout_edge} exactly once in the read from {fall * 1e9:.1f} ns")
        dout = moves[dout_edge][0]

        selected = edge_time(times, waves[wordline], half, "rise", fall, end, wordline)
        replica = edge_time(times, waves["v(xrep.rwl)"], half, "rise", fall, end, "the replica wordline")
        detect = edge_time(times, waves["v(xrep.det)"], half, "rise", fall, end, "the replica detector")
        strobe = edge_time(times, waves["v(strobe)"], half, "rise", detect, end, "the strobe")
        if not strobe < dout:
            raise FitError(f"DOUT moved before the strobe in the read from {fall * 1e9:.1f} ns")

        stages["decode_ns"].append(selected - fall)
        stages["replica_wl_ns"].append(replica - fall)
        stages["strobe_ns"].append(strobe - detect)
        stages["latch_ns"].append(dout - strobe)
        stages["access_transistor_ns"].append(dout - fall)

    # the address must be at the decoder before the falling edge that reads it
    for nominal, edge in ADDRESS_CAPTURES:
        rise = edge_time(times, clock, half, "rise", nominal - EDGE_WINDOW_S, nominal + EDGE_WINDOW_S, "the clock")
        address = edge_time(times, waves["v(a0q)"], half, edge, rise, rise + PERIOD_S / 2, "A0's flip-flop")
        stages["address_ns"].append(address - rise)

    return {name: 1e9 * max(values) for name, values in stages.items()}


# ------------------------------------------------------------------------------
# Bitline discharge
# ------------------------------------------------------------------------------

def discharge_current(levels, source_currents, high, low):
    """Current that discharges the line from high to low in the same time as the swept one.

    source_currents is the current into the holding source, negative while the
    read stack pulls the line down. The discharge time is C times the integral
    of dV over I(V), so the equivalent current is the harmonic mean over the
    swing.
    """
    high = float(high)
    low = float(low)
    if not high > low:
        raise FitError("discharge swing must run from a higher to a lower level")
    if low < levels[0] or high > levels[-1]:
        raise FitError("discharge swing lies outside the sweep")
    grid = np.linspace(low, high, 401)
    pulling = -np.interp(grid, levels, source_currents)
    if np.any(pulling <= 0):
        raise FitError("the read stack does not pull the line down over the whole swing")
    seconds_per_farad = np.trapezoid(1.0 / pulling, grid)
    return (high - low) / seconds_per_farad


def settled_low(levels, source_currents):
    """Level where the read stack's pull balances the leakage into the line."""
    pulling = -np.asarray(source_currents, dtype=float)
    above = np.nonzero(pulling > 0)[0]
    if above.size == 0:
        raise FitError("the read stack never pulls the line down")
    first = above[0]
    if first == 0:
        return float(levels[0])
    fraction = -pulling[first - 1] / (pulling[first] - pulling[first - 1])
    return float(levels[first - 1] + fraction * (levels[first] - levels[first - 1]))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _single(found, name):
    value = found[name.lower()]
    if len(value) != 1:
        raise FitError(f"{name} printed {len(value)} times")
    return value[0]


def fit(vdd, vret, temp, dc_log, replica_log, cell_sweep, replica_sweep, read_path):
    """Model parameters from the block runs' logs, sweeps and read path timing (volts, C)."""
    for name, value in (("vdd", vdd), ("vret", vret), ("temp", temp)):
        if not np.isfinite(value):
            raise FitError(f"{name} is not finite")
    if not 0.2 < vdd < 2.0:
        raise FitError(f"supply {vdd} V outside the range of the macro")

    dc = spicelog.require(spicelog.values(dc_log), DC_FIGURES)
    replica = spicelog.require(spicelog.values(replica_log), REPLICA_FIGURES)
    params = {"vdd_v": vdd, "vret_v": vret, "temp_c": temp}
    for code in range(8):
        params[f"trip_mv_{code}"] = _single(dc, f"trip_mv_{code}")
    for name in REPLICA_FIGURES:
        params[name] = _single(replica, name)

    # delays of the whole read path, from the clock pin
    for name in ("decode_ns", "replica_wl_ns", "strobe_ns", "latch_ns"):
        if name not in read_path:
            raise FitError(f"read path timing has no {name}")
        if not read_path[name] > 0:
            raise FitError(f"read path {name} is not a positive delay")
        params[name] = float(read_path[name])
    for name in ("rbl_cap_ff", "replica_cap_ff", "cell_leak_na", "column_leak_na", "periphery_leak_na"):
        params[name] = _single(dc, name)

    # The precharge level stands for the high level, because the keepers hold
    # the leakage of an unread line to a few millivolts over one evaluate.
    high_v = vdd
    cell_levels, cell_currents = cell_sweep
    params["rbl_high_mv"] = 1000.0 * high_v
    params["rbl_low_mv"] = 1000.0 * settled_low(cell_levels, cell_currents)
    reset_trip_v = params["trip_mv_4"] / 1000.0
    params["cell_current_ua"] = 1e6 * discharge_current(cell_levels, cell_currents, high_v, reset_trip_v)

    replica_levels, replica_currents = replica_sweep
    detect_v = params["detect_mv"] / 1000.0
    params["replica_current_ua"] = 1e6 * discharge_current(replica_levels, replica_currents, vdd, detect_v)

    # Not measured: the read buffer is taken as fast as the three gates of the
    # strobe chain, and it sets only the strobe slack, not the access time.
    params["buffer_ns"] = params["strobe_ns"]

    for name in PARAMETERS:
        if name not in params or not np.isfinite(params[name]):
            raise FitError(f"parameter {name} not fitted")
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {params[name]:.6g}\n")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def access_error_pct(model_ns, transistor_ns):
    """Model access against the transistor run, in percent of the latter."""
    model_ns = float(model_ns)
    transistor_ns = float(transistor_ns)
    if not (np.isfinite(model_ns) and np.isfinite(transistor_ns)):
        raise FitError("access time is not finite")
    if transistor_ns <= 0 or model_ns <= 0:
        raise FitError("access time must be positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns
