#!/usr/bin/env python3
# ==============================================================================
# gen_ctrl_gates.py -- pistil_ctrl gate netlist as a SPICE subcircuit
# ==============================================================================

import argparse
import json
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "pistil_ctrl.sv"
OUTPUT = ROOT / "netlists" / "ctrl_gates.sp"
TOP = "pistil_ctrl"
SUBCKT = "ctrl_gates"

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"

# the platform's own list, as the flow uses it
DONT_USE = ["sg13g2_dfrbp_2", "sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1"]

INPUTS = ["CLK", "RST_N", "SLEEP", "CMP"]
OUTPUTS = ["TRIM0", "TRIM1", "TRIM2", "CAL", "ACTB", "RETB", "PERB", "READY", "OUTEN", "SAT"]
PINS = INPUTS + OUTPUTS + ["VDD", "VSS"]


# ------------------------------------------------------------------------------
# Bench sequence
# ------------------------------------------------------------------------------
# One row a rising clock edge: RST_N, SLEEP and CMP as sampled there. The
# inputs change at the falling edge before it. Reset is held over edge 0.

SEQUENCE = [
    # reset
    (0, 0, 0),
    # search to code 3, no saturation
    (1, 0, 0),
    (1, 0, 0),
    (1, 0, 1),
    (1, 0, 1),
    (1, 0, 0),
    (1, 0, 0),
    # sleep
    (1, 1, 0),
    (1, 1, 0),
    (1, 1, 0),
    (1, 1, 0),
    # wake, search to code 7, saturated
    (1, 0, 0),
    (1, 0, 0),
    (1, 0, 0),
    (1, 0, 1),
    (1, 0, 1),
    (1, 0, 1),
    (1, 0, 1),
    (1, 0, 0),
    (1, 0, 0),
]

PERIOD_NS = 250


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def yosys_json(commands, workdir, what, env=None):
    """Run Yosys's commands in workdir and return its JSON of the design."""
    netlist = pathlib.Path(workdir) / "netlist.json"
    script = "; ".join(commands + [f"write_json {netlist}"])
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"yosys failed on {what}")
    return json.loads(netlist.read_text())


def synthesize(workdir):
    """Map the RTL to sg13g2_stdcell cells and return Yosys's JSON netlist."""
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    commands = [
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {RTL} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY} {dont_use}",
        "opt",
        f"abc -liberty {LIBERTY} {dont_use}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        "check -assert",
    ]
    # abc hangs where TERM is unset or dumb and TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    return yosys_json(commands, workdir, "the RTL", env=env)


def read_routed(verilog, workdir):
    """Read the flow's final gate netlist and return Yosys's JSON of it."""
    verilog = pathlib.Path(verilog).resolve()
    if not verilog.is_file():
        raise FileNotFoundError(f"{verilog}: no routed netlist; run make flow first")
    commands = [
        f"read_liberty -lib {LIBERTY}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {TOP}",
    ]
    return yosys_json(commands, workdir, "the routed netlist")


def cell_pins(spice_text):
    """Pin order of every .subckt in the kit's cell SPICE."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# ------------------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------------------

def port_nets(module):
    """Map Yosys bit numbers to pin names, bus bits as NAME0, NAME1 ..."""
    names = {}
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise ValueError(f"pin {name} is tied to a constant")
            if bit in names:
                raise ValueError(f"pins {names[bit]} and {name} share one net")
            names[bit] = name
    return names


def to_spice(design, pins_of):
    module = design["modules"][TOP]
    names = port_nets(module)
    if sorted(names.values()) != sorted(INPUTS + OUTPUTS):
        raise ValueError(f"ports of {TOP} changed: {sorted(names.values())}")

    def net(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit} left in the netlist")
        return names.get(bit, f"n{bit}")

    lines = []
    counts = {}
    for name in sorted(module["cells"]):
        cell = module["cells"][name]
        kind = cell["type"]
        if kind not in pins_of:
            raise ValueError(f"cell {name} is {kind}, which has no kit SPICE")
        nodes = []
        for pin in pins_of[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
            nodes.append(net(bits[0]))
        counts[kind] = counts.get(kind, 0) + 1
        lines.append((f"X{len(lines) + 1}", nodes, kind))
    return lines, counts


SYNTHESIZED_SOURCE = "from logic/pistil_ctrl.sv (Yosys, sg13g2_stdcell typical Liberty)"
ROUTED_SOURCE = "--routed from the stock flow's final netlist (make ctrl-routed)"


def write_netlist(lines, counts, path, subckt=SUBCKT, source=SYNTHESIZED_SOURCE,
                  title="pistil_ctrl as sg13g2_stdcell cells"):
    width = max(len(" ".join(nodes)) for _, nodes, _ in lines)
    total = sum(counts.values())
    text = [
        f"* Generated by tools/gen_ctrl_gates.py {source}; edit the generator, not this file.",
        "* " + "=" * 78,
        f"* {path.name} -- {title}",
        "* " + "=" * 78,
        f"* {total} cells: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())),
        "",
        f".subckt {subckt} " + " ".join(PINS),
        "",
    ]
    for name, nodes, kind in lines:
        text.append(f"{name:<4} {' '.join(nodes):<{width}} {kind}")
    text += ["", f".ends {subckt}", ""]
    path.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Expected outputs from the RTL
# ------------------------------------------------------------------------------

TESTBENCH = """
`timescale 1ns/1ps
module ctrl_expect;
    logic CLK = 0, RST_N = 0, SLEEP = 0, CMP = 0;
    logic [2:0] TRIM;
    logic CAL, ACTB, RETB, PERB, READY, OUTEN, SAT;
    pistil_ctrl dut (.*);
    initial begin
{steps}
        $finish;
    end
endmodule
"""


def expected_outputs(sequence):
    """Run the RTL in Icarus over the sequence; one row of outputs after each edge."""
    steps = []
    for index, (rst_n, sleep, cmp) in enumerate(sequence):
        steps.append(f"        RST_N = {rst_n}; SLEEP = {sleep}; CMP = {cmp};")
        steps.append(f"        #{PERIOD_NS // 2} CLK = 1;")
        steps.append(f"        #{PERIOD_NS // 2 - 1} $display(\"row %b %b %b %b %b %b %b %b %b %b\", "
                     "TRIM[0], TRIM[1], TRIM[2], CAL, ACTB, RETB, PERB, READY, OUTEN, SAT);")
        steps.append("        #1 CLK = 0;")
    with tempfile.TemporaryDirectory() as workdir:
        source = pathlib.Path(workdir) / "expect.sv"
        source.write_text(TESTBENCH.format(steps="\n".join(steps)))
        binary = pathlib.Path(workdir) / "expect.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(RTL)],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(binary)], check=True,
                                capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("row ")]
    if len(rows) != len(sequence):
        raise RuntimeError(f"Icarus printed {len(rows)} rows for {len(sequence)} edges")
    for row in rows:
        if any(value not in ("0", "1") for value in row):
            raise RuntimeError(f"unknown output in the RTL run: {row}")
    return [[int(value) for value in row] for row in rows]


def bench_block(sequence, rows):
    """Input sources and expected-output vectors, as benches/ctrl_gates.sp holds them."""
    level = {0: "0", 1: "{vdd}"}
    lines = [f"* inputs, changing at the falling clock edge, rising edge k at {PERIOD_NS} * (k + 1) ns"]
    for column, pin in enumerate(["RST_N", "SLEEP", "CMP"]):
        node = pin.lower()
        points = [f"0 {level[sequence[0][column]]}"]
        for index in range(1, len(sequence)):
            old, new = sequence[index - 1][column], sequence[index][column]
            if old != new:
                start = index * PERIOD_NS + PERIOD_NS // 2
                points.append(f"{start}n {level[old]} {start + 2}n {level[new]}")
        lines.append(f"V{node:<6} {node}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{node:<6} {node}_src {node} 2k")
    lines.append("")
    lines.append(f"* expected outputs after rising edges 0 to {len(rows) - 1}, from the RTL in Icarus")
    for column, pin in enumerate(OUTPUTS):
        values = " ".join(str(row[column]) for row in rows)
        lines.append(f"compose expect_{pin.lower():<6} values {values}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="pistil_ctrl gate netlist as a SPICE subcircuit")
    parser.add_argument("--expect", action="store_true",
                        help="print the bench's stimulus and expected outputs instead")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--routed", type=pathlib.Path,
                        help="convert this final netlist of the flow instead of synthesizing the RTL")
    args = parser.parse_args(argv)

    if args.expect:
        print(bench_block(SEQUENCE, expected_outputs(SEQUENCE)))
        return 0

    pins_of = cell_pins(CELL_SPICE.read_text())
    if args.routed:
        # The routed netlist holds only logic and buffers; fill and tap cells
        # stay in the layout, so every cell must have kit SPICE.
        def read(workdir):
            return read_routed(args.routed, workdir)
        header = {"subckt": "ctrl_routed", "source": ROUTED_SOURCE,
                  "title": "routed pistil_ctrl as sg13g2_stdcell cells, no wire RC"}
    else:
        read, header = synthesize, {}
    with tempfile.TemporaryDirectory() as workdir:
        design = read(workdir)
    lines, counts = to_spice(design, pins_of)
    write_netlist(lines, counts, args.output, **header)
    print(f"{args.output}: {sum(counts.values())} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
