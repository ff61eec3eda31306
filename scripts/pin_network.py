#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

POINTS_HZ = [10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6]

# PIN NETWORK
SERIES = 1e3           # on-chip rppd to the pin
PIN_CAP = 20e-12
BLOCK_CAP = 100e-9
CABLE = 10e3
ELECTRODE = 1e3
TISSUE = 2e3
TISSUE_CAP = 4.7e-9


def transfer(frequency, pin_cap=PIN_CAP):
    """Pin voltage over the amplifier's output voltage."""
    s = 2j * math.pi * frequency
    tissue = 1 / (1 / TISSUE + s * TISSUE_CAP)
    branch = 1 / (s * BLOCK_CAP) + CABLE + ELECTRODE + tissue
    load = 1 / (1 / branch + s * pin_cap)
    return load / (SERIES + load)


def main():
    parser = argparse.ArgumentParser(description="Gain and phase of the pin network, and what a board capacitance mismatch does to them.")
    parser.add_argument("--mismatch-pf", type=float, default=1.0)
    args = parser.parse_args()
    delta = args.mismatch_pf * 1e-12
    print("f0_khz gain phase_deg phase_shift_deg_per_mismatch gain_change_pct")
    for frequency in POINTS_HZ:
        nominal = transfer(frequency)
        moved = transfer(frequency, PIN_CAP + delta)
        shift = math.degrees(np.angle(moved) - np.angle(nominal))
        change = (abs(moved) / abs(nominal) - 1) * 100
        print(f"{frequency / 1e3:g} {abs(nominal):.3f} {math.degrees(np.angle(nominal)):.2f} {shift:.4f} {change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
