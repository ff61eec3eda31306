import argparse
import math
import os
import shlex
import sys
from pathlib import Path

import numpy as np

F0_HZ = 1.0e6
PERIODS = 2
SAMPLES_PER_PERIOD = 1024
HIGHEST = 17
THD_HARMONICS = range(2, 14)


def post_periods(post):
    """Analysed periods named on a post line such as 'python3 -m denharm.measure top --periods 1'."""
    words = shlex.split(post)
    periods = PERIODS
    for number, word in enumerate(words):
        if word == "--periods":
            periods = int(words[number + 1])
        elif word.startswith("--periods="):
            periods = int(word.split("=", 1)[1])
    return periods


class MeasureError(Exception):
    pass


def read_wave(path):
    """Return (time, columns, names) from a wrdata file with vector names in its first line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    names = lines[0].split()
    if len(names) < 3 or names[0] != "time":
        raise MeasureError(f"{path}: first line must name time and two vectors, got {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1:], names[1:]


def harmonics(time, signal, f0=F0_HZ, periods=PERIODS, highest=HIGHEST, end=None):
    """Complex amplitudes of harmonics 0..highest over the whole periods that end at end.

    The window ends with the record unless end is given. Index n holds harmonic n as a
    peak phasor, so x(t) = sum |c| cos(2 pi n f0 t + arg c).
    """
    period = 1.0 / f0
    stop = time[-1] if end is None else end
    if stop > time[-1] + 1e-12 * period:
        raise MeasureError(f"window ends at {stop:.4g} s, after the record ({time[-1]:.4g} s)")
    start = stop - periods * period
    if start < time[0] - 1e-12 * period:
        raise MeasureError(
            f"record holds {(stop - time[0]) / period:.2f} periods, {periods} whole periods are needed"
        )
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (periods * period / count)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / count
    bins = np.arange(highest + 1) * periods
    amplitudes = spectrum[bins] * 2.0
    amplitudes[0] /= 2.0
    # refer the phase to t = 0 rather than to the window start
    phase_shift = np.exp(-2j * np.pi * np.arange(highest + 1) * f0 * start)
    phase_shift[0] = 1.0
    return amplitudes * phase_shift


def dbc(amplitudes, n):
    return 20.0 * math.log10(max(abs(amplitudes[n]), 1e-30) / abs(amplitudes[1]))


def thd_dbc(amplitudes, orders=THD_HARMONICS):
    power = sum(abs(amplitudes[n]) ** 2 for n in orders)
    return 10.0 * math.log10(max(power, 1e-60) / abs(amplitudes[1]) ** 2)


def quadrature_error_deg(i_amplitudes, q_amplitudes):
    """Lag of Q behind I, less 90 degrees, wrapped to (-180, 180]."""
    lag = math.degrees(np.angle(i_amplitudes[1]) - np.angle(q_amplitudes[1]))
    error = (lag - 90.0) % 360.0
    return error - 360.0 if error > 180.0 else error


def worst(values):
    return max(values)


def read_plan(path):
    """The output frequency that a band-plan deck wrote as 'f0_hz VALUE' beside its waveform."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such plan file")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != "f0_hz":
        raise MeasureError(f"{path}: expected 'f0_hz VALUE', got {path.read_text()!r}")
    try:
        f0 = float(fields[1])
    except ValueError:
        raise MeasureError(f"{path}: not a frequency: {fields[1]!r}") from None
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"{path}: not a frequency: {fields[1]!r}")
    return f0


def top_figures(time, i_signal, q_signal, periods=PERIODS, f0=F0_HZ):
    hi = harmonics(time, i_signal, f0=f0, periods=periods)
    hq = harmonics(time, q_signal, f0=f0, periods=periods)
    for name, h in (("I", hi), ("Q", hq)):
        if abs(h[1]) < 1e-6:
            raise MeasureError(f"{name} pin carries no fundamental")

    figures = {}
    figures["thd_i_dbc"] = thd_dbc(hi)
    figures["thd_q_dbc"] = thd_dbc(hq)
    figures["thd_worst_dbc"] = worst([figures["thd_i_dbc"], figures["thd_q_dbc"]])
    figures["fund_i_mv"] = abs(hi[1]) * 1e3
    figures["fund_q_mv"] = abs(hq[1]) * 1e3
    figures["iq_phase_error_deg"] = quadrature_error_deg(hi, hq)
    figures["dc_i_mv"] = hi[0].real * 1e3
    figures["dc_q_mv"] = hq[0].real * 1e3
    for pin, h in (("i", hi), ("q", hq)):
        for n in range(2, HIGHEST + 1):
            figures[f"h{n}_{pin}_dbc"] = dbc(h, n)
        figures[f"hd2_{pin}_dbc"] = figures[f"h2_{pin}_dbc"]
    return figures


def summer_figures(time, i_signal, q_signal, periods=PERIODS):
    hi = harmonics(time, i_signal, periods=periods)
    hq = harmonics(time, q_signal, periods=periods)
    figures = {
        "hd3_i_dbc": dbc(hi, 3),
        "hd3_q_dbc": dbc(hq, 3),
        "sum_fund_i_mv": abs(hi[1]) * 1e3,
        "sum_fund_q_mv": abs(hq[1]) * 1e3,
    }
    figures["hd3_worst_dbc"] = worst([figures["hd3_i_dbc"], figures["hd3_q_dbc"]])
    for pin, h in (("i", hi), ("q", hq)):
        for n in (5, 7, 9, 11, 13):
            figures[f"sum_h{n}_{pin}_dbc"] = dbc(h, n)
    return figures


SETTLE_HARMONICS = range(2, 14)


def change_dbc(before, after, n):
    """The phasor that harmonic n gained or lost, in dB below the earlier fundamental."""
    return 20.0 * math.log10(max(abs(after[n] - before[n]), 1e-30) / abs(before[1]))


def settle_figures(time, i_signal, q_signal, periods=PERIODS, early_end=None, late_end=None):
    """Harmonics H2 to H13 of both pins in an early and a late window, and the largest change."""
    if early_end is None or late_end is None:
        raise MeasureError("settle needs --early-end and --late-end")
    figures = {}
    for pin, signal in (("i", i_signal), ("q", q_signal)):
        early = harmonics(time, signal, periods=periods, end=early_end)
        late = harmonics(time, signal, periods=periods, end=late_end)
        for n in SETTLE_HARMONICS:
            figures[f"early_h{n}_{pin}_dbc"] = dbc(early, n)
            figures[f"late_h{n}_{pin}_dbc"] = dbc(late, n)
            figures[f"change_h{n}_{pin}_dbc"] = change_dbc(early, late, n)
        figures[f"early_fund_{pin}_mv"] = abs(early[1]) * 1e3
        figures[f"late_fund_{pin}_mv"] = abs(late[1]) * 1e3
    figures["harmonic_change_dbc"] = max(
        value for name, value in figures.items() if name.startswith("change_")
    )
    return figures


def compare_figures(reference, record):
    """Change of a record's figures against a reference record.

    Each argument is (time, i_signal, q_signal, periods, end). The harmonics H2 to H13
    change as phasors, the fundamentals by their peak and the I/Q error in degrees.
    """
    figures = {}
    spectra = []
    for time, i_signal, q_signal, periods, end in (reference, record):
        spectra.append([harmonics(time, s, periods=periods, end=end) for s in (i_signal, q_signal)])
    for index, pin in enumerate(("i", "q")):
        before, after = spectra[0][index], spectra[1][index]
        for n in SETTLE_HARMONICS:
            figures[f"change_h{n}_{pin}_dbc"] = change_dbc(before, after, n)
        figures[f"fund_change_{pin}_mv"] = (abs(after[1]) - abs(before[1])) * 1e3
    figures["iq_phase_change_deg"] = (
        quadrature_error_deg(*spectra[1]) - quadrature_error_deg(*spectra[0])
    )
    figures["harmonic_change_dbc"] = max(
        value for name, value in figures.items() if name.startswith("change_")
    )
    figures["fund_change_mv"] = max(abs(figures["fund_change_i_mv"]), abs(figures["fund_change_q_mv"]))
    return figures


KINDS = {"top": top_figures, "summer": summer_figures, "settle": settle_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="denharm output measurement")
    parser.add_argument("kind", choices=sorted([*KINDS, "compare"]))
    parser.add_argument("wave", nargs="?", help="waveform file (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--periods", type=int, default=PERIODS, help="whole periods analysed")
    parser.add_argument("--plan", action="store_true", help="top: read f0 from plan.txt beside the waveform")
    parser.add_argument("--early-end", type=float, help="settle: end of the early window (s)")
    parser.add_argument("--late-end", type=float, help="settle: end of the late window (s)")
    parser.add_argument("--end", type=float, help="compare: end of the record's window (s)")
    parser.add_argument("--reference", help="compare: waveform file of the reference record")
    parser.add_argument("--reference-periods", type=int, help="compare: whole periods of the reference")
    parser.add_argument("--reference-end", type=float, help="compare: end of the reference's window (s)")
    args = parser.parse_intermixed_args(argv)

    wave = args.wave
    if wave is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: no waveform given and SIGNOFF_DIR is unset", file=sys.stderr)
            return 2
        wave = Path(folder) / "wave.txt"

    try:
        time, columns, _ = read_wave(wave)
        if args.kind == "compare":
            if not args.reference:
                raise MeasureError("compare needs --reference")
            reference_time, reference_columns, _ = read_wave(args.reference)
            reference_periods = args.reference_periods or args.periods
            figures = compare_figures(
                (reference_time, reference_columns[:, 0], reference_columns[:, 1], reference_periods, args.reference_end),
                (time, columns[:, 0], columns[:, 1], args.periods, args.end),
            )
        else:
            windows = {}
            if args.kind == "settle":
                windows = {"early_end": args.early_end, "late_end": args.late_end}
            if args.plan:
                if args.kind != "top":
                    raise MeasureError("--plan goes with top")
                windows = {"f0": read_plan(Path(wave).parent / "plan.txt")}
            figures = KINDS[args.kind](time, columns[:, 0], columns[:, 1], periods=args.periods, **windows)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
