import argparse
import math
import os
import re
import sys
from pathlib import Path

CHANNELS = ("i", "q")
CLOSURE = 1e-3  # largest relative gap between the parts' sum and the total, in power

# block of a device, by the start of its instance path
GROUPS = [
    ("pin_resistor", re.compile(r"xamp_[iq]\.xro\.")),
    ("amplifier", re.compile(r"xamp_[iq]\.")),
    ("summer", re.compile(r"xsummer\.")),
    ("ladder", re.compile(r"xladder_[iq]\.")),
    ("bias", re.compile(r"xbias\.")),
    ("drivers", re.compile(r"rtap_")),
    ("load", re.compile(r"r(series|electrode|tissue)_[iq]$")),
]
OTHER = "other"


class NoiseError(Exception):
    pass


def read_raw(path):
    """{vector name: first value} of an ASCII rawfile with one point, as ngspice's write gives it."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    text = path.read_text()
    head, _, values = text.partition("\nValues:\n")
    if not values:
        raise NoiseError(f"{path}: no Values section")
    count = re.search(r"^No\. Variables: (\d+)$", head, re.M)
    points = re.search(r"^No\. Points: (\d+)$", head, re.M)
    if not count or not points or points[1] != "1":
        raise NoiseError(f"{path}: expected one point and a variable count")

    # Names may hold spaces, so the columns are split at tabs only.
    names = []
    for line in head.partition("\nVariables:\n")[2].splitlines():
        fields = line.split("\t")
        if len(fields) != 4 or not fields[1].isdigit():
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    if len(names) != int(count[1]):
        raise NoiseError(f"{path}: {len(names)} variables listed, {count[1]} announced")

    words = values.split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise NoiseError(f"{path}: {len(words) - 1} values for {len(names)} variables")
    try:
        numbers = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not all(map(math.isfinite, numbers)):
        raise NoiseError(f"{path}: a value is not finite")
    return dict(zip(names, numbers))


def device_totals(vectors):
    """{device: output noise density} from the onoise_ vectors of one noise point.

    ngspice writes a device's total as onoise_DEVICE and each of its sources as
    onoise_DEVICE_SOURCE, so a name that extends another by an underscore is a source.
    """
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        if not any(name.startswith(other + "_") for other in totals):
            totals[name] = vectors[name]
    return {name.removeprefix("onoise_"): value for name, value in totals.items()}


def instance_path(device):
    """The device's path below the deck, without ngspice's leading letter for devices in subcircuits."""
    match = re.match(r"[a-z]\.(x.*)", device)
    return match[1] if match else device


def group_of(device):
    path = instance_path(device)
    return next((name for name, pattern in GROUPS if pattern.match(path)), OTHER)


def shares(vectors):
    """{group: percent of the output noise power}, after checking that the parts add up to the total."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum")
    total = vectors["onoise_spectrum"] ** 2
    power = {name: 0.0 for name, _ in GROUPS} | {OTHER: 0.0}
    for device, density in device_totals(vectors).items():
        power[group_of(device)] += density**2
    if total <= 0 or abs(sum(power.values()) - total) > CLOSURE * total:
        raise NoiseError(f"the parts add up to {math.sqrt(sum(power.values())):.4g}, the total is {math.sqrt(total):.4g} V/sqrt(Hz)")
    return {name: 100 * value / total for name, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="shares of the pin noise at 1 MHz by block")
    parser.add_argument("folder", nargs="?", help="run folder with noise_parts_i.raw and noise_parts_q.raw (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2

    try:
        figures = {}
        for channel in CHANNELS:
            for group, percent in shares(read_raw(Path(folder) / f"noise_parts_{channel}.raw")).items():
                figures[f"share_{group}_{channel}_pct"] = percent
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
