import importlib.util
from pathlib import Path

import numpy as np
import pytest

import make_cases

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

DATE = "Thu Dec 24 15:20:40  2026"


def dated(plots):
    """Raw bytes with an ngspice Date line after each title."""
    return make_cases.raw_bytes(plots).replace(b"\nPlotname:", f"\nDate: {DATE}\nPlotname:".encode())


def run_folder(runs, bench, corner, raw, log=""):
    folder = runs / bench / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / f"{bench}.raw").write_bytes(raw)
    (folder / "cells.spice").write_text("* ddta, extracted by Magic\n.subckt ddta\n.ends\n")
    (folder / "run.log").write_text(log)
    return folder


def ac_plot(f0, q, gain=0.8):
    freq = make_cases.log_grid(10, 100e3, 100)
    return ("t", "AC Analysis", {"frequency": freq, "v(out)": make_cases.biquad(freq, f0, q, gain)})


# AC response

def test_ac_response_known_centre(tmp_path):
    run_folder(tmp_path, "fc", "tt", dated([ac_plot(1200.0, 2.0)]))
    run = curves.ac_response(tmp_path, "tt")
    assert run["centre"].fc_hz == pytest.approx(1200.0, rel=5e-3)
    assert run["centre"].q == pytest.approx(2.0, rel=2e-2)
    assert run["date"] == "2026-12-24"
    assert run["netlist"] == "extracted ddta"


def test_ac_response_missing_run(tmp_path):
    with pytest.raises(curves.CurveError, match="no run folder"):
        curves.ac_response(tmp_path, "ss_cold")


def test_ac_response_truncated_raw(tmp_path):
    raw = dated([ac_plot(1000.0, 2.0)])
    run_folder(tmp_path, "fc", "tt", raw[: len(raw) // 2])
    with pytest.raises(curves.CurveError):
        curves.ac_response(tmp_path, "tt")


def test_ac_response_without_date(tmp_path):
    run_folder(tmp_path, "fc", "tt", make_cases.raw_bytes([ac_plot(1000.0, 2.0)]))
    with pytest.raises(curves.CurveError, match="no Date line"):
        curves.ac_response(tmp_path, "tt")


# tuning sweep

SETTINGS = [780, 800, 900, 1000, 1100, 1200, 1300, 1400, 1500, 1600, 1700]


def tuning_log(skip=None, core=True, drop=None):
    lines = ["f_core              =  7.800000e+02 with=  1.0e+00", "f_low = 6.0e+02", "f_high = 9.9e+02"] if core else []
    for index, setting in enumerate(SETTINGS):
        if setting == skip:
            continue
        lines += [f"ictl_f_na_{setting} = {0.5 * index:.6e}", f"ictl_q_na_{setting} = {1.0 + index:.6e}", f"a1_{setting} = {0.1 * index:.6e}"]
    return "\n".join(line for line in lines if line.split()[0] != drop) + "\n"


def test_tuning_sweep_known_settings(tmp_path):
    centres = [760.0 + 100 * index for index in range(len(SETTINGS))]
    run_folder(tmp_path, "tuning", "tt", dated([ac_plot(fc, 2.0) for fc in centres]), tuning_log())
    run = curves.tuning_sweep(tmp_path, "tt")
    assert run["f_core"] == pytest.approx(780.0)
    assert run["q_core"] == pytest.approx(2.0)
    settings = run["settings"]
    assert [setting["setting"] for setting in settings] == SETTINGS
    assert [setting["fc_hz"] for setting in settings] == pytest.approx(centres, rel=5e-3)
    assert settings[3]["ictl_f_na"] == pytest.approx(1.5)
    assert settings[3]["ictl_q_na"] == pytest.approx(4.0)
    assert settings[2]["a1"] == pytest.approx(0.2)


def test_tuning_sweep_missing_setting_in_log(tmp_path):
    centres = [760.0 + 100 * index for index in range(len(SETTINGS))]
    run_folder(tmp_path, "tuning", "tt", dated([ac_plot(fc, 2.0) for fc in centres]), tuning_log(skip=1600))
    with pytest.raises(curves.CurveError, match="11 AC sweeps for 10 settings"):
        curves.tuning_sweep(tmp_path, "tt")


def test_tuning_sweep_missing_value_in_log(tmp_path):
    centres = [760.0 + 100 * index for index in range(len(SETTINGS))]
    run_folder(tmp_path, "tuning", "tt", dated([ac_plot(fc, 2.0) for fc in centres]), tuning_log(drop="a1_1600"))
    with pytest.raises(curves.CurveError, match="setting 1600 Hz has no a1"):
        curves.tuning_sweep(tmp_path, "tt")


def test_tuning_sweep_without_core(tmp_path):
    centres = [760.0 + 100 * index for index in range(len(SETTINGS))]
    run_folder(tmp_path, "tuning", "tt", dated([ac_plot(fc, 2.0) for fc in centres]), tuning_log(core=False))
    with pytest.raises(curves.CurveError, match="no f_core"):
        curves.tuning_sweep(tmp_path, "tt")


def test_tuning_sweep_fewer_sweeps_than_settings(tmp_path):
    run_folder(tmp_path, "tuning", "tt", dated([ac_plot(1000.0, 2.0)]), tuning_log())
    with pytest.raises(curves.CurveError, match="1 AC sweeps"):
        curves.tuning_sweep(tmp_path, "tt")


# noise density

def noise_raw(density, total, gain):
    freq = make_cases.log_grid(100, 10e3, 50)
    spectrum = np.full(len(freq), density)
    return dated([
        ("t", "AC Analysis", {"frequency": np.array([400.0, 1000.0, 2500.0]), "v(out)": np.array([0.3, gain, 0.3]) + 0j}),
        ("t", "Noise Spectral Density Curves", {"frequency": freq, "onoise_spectrum": spectrum}),
        ("t", "Integrated Noise", {"v(onoise_total)": np.array([total]), "v(inoise_total)": np.array([total])}),
    ])


def test_noise_density_flat(tmp_path):
    density, gain = 100e-9, 0.5
    total = density * np.sqrt(10e3 - 100)
    run_folder(tmp_path, "noise", "tt", noise_raw(density, total, gain))
    run = curves.noise_density(tmp_path)
    assert run["density"] == pytest.approx(np.full(len(run["freq"]), density))
    assert run["gain"] == pytest.approx(gain)
    assert run["total"] / run["gain"] == pytest.approx(19.9e-6, rel=1e-3)


def test_noise_density_that_does_not_add_up(tmp_path):
    density = 100e-9
    run_folder(tmp_path, "noise", "tt", noise_raw(density, 2 * density * np.sqrt(10e3 - 100), 0.5))
    with pytest.raises(curves.CurveError, match="integrates to"):
        curves.noise_density(tmp_path)


def test_noise_density_squared_spectrum(tmp_path):
    density = 100e-9
    run_folder(tmp_path, "noise", "tt", noise_raw(density**2, density * np.sqrt(10e3 - 100), 0.5))
    with pytest.raises(curves.CurveError, match="integrates to"):
        curves.noise_density(tmp_path)


# THD record

RECORD = """# run: genshade, bench model, tt and ss_cold, 2026-12-24
corner amplitude_mv thd_pct
tt 20 0.05
tt 50 0.30
tt 100 1.20
ss_cold 50 0.40
ss_cold 20 0.06
tt 50 0.33 transistors
"""


def test_thd_record(tmp_path):
    path = tmp_path / "model_thd.txt"
    path.write_text(RECORD.replace("corner amplitude_mv thd_pct\n", "# corner amplitude_mv thd_pct\n"))
    record = curves.read_thd_record(path)
    assert record["run"] == "genshade, bench model, tt and ss_cold, 2026-12-24"
    assert record["model"]["tt"] == [(20.0, 0.05), (50.0, 0.30), (100.0, 1.20)]
    assert record["model"]["ss_cold"] == [(20.0, 0.06), (50.0, 0.40)]
    assert record["transistors"] == {"tt": (50.0, 0.33)}


def test_thd_record_missing_is_none(tmp_path):
    assert curves.read_thd_record(tmp_path / "model_thd.txt") is None


@pytest.mark.parametrize("text, message", [
    (RECORD, "must be numbers"),
    ("corner amplitude_mv thd_pct\ntt 20 0.05\ntt 50 0.3\n", "first line"),
    ("# run: x\ntt 20 0.05\ntt fifty 0.3\n", "must be numbers"),
    ("# run: x\ntt 20 0.05\ntt 50 -0.3\n", "at least zero"),
    ("# run: x\ntt 20 0.05\ntt 50 0.3 model\n", "expected"),
    ("# run: x\ntt 50 0.3 transistors\n", "no model rows"),
    ("# run: x\ntt 50 0.3\n", "two or more"),
])
def test_thd_record_garbled(tmp_path, text, message):
    path = tmp_path / "model_thd.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError, match=message):
        curves.read_thd_record(path)


def test_thd_only_draws_the_curve_alone(tmp_path):
    record = tmp_path / "model_thd.txt"
    record.write_text(RECORD.replace("corner amplitude_mv thd_pct\n", ""))
    assert curves.main(["--thd-only", "--thd-record", str(record), "--out", str(tmp_path), "--runs", str(tmp_path / "none")]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.png")) == ["curve_thd.png"]


def test_thd_only_without_record_fails(tmp_path):
    assert curves.main(["--thd-only", "--thd-record", str(tmp_path / "model_thd.txt"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


# oscillator tuning record

TUNING_RECORD = """# run: make osc-tuning, test record
== oscillator against filter at tt 27 0.60
f_filter_hz_800 = 800.5
f_osc_hz_800 = 802.0
match_pct_800 = 0.19
ictl_f_na_800 = 0.66
f_filter_hz_1600 = 1601.0
f_osc_hz_1600 = 1590.0
match_pct_1600 = -0.69
ictl_f_na_1600 = 12.3
"""


def test_osc_tuning_known_record(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TUNING_RECORD)
    record = curves.read_osc_tuning(path)
    assert list(record["corners"]) == ["tt 27 0.60"]
    assert record["corners"]["tt 27 0.60"][1600]["match_pct"] == pytest.approx(-0.69)
    assert record["corners"]["tt 27 0.60"][800]["ictl_f_na"] == pytest.approx(0.66)


def test_osc_tuning_missing_figure_fails(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TUNING_RECORD.replace("match_pct_1600 = -0.69\n", ""))
    with pytest.raises(curves.CurveError, match="no match_pct"):
        curves.read_osc_tuning(path)


def test_osc_tuning_unnamed_run_fails(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TUNING_RECORD.split("\n", 1)[1])
    with pytest.raises(curves.CurveError, match="does not name its run"):
        curves.read_osc_tuning(path)
