#!/usr/bin/env python3
# ==============================================================================
# run_flow.py -- pistil_ctrl through the stock flow, slack and violations
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "pistil_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "pistil_ctrl" / "base"
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

# the flow's own corners, the kit's Liberty
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05

# A slack this large means no path was timed.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def route_violations(log_text):
    """Violation count of the detailed router's last pass, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if not counts[-1].isdigit():
        raise FlowError(f"unreadable violation count {counts[-1]!r}")
    return int(counts[-1])


def corner_slack(output):
    """Setup and hold slack in ns, and the endpoint count, from one slack.tcl run."""
    figures = {}
    for name in ("endpoints", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} {found[0]!r}") from None
    if figures["endpoints"] < 1:
        raise FlowError("no timing endpoints")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[name]) or abs(figures[name]) >= UNTIMED_NS:
            raise FlowError(f"{name} of {figures[name]} ns, so nothing was timed")
    return figures


def worst_slack(per_corner):
    """Smallest setup and hold slack over the corners."""
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"slack for {sorted(per_corner)}, expected {sorted(CORNERS)}")
    return {
        name: min(figures[name] for figures in per_corner.values())
        for name in ("setup_slack_ns", "hold_slack_ns")
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # abc hangs where TERM is unset or dumb and TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm", FLOW_HOME=flow_home)
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2"]
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {WORK / 'make.log'}")


def run_slack(corner, liberty):
    env = dict(os.environ,
               FLOW_RESULTS=str(RESULTS),
               FLOW_LIBERTY=str(liberty),
               FLOW_DERATE=str(DERATE),
               FLOW_PATHS=str(WORK / f"slack_{corner}"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                             str(ROOT / "flow" / "slack.tcl")],
                            cwd=WORK, env=env, capture_output=True, text=True, timeout=600)
    (WORK / f"slack_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"slack.tcl at the {corner} corner stopped with exit code {result.returncode}")
    return corner_slack(result.stdout)


def main():
    try:
        run_flow()
        violations = route_violations((LOGS / "5_2_route.log").read_text())
        per_corner = {corner: run_slack(corner, liberty) for corner, liberty in CORNERS.items()}
        worst = worst_slack(per_corner)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for corner, figures in per_corner.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"derate_pct = {DERATE * 100:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
