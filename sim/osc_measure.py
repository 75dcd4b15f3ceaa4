#!/usr/bin/env python3
"""Oscillator figures from a transient: python3 sim/osc_measure.py RAW [--periods N] [--edge SECONDS] [--out-q VECTOR]

The last N whole periods of out_q give the frequency, the amplitudes, THD, the phase of out_q
against out and v1's DC level. The start-up time runs from the edge to the first period whose
out_q peak reaches 90% of the final one.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.raw import find_plot, read_raw, vector  # noqa: E402

SAMPLES_PER_PERIOD = 256
HARMONICS = range(2, 10)


def signal(plot, name):
    return np.real(np.asarray(vector(plot, name), dtype=complex))


def rising_crossings(t, v):
    s = v - np.mean(v)
    index = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[index] - s[index] * (t[index + 1] - t[index]) / (s[index + 1] - s[index])


def tone(grid, v, f, k):
    return 2 * np.mean(v * np.exp(-2j * np.pi * k * f * (grid - grid[0])))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--periods", type=int, default=6)
    parser.add_argument("--edge", type=float, default=0.0)
    parser.add_argument("--out-q", default="v(out_q)", help="vector of out_q in the raw file")
    args = parser.parse_args()

    plot = find_plot(read_raw(args.raw), "tran")
    t = signal(plot, "time")
    out = signal(plot, "v(out)")
    out_q = signal(plot, args.out_q)
    v1 = signal(plot, "v(xdut.v1)")
    vdd = signal(plot, "v(vdd)")
    supply = signal(plot, "i(vsupply)")
    mid = vdd[-1] / 2

    crossings = rising_crossings(t, out_q)
    if len(crossings) < args.periods + 2:
        sys.exit(f"osc_measure: only {len(crossings)} periods of out_q in {args.raw}")
    f = 1 / np.mean(np.diff(crossings)[-args.periods:])
    start, stop = crossings[-args.periods - 1], crossings[-1]
    grid = np.linspace(start, stop, args.periods * SAMPLES_PER_PERIOD, endpoint=False)

    figures = {"f_hz": f}
    fundamental = {}
    for name, v in (("out", out), ("out_q", out_q), ("v1", v1)):
        g = np.interp(grid, t, v)
        fundamental[name] = tone(grid, g, f, 1)
        harmonics = [abs(tone(grid, g, f, k)) for k in HARMONICS]
        figures[f"{name}_pk_mv"] = abs(fundamental[name]) * 1e3
        figures[f"{name}_thd_pct"] = 100 * math.sqrt(sum(h * h for h in harmonics)) / abs(fundamental[name])
    figures["phase_deg"] = math.degrees(np.angle(fundamental["out_q"] / fundamental["out"]))

    g1 = np.interp(grid, t, v1)
    figures["v1_dc_mv"] = (np.mean(g1) - mid) * 1e3
    figures["v1_excursion_mv"] = max(np.max(g1) - mid, mid - np.min(g1)) * 1e3
    figures["p_uw"] = -np.mean(np.interp(grid, t, supply * vdd)) * 1e6

    # envelope of out_q, one peak a period
    final = figures["out_q_pk_mv"] / 1e3
    figures["startup_ms"] = float("nan")
    for a, b in zip(crossings[:-1], crossings[1:]):
        if a < args.edge:
            continue
        window = (t >= a) & (t < b)
        if (np.max(out_q[window]) - np.min(out_q[window])) / 2 >= 0.9 * final:
            figures["startup_ms"] = (b - args.edge) * 1e3
            break

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
