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

# FREQUENCY PLAN
F0_HZ = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]
POINTS = range(len(F0_HZ))
FAST_POINTS = range(6, 10)
MAIN_TOLERANCE = 0.08  # the 1 MHz point's rows, 2.3 to 2.7 MHz
MAIN_POINT = 6
CORNER_RATIO = 2.5

# AC SWEEP
# The gain reference sits at a 25th of the corner, where the ladder is flat within 0.01 dB.
REFERENCE_RATIO = 25
STOP_RATIO = 2.5
POINTS_PER_DECADE = 60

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

CONTROLS = [
    "settle", "settle_boost", "rin_fast", "rin_slow",
    "rf_sel0", "rf_sel1", "rf_sel2", "rf_sel3", "rf_sel4",
    "bias_seg0", "bias_seg1", "bias_seg2",
    "fast_c0", "fast_c1", "fast_c2",
    "slow_c0", "slow_c1", "slow_c2", "slow_c3", "slow_c4",
]
STARTED_CELLS = {"output_amp": ["xamp_i", "xamp_q"], "bias_gen": ["xbias"]}
LADDER_CELLS = {"rc_ladder": ["xfast_i", "xfast_q"], "rc_ladder_scaled": ["xslow_i", "xslow_q"]}
RESISTOR_MODELS = {"rppd", "rhigh"}

FIGURE = re.compile(r"^\s*(fc_[iq]_p\d+_c\d+)\s*=\s*(\S+)", re.M)
VOLTAGE = re.compile(r"^(\S+) = (\S+)$", re.M)
FAILURE = re.compile(r"transient op|stepping failed|failed!|^\s*error", re.M | re.I)


def target_hz(point):
    return CORNER_RATIO * F0_HZ[point]


def controls(point):
    """Levels (0 or 1) of the band decoder's outputs at a point, settle window closed."""
    p = point
    return {
        "settle": 0,
        "settle_boost": 0,
        "rin_fast": int(p >= 6),
        "rin_slow": int(p <= 5),
        "rf_sel0": int(p <= 5),
        "rf_sel1": int(p == 6),
        "rf_sel2": int(p == 7),
        "rf_sel3": int(p == 8),
        "rf_sel4": int(p == 9),
        "bias_seg0": int(p >= 7),
        "bias_seg1": int(p >= 8),
        "bias_seg2": int(p == 9),
        "fast_c0": int(p in (6, 7, 8)),
        "fast_c1": int(p in (6, 7)),
        "fast_c2": int(p == 6),
        "slow_c0": int(p <= 4),
        "slow_c1": int(p <= 3),
        "slow_c2": int(p <= 2),
        "slow_c3": int(p <= 1),
        "slow_c4": int(p == 0),
    }


def ladder_output(point, output):
    return f"{'fast' if point in FAST_POINTS else 'slow'}_{output}"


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


def settings(point, code, vdd):
    lines = [f"* point {point}, code {code}"]
    lines += [f"alter v{name} dc = {vdd * level}" for name, level in controls(point).items()]
    lines += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]
    return lines


def analysis(point, code, vdd):
    """Control lines that set one point and code, sweep and measure both corners."""
    target = target_hz(point)
    reference = target / REFERENCE_RATIO
    lines = settings(point, code, vdd)
    lines.append(f"ac dec {POINTS_PER_DECADE} {reference:.6g} {STOP_RATIO * target:.6g}")
    for output in "iq":
        node = ladder_output(point, output)
        lines += [
            f"meas ac ref_{output} find vdb({node}) at={reference:.6g}",
            f"let edge_{output} = ref_{output} - 3",
            f"meas ac fc_{output}_p{point}_c{code} when vdb({node})=$&edge_{output} fall=1",
        ]
    lines.append("destroy all")
    return lines


def bench_deck(header, netlist, control, temp, vdd, vref, started=()):
    taps = " ".join(["taps"] * 14)
    sources = "\n".join(f"v{name} {name} 0 0" for name in CONTROLS)
    starts = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in started)
    return f"""filter: ladder -3 dB corner at every point of the frequency plan
.include {header}
.include {netlist}

* The extracted summer array fills in under the default sparse solver, and gmin stepping
* takes seconds an operating point with it.
.option klu gminsteps=0

* Every signal node rests near vref/2, and the bias core starts at its running voltages.
* The amplifier and bias nets start where a first operating point of this run put them,
* so Newton converges in a few steps instead of a second of source stepping.
.nodeset v(taps)={vref/2} v(sum_i)={vref/2} v(sum_q)={vref/2} v(vcm)={vref/2}
.nodeset v(fast_i)={vref/2} v(fast_q)={vref/2} v(slow_i)={vref/2} v(slow_q)={vref/2}
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={vdd - 0.5} v(xbias.vcasc)=0.6
{starts}

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* TRIM CODE AND BAND CONTROLS
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
{sources}

* SUMMERS AND LADDERS
* Every tap rests at vref/2, the average of its square wave.
vtaps taps 0 dc {vref/2} ac 1
xsummer {taps} sum_i sum_q 0 summer_array
xfast_i sum_i fast_i trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 0 rc_ladder
xfast_q sum_q fast_q trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 0 rc_ladder
xslow_i sum_i slow_i trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 0 rc_ladder_scaled
xslow_q sum_q slow_q trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 0 rc_ladder_scaled

* AMPLIFIERS
xbias ibias_i ibias_q vcm vdd vref 0 bias_gen
xamp_i fast_i slow_i vcm ibias_i settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 out_i out_i pin_i vdd 0 output_amp
xamp_q fast_q slow_q vcm ibias_q settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 out_q out_q pin_q vdd 0 output_amp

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
{chr(10).join(control)}
.endc

.end
"""


def run_deck(workdir, name, text, temp):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed, or an operating point or measure failed, in {log}")
    if f"TEMP = {float(temp):.6f}" not in text:
        raise RuntimeError(f"{log} did not run at {temp} C")
    return text


# OPERATING POINT START
def cell_nets(netlist, cell):
    """Inner nets of a cell that touch a device other than a kit resistor, and the bottom
    plates among them (the second terminal of a cap_cmim).

    KLU refuses a nodeset on a net that joins kit resistors alone, since the resistor
    model stamps no element on the diagonal of its terminals.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RuntimeError(f"{netlist} holds no subcircuit {cell}")
    ports = set(body.group(1).split())
    nets, plates = set(), set()
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or plain[-1].lower() in RESISTOR_MODELS:
            continue
        nets.update(plain[:-1])
        if plain[-1].lower() == "cap_cmim":
            plates.add(plain[1])
    inner = nets - ports - {"0"}
    return sorted(inner), sorted(inner & plates)


def start_voltages(header, netlist, workdir, name, temp, vdd, vref, point):
    """Nodesets for the decks of one corner.

    The amplifier and bias nets start where a first operating point put them, and the
    ladder nets at vref/2, where they rest. Bottom plates get none: a plate rests at vss
    or, held open by its keeper, at vref/2, and a start on the wrong one of the two
    stalled Newton at ff for hundreds of iterations.
    """
    ladders = []
    for cell, instances in LADDER_CELLS.items():
        nets, plates = cell_nets(netlist, cell)
        for net in sorted(set(nets) - set(plates)):
            ladders += [(f"{instance}.{net}".lower(), vref / 2) for instance in instances]
    control = settings(point, 7, vdd) + ["op", "print all"]
    deck = bench_deck(header, netlist, control, temp, vdd, vref, ladders)
    text = run_deck(workdir, name, deck, temp)
    voltages = {key.lower(): float(value) for key, value in VOLTAGE.findall(text)}
    started = list(ladders)
    for cell, instances in STARTED_CELLS.items():
        for net in cell_nets(netlist, cell)[0]:
            for instance in instances:
                node = f"{instance}.{net}".lower()
                if node not in voltages:
                    raise RuntimeError(f"no operating point for {node} in {workdir / name}.log")
                started.append((node, voltages[node]))
    return started


# SEARCH
class Corner:
    """One process, temperature and supply, with its started operating point and its runs."""

    def __init__(self, header, netlist, workdir, name, temp, vdd, vref):
        self.header, self.netlist, self.workdir, self.name = header, netlist, workdir, name
        self.temp, self.vdd, self.vref = temp, vdd, vref
        self.started = start_voltages(header, netlist, workdir, f"{name}_start", temp, vdd, vref, MAIN_POINT)
        self.corners = {}

    def evaluate(self, codes):
        """{(point, code): (fc_i_hz, fc_q_hz)} for every point at each code."""
        jobs = [(point, code) for code in codes for point in POINTS if (point, code) not in self.corners]
        if jobs:
            control = ["save fast_i fast_q slow_i slow_q"]
            for point, code in jobs:
                control += analysis(point, code, self.vdd)
            label = "_".join(str(code) for code in sorted({code for _, code in jobs}))
            deck = bench_deck(self.header, self.netlist, control, self.temp, self.vdd, self.vref, self.started)
            text = run_deck(self.workdir, f"{self.name}_code{label}", deck, self.temp)
            found = {key: float(value) for key, value in FIGURE.findall(text)}
            for point, code in jobs:
                pair = (found.get(f"fc_i_p{point}_c{code}"), found.get(f"fc_q_p{point}_c{code}"))
                if None in pair or not all(math.isfinite(f) and f > 0 for f in pair):
                    raise RuntimeError(f"no -3 dB corner for point {point}, code {code} in {self.name}")
                self.corners[point, code] = pair
        return {key: self.corners[key] for key in self.corners if key[1] in codes}

    def errors(self, code):
        """Relative errors fc / (2.5 f0) - 1 of every point and output at one code."""
        corners = self.evaluate([code])
        return [fc / target_hz(point) - 1 for point in POINTS for fc in corners[point, code]]


def search(corner):
    """The code with the least worst error over every point and output.

    More capacitance lowers every corner, so each error falls with the code. The worst
    error is then least where the highest and the lowest error straddle zero evenly,
    and a bisection on their sum finds the two codes on either side of that crossing.
    """
    low, high = -1, len(CODES)
    failed = set()
    while high - low > 1:
        middle = (low + high) // 2
        try:
            errors = corner.errors(middle)
        except RuntimeError as error:
            # An operating point that needs ngspice's fallback is no figure. Such codes
            # lie at the low end, so the search goes on above them.
            print(f"{corner.name} code {middle:2d}: not taken, {error}", file=sys.stderr)
            failed.add(middle)
            low = middle
            continue
        balance = max(errors) + min(errors)
        worst = max(abs(e) for e in errors)
        print(f"{corner.name} code {middle:2d}: errors {100 * min(errors):+.2f} to {100 * max(errors):+.2f} %, "
              f"worst {100 * worst:.2f} %", file=sys.stderr)
        if balance > 0:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if code in CODES and code not in failed]
    code = min(candidates, key=lambda code: (max(abs(e) for e in corner.errors(code)), code))

    # The 1 MHz point keeps its own rows, so the code moves towards them where the
    # least worst error would leave that point more than 8% off.
    while True:
        main = [fc / target_hz(MAIN_POINT) - 1 for fc in corner.evaluate([code])[MAIN_POINT, code]]
        step = 1 if max(main) > MAIN_TOLERANCE else (-1 if min(main) < -MAIN_TOLERANCE else 0)
        if step == 0 or code + step not in CODES:
            return code
        try:
            corner.evaluate([code + step])
        except RuntimeError as error:
            # An operating point that needs ngspice's fallback is no figure, so the
            # search stops at the last code that gave one.
            print(f"{corner.name} code {code + step:2d}: not taken, {error}", file=sys.stderr)
            return code
        code += step
        print(f"{corner.name} code {code:2d}: stepped for the 1 MHz point", file=sys.stderr)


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
        # signoff sim exits non-zero on a missed row too, which says nothing of the search.
        found = re.findall(r"^trim_code = (\d+)$", log.read_text(), re.M) if log.is_file() else []
        ran = f"filter {corner}:" in run.stdout
        if not ran or len(found) != 1:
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

    # The search runs this process at 27 C and 1.2 V, and the untrimmed spread takes the
    # code that the typical models give there.
    searched = Corner(header, netlist, workdir, "search", SEARCH_TEMP, SEARCH_VDD, vref)
    code = search(searched)
    if process == "tt":
        typical_code = code
    else:
        typical_header = workdir / "header_tt_search.spice"
        typical_header.write_text(kit_header("tt", SEARCH_TEMP, SEARCH_VDD, vref))
        typical = Corner(typical_header, netlist, workdir, "search_tt", SEARCH_TEMP, SEARCH_VDD, vref)
        typical_code = search(typical)

    # AT THE RUN'S CORNER
    if process == "tt" and temp == SEARCH_TEMP and vdd == SEARCH_VDD:
        run = searched
    else:
        run = Corner(header, netlist, workdir, "corner", temp, vdd, vref)
    corners = run.evaluate(sorted({code, typical_code}))

    worst = 0.0
    for point in POINTS:
        target = target_hz(point)
        for output, fc in zip("iq", corners[point, code]):
            error = 100 * (fc / target - 1)
            worst = max(worst, abs(error))
            print(f"fc_{output}_p{point}_khz = {fc / 1e3:.3f}")
            print(f"fc_error_{output}_p{point}_pct = {error:.3f}")
    for point in POINTS:
        untrimmed = sum(corners[point, typical_code]) / 2
        print(f"fc_untrimmed_p{point}_pct = {100 * (untrimmed / target_hz(point) - 1):.3f}")
    fc_i, fc_q = corners[MAIN_POINT, code]
    print(f"fc_error_worst_pct = {worst:.3f}")
    print(f"fc_i_mhz = {fc_i / 1e6:.4f}")
    print(f"fc_q_mhz = {fc_q / 1e6:.4f}")
    print(f"fc_untrimmed_mhz = {sum(corners[MAIN_POINT, typical_code]) / 2e6:.4f}")
    print(f"trim_code = {code}")


def main():
    parser = argparse.ArgumentParser(description="Trim search and -3 dB corners of the RC ladders.")
    parser.add_argument("--write", action="store_true", help="search the three process corners through signoff and write trim/codes.sp")
    parser.add_argument("--config", default="signoff/denharm.toml", help="signoff configuration for --write")
    args = parser.parse_args()
    try:
        if args.write:
            write_codes(args.config)
        else:
            corner_bench()
    except (RuntimeError, KeyError, OSError, ValueError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
