# ==============================================================================
# test_ctrl_cosim.py -- pistil_ctrl through d_cosim, wake and sleep
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "pistil_ctrl_cosim.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

VDD = 0.60
PERIOD = 250e-9
CTRL = ROOT / "netlists" / "ctrl.sp"
RESET_CODE = 0b100
SIGNALS = ["clk", "rst_n", "sleep", "cmp", "t0", "t1", "t2",
           "cal", "actb", "retb", "perb", "ready", "outen", "sat"]
INCLUDE = re.compile(r'^(\.include\s+")([^"]+)(")', re.IGNORECASE | re.MULTILINE)


def output_delay():
    """The co-simulated logic's output delay, as netlists/ctrl.sp sets it."""
    found = re.findall(r"d_cosim\s.*\bdelay=([\d.]+)n\b", CTRL.read_text())
    if len(found) != 1:
        raise ValueError(f"{CTRL}: expected one d_cosim delay, found {len(found)}")
    return float(found[0]) * 1e-9


OUTPUT_DELAY = output_delay()


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def search(threshold):
    """Trial codes, final code and SAT against a comparator high below threshold."""
    code = 0
    trials = []
    for bit in (0b100, 0b010, 0b001):
        trial = code | bit
        trials.append(trial)
        if trial < threshold:
            code = trial
    high = code < threshold
    saturated = (code == 0b111 and high) or (code == 0b000 and not high)
    return trials, code, int(saturated)


def search_states(threshold):
    """Pins after each of the five edges from the start of the search to READY."""
    trials, code, saturated = search(threshold)
    powered = dict(perb=0, actb=0, retb=1)
    return [
        dict(powered, cal=1, ready=0, trim=trials[0]),
        dict(powered, cal=1, ready=0, trim=trials[1]),
        dict(powered, cal=1, ready=0, trim=trials[2]),
        dict(powered, cal=1, ready=0, trim=code),
        dict(powered, cal=0, ready=1, trim=code, sat=saturated),
    ]


def wake_states(threshold):
    """Pins after each of the seven wake edges from sleep."""
    powered = dict(perb=0, actb=0, retb=1)
    return [
        dict(perb=0, actb=1, retb=0, cal=0, ready=0, trim=RESET_CODE),
        dict(powered, cal=0, ready=0, trim=RESET_CODE),
    ] + search_states(threshold)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def resolve(source, folder):
    """Copy a deck into folder with $ROOT replaced, following project includes."""
    text = source.read_text().replace("$ROOT", str(ROOT))

    def local_copy(match):
        path = Path(os.path.expandvars(match.group(2)))
        if ROOT not in path.parents:
            return match.group(0)
        return match.group(1) + str(resolve(path, folder)) + match.group(3)

    target = folder / source.name
    target.write_text(INCLUDE.sub(local_copy, text))
    return target


class Trace:
    def __init__(self, path):
        data = np.loadtxt(path)
        self.time = data[:, 0]
        self.wave = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}

    def crossings(self, name, rising):
        level = self.wave[name] > VDD / 2
        edges = np.flatnonzero(level[1:] != level[:-1]) + 1
        return [self.time[index] for index in edges if level[index] == rising]

    def first(self, name, rising, after=0.0):
        times = [time for time in self.crossings(name, rising) if time > after]
        assert times, f"{name} never {'rises' if rising else 'falls'} after {after * 1e9:.0f} ns"
        return times[0]

    def pins(self, time):
        index = np.searchsorted(self.time, time)
        bits = {name: int(self.wave[name][index] > VDD / 2) for name in SIGNALS}
        bits["trim"] = 4 * bits["t2"] + 2 * bits["t1"] + bits["t0"]
        return bits

    def settled(self, edge):
        """Pins just before the clock edge that follows edge."""
        return self.pins(edge + PERIOD - 5e-9)


def simulate(threshold, folder):
    assert LIBRARY.is_file(), f"{LIBRARY.relative_to(ROOT)} is missing, run 'make cosim' first"

    deck = resolve(DECK, folder)
    text, count = re.subn(r"^\.param threshold\s*=.*$", f".param threshold = {threshold}",
                          deck.read_text(), flags=re.MULTILINE)
    assert count == 1
    deck.write_text(text)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)

    # d_cosim reports a library it cannot load and carries on with its outputs low.
    assert run.returncode == 0, log[-3000:]
    for problem in ("d_cosim failed", "Cannot open", "mismatched", "Error"):
        assert problem not in log, f"'{problem}' in ngspice output:\n{log[-3000:]}"

    return Trace(folder / "ctrl_cosim.txt")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

CASES = {
    "mid":   (5, 0b100, 0),
    "above": (8, 0b111, 1),
    "below": (-1, 0b000, 1),
}


@pytest.fixture(scope="module", params=list(CASES), ids=list(CASES))
def case(request, tmp_path_factory):
    threshold, code, saturated = CASES[request.param]
    trace = simulate(threshold, tmp_path_factory.mktemp(request.param))
    return threshold, code, saturated, trace


def test_reset_state(case):
    *_, trace = case
    release = trace.first("rst_n", True)
    pins = trace.pins(1e-9)
    assert (pins["perb"], pins["actb"], pins["retb"]) == (0, 0, 1)
    assert (pins["cal"], pins["ready"], pins["sat"], pins["trim"]) == (0, 0, 0, RESET_CODE)
    assert pins["outen"] == 0
    for name in ("t0", "t1", "t2", "cal", "actb", "retb", "perb", "ready", "outen", "sat"):
        moves = trace.crossings(name, True) + trace.crossings(name, False)
        assert min(moves, default=np.inf) > release, f"{name} moves during reset"


def test_ready_within_eight_cycles(case):
    *_, trace = case
    release = trace.first("rst_n", True)
    edges = trace.crossings("clk", True)
    ready = trace.first("ready", True)
    cycles = sum(release < edge < ready for edge in edges)
    assert cycles == 5
    fifth = [edge for edge in edges if edge > release][4]
    assert OUTPUT_DELAY < ready - fifth < OUTPUT_DELAY + 20e-9


def check_steps(trace, start, states, what):
    """Pins settled after each rising clock edge from start, against states."""
    edges = [edge for edge in trace.crossings("clk", True) if edge > start]
    for step, (edge, expected) in enumerate(zip(edges, states), start=1):
        pins = trace.settled(edge)
        seen = {name: pins[name] for name in expected}
        assert seen == expected, f"after {what} edge {step}"


def test_search_after_reset(case):
    threshold, *_, trace = case
    check_steps(trace, trace.first("rst_n", True), search_states(threshold), "search")


def test_wake_sequence(case):
    threshold, *_, trace = case
    wake = trace.first("sleep", False, after=trace.first("sleep", True))
    check_steps(trace, wake, wake_states(threshold), "wake")


def test_final_code(case):
    _, code, saturated, trace = case
    pins = trace.pins(trace.first("ready", True) + 20e-9)
    assert pins["trim"] == code
    assert pins["sat"] == saturated


def test_header_order(case):
    *_, trace = case
    sleep = trace.first("sleep", True)
    wake = trace.first("sleep", False, after=sleep)
    perb_on = trace.first("perb", False, after=wake)
    actb_on = trace.first("actb", False, after=wake)
    retb_off = trace.first("retb", True, after=wake)
    assert abs(actb_on - retb_off) < 10e-9
    assert 0.9 * PERIOD < actb_on - perb_on < 1.1 * PERIOD

    # sleep entry
    ready_off = trace.first("ready", False, after=sleep)
    actb_off = trace.first("actb", True, after=sleep)
    retb_on = trace.first("retb", False, after=sleep)
    perb_off = trace.first("perb", True, after=sleep)
    assert trace.pins(ready_off + 20e-9)["cal"] == 0
    assert abs(actb_off - retb_on) < 10e-9
    assert 0.9 * PERIOD < actb_off - ready_off < 1.1 * PERIOD
    assert 0.9 * PERIOD < perb_off - actb_off < 1.1 * PERIOD
    assert trace.pins(perb_off + 20e-9)["trim"] == RESET_CODE


def test_second_wake(case):
    _, code, saturated, trace = case
    wake = trace.first("sleep", False, after=trace.first("sleep", True))
    edges = [edge for edge in trace.crossings("clk", True) if edge > wake]
    ready = trace.first("ready", True, after=wake)
    assert sum(edge < ready for edge in edges) == 7
    assert trace.first("perb", False, after=wake) < trace.first("actb", False, after=wake)
    pins = trace.pins(ready + 20e-9)
    assert (pins["trim"], pins["sat"]) == (code, saturated)


def test_output_enable_trails_ready(case):
    *_, trace = case
    edges = trace.crossings("clk", True)
    for rising in (True, False):
        for ready in trace.crossings("ready", rising):
            edge = max(edge for edge in edges if edge < ready)
            following = min(edge for edge in edges if edge > ready)
            outen = trace.first("outen", rising, after=ready)
            assert following + OUTPUT_DELAY - 5e-9 < outen < following + OUTPUT_DELAY + 20e-9, \
                f"OUTEN {'rises' if rising else 'falls'} {1e9 * (outen - edge):.0f} ns after the edge of READY"
