#!/usr/bin/env python3
"""Synthesise the Johnson counter with Yosys and write it as a SPICE subcircuit."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"

RTL = [ROOT / "rtl/band_decoder.sv", ROOT / "rtl/johnson_counter.sv"]


def bus(name, width):
    return [f"{name}{k}" for k in range(width)]


PORTS = (
    ["clk", "rst_n"] + bus("band", 4) + bus("phase", 16)
    + ["settle", "settle_boost", "rin_fast", "rin_slow"]
    + bus("rf_sel", 5) + bus("bias_seg", 3) + bus("fast_c", 3) + bus("slow_c", 5)
    + ["vdd", "vss"]
)

INPUTS = ["clk", "rst_n"] + bus("band", 4)
OUTPUT_PINS = ("Q", "Q_N", "Y", "X", "L_HI", "L_LO")

# estimated wire load: a short local net plus a stub for every extra sink
WIRE_BASE_FF = 1.5
WIRE_PER_SINK_FF = 0.7


def synthesise(sources, gate_netlist):
    script = "; ".join([
        f"read_slang {' '.join(str(source) for source in sources)}",
        "synth -top johnson_counter -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean -purge",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "insbuf -buf sg13g2_buf_1 A X o:*",
        f"write_verilog -noattr -noexpr {gate_netlist}",
    ])
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    subprocess.run(["yosys", "-q", "-p", script], check=True, env=env)


def cell_pins():
    pins = {}
    for line in CELL_SPICE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def net_name(verilog_net):
    name = verilog_net.strip()
    match = re.fullmatch(r"\\?([A-Za-z_][\w$]*)\s*\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    name = name.lstrip("\\")
    if name.startswith("_"):
        name = "n" + name.strip("_")

    # Yosys names the nets of a flattened submodule with a dot (decoder.point), which
    # ngspice would read as a hierarchy separator.
    return re.sub(r"[^\w]", "_", name)


def check_ports(text):
    bits = []
    for width, name in re.findall(r"^\s*(?:input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)\s*;", text, flags=re.M):
        bits += bus(name, int(width) + 1) if width else [name]
    if sorted(bits) != sorted(PORTS[:-2]):
        raise SystemExit(f"counter_netlist: the synthesised ports {bits} are not the subcircuit's {PORTS[:-2]}")


def parse_instances(text):
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    instances = []
    for match in re.finditer(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, flags=re.S):
        cell, name, connections = match.groups()
        pins = dict(
            (pin, net_name(net))
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections)
        )
        instances.append((cell, net_name(name), pins))
    if not instances:
        raise SystemExit("counter_netlist: no standard cell found in the synthesised netlist")
    return instances


def check_drivers(instances):
    # An output that Yosys writes as an alias of another (assign) has no cell of its
    # own, and the subcircuit would leave it floating.
    drivers = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers.setdefault(net, []).append(name)
    for net, names in drivers.items():
        if len(names) > 1 or net in INPUTS:
            raise SystemExit(f"counter_netlist: {net} has more than one driver")
    for net in PORTS[len(INPUTS):-2]:
        if net not in drivers:
            raise SystemExit(f"counter_netlist: no cell drives the output {net}")
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS and net not in drivers and net not in INPUTS:
                raise SystemExit(f"counter_netlist: nothing drives {net} at pin {pin} of {name} ({cell})")


def write_spice(instances, out):
    library = cell_pins()
    sinks = {}
    lines = []
    for cell, name, pins in instances:
        if cell not in library:
            raise SystemExit(f"counter_netlist: {cell} is not in {CELL_SPICE}")
        nodes = []
        for pin in library[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                raise SystemExit(f"counter_netlist: pin {pin} of {name} ({cell}) is unconnected")
        for pin, net in pins.items():
            is_sink = pin not in OUTPUT_PINS
            sinks[net] = sinks.get(net, 0) + int(is_sink)
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    loads = []
    for net in sorted(sinks):
        if net in ("clk", "rst_n", "vdd", "vss"):
            continue
        load = WIRE_BASE_FF + WIRE_PER_SINK_FF * max(sinks[net] - 1, 0)
        loads.append(f"xcw_{net} {net} vss cparasitic c={load:.1f}f")

    text = [
        "* Generated by scripts/counter_netlist.py from rtl/band_decoder.sv and rtl/johnson_counter.sv (make counter); do not edit.",
        f".subckt johnson_counter {' '.join(PORTS)}",
        *lines,
        "",
        "* WIRE LOAD ESTIMATE",
        *loads,
        ".ends johnson_counter",
        "",
    ]
    out.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", default=[str(source) for source in RTL])
    parser.add_argument("--gates", default=str(ROOT / "build/counter/johnson_counter.v"))
    parser.add_argument("--out", default=str(ROOT / "build/netlist/johnson_counter.sp"))
    args = parser.parse_args()

    gates = Path(args.gates)
    out = Path(args.out)
    gates.parent.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)

    synthesise(args.rtl, gates)
    text = gates.read_text()
    check_ports(text)
    instances = parse_instances(text)
    check_drivers(instances)
    write_spice(instances, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
