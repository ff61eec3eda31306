#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from denharm import measure  # noqa: E402
from denharm.spice import spice_init, trim_code  # noqa: E402

CELLS = ["johnson_counter", "square_drivers", "summer_array", "rc_ladder", "rc_ladder_scaled", "output_amp", "bias_gen"]
MODEL_SOURCES = [ROOT / "model/denharm_model.sv", ROOT / "rtl/band_decoder.sv", ROOT / "rtl/johnson_counter.sv"]

F0 = 1.0e6
OMEGA0 = 2 * math.pi * F0
CLOCK_PERIOD = 62.5e-9
CODES = range(16)

# Tap order of the summer array: tap_i0 to tap_i6, then tap_q0 to tap_q6
TAPS = [f"tap_i{n}" for n in range(7)] + [f"tap_q{n}" for n in range(7)]
TAP_PHASES = [13, 14, 15, 0, 1, 2, 3, 1, 2, 3, 4, 5, 6, 7]
OUTPUTS = ["i", "q"]

# Timing of the top bench, whose clock and reset the driver bench copies
CLOCK_START = 20.5e-9      # the clock source's pulse(0 vdd 20n 1n ...) crosses vdd/2 here
RESET_RELEASE = 75e-9
SETTLE_FALL = 1.021e-6     # the counter's settle output falls here in the top bench at tt
# The counter's outputs change after clkb and its own flops, 0.3 to 0.6 ns after the clock
# pin. With 0.2 ns the retiming flops at ss_cold took the new phase on the same edge.
PHASE_LAG = 1.0e-9

# Amplifier transient: the top window with a step limit for the amplifier alone
AMP_MAX_STEP = "0.5n"

# Supplies of the transient benches, as in the top bench
SUPPLIES = """* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
rground vss 0 0.5
vreference vref_source 0 {vref}
rreference vref_source vref 1
creference vref 0 100n
"""

# Pin load of the benches
LOAD = """cpin_{o} pin_{o} 0 20p
cblock_{o} pin_{o} block_{o} 100n
rcable_{o} block_{o} electrode_{o} 10k
relectrode_{o} electrode_{o} body_{o} 1k
rbody_{o} body_{o} 0 2k
cbody_{o} body_{o} 0 4.7n"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)

# The model runs the 1 MHz point, whose top record ends 41.2 clocks in (bench/band_plan.sp).
TOP_STOP = 2.575e-6


def ladders(ground):
    """Both ladders of each output with the 1 MHz point's bank controls, from vpoint."""
    return "vpoint point_high 0 {vdd}\n" + "\n".join(
        f"xladder_{o} sum_{o} ladder_{o} trim0 trim1 trim2 trim3 point_high point_high point_high {ground} rc_ladder\n"
        f"xscaled_{o} sum_{o} scaled_{o} trim0 trim1 trim2 trim3 {' '.join([ground] * 6)} {ground} rc_ladder_scaled"
        for o in OUTPUTS)


def amplifier(o, settle, rin, out, fb, ground):
    """One output amplifier on the 1 MHz pair at bias code 0; point_high comes from ladders()."""
    return (f"xamp_{o} ladder_{o} scaled_{o} vcm ibias_{o} {settle} 0 {rin} 0\n"
            f"+ 0 point_high 0 0 0 0 0 0 {out} {fb} pin_{o} vdd {ground} output_amp")


class BenchError(Exception):
    pass


# RUNS
def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} in {log}")
    for pattern in (r"^\s*error", r"timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.M | re.I):
            raise BenchError(f"ngspice reported '{pattern}' in {log}")
    return text


def printed(text, name):
    values = [float(value) for key, value in FIGURE.findall(text) if key == name]
    if not values or not math.isfinite(values[-1]):
        raise BenchError(f"{name} was not measured")
    return values[-1]


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale; raises if it is missing or short."""
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[1]} columns or bad values, expected {columns}")
    return data


def complex_columns(data):
    """Frequency and complex vectors of an AC wrdata table (real and imaginary per vector)."""
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


# CORNER
class Corner:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = float(os.environ.get("SIGNOFF_VREF", "0.8"))
        self.process_index = int(float(os.environ.get("SIGNOFF_PROCESS_INDEX", "0")))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        try:
            self.code = trim_code(self.process_index)
        except ValueError as error:
            raise BenchError(str(error)) from None

    def preamble(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n.include {ROOT}/trim/codes.sp\n"


def trim_sources(vdd_expr="vdd"):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{vdd_expr}*trim_bit{bit}}}" for bit in range(4))


# WEIGHTS
def weights_deck(corner):
    taps = "\n".join(f"v{tap} {tap} 0 dc {{vref/2}} ac 0" for tap in TAPS)
    runs = []
    for tap in TAPS:
        runs += [
            f"alter v{tap} acmag=1",
            "ac dec 10 10k 20meg",
            f"wrdata {tap}.txt v(sum_i) v(sum_q)",
            f"alter v{tap} acmag=0",
        ]
    return corner.preamble("model weights: transfer of each tap through the summer array") + f"""
* The extracted array fills in under the default sparse solver
.option klu gminsteps=0

{taps}
xsummer {' '.join(TAPS)} sum_i sum_q 0 summer_array

* LADDERS INTO THE AMPLIFIER INPUT RESISTORS
{trim_sources()}
{ladders("0")}
xinput_i ladder_i virtual_ground 0 rppd w=0.5u l=98.2u
xinput_q ladder_q virtual_ground 0 rppd w=0.5u l=98.2u
vvirtual virtual_ground 0 {{vref/2}}

.control
set wr_singlescale
set wr_vecnames
save sum_i sum_q
{chr(10).join(runs)}
.endc
.end
"""


def tap_weights(folder):
    """Conductance share and relative string delay of every tap."""
    transfer = []
    for tap in TAPS:
        frequency, vectors = complex_columns(read_table(folder / f"{tap}.txt", 5))
        transfer.append(vectors[:, 0] if tap.startswith("tap_i") else vectors[:, 1])
    transfer = np.array(transfer)
    if abs(frequency[0] - 1e4) > 1 or frequency[-1] < F0:
        raise BenchError("the weights AC does not span 10 kHz to 1 MHz")

    weight, delay = [], []
    for first in (0, 7):
        share = transfer[first:first + 7] / transfer[first:first + 7].sum(axis=0)
        weight += list(share[:, 0].real)
        delay += [np.interp(F0, frequency, -np.angle(row) / (2 * np.pi * frequency)) for row in share]
    return np.array(weight), np.array(delay)


def at(frequency, response, point):
    """A complex response interpolated at one frequency."""
    return np.interp(point, frequency, response.real) + 1j * np.interp(point, frequency, response.imag)


# LADDERS AND AMPLIFIERS
def network_deck(corner):
    codes = []
    for code in CODES:
        codes += [f"alter vtrim{bit} dc = {corner.vdd * ((code >> bit) & 1)}" for bit in range(4)]
        codes += [
            "ac dec 20 10k 30meg",
            f"wrdata code{code}.txt v(ladder_i) v(amp_i) v(pin_i) v(ladder_q) v(amp_q) v(pin_q)",
        ]
    codes += [f"alter vtrim{bit} dc = {corner.vdd * ((corner.code >> bit) & 1)}" for bit in range(4)]
    amplifiers = "\n".join(f"""{amplifier(o, f"settle_{o}", "point_high", f"amp_{o}", f"fb_{o}", "0")}
vinject_{o} amp_{o} fb_{o} dc 0 ac 0
iinject_{o} 0 amp_{o} dc 0 ac 0
rsettle_{o} 0 settle_{o} 2k
{LOAD.format(o=o)}""" for o in OUTPUTS)
    return corner.preamble("model network: ladders against the trim code, amplifier gain and loop gain") + f"""
.option klu gminsteps=0

* Every node rests near vref/2, and the bias core starts at its running voltages, so
* that the operating point does not fall back to source stepping from a cold start.
.nodeset v(taps)={{vref/2}} v(sum_i)={{vref/2}} v(sum_q)={{vref/2}} v(ladder_i)={{vref/2}} v(ladder_q)={{vref/2}}
.nodeset v(vcm)={{vref/2}} v(amp_i)={{vref/2}} v(amp_q)={{vref/2}} v(pin_i)={{vref/2}} v(pin_q)={{vref/2}}
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={{vdd - 0.5}} v(xbias.vcasc)=0.6

* SUPPLIES
vsupply vdd 0 {{vdd}}
vreference vref 0 {{vref}}
{trim_sources()}

* SUMMER AND LADDERS
vtaps taps 0 dc {{vref/2}} ac 0
xsummer {' '.join(['taps'] * 14)} sum_i sum_q 0 summer_array
{ladders("0")}

* AMPLIFIERS WITH THE LOOP OPEN TO INJECTION AT OUT
xbias ibias_i ibias_q vcm vdd vref 0 bias_gen
{amplifiers}

.control
set wr_singlescale
set wr_vecnames
save ladder_i amp_i pin_i ladder_q amp_q pin_q vinject_i#branch vinject_q#branch

* LADDERS AND CLOSED-LOOP GAIN AT EVERY CODE
alter vtaps acmag=1
{chr(10).join(codes)}
alter vtaps acmag=0

* LOOP GAIN, TIAN METHOD
foreach channel i q
  alter vinject_$channel acmag=1
  ac dec 50 100k 1g
  set voltage_run = $curplot
  alter vinject_$channel acmag=0
  alter iinject_$channel acmag=1
  ac dec 50 100k 1g
  set current_run = $curplot
  alter iinject_$channel acmag=0
  let av = {{$voltage_run}}.v(amp_$channel)
  let iv = {{$voltage_run}}.i(vinject_$channel)
  let ai = {{$current_run}}.v(amp_$channel)
  let ii = {{$current_run}}.i(vinject_$channel)
  let loop = -1/(1-1/(2*(iv*ai - av*ii) + av + ii))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  settype notype loop_mag loop_phase
  meas ac gain_2mhz find loop_mag at=2e6
  meas ac ugf when loop_mag=1 fall=1
  let loop_gain_2mhz_$channel = gain_2mhz
  let ugf_{{$channel}}_mhz = ugf/1e6
  print loop_gain_2mhz_$channel ugf_{{$channel}}_mhz
  unlet gain_2mhz ugf
end
.endc
.end
"""


def fit_poles(frequency, response, start=1e4, stop=30e6, passes=8):
    """Gain and three real poles (Hz) of a low-pass response, by weighted linear least squares."""
    pick = (frequency >= start) & (frequency <= stop)
    s = 2j * np.pi * frequency[pick] / OMEGA0
    h = response[pick]
    weight = 1 / abs(h)
    for _ in range(passes):
        # h (1 + a1 s + a2 s^2 + a3 s^3) = b0
        matrix = np.column_stack([np.ones_like(s), -h * s, -h * s**2, -h * s**3]) * weight[:, None]
        target = h * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        gain, a1, a2, a3 = solution
        weight = 1 / abs(1 + a1 * s + a2 * s**2 + a3 * s**3) / abs(h) * abs(h).max()
    roots = np.roots([a3, a2, a1, 1.0])
    if np.any(abs(roots.imag) > 1e-6 * abs(roots)) or np.any(roots.real >= 0):
        raise BenchError(f"the ladder fit has poles that are not real and stable: {roots}")
    poles = np.sort(-roots.real) * F0
    return gain, poles


def fit_ladder(frequency, response):
    """Three poles and a delay: the delay of the strings is swept, and the fit with the least
    error over H1 to H13 is kept."""
    harmonics = np.arange(1, 14) * F0
    best = None
    for delay in np.arange(0, 3.001e-9, 0.05e-9):
        shifted = response * np.exp(2j * np.pi * frequency * delay)
        try:
            gain, poles = fit_poles(frequency, shifted)
        except BenchError:
            continue
        error = np.max(abs(pole_response(harmonics, gain, poles) / at(frequency, shifted, harmonics) - 1))
        if best is None or error < best[3]:
            best = (gain, poles, delay, error)
    if best is None:
        raise BenchError("no ladder fit with three real poles")
    gain, poles, delay, error = best
    return gain, poles, delay, -20 * math.log10(1 - error)


def pole_response(frequency, gain, poles):
    response = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def corner_frequency(frequency, magnitude):
    """-3 dB corner against the 10 kHz level, by interpolation on a log axis."""
    level = magnitude / magnitude[0]
    below = np.nonzero(level < 10 ** (-3 / 20))[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the ladder response does not cross -3 dB")
    n = below[0]
    x0, x1 = np.log(frequency[n - 1]), np.log(frequency[n])
    y0, y1 = 20 * np.log10(level[n - 1]), 20 * np.log10(level[n])
    return math.exp(x0 + (-3 - y0) * (x1 - x0) / (y1 - y0))


def network_figures(folder, text, common_delay):
    """Ladder fit at every code, closed-loop gain, pin resistor and loop gain of each output."""
    codes = {}
    for code in CODES:
        frequency, vectors = complex_columns(read_table(folder / f"code{code}.txt", 13))
        entry = {}
        for n, o in enumerate(OUTPUTS):
            ladder, amp, pin = vectors[:, 3 * n], vectors[:, 3 * n + 1], vectors[:, 3 * n + 2]
            # The model delays its taps by the strings' spread, so the fit leaves that delay out.
            ladder_fit = ladder * np.exp(2j * np.pi * frequency * common_delay)
            gain, poles, delay, error = fit_ladder(frequency, ladder_fit)
            entry[o] = {
                "ladder_gain": gain,
                "poles": poles,
                "delay": delay,
                "fit_error_db": error,
                "fc_mhz": corner_frequency(frequency, abs(ladder)) / 1e6,
                "amp": amp / ladder,
                "pin": pin / amp,
                "frequency": frequency,
            }
        codes[code] = entry

    amplifiers = {}
    for o in OUTPUTS:
        loop_gain = printed(text, f"loop_gain_2mhz_{o}")
        amplifiers[o] = {"loop_gain": loop_gain, "ugf_mhz": printed(text, f"ugf_{o}_mhz")}
    return codes, amplifiers


def amplifier_figures(entry):
    frequency = entry["frequency"]
    load = load_impedance(F0)
    pin = at(frequency, entry["pin"], F0)
    return {
        "gain": abs(entry["amp"][0]),
        "phase_1mhz_deg": math.degrees(np.angle(-at(frequency, entry["amp"], F0))),
        "pin_resistance": (load * (1 / pin - 1)).real,
    }


def load_impedance(frequency):
    s = 2j * np.pi * frequency
    body = 1 / (1 / 2e3 + s * 4.7e-9)
    series = 1 / (s * 100e-9) + 10e3 + 1e3 + body
    return 1 / (s * 20e-12 + 1 / series)


# DRIVERS
def clock_edge(index):
    return CLOCK_START + index * CLOCK_PERIOD


def phase_source(phase):
    """The counter output of one phase, a period of 16 clocks, changing just after an edge."""
    width = 8 * CLOCK_PERIOD - 0.1e-9
    if phase < 8:
        return f"pulse(0 {{vdd}} {clock_edge(phase + 1) + PHASE_LAG:.6e} 0.1n 0.1n {width:.6e} 1u)"
    return f"pulse({{vdd}} 0 {clock_edge(phase - 7) + PHASE_LAG:.6e} 0.1n 0.1n {width:.6e} 1u)"


def tap_edges(phase):
    """Indices of the clock edges at which the retimed tap rises and falls."""
    return phase + 2, (phase + 10 if phase < 8 else phase - 6)


def drivers_deck(corner):
    phases = []
    for phase in range(16):
        if phase in TAP_PHASES:
            phases.append(f"vphase{phase} phase{phase}_source 0 {phase_source(phase)}")
            phases.append(f"rphase{phase} phase{phase}_source phase{phase} 1k")
        else:
            phases.append(f"rphase{phase} phase{phase} 0 1k")
    last = max(max(tap_edges(phase)) for phase in TAP_PHASES)
    stop = clock_edge(last) + 4e-9
    inputs = " ".join(f"phase{phase}" for phase in range(16))
    return corner.preamble("model drivers: tap delays of the square drivers into the summer array") + f"""
.include {ROOT}/bench/reset_ramp.sp
.include {ROOT}/bench/step_schedule.sp
.option klu reltol=1e-3

{SUPPLIES}
* CLOCK, RESET AND COUNTER OUTPUTS
* The phases follow the counter from its reset state and reach the flops through 1 kOhm.
vclock clk_source 0 pulse(0 {{vdd}} 20n 1n 1n 30.25n 62.5n)
rclock clk_source clk 50
xreset rst_n reset_ramp release={RESET_RELEASE}
xsteps 0 step_schedule edge=20n
{chr(10).join(phases)}

* DRIVERS INTO THE SUMMER AND LADDERS
{trim_sources()}
xdrivers clk rst_n {inputs} clkb {' '.join(TAPS)} vdd vref vss square_drivers
xsummer {' '.join(TAPS)} sum_i sum_q vss summer_array
{ladders("vss")}
xinput_i ladder_i virtual_ground vss rppd w=0.5u l=98.2u
xinput_q ladder_q virtual_ground vss rppd w=0.5u l=98.2u
vvirtual virtual_ground 0 {{vref/2}}

.control
set wr_singlescale
set wr_vecnames
save clk {' '.join(TAPS)}
tran 0.25n {stop:.6e} 0 2n
wrdata taps.txt v(clk) {' '.join(f'v({tap})' for tap in TAPS)}
.endc
.end
"""


def crossings(time, signal, level, rising):
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for n in change:
        if above[n + 1] == rising:
            fraction = (level - signal[n]) / (signal[n + 1] - signal[n])
            found.append(time[n] + fraction * (time[n + 1] - time[n]))
    return np.array(found)


def tap_delays(folder, corner):
    data = read_table(folder / "taps.txt", 16)
    time = data[:, 0]
    clock = crossings(time, data[:, 1], corner.vdd / 2, True)
    if len(clock) < 18:
        raise BenchError(f"the driver run holds {len(clock)} clock edges, 18 are needed")
    rise, fall = [], []
    for n, phase in enumerate(TAP_PHASES):
        tap = data[:, n + 2]
        for edges, rising, out in ((tap_edges(phase)[0], True, rise), (tap_edges(phase)[1], False, fall)):
            start = clock[edges]
            found = crossings(time, tap, corner.vref / 2, rising)
            found = found[(found > start) & (found < start + 10e-9)]
            if len(found) != 1:
                raise BenchError(f"{TAPS[n]}: no single {'rising' if rising else 'falling'} edge after clock edge {edges}")
            out.append(found[0] - start)
    return np.array(rise), np.array(fall)


# AMPLIFIER DISTORTION
def window():
    """End of the top record at the 1 MHz point and its analysed periods, from the configuration."""
    config = tomllib.loads((ROOT / "signoff/denharm.toml").read_text())
    post = [bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "top"]
    if not post:
        raise BenchError("signoff/denharm.toml has no top bench with a post line")
    return TOP_STOP, measure.post_periods(post[0])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.lower())
    if not found:
        raise BenchError(f"not a SPICE number: {text}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def tap_fundamental(weight, delay, vref):
    """Peak phasor (cos reference) of the fundamental at each sum node from the square taps."""
    result = []
    for first in (0, 7):
        total = 0j
        for n in range(first, first + 7):
            rise_edge, fall_edge = tap_edges(TAP_PHASES[n])
            start = clock_edge(rise_edge) + delay[n]
            end = start + 8 * CLOCK_PERIOD
            total += weight[n] * 2 * vref / (1j * OMEGA0 * 1e-6) * (np.exp(-1j * OMEGA0 * start) - np.exp(-1j * OMEGA0 * end))
        result.append(total)
    return result


def amplifier_deck(corner, tones, stop):
    sources = "\n".join(
        f"vtone_{o} tone_{o} 0 sin({{vref/2}} {abs(tone):.6e} 1meg 0 0 {math.degrees(np.angle(tone)) + 90:.4f})"
        for o, tone in zip(OUTPUTS, tones)
    )
    amplifiers = "\n".join(f"""rsettle_{o} settle_source settle_{o} 2k
rinput_{o} input_source input_{o} 2k
{amplifier(o, f"settle_{o}", f"input_{o}", f"amp_{o}", f"amp_{o}", "vss")}
{LOAD.format(o=o)}""" for o in OUTPUTS)
    return corner.preamble("model amplifier: closed-loop distortion of both amplifiers from a clean sine") + f"""
.option klu gminsteps=0
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={{vdd - 0.5}} v(xbias.vcasc)=0.6

* The 100 nF capacitors start at their operating point, as in the top bench
.param vblock_i = 0
.param vblock_q = 0
.ic v(block_i)={{vblock_i}} v(block_q)={{vblock_q}}

{SUPPLIES}
* CLEAN SINES THROUGH THE SUMMER AND LADDERS
* Each sine has the fundamental of its output's taps, so the amplifier sees the same
* swing and the same source impedance as in the whole circuit.
{sources}
xsummer {' '.join(['tone_i'] * 7)} {' '.join(['tone_q'] * 7)} sum_i sum_q vss summer_array
{trim_sources()}
{ladders("vss")}

* SETTLE WINDOW AS IN THE TOP BENCH, FROM LOGIC OUTPUTS
vsettle settle_source 0 pwl(0 {{vdd}} {SETTLE_FALL:.6e} {{vdd}} {SETTLE_FALL + 0.1e-9:.6e} 0)
vinput input_source 0 pwl(0 0 {SETTLE_FALL:.6e} 0 {SETTLE_FALL + 0.1e-9:.6e} {{vdd}})
xbias ibias_i ibias_q vcm vdd vref vss bias_gen
{amplifiers}

.control
op
let block_i_op = v(block_i)
let block_q_op = v(block_q)
alterparam vblock_i = $&block_i_op
alterparam vblock_q = $&block_q_op
reset
save amp_i amp_q pin_i pin_q
tran 0.25n {stop:.6e} 0 {AMP_MAX_STEP}
linearize v(amp_i) v(amp_q) v(pin_i) v(pin_q)
set wr_singlescale
set wr_vecnames
wrdata amp.txt v(amp_i) v(amp_q) v(pin_i) v(pin_q)
.endc
.end
"""


def distortion(folder, stop, periods):
    time, columns, _ = measure.read_wave(folder / "amp.txt")
    figures = {}
    for n, o in enumerate(OUTPUTS):
        for node, column in (("amp", n), ("pin", n + 2)):
            h = measure.harmonics(time, columns[:, column], periods=periods, end=stop)
            fundamental = abs(h[1])
            if fundamental < 1e-3:
                raise BenchError(f"the {node} of amplifier {o} carries no fundamental")
            # each harmonic against the fundamental raised to its order, which a memoryless
            # polynomial leaves at 0 or 180 degrees
            figures[f"{node}_level_{o}"] = fundamental
            for order in (2, 3):
                ratio = h[order] * fundamental ** (order - 1) / h[1] ** order
                figures[f"{node}_hd{order}_{o}_dbc"] = 20 * math.log10(abs(ratio))
                figures[f"{node}_hd{order}_{o}_deg"] = math.degrees(np.angle(ratio))
    return figures


# TOP
def expand(path, cells, depth=0):
    """A deck with its $ROOT includes inlined, less the leaf cells that signoff supplies."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if found:
            target = ROOT / found.group(1)
            if target.parent == ROOT / "netlist" and target.stem in cells:
                continue
            lines.append(f"* {line.strip()}")
            lines += expand(target, cells, depth + 1)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def top_deck(corner):
    lines = expand(ROOT / "bench/top.sp", CELLS)
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}"] + lines[1:]) + "\n"


def measure_top(wave, periods):
    run = subprocess.run([sys.executable, "-m", "denharm.measure", "top", "--periods", str(periods), str(wave)],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"measure failed on {wave}: {run.stderr.strip()}")
    figures = {key: float(value) for key, value in FIGURE.findall(run.stdout)}
    for name in ("thd_i_dbc", "thd_q_dbc", "h2_i_dbc", "h3_i_dbc", "fund_i_mv", "iq_phase_error_deg"):
        if name not in figures:
            raise BenchError(f"measure printed no {name} for {wave}")
    return figures


# MODEL
def write_parameters(path, corner, blocks, stop, periods, code=None):
    """The model's parameter file, one 'name index value' line each, with unit and source."""
    code = corner.code if code is None else code
    lines = [f"# model parameters at {corner.name}, trim code {code}, from scripts/model_bench.py"]

    def put(name, index, value, note):
        lines.append(f"{name} {index} {value:.9e}  # {note}")

    put("vref", 0, corner.vref, "V, corner parameter")
    put("clock_start", 0, CLOCK_START, "s, top bench clock")
    put("reset_release", 0, RESET_RELEASE, "s, top bench reset")
    put("stop_time", 0, stop, "s, end of the top record at 1 MHz")
    put("periods", 0, periods, "periods, post line of the top bench")
    for n, tap in enumerate(TAPS):
        put("tap_weight", n, blocks["weight"][n], f"share of the {tap[4]} conductance, weights AC")
        ladder_delay = blocks["codes"][code][OUTPUTS[n // 7]]["delay"]
        put("tap_string_delay", n, blocks["string_delay"][n] + ladder_delay,
            "s, strings against the earliest tap (weights AC) and the delay of the ladder fit")
        put("tap_rise_delay", n, blocks["rise"][n], "s, clock to tap rising through vref/2, drivers transient")
        put("tap_fall_delay", n, blocks["fall"][n], "s, clock to tap falling through vref/2, drivers transient")
    for n, o in enumerate(OUTPUTS):
        ladder = blocks["codes"][code][o]
        amp = blocks["amplifier"][o]
        put("ladder_gain", n, ladder["ladder_gain"], "V/V, network AC fit")
        for k in range(3):
            put(f"ladder_pole{k + 1}", n, ladder["poles"][k], "Hz, network AC fit")
        put("amp_gain", n, amp["gain"], "V/V, closed loop at 10 kHz, network AC")
        put("amp_loop_gain", n, amp["loop_gain"], "loop gain at 2 MHz, network AC (Tian)")
        put("amp_delay", n, amp["delay"], "s, closed-loop phase at 1 MHz beyond the single pole, network AC")
        put("amp_level", n, amp["level"], "V, output fundamental of the amplifier transient")
        put("amp_hd2_dbc", n, amp["hd2_dbc"], "dBc, amplifier transient")
        put("amp_hd2_deg", n, amp["hd2_deg"], "deg, amplifier transient")
        put("amp_hd3_dbc", n, amp["hd3_dbc"], "dBc, amplifier transient")
        put("amp_hd3_deg", n, amp["hd3_deg"], "deg, amplifier transient")
        put("pin_resistance", n, amp["pin_resistance"], "Ohm, pin over amplifier output in the network AC")
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(folder):
    binary = folder / "denharm_model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in MODEL_SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed: {run.stderr.strip()}")
    return binary


def run_model(binary, parameters, wave, periods):
    if wave.exists():
        wave.unlink()
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+wave={wave}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise BenchError(f"the model failed: {run.stdout.strip()} {run.stderr.strip()}")
    return measure_top(wave, periods)


# BENCH
def block_benches(corner):
    folder = corner.folder / "blocks"
    stop, periods = window()

    text = run_ngspice(folder / "weights", "weights", weights_deck(corner))
    weight, relative_delay = tap_weights(folder / "weights")
    common_delay = -relative_delay.min()
    string_delay = relative_delay + common_delay

    text = run_ngspice(folder / "network", "network", network_deck(corner))
    codes, amplifier = network_figures(folder / "network", text, common_delay)
    for o in OUTPUTS:
        amplifier[o].update(amplifier_figures(codes[corner.code][o]))
        single_pole = -math.atan(F0 / (2e6 * amplifier[o]["loop_gain"]))
        amplifier[o]["delay"] = (single_pole - math.radians(amplifier[o]["phase_1mhz_deg"])) / OMEGA0

    run_ngspice(folder / "drivers", "drivers", drivers_deck(corner))
    rise, fall = tap_delays(folder / "drivers", corner)

    tones = tap_fundamental(weight, string_delay + (rise + fall) / 2, corner.vref)
    run_ngspice(folder / "amplifier", "amplifier", amplifier_deck(corner, tones, stop))
    hd = distortion(folder / "amplifier", stop, periods)
    for o in OUTPUTS:
        amplifier[o].update({
            "level": hd[f"amp_level_{o}"],
            "hd2_dbc": hd[f"amp_hd2_{o}_dbc"], "hd2_deg": hd[f"amp_hd2_{o}_deg"],
            "hd3_dbc": hd[f"amp_hd3_{o}_dbc"], "hd3_deg": hd[f"amp_hd3_{o}_deg"],
            "pin_hd2_dbc": hd[f"pin_hd2_{o}_dbc"], "pin_hd3_dbc": hd[f"pin_hd3_{o}_dbc"],
        })

    blocks = {"weight": weight, "string_delay": string_delay, "rise": rise, "fall": fall,
              "codes": codes, "amplifier": amplifier}
    parameters = write_parameters(corner.folder / "model_parameters.txt", corner, blocks, stop, periods)
    for code in CODES:
        write_parameters(folder / f"model_parameters_code{code}.txt", corner, blocks, stop, periods, code)
    rows = ["code,fc_i_mhz,fc_q_mhz"]
    rows += [f"{code},{codes[code]['i']['fc_mhz']:.5f},{codes[code]['q']['fc_mhz']:.5f}" for code in CODES]
    (folder / "ladder_codes.csv").write_text("\n".join(rows) + "\n")
    return blocks, parameters, stop, periods


def print_blocks(corner, blocks):
    print(f"trim_code = {corner.code}")
    for first, o in ((0, "i"), (7, "q")):
        weights = blocks["weight"][first:first + 7]
        print(f"weight_w0_{o} = {weights[3]:.6f}")
        for n, name in ((2, "w1"), (1, "w2"), (0, "w3")):
            print(f"weight_{name}_{o}_ratio = {(weights[n] + weights[6 - n]) / 2 / weights[3]:.6f}")
        print(f"string_delay_spread_{o}_ps = {np.ptp(blocks['string_delay'][first:first + 7]) * 1e12:.3f}")
    delays = np.concatenate([blocks["rise"], blocks["fall"]])
    print(f"tap_delay_ps = {delays.mean() * 1e12:.3f}")
    print(f"tap_skew_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"tap_duty_error_ps = {np.max(abs(blocks['fall'] - blocks['rise'])) * 1e12:.3f}")
    for o in OUTPUTS:
        ladder = blocks["codes"][corner.code][o]
        amp = blocks["amplifier"][o]
        for k in range(3):
            print(f"ladder_pole{k + 1}_{o}_mhz = {ladder['poles'][k] / 1e6:.4f}")
        print(f"ladder_fc_{o}_mhz = {ladder['fc_mhz']:.4f}")
        print(f"ladder_fit_error_{o}_db = {ladder['fit_error_db']:.4f}")
        print(f"ladder_delay_{o}_ns = {ladder['delay'] * 1e9:.3f}")
        print(f"amp_gain_{o} = {amp['gain']:.5f}")
        print(f"amp_phase_1mhz_{o}_deg = {amp['phase_1mhz_deg']:.4f}")
        print(f"amp_loop_gain_2mhz_{o} = {amp['loop_gain']:.4f}")
        print(f"amp_hd2_{o}_dbc = {amp['hd2_dbc']:.3f}")
        print(f"amp_hd3_{o}_dbc = {amp['hd3_dbc']:.3f}")
        print(f"amp_pin_hd2_{o}_dbc = {amp['pin_hd2_dbc']:.3f}")
        print(f"pin_resistance_{o}_ohm = {amp['pin_resistance']:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Block benches, the real-number model and the top transient.")
    parser.add_argument("--blocks", action="store_true", help="block benches and the model only, without the top transient")
    args = parser.parse_args()
    try:
        corner = Corner()
        blocks, parameters, stop, periods = block_benches(corner)
        print_blocks(corner, blocks)

        binary = compile_model(corner.folder)
        model = run_model(binary, parameters, corner.folder / "model_wave.txt", periods)
        for o in OUTPUTS:
            for name in ("thd", "hd2", "hd3"):
                print(f"model_{name}_{o}_dbc = {model[f'{name}_{o}_dbc' if name == 'thd' else f'h{name[2]}_{o}_dbc']:.4f}")
            print(f"model_fund_{o}_mv = {model[f'fund_{o}_mv']:.4f}")
        print(f"model_iq_phase_error_deg = {model['iq_phase_error_deg']:.5f}")
        if args.blocks:
            return 0

        folder = corner.folder / "top"
        folder.mkdir(parents=True, exist_ok=True)
        wave = folder / "wave.txt"
        if wave.exists():
            wave.unlink()
        run_ngspice(folder, "top", top_deck(corner))
        top = measure_top(wave, periods)
        errors = []
        for o in OUTPUTS:
            print(f"top_thd_{o}_dbc = {top[f'thd_{o}_dbc']:.4f}")
            print(f"top_hd2_{o}_dbc = {top[f'h2_{o}_dbc']:.4f}")
            print(f"top_hd3_{o}_dbc = {top[f'h3_{o}_dbc']:.4f}")
            errors.append(abs(model[f"thd_{o}_dbc"] - top[f"thd_{o}_dbc"]))
        print(f"top_iq_phase_error_deg = {top['iq_phase_error_deg']:.5f}")
        print(f"thd_error_db = {max(errors):.4f}")
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
