import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases
from meas.raw import read_raw

PACKAGE_PARENT = Path(__file__).resolve().parents[1]


def run(*args):
    result = subprocess.run(
        [sys.executable, "-m", "meas", *map(str, args)],
        cwd=PACKAGE_PARENT,
        capture_output=True,
        text=True,
    )
    return result


def figures(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


def fails(*args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


def test_cases_are_reproducible(tmp_path, cases):
    make_cases.main(tmp_path)
    for name in make_cases.CASES:
        first, again = read_raw(cases / name), read_raw(tmp_path / name)
        assert [plot.name for plot in first] == [plot.name for plot in again]
        for old, new in zip(first, again):
            assert list(old.vectors) == list(new.vectors)
            for key in old.vectors:
                assert np.allclose(old.vectors[key], new.vectors[key], rtol=1e-12, atol=1e-300)


def test_fc(cases):
    values = figures("fc", cases / "fc.raw")
    assert list(values) == ["fc_hz", "q", "peak_db"]
    case = make_cases.FC
    assert values["fc_hz"] == pytest.approx(case["f0"], rel=5e-3)
    assert values["q"] == pytest.approx(case["q"], rel=2e-2)
    assert values["peak_db"] == pytest.approx(20 * np.log10(case["gain"]), abs=0.02)
    # v(in) is flat, so it has no peak
    assert "lowest frequency" in fails("fc", cases / "fc.raw", "--node", "v(in)")
    assert "no vector 'v(x)'" in fails("fc", cases / "fc.raw", "--node", "v(x)")
    assert "7 ac plots" in fails("fc", cases / "tuning.raw")


def test_tuning(cases):
    values = figures("tuning", cases / "tuning.raw", "--nominal", make_cases.TUNING_NOMINAL)
    settings = make_cases.TUNING
    names = ["fc_min_hz", "fc_max_hz", "q_nominal", "q_low", "q_high", "q_drift_pct"]
    for index in range(len(settings)):
        names += [f"fc_{index}_hz", f"q_{index}"]
    assert list(values) == names

    assert values["fc_min_hz"] == pytest.approx(700.0, rel=5e-3)
    assert values["fc_max_hz"] == pytest.approx(1800.0, rel=5e-3)
    assert values["q_nominal"] == pytest.approx(2.0, rel=2e-3)
    # the sweep overshoots both ends: Q is taken at exactly 800 Hz and 1.6 kHz, between the
    # settings either side, and the 2.3 and 1.5 of the outer settings do not count
    q_low = 2.3 + (800 - 700) / (850 - 700) * (2.05 - 2.3)
    q_high = 1.9 + (1600 - 1500) / (1800 - 1500) * (1.5 - 1.9)
    assert values["q_low"] == pytest.approx(q_low, rel=5e-3)
    assert values["q_high"] == pytest.approx(q_high, rel=5e-3)
    assert values["q_drift_pct"] == pytest.approx(100 * (q_low - q_high) / 2.0, abs=0.3)
    for index, (fc, q, _) in enumerate(settings):
        assert values[f"fc_{index}_hz"] == pytest.approx(fc, rel=5e-3)
        assert values[f"q_{index}"] == pytest.approx(q, rel=5e-3)

    # sweeps that stop short of either end, or hold too few settings inside
    assert "no setting lies below 650 Hz" in fails("tuning", cases / "tuning.raw", "--nominal", 2, "--low", 650)
    assert "no setting lies above 1900 Hz" in fails("tuning", cases / "tuning.raw", "--nominal", 2, "--high", 1900)
    assert "at least 5" in fails("tuning", cases / "tuning.raw", "--nominal", 2, "--low", 900, "--high", 1400)
    assert "nominal setting 7" in fails("tuning", cases / "tuning.raw", "--nominal", 7)

    # the range alone, for a corner whose sweep does not span 0.8 to 1.6 kHz
    short = figures("tuning", cases / "tuning.raw", "--nominal", 2, "--low", 650, "--range-only")
    assert list(short)[:2] == ["fc_min_hz", "fc_max_hz"]
    assert short["fc_min_hz"] == values["fc_min_hz"]
    assert "q_drift_pct" not in short
    assert "required" in fails("tuning", cases / "tuning.raw")


def test_startup(cases):
    case = make_cases.STARTUP
    raw = cases / "startup.raw"
    values = figures("startup", raw, "--bulks", "bp1", "bm1")
    assert list(values) == ["settle_ms", "out_dc_mv", "bulk_settle_ms", "slowest_bulk"]
    start, tau = case["out"]
    assert values["settle_ms"] == pytest.approx(1e3 * tau * np.log(abs(start) / case["tol"]), rel=1e-2)
    assert values["out_dc_mv"] == pytest.approx(1e3 * (case["out_dc"] - case["vdd"] / 2), abs=1e-6)
    _, step, tau_bulk = case["bulks"]["bm1"]
    assert values["bulk_settle_ms"] == pytest.approx(1e3 * tau_bulk * np.log(abs(step) / case["tol"]), rel=1e-2)
    assert values["slowest_bulk"] == 1

    # the bulks in the other order pick the other index
    assert figures("startup", raw, "--bulks", "bm1", "bp1")["slowest_bulk"] == 0
    assert list(figures("startup", raw)) == ["settle_ms", "out_dc_mv"]

    # a latch that passed through the band, a trace that never settles, and a latched operating point
    assert "not settled" in fails("startup", raw, "--node", "v(latch)")
    assert "not settled" in fails("startup", raw, "--node", "v(slow)")
    assert "latched" in fails("startup", raw, "--node-op", "latch_op")
    assert "bm2: no vector" in fails("startup", raw, "--bulks", "bp1", "bm2")
    assert "tolerance must be positive" in fails("startup", raw, "--tol", "0")


def test_thd(cases):
    case = make_cases.THD
    expected = 100 * np.hypot(case["second"], case["third"])
    by_value = figures("thd", cases / "thd.raw", "--f0", 1000, "--settle", case["settle"])
    assert list(by_value) == ["thd_pct", "f0_hz"]
    assert by_value["thd_pct"] == pytest.approx(expected, abs=0.01)
    assert by_value["f0_hz"] == 1000.0

    by_vector = figures("thd", cases / "thd.raw", "--f0-vector", "f0", "--settle", case["settle"])
    assert by_vector == by_value

    third_only = figures("thd", cases / "thd.raw", "--f0", 1000, "--settle", case["settle"], "--harmonics", 2)
    assert third_only["thd_pct"] == pytest.approx(100 * case["second"], abs=0.01)

    # the start-up exponential needs the settle time, and so does the coarse start of the record
    assert "too coarse" in fails("thd", cases / "thd.raw", "--f0", 1000)
    assert "no vector 'fx'" in fails("thd", cases / "thd.raw", "--f0-vector", "fx", "--settle", 5e-3)
    assert "one of the arguments" in fails("thd", cases / "thd.raw")


def test_tone(cases):
    case = make_cases.TONE
    values = figures(
        "tone", cases / "tone.raw", "--pass", 1000, "--stop", 100, 10000, "--base", 100, "--settle", case["settle"]
    )
    assert list(values) == ["a_100_mv", "a_1000_mv", "a_10000_mv", "rejection_db", "worst_hz"]
    for tone, gain in zip(case["tones"], case["gains"]):
        assert values[f"a_{tone:.0f}_mv"] == pytest.approx(1e3 * gain * case["drive"], rel=1e-2)
    assert values["rejection_db"] == pytest.approx(20 * np.log10(2.0 / 0.25), abs=0.02)
    assert values["worst_hz"] == 100.0

    reversed_stops = figures(
        "tone", cases / "tone.raw", "--pass", 1000, "--stop", 10000, 100, "--base", 100, "--settle", case["settle"]
    )
    assert reversed_stops == values

    assert "whole multiples" in fails("tone", cases / "tone.raw", "--pass", 1000, "--stop", 150, "--base", 100)


def test_pm(cases):
    values = figures("pm", cases / "pm.raw", "--loops", 4)
    names = []
    for loop in range(1, 5):
        names += [f"pm{loop}_deg", f"ugf{loop}_hz", f"gain{loop}_db"]
    assert list(values) == names + ["gain_at_hz", "pm_min_deg", "ugf_min_hz", "worst_loop"]

    pm = {}
    ugf = {}
    for loop, (a0, p1, p2) in enumerate(make_cases.PM_LOOPS, start=1):
        y = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2])
        ugf[loop] = np.sqrt(y[y > 0][0].real)
        pm[loop] = 180 - np.degrees(np.arctan(ugf[loop] / p1) + np.arctan(ugf[loop] / p2))
        assert values[f"pm{loop}_deg"] == pytest.approx(pm[loop], abs=0.5)
        assert values[f"ugf{loop}_hz"] == pytest.approx(ugf[loop], rel=1e-2)
        gain = 20 * np.log10(np.abs(make_cases.two_pole(1000.0, a0, p1, p2)))
        assert values[f"gain{loop}_db"] == pytest.approx(gain, abs=0.05)

    assert values["worst_loop"] == 3
    assert values["pm_min_deg"] == values["pm3_deg"]
    assert values["ugf_min_hz"] == values["ugf2_hz"]
    assert "no vector 'tv5'" in fails("pm", cases / "pm.raw", "--loops", 5)


def test_oscillation(cases):
    values = figures("oscillation", cases / "osc_wave.raw")
    assert list(values) == [
        "f_osc_hz", "periods", "phase_deg", "amp_out_mv", "amp_q_mv", "amp_v1_mv", "v1_dc_mv",
        "v1_excursion_mv", "thd_out_pct", "thd_q_pct", "thd_worst_pct", "thd_worst",
    ]
    case = make_cases.OSC
    assert values["f_osc_hz"] == pytest.approx(case["f"], rel=1e-5)
    assert values["phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert values["amp_v1_mv"] == pytest.approx(1e3 * case["v1"], rel=1e-3)
    assert values["v1_dc_mv"] == pytest.approx(1e3 * case["dc_v1"], abs=0.01)
    assert values["v1_excursion_mv"] == pytest.approx(1e3 * (case["v1"] + case["dc_v1"]), rel=1e-3)
    for name in ("out", "q"):
        amplitude, second, third = case["out" if name == "out" else "out_q"]
        assert values[f"thd_{name}_pct"] == pytest.approx(100 * np.hypot(second, third), abs=0.01)
        # the peak of a wave with harmonics is not its fundamental; a check within 2% holds it to the case
        assert values[f"amp_{name}_mv"] == pytest.approx(1e3 * amplitude, rel=0.02)
    assert values["thd_worst"] == 0
    assert values["thd_worst_pct"] == values["thd_out_pct"]

    # out and out_q exchanged: out_q lags, and the worst THD is the other output
    swapped = figures("oscillation", cases / "osc_wave.raw", "--node", "v(out_q)", "--quadrature", "v(out)")
    assert swapped["phase_deg"] == pytest.approx(-90.0, abs=0.05)
    assert swapped["thd_worst"] == 1
    assert swapped["thd_worst_pct"] == values["thd_out_pct"]

    assert "no vector 'v(xdut.vo)'" in fails("oscillation", cases / "osc_wave.raw", "--v1", "v(xdut.vo)")
    assert "no oscillation" in fails("oscillation", cases / "osc_wave.raw", "--node", "v(vdd)")


def test_osc_match(cases):
    values = figures("osc-match", cases / "osc.raw")
    assert list(values) == ["fc_hz", "q", "f_osc_hz", "q_osc", "match_pct"]
    case = make_cases.OSC_MATCH
    assert values["fc_hz"] == pytest.approx(case["fc"], rel=1e-4)
    assert values["f_osc_hz"] == pytest.approx(case["f_osc"], rel=1e-4)
    assert values["q_osc"] == pytest.approx(case["q_osc"], rel=0.02)
    assert values["match_pct"] == pytest.approx(100 * (case["f_osc"] / case["fc"] - 1), abs=0.01)
    assert "A2 is not near 1" in fails("osc-match", cases / "osc.raw", "--min-q", 60)
    assert "1 ac plots" in fails("osc-match", cases / "fc.raw")


def test_osc_startup(cases):
    values = figures("osc-startup", cases / "osc_startup.raw", "--edge-node", "v(osc)", "--growth", "0.01", "0.1")
    assert list(values) == ["startup_ms", "final_mv", "edge_ms", "growth_per_s"]
    case = make_cases.OSC_STARTUP
    assert values["edge_ms"] == pytest.approx(1e3 * case["edge"], abs=0.01)
    assert values["startup_ms"] == pytest.approx(1e3 * make_cases.osc_startup_time(), rel=3e-3)
    assert values["final_mv"] == pytest.approx(1e3 * case["a_final"], rel=1e-3)
    assert values["growth_per_s"] == pytest.approx(case["sigma"], rel=0.01)

    timed = figures("osc-startup", cases / "osc_startup.raw", "--edge", case["edge"])
    assert timed["startup_ms"] == pytest.approx(values["startup_ms"], abs=0.01)
    assert "no oscillation" in fails("osc-startup", cases / "osc_startup.raw", "--edge", 0, "--node", "v(dead)")
    assert "never switches" in fails("osc-startup", cases / "osc_startup.raw", "--edge-node", "v(dead)")
    assert "rises 2 times" in fails("osc-startup", cases / "osc_startup.raw", "--edge-node", "v(bounce)")


@pytest.mark.parametrize(
    "pairs, sense, index, value",
    [
        (["tt=61", "ss_cold=52.5", "ff_hot=70.2"], "min", 1, 52.5),
        (["ff_hot=70.2", "tt=61", "ss_cold=52.5"], "min", 2, 52.5),
        (["tt=61", "ss_cold=52.5", "ff_hot=70.2"], "max", 2, 70.2),
        (["ff_hot=70.2", "tt=61", "ss_cold=52.5"], "max", 0, 70.2),
    ],
)
def test_worst(pairs, sense, index, value):
    values = figures("worst", "--sense", sense, *pairs)
    assert values == {"worst_index": index, "worst_value": value}


def test_worst_bad_input():
    assert "not a number" in fails("worst", "--sense", "min", "a=1", "b=x")
    assert "nan" in fails("worst", "--sense", "min", "a=1", "b=nan")
    assert "NAME=VALUE" in fails("worst", "--sense", "min", "a")
    assert "twice" in fails("worst", "--sense", "min", "a=1", "a=2")
    assert "invalid choice" in fails("worst", "--sense", "mean", "a=1")


COMMANDS = [
    ("fc.raw", ["fc"]),
    ("tuning.raw", ["tuning", "--nominal", "2"]),
    ("thd.raw", ["thd", "--f0", "1000", "--settle", "5e-3"]),
    ("tone.raw", ["tone", "--pass", "1000", "--stop", "100", "10000", "--base", "100", "--settle", "0.01"]),
    ("pm.raw", ["pm", "--loops", "4"]),
    ("startup.raw", ["startup", "--bulks", "bp1"]),
    ("osc.raw", ["osc-match"]),
    ("osc_wave.raw", ["oscillation"]),
    ("osc_startup.raw", ["osc-startup", "--edge", "1e-3"]),
]


@pytest.mark.parametrize("name, command", COMMANDS, ids=[command[0] for _, command in COMMANDS])
def test_truncated_or_missing_file_fails(tmp_path, cases, name, command):
    data = (cases / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) - 100])
    assert "truncated" in fails(command[0], cut, *command[1:])
    assert "cannot read" in fails(command[0], tmp_path / "missing.raw", *command[1:])
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    assert "empty" in fails(command[0], empty, *command[1:])
