import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import write_raw
from meas.errors import MeasureError
from meas.noise import split

ROOT = Path(__file__).resolve().parents[1]


def summary(**devices):
    vectors = {"v(onoise_total)": np.array([math.sqrt(sum(v**2 for v in devices.values()))])}
    for name, value in devices.items():
        vectors[f"v({name})"] = np.array([value])
    return vectors


def test_groups_by_instance_and_skips_parts():
    vectors = summary(**{
        "onoise_total.m.xdut.x1.xpair_a.msky130_fd_pr__pfet_01v8_lvt": 3e-6,
        "onoise_total.m.xdut.x1.xload.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
        "onoise_total.m.xdut.x3.xpair_a.msky130_fd_pr__pfet_01v8_lvt": 12e-6,
        "onoise_total_r.xdut.xr_s1.x0.rend1": 1e-6,
        "onoise_total_rnoise_s1": 2e-6,
    })
    total = vectors["v(onoise_total)"][0]
    # parts of a device repeat its noise and must not be counted twice
    vectors["v(onoise_total.m.xdut.x1.xpair_a.msky130_fd_pr__pfet_01v8_lvt.id)"] = np.array([2.9e-6])
    vectors["v(onoise_total_rnoise_s1_thermal)"] = np.array([2e-6])
    got_total, groups = split(vectors)
    assert got_total == pytest.approx(total)
    assert groups["x1"] == pytest.approx(5e-6)
    assert groups["x3"] == pytest.approx(12e-6)
    assert groups["xr_s1"] == pytest.approx(1e-6)
    assert groups["rnoise_s1"] == pytest.approx(2e-6)
    assert set(groups) == {"x1", "x3", "xr_s1", "rnoise_s1"}


def test_entries_that_do_not_add_up_raise():
    vectors = summary(**{"onoise_total.m.xdut.x1.xpair.m1": 3e-6})
    vectors["v(onoise_total)"] = np.array([6e-6])
    with pytest.raises(MeasureError, match="add up"):
        split(vectors)


def test_missing_total_or_devices_raise():
    with pytest.raises(MeasureError, match="no 'onoise_total'"):
        split({"v(onoise_total.m.xdut.x1.m1)": np.array([1e-6])})
    with pytest.raises(MeasureError, match="per-device"):
        split({"v(onoise_total)": np.array([1e-6])})
    with pytest.raises(MeasureError, match="one"):
        split({"v(onoise_total)": np.array([1e-6, 2e-6]), "v(onoise_total.m.x.m1)": np.array([1e-6])})
    with pytest.raises(MeasureError, match="finite"):
        split({"v(onoise_total)": np.array([np.nan]), "v(onoise_total.m.x.m1)": np.array([1e-6])})


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "meas", "noise", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_command_refers_noise_to_the_centre_gain(tmp_path):
    freq = np.logspace(2, 4, 41)
    gain = 0.5 / (1 + 1j * (freq / 1e3 - 1e3 / freq))
    devices = {"onoise_total.m.xdut.x1.xpair.m1": 30e-6, "onoise_total.m.xdut.x3.xpair.m1": 40e-6}
    write_raw(tmp_path / "noise.raw", [
        ("noise", "Integrated Noise", summary(**devices)),
        ("noise", "AC Analysis", {"frequency": freq.astype(complex), "v(out)": gain}),
    ])
    result = run_cli(tmp_path / "noise.raw")
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["gain_centre"] == pytest.approx(0.5, rel=1e-6)
    assert values["vn_in_uv"] == pytest.approx(100.0, rel=1e-6)
    assert values["vn_x1_uv"] == pytest.approx(60.0, rel=1e-6)
    assert values["vn_x3_uv"] == pytest.approx(80.0, rel=1e-6)


def test_command_fails_on_a_truncated_file(tmp_path):
    devices = {"onoise_total.m.xdut.x1.xpair.m1": 30e-6}
    write_raw(tmp_path / "noise.raw", [("noise", "Integrated Noise", summary(**devices))])
    data = (tmp_path / "noise.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-4])
    assert run_cli(tmp_path / "cut.raw").returncode != 0
    assert run_cli(tmp_path / "missing.raw").returncode != 0
    # no AC plot to refer the noise to
    assert run_cli(tmp_path / "noise.raw").returncode != 0
