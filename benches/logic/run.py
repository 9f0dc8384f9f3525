#!/usr/bin/env python3
# ==============================================================================
# run.py -- logic bench and reset test of pistil_ctrl
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CONTROL = ROOT / "logic" / "pistil_ctrl.sv"
MODEL = ROOT / "model" / "pistil_model.sv"
RESET_BENCH = ROOT / "logic" / "tb" / "pistil_ctrl_reset_tb.sv"
LOGIC_BENCH = ROOT / "logic" / "tb" / "pistil_logic_tb.sv"

# model timing, read access near 61 ns and near 112 ns
TIMINGS = {
    "typical": ROOT / "tests" / "cases" / "logic_model_typical.txt",
    "slow":    ROOT / "tests" / "cases" / "logic_model_slow.txt",
}

RESET_DONE = "reset test complete"
LOGIC_DONE = "logic bench complete"

# A tool that hangs is a failed run, never a pass.
TIMEOUT_S = 600

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# The trip points fall with the code in unequal steps. Each reference inside
# the range lies between two codes, so that every code from 0 to 6 is a
# search result. The other references sit exactly on each end of the range
# and beyond it.

TRIP_MV = [352.0, 340.0, 329.0, 317.0, 306.0, 296.0, 285.0, 275.0]


def cases():
    found = {}
    for code in range(7):
        found[f"inside_code{code}"] = (TRIP_MV[code] + TRIP_MV[code + 1]) / 2
    found["at_top"] = TRIP_MV[0]
    found["at_bottom"] = TRIP_MV[7]
    found["beyond_top"] = TRIP_MV[0] + 30.0
    found["beyond_bottom"] = TRIP_MV[7] - 30.0
    return found


def case_text(base, ref_mv):
    lines = [base.rstrip("\n"), ""]
    lines += [f"trip_mv_{code:<13d}{trip:.1f}" for code, trip in enumerate(TRIP_MV)]
    lines.append(f"ref_mv               {ref_mv:.1f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Output of the benches
# ------------------------------------------------------------------------------

class BenchError(Exception):
    pass


def count(output, name, done):
    """The one 'name = N' line of a bench that ran to its last line."""
    if done not in output.splitlines():
        raise BenchError(f"the bench stopped before '{done}'")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S*)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines give {name}, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (folder / log).write_text(" ".join(map(str, command)) + "\n\n" + output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def synthesise(folder):
    # synthesis with no latch inferred
    script = (f"read_slang {CONTROL}; synth -top pistil_ctrl; "
              "select -assert-none t:$dlatch t:$_DLATCH_* t:$_DLATCHSR_*")
    run(["yosys", "-q", "-p", script], folder, "yosys.log")


def reset_test(folder):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "reset.vvp", str(CONTROL), str(RESET_BENCH)],
        folder, "reset_build.log")
    output = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    return count(output, "unknown_outputs", RESET_DONE)


def logic_bench(folder):
    # The model's own warnings (delays it computes at run time) are left in the log.
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2",
         "--Mdir", "obj", "--top-module", "pistil_logic_tb", "-o", "logic_tb",
         str(LOGIC_BENCH), str(MODEL), str(CONTROL)],
        folder, "logic_build.log")

    failures = {}
    for timing, path in TIMINGS.items():
        base = path.read_text()
        for case, ref_mv in cases().items():
            name = f"{timing}_{case}"
            params = folder / f"params_{name}.txt"
            params.write_text(case_text(base, ref_mv))
            output = run([str(folder / "obj" / "logic_tb"), f"+params={params}"],
                         folder, f"logic_{name}.log")
            failures[name] = count(output, "failures", LOGIC_DONE)
    return failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("logic bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("yosys", "iverilog", "vvp", "verilator")
               if shutil.which(tool) is None]
    if missing:
        print(f"logic bench: missing {', '.join(missing)}", file=sys.stderr)
        return 2

    try:
        synthesise(folder)
        unknown = reset_test(folder)
        failures = logic_bench(folder)
    except (BenchError, OSError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1

    for name, found in failures.items():
        print(f"case {name}: {found} failed checks")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
