#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from denharm.spice import CODES_FILE, PDK, spice_init  # noqa: E402

MODELS = PDK / "libs.tech/ngspice/models"

TARGET_MHZ = 2.5
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
SEARCH_VREF = 0.8
CODES = range(16)

# process corner: MOS, resistor and capacitor sections of the kit libraries
PROCESSES = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}
PROCESS_INDEX = {"tt": 0, "ss": 1, "ff": 2}
CODE_NAMES = {"tt": "trim_code_typical", "ss": "trim_code_slow", "ff": "trim_code_fast"}
SEARCH_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}

FIGURE = re.compile(r"^\s*(fc_[iq]_\d+)\s*=\s*(\S+)", re.M)


# DECKS
def kit_header(process, temp, vdd, vref):
    mos, res, cap = PROCESSES[process]
    return "\n".join([
        f"* {process}, {temp} C, {vdd} V",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        ".option reltol=1e-4 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vref={vref}",
        f".param process_index={PROCESS_INDEX[process]}",
        "",
    ])


def bench_deck(header, netlist, codes, temp, vdd, vref):
    """AC deck that prints the -3 dB corner of both ladders for every code."""
    loop = []
    for code in codes:
        loop += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]
        loop += [
            "ac dec 50 10k 30meg",
            "meas ac ref_i find vdb(ladder_i) at=10k",
            "meas ac ref_q find vdb(ladder_q) at=10k",
            "let edge_i = ref_i - 3",
            "let edge_q = ref_q - 3",
            f"meas ac fc_i_{code} when vdb(ladder_i)=$&edge_i fall=1",
            f"meas ac fc_q_{code} when vdb(ladder_q)=$&edge_q fall=1",
        ]
    taps = " ".join(["taps"] * 14)
    return f"""filter: ladder -3 dB corner against the trim code
.include {header}
.include {netlist}

* The extracted summer array fills in under the default sparse solver. Gmin stepping
* took 7 s an operating point with it and source stepping under 1 s, with the same corners.
.option klu gminsteps=0

* Every bench node rests near vref/2. Without these the operating point falls back to
* source stepping through the summer strings, which takes a minute per code.
.nodeset v(taps)={vref/2} v(sum_i)={vref/2} v(sum_q)={vref/2} v(ladder_i)={vref/2} v(ladder_q)={vref/2}
.nodeset v(vcm)={vref/2} v(out_i)={vref/2} v(out_q)={vref/2} v(pin_i)={vref/2} v(pin_q)={vref/2}

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* Every tap rests at vref/2, the average of its square wave
vtaps taps 0 dc {vref/2} ac 1
xsummer {taps} sum_i sum_q 0 summer_array
xladder_i sum_i ladder_i trim0 trim1 trim2 trim3 0 rc_ladder
xladder_q sum_q ladder_q trim0 trim1 trim2 trim3 0 rc_ladder

* AMPLIFIERS
xbias ibias_i ibias_q vcm vdd vref 0 bias_gen
xamp_i ladder_i vcm ibias_i 0 out_i out_i pin_i vdd 0 output_amp
xamp_q ladder_q vcm ibias_q 0 out_q out_q pin_q vdd 0 output_amp

* PIN LOADS
cpin_i pin_i 0 20p
cblock_i pin_i series_i 100n
rseries_i series_i electrode_i 10k
relectrode_i electrode_i tissue_i 1k
rtissue_i tissue_i 0 2k
ctissue_i tissue_i 0 4.7n
cpin_q pin_q 0 20p
cblock_q pin_q series_q 100n
rseries_q series_q electrode_q 10k
relectrode_q electrode_q tissue_q 1k
rtissue_q tissue_q 0 2k
ctissue_q tissue_q 0 4.7n

.control
option temp={temp}
save ladder_i ladder_q
{chr(10).join(loop)}
.endc

.end
"""


# SEARCH
def simulate(header, netlist, workdir, name, codes, temp, vdd, vref):
    """Return {code: (fc_i_mhz, fc_q_mhz)}; raise on any failed run or measure."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(bench_deck(header, netlist, codes, temp, vdd, vref))
    with open(log, "w") as out:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {log}")
    if f"TEMP = {float(temp):.6f}" not in text:
        raise RuntimeError(f"{log} did not run at {temp} C")

    found = {}
    for key, value in FIGURE.findall(text):
        found[key] = float(value)
    corners = {}
    for code in codes:
        pair = (found.get(f"fc_i_{code}"), found.get(f"fc_q_{code}"))
        if None in pair or not all(math.isfinite(f) and f > 0 for f in pair):
            raise RuntimeError(f"no -3 dB corner for code {code} in {log}")
        corners[code] = (pair[0] / 1e6, pair[1] / 1e6)
    return corners


def best_code(corners):
    """The code whose I and Q average lies nearest the target; the lower code wins a tie."""
    return min(corners, key=lambda code: (abs(sum(corners[code]) / 2 - TARGET_MHZ), code))


def search(header, netlist, workdir, name, vref):
    corners = simulate(header, netlist, workdir, name, CODES, SEARCH_TEMP, SEARCH_VDD, vref)
    for code, (fc_i, fc_q) in corners.items():
        print(f"{name} code {code:2d}: {fc_i:.3f} MHz (I), {fc_q:.3f} MHz (Q)", file=sys.stderr)
    return best_code(corners)


def prepare(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spice_init())


# MODES
def write_codes(config):
    """Run the filter bench through signoff at each process corner and keep the code it picks."""
    codes = {}
    for process, corner in SEARCH_CORNERS.items():
        run = subprocess.run(
            ["signoff", "sim", config, "filter", "--corner", corner, "--samples", "0"],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        sys.stdout.write(run.stdout)
        log = ROOT / f"build/signoff/{Path(config).stem}.sim.filter/spec/filter/{corner}/command.log"
        found = re.findall(r"^trim_code = (\d+)$", log.read_text(), re.M) if log.is_file() else []
        if run.returncode != 0 or len(found) != 1:
            raise RuntimeError(f"the filter bench at {corner} printed no trim code ({log})")
        codes[process] = int(found[0])

    lines = [
        "* Generated by scripts/filter_bench.py --write (make trim) from the code that the filter",
        f"* bench picks at {', '.join(SEARCH_CORNERS.values())}, searched at {SEARCH_TEMP} C and {SEARCH_VDD} V.",
    ]
    lines += [f".param {CODE_NAMES[process]} = {codes[process]}" for process in PROCESSES]
    lines += [
        ".param trim_code = {process_index == 1 ? trim_code_slow : (process_index == 2 ? trim_code_fast : trim_code_typical)}",
        ".param trim_bit0 = {trim_code - 2*floor(trim_code/2)}",
        ".param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}",
        ".param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}",
        ".param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}",
    ]
    CODES_FILE.write_text("\n".join(lines) + "\n")
    print(f"wrote {CODES_FILE.relative_to(ROOT)}: " + ", ".join(f"{p} {c}" for p, c in codes.items()))


def corner_bench():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    process = os.environ["SIGNOFF_PROCESS"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", SEARCH_VREF))
    prepare(workdir)

    code = search(header, netlist, workdir, "search", vref)

    # The typical code comes from the kit's typical models, so it is searched here too.
    if process == "tt":
        typical_code = code
    else:
        typical_header = workdir / "header_tt.spice"
        typical_header.write_text(kit_header("tt", SEARCH_TEMP, SEARCH_VDD, vref))
        typical_code = search(typical_header, netlist, workdir, "search_tt", vref)

    codes = sorted({code, typical_code})
    corners = simulate(header, netlist, workdir, "corner", codes, temp, vdd, vref)
    fc_i, fc_q = corners[code]
    untrimmed = sum(corners[typical_code]) / 2

    print(f"fc_i_mhz = {fc_i:.4f}")
    print(f"fc_q_mhz = {fc_q:.4f}")
    print(f"fc_untrimmed_mhz = {untrimmed:.4f}")
    print(f"trim_code = {code}")


def main():
    parser = argparse.ArgumentParser(description="Trim search and -3 dB corner of the RC ladders.")
    parser.add_argument("--write", action="store_true", help="search the three process corners through signoff and write trim/codes.sp")
    parser.add_argument("--config", default="signoff/denharm.toml", help="signoff configuration for --write")
    args = parser.parse_args()
    try:
        if args.write:
            write_codes(args.config)
        else:
            corner_bench()
    except (RuntimeError, KeyError, OSError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
