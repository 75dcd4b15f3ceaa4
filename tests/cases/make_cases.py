#!/usr/bin/env python3
"""Writes the raw test inputs into a folder: python3 tests/cases/make_cases.py FOLDER (the tests do it in a temporary one)."""

import math
import sys
from pathlib import Path

import numpy as np



def _type_of(name):
    if name in ("time", "frequency"):
        return name
    if name.lower().startswith("v("):
        return "voltage"
    if name.lower().startswith("i("):
        return "current"
    return "notype"


def raw_bytes(plots, binary=True):
    """ngspice raw file contents for a list of (title, plotname, {name: array}) plots."""
    out = bytearray()
    for title, plotname, vectors in plots:
        names = list(vectors)
        columns = [np.asarray(vectors[name]) for name in names]
        is_complex = any(np.iscomplexobj(column) for column in columns)
        points = len(columns[0])

        lines = [
            f"Title: {title}",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{name}\t{_type_of(name)}" for index, name in enumerate(names)]
        lines.append("Binary:" if binary else "Values:")
        out += ("\n".join(lines) + "\n").encode()

        table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])
        if binary:
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            out += table.astype("<f8").tobytes()
        else:
            for point, row in enumerate(table):
                if is_complex:
                    cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
                else:
                    cells = [f"{value:.15e}" for value in row]
                out += (f" {point}\t" + "\n\t".join(cells) + "\n\n").encode()
    return bytes(out)


def write_raw(path, plots, binary=True):
    Path(path).write_bytes(raw_bytes(plots, binary))


# signals with known answers

def biquad(freq, f0, q, gain=1.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def log_grid(start, stop, per_decade):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def time_grid(stop, step, seed, coarse_until=0.0, coarse_step=None):
    """Non-uniform time points from 0 to stop, each step between 0.5 and 1.5 times step.

    Before coarse_until the steps are based on coarse_step, as a simulator takes
    them while a bench settles.
    """
    rng = np.random.default_rng(seed)
    t = [0.0]
    while t[-1] < stop:
        base = coarse_step if t[-1] < coarse_until and coarse_step else step
        t.append(t[-1] + base * (0.5 + rng.random()))
    t = np.array(t[:-1])
    if stop - t[-1] < 0.25 * step:
        t = t[:-1]
    return np.append(t, stop)


def two_pole(freq, a0, p1, p2):
    s = 2j * np.pi * np.asarray(freq)
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def inject(loop_gain, ratio):
    """Voltage and current injection ratios of a loop whose impedance ratio is ratio."""
    return loop_gain * (1 + ratio) + ratio, loop_gain * (1 + 1 / ratio) + 1 / ratio


# bench cases

FC = dict(f0=1000.0, q=2.0, gain=1.5)

TUNING = [
    # (fc, q, centre gain)
    (700.0, 2.3, 1.0),
    (850.0, 2.05, 1.1),
    (1000.0, 2.0, 1.2),
    (1200.0, 1.95, 1.3),
    (1350.0, 1.92, 1.35),
    (1500.0, 1.9, 1.4),
    (1800.0, 1.5, 1.5),
]
TUNING_NOMINAL = 2

THD = dict(f0=1000.0, dc=0.3, fundamental=0.05, second=0.02, third=0.01, stop=20e-3, settle=5e-3)

TONE = dict(tones=(100.0, 1000.0, 10000.0), drive=0.02, gains=(0.25, 2.0, 0.2), stop=30e-3, settle=10e-3)

# out and two bulks settle exponentially from the ramp (start, time constant); latch runs to the rail
# after passing through the band, and slow never reaches it within the run
STARTUP = dict(
    vdd=0.6,
    out_dc=0.304,
    stop=0.6,
    tol=10e-3,
    out=(-0.304, 20e-3),
    bulks={"bp1": (0.30, 0.1, 10e-3), "bm1": (0.31, -0.1, 50e-3)},
    latched_op=0.59,
    slow_tau=1.0,
)

# (loop gain at DC, first pole, second pole); loop 3 has the least margin and loop 2 the lowest ugf
PM_LOOPS = [
    (1000.0, 100.0, 300e3),
    (600.0, 100.0, 400e3),
    (1000.0, 100.0, 80e3),
    (1500.0, 100.0, 500e3),
]


def fc_case():
    freq = log_grid(10.0, 100e3, 20)
    out = biquad(freq, FC["f0"], FC["q"], FC["gain"])
    return [("fc bench", "AC Analysis", {"frequency": freq + 0j, "v(in)": np.ones_like(out), "v(out)": out})]


def tuning_case():
    freq = log_grid(10.0, 100e3, 20)
    return [
        (f"tuning setting {index}", "AC Analysis", {"frequency": freq + 0j, "v(out)": biquad(freq, fc, q, gain)})
        for index, (fc, q, gain) in enumerate(TUNING)
    ]


def thd_case():
    f0 = THD["f0"]
    t = time_grid(THD["stop"], 1 / (400 * f0), seed=1, coarse_until=THD["settle"] - 1e-3, coarse_step=20e-6)
    w = 2 * np.pi * f0
    a1 = THD["fundamental"]
    out = (
        THD["dc"]
        + a1 * np.sin(w * t)
        - THD["second"] * a1 * np.cos(2 * w * t + 0.4)
        + THD["third"] * a1 * np.sin(3 * w * t + 1.1)
        + 0.1 * np.exp(-t / 0.5e-3)
    )
    # ngspice pads a vector shorter than the scale with zeros
    f0_vector = np.zeros_like(t)
    f0_vector[0] = f0
    return [("thd bench", "Transient Analysis", {"time": t, "v(out)": out, "f0": f0_vector})]


def tone_case():
    t = time_grid(TONE["stop"], 2e-6, seed=2, coarse_until=TONE["settle"] - 1e-3, coarse_step=20e-6)
    out = 0.3 + 0.05 * np.exp(-t / 0.5e-3)
    for index, (tone, gain) in enumerate(zip(TONE["tones"], TONE["gains"])):
        out = out + gain * TONE["drive"] * np.sin(2 * np.pi * tone * t + 0.7 * index)
    return [("tone bench", "Transient Analysis", {"time": t, "v(out)": out})]


def pm_case():
    freq = log_grid(1.0, 10e6, 50)
    s = 2j * np.pi * freq
    vectors = {"frequency": freq + 0j}
    for loop, (a0, p1, p2) in enumerate(PM_LOOPS, start=1):
        ratio = (0.3 + 0.2j * loop) * (1 + s / (2 * np.pi * 20e3))
        tv, ti = inject(two_pole(freq, a0, p1, p2), ratio)
        vectors[f"tv{loop}"] = tv
        vectors[f"ti{loop}"] = ti
    return [("pm bench", "AC Analysis", vectors)]


def startup_case():
    case = STARTUP
    t = time_grid(case["stop"], 200e-6, seed=3)
    start, tau = case["out"]
    vectors = {"time": t, "v(out)": case["out_dc"] + start * np.exp(-t / tau)}
    for name, value in (("out_op", case["out_dc"]), ("vdd_op", case["vdd"]), ("latch_op", case["latched_op"])):
        vectors[name] = np.zeros_like(t)
        vectors[name][0] = value
    # passes through the band at 30 ms on its way to the rail
    vectors["v(latch)"] = np.minimum(case["out_dc"] * t / 30e-3, case["vdd"] - 0.01)
    vectors["v(slow)"] = case["out_dc"] + start * np.exp(-t / case["slow_tau"])
    for name, (dc, step, tau_bulk) in case["bulks"].items():
        vectors[f"v({name})"] = dc + step * np.exp(-t / tau_bulk)
        vectors[f"{name}_op"] = np.zeros_like(t)
        vectors[f"{name}_op"][0] = dc
    return [("startup bench", "Transient Analysis", vectors)]


# Oscillator in quadrature: out, out_q and the C1 node about VDD/2, with v1 above it by dc_v1
OSC = dict(
    vdd=0.6,
    f=1013.7,
    stop=10.4e-3,
    out=(0.037, 0.012, 0.006),
    out_q=(0.1, 0.004, 0.009),
    v1=0.098,
    dc_v1=0.021,
)

# Start-up: seed a0 at the mode edge growing at sigma towards a_final, with the envelope of a van
# der Pol oscillator, a / a_final = 1 / sqrt(1 + (a_final^2 / a0^2 - 1) exp(-2 sigma t))
OSC_STARTUP = dict(vdd=0.6, f=1000.0, edge=1e-3, stop=60e-3, a0=0.3e-3, a_final=0.04, sigma=250.0)


def osc_startup_time(level=0.9):
    case = OSC_STARTUP
    spread = (case["a_final"] / case["a0"]) ** 2 - 1
    return math.log(spread / (1 / level**2 - 1)) / (2 * case["sigma"])


def osc_wave(t, amplitude, second, third, phase):
    w = 2 * np.pi * OSC["f"]
    return (
        amplitude * np.sin(w * t + phase)
        + second * amplitude * np.sin(2 * (w * t + phase) + 0.7)
        + third * amplitude * np.sin(3 * (w * t + phase) - 0.2)
    )


# The filter's centre, then the oscillator-mode resonance with A2 just below 1, driven at out_q
OSC_MATCH = dict(fc=1000.0, q=2.0, f_osc=994.0, q_osc=50.0)


def osc_match_case():
    case = OSC_MATCH
    freq = log_grid(300.0, 3e3, 400)
    sweep = np.linspace(0.9 * case["fc"], 1.1 * case["fc"], 2001)
    s = 2j * np.pi * sweep
    w = 2 * np.pi * case["f_osc"]
    resonance = 1e6 * s * s / (s * s + s * w / case["q_osc"] + w * w)
    return [
        ("osc bench", "AC Analysis", {"frequency": freq + 0j, "v(out)": biquad(freq, case["fc"], case["q"])}),
        ("osc bench", "AC Analysis", {"frequency": sweep + 0j, "v(out)": resonance}),
    ]


def osc_case():
    case = OSC
    t = time_grid(case["stop"], 1 / (300 * case["f"]), seed=7)
    mid = case["vdd"] / 2
    vectors = {
        "time": t,
        "v(out)": mid + osc_wave(t, *case["out"], 0.3),
        "v(out_q)": mid + osc_wave(t, *case["out_q"], 0.3 + np.pi / 2),
        "v(xdut.v1)": mid + case["dc_v1"] + case["v1"] * np.sin(2 * np.pi * case["f"] * t + 0.3 + np.pi / 2),
        "v(vdd)": np.full_like(t, case["vdd"]),
    }
    return [("osc_wave bench", "Transient Analysis", vectors)]


def osc_startup_case():
    case = OSC_STARTUP
    t = time_grid(case["stop"], 1 / (200 * case["f"]), seed=8)
    after = np.maximum(t - case["edge"], 0)
    spread = (case["a_final"] / case["a0"]) ** 2 - 1
    envelope = case["a_final"] / np.sqrt(1 + spread * np.exp(-2 * case["sigma"] * after))
    mid = case["vdd"] / 2
    out = mid + np.where(t >= case["edge"], envelope * np.sin(2 * np.pi * case["f"] * after), 0.0)
    # the filter before the edge rings down from its supply step and never oscillates
    dead = mid + 0.02 * np.exp(-t / 0.6e-3) * np.sin(2 * np.pi * case["f"] * t)
    osc = np.where(t >= case["edge"], case["vdd"], 0.0)
    bounce = np.where((t >= case["edge"]) & ((t < 2 * case["edge"]) | (t >= 3 * case["edge"])), case["vdd"], 0.0)
    vectors = {"time": t, "v(out)": out, "v(dead)": dead, "v(osc)": osc, "v(bounce)": bounce}
    return [("osc_startup bench", "Transient Analysis", vectors)]


CASES = {
    "fc.raw": (fc_case, False),
    "tuning.raw": (tuning_case, True),
    "thd.raw": (thd_case, True),
    "tone.raw": (tone_case, True),
    "pm.raw": (pm_case, True),
    "startup.raw": (startup_case, True),
    "osc.raw": (osc_match_case, True),
    "osc_wave.raw": (osc_case, True),
    "osc_startup.raw": (osc_startup_case, True),
}


def main(folder):
    for name, (build, binary) in CASES.items():
        write_raw(Path(folder) / name, build(), binary)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
