#!/usr/bin/env python3
# ==============================================================================
# run.py -- model bench: block runs, fit, model, agreement
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pistil import model_fit, spicelog  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
DECKS = ("dc", "replica", "access")
MODEL_SOURCES = (BENCH / "model_tb.sv", ROOT / "model" / "pistil_model.sv", ROOT / "logic" / "pistil_ctrl.sv")
MODEL_FIGURES = ("access_ns", "sleep_ua", "trim_code", "trim_saturated", "margin_mv", "strobe_slack_ns", "model_read_errors")


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def simulate(name, header, netlist, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* model bench: {name} block run\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {BENCH / (name + '.inc')}\n"
        ".end\n"
    )
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice stopped on the {name} run (exit {result.returncode}); see {log}")
    try:
        spicelog.values(text)
    except spicelog.SpiceLogError as error:
        fail(f"{name} run: {error}")
    for line in text.splitlines():
        if re.match(r"\s*(Total analysis time|Transient iterations =|Accepted timepoints|Rejected timepoints)", line):
            print(f"{name} run: {line.strip()}", file=sys.stderr)
    return text


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def run_model(params_path, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    binary = folder / "model_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in MODEL_SOURCES],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        fail("iverilog: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}"], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "Error" in result.stdout:
        fail("model run failed; see " + str(folder / "model.log"))
    try:
        found = spicelog.require(spicelog.values(result.stdout), MODEL_FIGURES)
    except spicelog.SpiceLogError as error:
        fail(f"model run: {error}")
    return {name: found[name][-1] for name in MODEL_FIGURES}


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vret = float(environment("SIGNOFF_VRET"))
    temp = float(environment("SIGNOFF_TEMP"))

    logs = {name: simulate(name, header, netlist, folder) for name in DECKS}

    try:
        cell_sweep = model_fit.parse_sweep((folder / "cell_iv.txt").read_text(), "cell_iv.txt")
        replica_sweep = model_fit.parse_sweep((folder / "replica_iv.txt").read_text(), "replica_iv.txt")
        times, waves = model_fit.parse_waves((folder / "access_waves.txt").read_text(), model_fit.ACCESS_WAVES,
                                             "access_waves.txt")
        read_path = model_fit.read_path_timing(times, waves, vdd)
        params = model_fit.fit(vdd, vret, temp, logs["dc"], logs["replica"], cell_sweep, replica_sweep, read_path)
    except (OSError, model_fit.FitError, spicelog.SpiceLogError) as error:
        fail(f"fit: {error}")
    params_path = folder / "model_params.txt"
    model_fit.write_params(params, params_path)

    figures = run_model(params_path, folder)
    transistor_ns = read_path["access_transistor_ns"]
    try:
        error_pct = model_fit.access_error_pct(figures["access_ns"], transistor_ns)
    except model_fit.FitError as error:
        fail(f"agreement: {error}")

    for name in ("cell_current_ua", "rbl_cap_ff", "replica_current_ua", "replica_cap_ff", "detect_mv",
                 "replica_wl_ns", "strobe_ns", "latch_ns", "decode_ns", "ref_mv"):
        print(f"{name} = {params[name]:.6g}")
    print(f"address_ns = {read_path['address_ns']:.6g}")
    for name in MODEL_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"access_transistor_ns = {transistor_ns:.6g}")
    print(f"access_error_pct = {error_pct:.4g}")


if __name__ == "__main__":
    main()
