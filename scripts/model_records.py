#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from denharm import measure  # noqa: E402

MODEL_SOURCES = [ROOT / "model/denharm_model.sv", ROOT / "rtl/band_decoder.sv", ROOT / "rtl/johnson_counter.sv"]
CODES = range(16)
F0 = 1.0e6

# LADDER AND AMPLIFIER RESISTOR MISMATCH
# From the kit's rppd mismatch figures (1.5 %um over the root of the area for the sheet,
# 10 nm on W and on L), for the 1 um wide units of the ladder and the amplifier.
SERIES_UNIT_SIGMA = math.hypot(math.hypot(1.5 / math.sqrt(1 * 19.1), 1.0), 0.01 / 19.1 * 100) / 100
INPUT_UNIT_SIGMA = math.hypot(math.hypot(1.5 / math.sqrt(1 * 47.8), 1.0), 0.01 / 47.8 * 100) / 100
LADDER_RC_SIGMA = SERIES_UNIT_SIGMA / math.sqrt(6)         # R2 and R3, six 5 kOhm units in series
INPUT_SIGMA = INPUT_UNIT_SIGMA / math.sqrt(4)              # Rin, four 12.5 kOhm units
SERIES_SHARE = 33.9 / (33.9 + 50.0)                        # R1 + R2 + R3 against Rin
LADDER_GAIN_SIGMA = SERIES_SHARE * math.hypot(LADDER_RC_SIGMA, INPUT_SIGMA)
# The cmim figure (1 %um over the root of the area) gives 0.02 to 0.04 % for C1 to C3, which is left out.

WEIGHT_CLASS = [3, 2, 1, 0, 1, 2, 3] * 2                   # w0 to w3 of each tap


class RecordError(Exception):
    pass


# PARAMETER FILES
def read_parameters(path):
    if not path.is_file():
        raise RecordError(f"{path}: no parameter file; run the model bench's block benches first")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 3:
            values[(fields[0], int(fields[1]))] = float(fields[2])
    if ("tap_weight", 13) not in values:
        raise RecordError(f"{path}: incomplete parameter file")
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {index} {value:.12e}\n" for (name, index), value in sorted(values.items())))


# MODEL
def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "denharm_model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in MODEL_SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RecordError(f"iverilog failed: {run.stderr.strip()}")
    return binary


def run_model(binary, parameters, wave):
    if wave.exists():
        wave.unlink()
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+wave={wave}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise RecordError(f"the model failed: {run.stdout.strip()} {run.stderr.strip()}")
    values = read_parameters(parameters)
    time, columns, _ = measure.read_wave(wave)
    return measure.top_figures(time, columns[:, 0], columns[:, 1], periods=int(values[("periods", 0)]))


def pole_corner_mhz(poles):
    """-3 dB corner of three real poles, by bisection."""
    def loss_db(frequency):
        return sum(10 * math.log10(1 + (frequency / pole) ** 2) for pole in poles)
    low, high = 1e3, max(poles) * 10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loss_db(middle) < 3.0103 else (low, middle)
    return low / 1e6


# SWEEP
def sweep(args):
    rows = []
    binary = compile_model(args.work)
    for corner in args.corners.split(","):
        blocks = args.folder / "spec/model_blocks" / corner / "blocks"
        measured = {int(row["code"]): row for row in csv.DictReader(open(blocks / "ladder_codes.csv"))}
        print(f"{corner}: code, THD I and Q (dBc), HD2 I, HD3 I (dBc), fundamental I (mV), "
              f"filter corner I and Q of the model and of the AC (MHz)")
        for code in CODES:
            path = blocks / f"model_parameters_code{code}.txt"
            values = read_parameters(path)
            figures = run_model(binary, path, args.work / f"sweep_{corner}_{code}.txt")
            corners = [pole_corner_mhz([values[(f"ladder_pole{k}", n)] for k in (1, 2, 3)]) for n in (0, 1)]
            row = {
                "corner": corner, "code": code,
                "thd_i_dbc": figures["thd_i_dbc"], "thd_q_dbc": figures["thd_q_dbc"],
                "hd2_i_dbc": figures["h2_i_dbc"], "hd3_i_dbc": figures["h3_i_dbc"],
                "h15_i_dbc": figures["h15_i_dbc"], "fund_i_mv": figures["fund_i_mv"],
                "fc_model_i_mhz": corners[0], "fc_model_q_mhz": corners[1],
                "fc_ac_i_mhz": float(measured[code]["fc_i_mhz"]), "fc_ac_q_mhz": float(measured[code]["fc_q_mhz"]),
            }
            rows.append(row)
            print(f"  {code:2d}  {row['thd_i_dbc']:8.2f} {row['thd_q_dbc']:8.2f}  {row['hd2_i_dbc']:8.2f} "
                  f"{row['hd3_i_dbc']:8.2f}  {row['fund_i_mv']:7.2f}  {corners[0]:6.3f} {corners[1]:6.3f}  "
                  f"{row['fc_ac_i_mhz']:6.3f} {row['fc_ac_q_mhz']:6.3f}")
    write_csv(args.csv, rows, "make model-sweep (scripts/model_records.py sweep)")


# MISMATCH
def seed_sigmas(nominal, seeds_folder):
    """Sigmas of the block figures across the seeds of the block benches."""
    samples = sorted(seeds_folder.glob("spec/model_blocks/*_sample_*/model_parameters.txt"))
    if len(samples) < 2:
        raise RecordError(f"{seeds_folder}: fewer than two seeds of the block benches")
    seeds = [read_parameters(path) for path in samples]

    weight = {c: [] for c in range(4)}
    common, duty = [], []
    gain, delay, hd2 = [], [], []
    for values in seeds:
        for first in (0, 7):
            shift = []
            for k in range(first, first + 7):
                weight[WEIGHT_CLASS[k]].append(values[("tap_weight", k)] / nominal[("tap_weight", k)] - 1)
                rise = values[("tap_rise_delay", k)] - nominal[("tap_rise_delay", k)]
                fall = values[("tap_fall_delay", k)] - nominal[("tap_fall_delay", k)]
                string = values[("tap_string_delay", k)] - nominal[("tap_string_delay", k)]
                shift.append((rise + fall) / 2 + string)
                duty.append(fall - rise)
            # A shift shared by an output's taps (the clock buffer, the 50 ps steps of the
            # ladder's fitted delay) moves no harmonic, and the ladder draw covers its phase.
            common += list(np.array(shift) - np.mean(shift))
        for n in (0, 1):
            gain.append(values[("amp_gain", n)] / nominal[("amp_gain", n)] - 1)
            total = values[("amp_delay", n)] + 1 / (2 * math.pi * 2e6 * values[("amp_loop_gain", n)])
            total_nominal = nominal[("amp_delay", n)] + 1 / (2 * math.pi * 2e6 * nominal[("amp_loop_gain", n)])
            delay.append(total - total_nominal)
            hd2.append(values[("amp_hd2_dbc", n)] - nominal[("amp_hd2_dbc", n)])

    def rms(values):
        return float(np.sqrt(np.mean(np.square(values))))

    return {
        "seeds": len(seeds),
        "weight": [rms(weight[c]) for c in range(4)],
        "tap_delay": rms(common),
        "tap_duty": rms(duty),
        "amp_gain": rms(gain),
        "amp_delay": rms(delay),
        "amp_hd2_db": rms(hd2),
    }


def draw(nominal, sigma, generator):
    values = dict(nominal)
    for first in (0, 7):
        weights = [nominal[("tap_weight", k)] * (1 + sigma["weight"][WEIGHT_CLASS[k]] * generator.standard_normal())
                   for k in range(first, first + 7)]
        for k, value in zip(range(first, first + 7), weights):
            values[("tap_weight", k)] = value / sum(weights)
    for k in range(14):
        shift = sigma["tap_delay"] * generator.standard_normal()
        duty = sigma["tap_duty"] * generator.standard_normal()
        values[("tap_rise_delay", k)] = nominal[("tap_rise_delay", k)] + shift - duty / 2
        values[("tap_fall_delay", k)] = nominal[("tap_fall_delay", k)] + shift + duty / 2
    for n in (0, 1):
        scale = 1 + LADDER_RC_SIGMA * generator.standard_normal()
        for k in (1, 2, 3):
            values[(f"ladder_pole{k}", n)] = nominal[(f"ladder_pole{k}", n)] / scale
        values[("ladder_gain", n)] = nominal[("ladder_gain", n)] * (1 + LADDER_GAIN_SIGMA * generator.standard_normal())
        values[("amp_gain", n)] = nominal[("amp_gain", n)] * (1 + sigma["amp_gain"] * generator.standard_normal())
        values[("amp_delay", n)] = nominal[("amp_delay", n)] + sigma["amp_delay"] * generator.standard_normal()
        values[("amp_hd2_dbc", n)] = nominal[("amp_hd2_dbc", n)] + sigma["amp_hd2_db"] * generator.standard_normal()
    return values


def histogram(title, values, bins):
    counts, edges = np.histogram(values, bins=bins)
    print(title)
    print("  from      to        count")
    for count, low, high in zip(counts, edges[:-1], edges[1:]):
        print(f"  {low:8.3f}  {high:8.3f}  {count:5d}")


def mismatch(args):
    nominal = read_parameters(args.folder / "spec/model_blocks/tt/model_parameters.txt")
    sigma = seed_sigmas(nominal, args.seeds)
    print(f"sigmas from {sigma['seeds']} seeds of the block benches ({args.seeds}) and the kit's rppd figures:")
    print("  weights w0 to w3: " + ", ".join(f"{100 * s:.4f} %" for s in sigma["weight"]))
    print(f"  tap delay {sigma['tap_delay'] * 1e12:.2f} ps, duty (fall less rise) {sigma['tap_duty'] * 1e12:.2f} ps")
    print(f"  ladder R C {100 * LADDER_RC_SIGMA:.3f} %, ladder gain {100 * LADDER_GAIN_SIGMA:.3f} % (kit rppd)")
    print(f"  amplifier gain {100 * sigma['amp_gain']:.4f} %, delay {sigma['amp_delay'] * 1e12:.2f} ps "
          f"({sigma['amp_delay'] * 360 * F0:.4f} degree), HD2 {sigma['amp_hd2_db']:.3f} dB")

    binary = compile_model(args.work)
    generator = np.random.default_rng(args.seed)
    rows = []
    for sample in range(args.samples):
        parameters = args.work / "mc_parameters.txt"
        write_parameters(parameters, draw(nominal, sigma, generator))
        figures = run_model(binary, parameters, args.work / "mc_wave.txt")
        rows.append({
            "sample": sample,
            "thd_i_dbc": figures["thd_i_dbc"], "thd_q_dbc": figures["thd_q_dbc"],
            "hd3_i_dbc": figures["h3_i_dbc"], "hd3_q_dbc": figures["h3_q_dbc"],
            "iq_phase_error_deg": figures["iq_phase_error_deg"],
        })

    thd = np.array([max(row["thd_i_dbc"], row["thd_q_dbc"]) for row in rows])
    hd3 = np.array([max(row["hd3_i_dbc"], row["hd3_q_dbc"]) for row in rows])
    iq = np.array([row["iq_phase_error_deg"] for row in rows])
    histogram("THD, worse pin (dBc)", thd, 10)
    histogram("HD3, worse pin (dBc)", hd3, 10)
    histogram("I/Q phase error (degree)", iq, 10)
    groups = abs(iq[: len(iq) // 8 * 8]).reshape(-1, 8).max(axis=1)
    print(f"samples = {len(rows)}")
    print(f"thd_worst_dbc = {thd.max():.3f}")
    print(f"hd3_worst_dbc = {hd3.max():.3f}")
    print(f"iq_phase_mean_deg = {iq.mean():.4f}")
    print(f"iq_phase_sigma_deg = {iq.std():.4f}")
    print(f"iq_phase_worst_deg = {iq[np.argmax(abs(iq))]:.4f}")
    print(f"iq_phase_worst_of_8_median_deg = {np.median(groups):.4f}")
    write_csv(args.csv, rows, f"make model-mc SEED={args.seed} (scripts/model_records.py mc)")


# FIGURES OF ONE RUN
def figures(args):
    log = args.folder / "spec/model/tt/command.log"
    if not log.is_file():
        raise RecordError(f"{log}: no model bench run")
    rows = [{"name": key, "value": float(value)}
            for key, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)]
    if not any(row["name"] == "thd_error_db" for row in rows):
        raise RecordError(f"{log} holds no thd_error_db")
    write_csv(args.csv, rows, "make model (scripts/model_records.py figures)")


def write_csv(path, rows, generator):
    with open(path, "w", newline="") as out:
        out.write(f"# written by {generator}\n")
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5f}" if isinstance(value, float) else value for key, value in row.items()})
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Long records of the real-number model.")
    parser.add_argument("record", choices=["sweep", "mc", "figures"])
    parser.add_argument("--folder", type=Path, required=True, help="signoff output folder of the block benches")
    parser.add_argument("--seeds", type=Path, help="mc: signoff output folder of the seeded block benches")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build/model/work")
    args = parser.parse_args()
    try:
        {"sweep": sweep, "mc": mismatch, "figures": figures}[args.record](args)
    except (RecordError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
