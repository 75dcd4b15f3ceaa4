import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import linear, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    run.build("icarus", folder)
    return folder


def edited(tmp_path, replace=None, drop=None, append=""):
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] == drop:
            continue
        if words and replace and words[0] in replace:
            line = f"{words[0]} {replace[words[0]]}"
        lines.append(line)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines) + "\n" + append)
    return path


def analytic_centre_hz(p):
    # ideal followers and no node capacitance: w0^2 = g1 g2 (1 + A1) / (C1 C2)
    a1 = p["ta3_g"] * p["r_s1"]
    return math.sqrt(p["ta1_g"] * p["ta2_g"] * (1 + a1) / (p["c1"] * p["c2"])) / (2 * math.pi)


# parameter files

@pytest.mark.parametrize("name", ["model_ideal", "model_lead", "model_design"])
def test_known_sets_read(name):
    values = run.read_params(CASES / f"{name}.params")
    assert sorted(values) == sorted(run.NAMES)
    assert len(run.NAMES) == 73
    assert not set(run.AMPLITUDE_NAMES) & set(values)


def test_values_and_comments(tmp_path):
    values = run.read_params(edited(tmp_path, replace={"c2": "81e-12   # C2", "r_s1": "1.0E+7"}))
    assert values["c2"] == 81e-12
    assert values["r_s1"] == 1e7
    assert values["ta3_g"] == 50e-9


def test_missing_parameter_raises(tmp_path):
    with pytest.raises(run.ModelError, match="ta3_g is missing"):
        run.read_params(edited(tmp_path, drop="ta3_g"))


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(run.ModelError, match="unknown parameter ta5_g"):
        run.read_params(edited(tmp_path, append="ta5_g 1e-9\n"))


def test_repeated_parameter_raises(tmp_path):
    with pytest.raises(run.ModelError, match="c1 given again"):
        run.read_params(edited(tmp_path, append="c1 16e-12\n"))


@pytest.mark.parametrize("value", ["16.2p", "abc", "nan", "inf", "1.5.2", "1e", ""])
def test_garbled_value_raises(tmp_path, value):
    with pytest.raises(run.ModelError, match="c1"):
        run.read_params(edited(tmp_path, replace={"c1": value}))


def test_extra_word_raises(tmp_path):
    with pytest.raises(run.ModelError, match="c1 should be followed by one value, found 2"):
        run.read_params(edited(tmp_path, replace={"c1": "16.2e-12 F"}))


def test_unreadable_file_raises(tmp_path):
    with pytest.raises(run.ModelError, match="cannot read parameter file"):
        run.read_params(tmp_path / "none.params")


# tools and runs

def test_missing_compiler_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.ModelError, match="iverilog is not on PATH"):
        run.build("icarus", tmp_path / "build")


def test_missing_build_raises(tmp_path):
    with pytest.raises(run.ModelError, match="build the model"):
        run.ac("icarus", tmp_path, IDEAL, [1000.0])


def test_unknown_simulator_raises(tmp_path):
    with pytest.raises(run.ModelError, match="unknown simulator"):
        run.build("xcelium", tmp_path)


@pytest.mark.parametrize("name, fault, message", [
    ("missing", {"drop": "dda4_pole"}, "parameter dda4_pole is missing"),
    ("unknown", {"append": "c3 1e-12\n"}, "unknown parameter c3"),
    ("garbled", {"replace": {"r_lead": "1x"}}, "value of r_lead is not a number"),
    ("half of the amplitude block", {"append": "amp_ref 50e-3\n"}, "give amp_ref, amp_gain and amp_tau together"),
])
def test_model_reader_fatal(icarus, tmp_path, name, fault, message):
    # the model reads the file on its own and must stop on the same faults as the runner
    params = edited(tmp_path, **fault)
    result = subprocess.run(["vvp", "-n", str(icarus / "genshade_thd.vvp"), f"+params={params}",
                             "+freq=1000", "+amplitude=0.01", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_model_reader_unreadable(icarus, tmp_path):
    result = subprocess.run(["vvp", "-n", str(icarus / "genshade_thd.vvp"), f"+params={tmp_path / 'none'}",
                             "+freq=1000", "+amplitude=0.01", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read parameter file" in result.stdout + result.stderr


def test_centre_of_ideal_set(icarus, tmp_path):
    expected = analytic_centre_hz(run.read_params(IDEAL))
    result = run.centre("icarus", icarus, IDEAL, workdir=tmp_path)
    assert result.fc_hz == pytest.approx(expected, rel=5e-3)
    assert result.q == pytest.approx(1.956, rel=2e-2)
    # |H(j w0)| = 1 / (1 + A2)
    assert result.peak_gain == pytest.approx(1 / 1.4, rel=5e-3)


def test_centre_moves_with_control_current(icarus, tmp_path):
    # ictl_f at zero drops A1 to zero: the centre falls by sqrt(1.5)
    params = run.read_params(IDEAL)
    result = run.centre("icarus", icarus, IDEAL, ictl_f=0.0, workdir=tmp_path)
    expected = math.sqrt(params["ta1_g"] * params["ta2_g"] / (params["c1"] * params["c2"])) / (2 * math.pi)
    assert result.fc_hz == pytest.approx(expected, rel=5e-3)


def test_thd_of_linear_set(icarus, tmp_path):
    assert run.thd("icarus", icarus, IDEAL, 1000.0, 50e-3, workdir=tmp_path) < 1e-3


def test_bad_control_current_raises(icarus):
    with pytest.raises(run.ModelError, match="ictl_f"):
        run.centre("icarus", icarus, IDEAL, ictl_f=-1e-9)


def test_cli_fails_on_bad_file(icarus, tmp_path):
    params = edited(tmp_path, drop="c1")
    result = subprocess.run([sys.executable, "-m", "model.run", "centre", "--sim", "icarus", "--build", str(icarus),
                             "--params", str(params)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "c1 is missing" in result.stderr


def test_tools_are_present():
    # a missing simulator fails here rather than being skipped
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def test_testbench_fatal_raises(icarus):
    # 1050 Hz is no whole multiple of a 100 Hz base: genshade_ac ends in $fatal
    with pytest.raises(run.ModelError, match="not a whole multiple"):
        run.ac("icarus", icarus, IDEAL, [1000.0, 1050.0], base=100.0)


def test_ac_matches_closed_form(icarus):
    # ideal set: H = s C1 g2 / (s^2 C1 C2 + s C1 g2 (1 + A2) + g1 g2 (1 + A1)), with half a step of delay
    freqs, h = run.ac("icarus", icarus, IDEAL, [500.0, 2000.0], base=500.0, settle=8e-3)
    s = 2j * math.pi * freqs
    c1, c2, g = 16.2e-12, 81e-12, 185e-9
    expected = s * c1 * g / (s**2 * c1 * c2 + s * c1 * g * 1.4 + g * g * 1.5)
    assert abs(h / expected - 1) == pytest.approx(0, abs=1e-3)


def test_ac_with_capacitance_and_balance(icarus, tmp_path):
    # ideal followers: each TA's g becomes g - s cx, x2's and x3's balances scale the paths through
    # their plus inputs, and x4's scales A2's term
    cx, b2, b3, b4 = 0.56e-12, 1.01, 1.02, 0.99
    replace = {f"ta{k}_cx": cx for k in range(1, 5)}
    replace.update(dda2_balance=b2, dda3_balance=b3, dda4_balance=b4)
    params = edited(tmp_path, replace=replace)
    freqs, h = run.ac("icarus", icarus, params, [500.0, 1000.0, 2000.0], base=500.0, settle=8e-3)
    s = 2j * math.pi * freqs
    c1, c2 = 16.2e-12, 81e-12
    y = 185e-9 - s * cx
    a1, a2 = 10e6 * (50e-9 - s * cx), 5e6 * (80e-9 - s * cx)
    expected = b2 * b3 * s * c1 * y / (s**2 * c1 * c2 + s * c1 * y * b4 * (1 + a2) + b2 * b3 * y * y * (1 + a1))
    assert abs(h / expected - 1) == pytest.approx(0, abs=1e-3)


def test_linear_response_matches_the_closed_form():
    p = run.read_params(IDEAL)
    s = 2j * math.pi * 1000.0
    expected = s * p["c1"] * p["ta2_g"] / (s**2 * p["c1"] * p["c2"] + s * p["c1"] * p["ta2_g"] * 1.4 + p["ta2_g"] ** 2 * 1.5)
    assert linear.response(p, 1000.0) == pytest.approx(expected, rel=1e-5)


def test_ac_with_bulk_coupling(icarus, tmp_path):
    # x2's input capacitors on its moving bulks, on the design set: 1 pF on ym1 and 0.45 pF of yp1
    params = tmp_path / "coupled.params"
    text = (CASES / "model_design.params").read_text()
    params.write_text(text.replace("cc_v1     0", "cc_v1     0.45e-12").replace("cc_va2    0", "cc_va2    1e-12"))
    values = run.read_params(params)
    assert values["cc_va2"] == 1e-12
    freqs, h = run.ac("icarus", icarus, params, [500.0, 1000.0, 2000.0], base=500.0, settle=8e-3)
    plain = run.read_params(CASES / "model_design.params")
    for f, measured in zip(freqs, h):
        expected = linear.response(values, f)
        assert abs(measured / expected - 1) < 3e-3
        assert abs(math.degrees(cmath.phase(measured / expected))) < 0.3
        # the coupling itself is far larger than that tolerance
        assert abs(linear.response(plain, f) / expected - 1) > 1e-2


def test_negative_balance_raises(icarus, tmp_path):
    params = edited(tmp_path, replace={"dda3_balance": "-1"})
    with pytest.raises(run.ModelError, match="dda3_balance must be above zero"):
        run.ac("icarus", icarus, params, [1000.0])


@pytest.mark.parametrize("text, message", [
    ("1 2 3\n1 nan 3\n", "NaN"),
    ("1 2\n", "expected 3 columns"),
    ("", "0 rows"),
    ("1 2 x\n", "cannot read"),
])
def test_bad_output_file_raises(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(run.ModelError, match=message):
        run._table(path, 3, "genshade_ac")


def test_missing_output_file_raises(tmp_path):
    with pytest.raises(run.ModelError, match="cannot read"):
        run._table(tmp_path / "none.txt", 3, "genshade_ac")


# oscillator mode

AMPLITUDE = CASES / "model_amplitude.params"


def test_amplitude_parameters_come_together(tmp_path):
    merged = run.with_amplitude(IDEAL, AMPLITUDE, tmp_path / "merged.params")
    values = run.read_params(merged)
    assert [values[name] for name in run.AMPLITUDE_NAMES] == [44e-3, 6.6, 1e-3]
    with pytest.raises(run.ModelError, match="together"):
        run.read_params(edited(tmp_path, append="amp_ref 50e-3\namp_tau 1e-3\n"))
    with pytest.raises(run.ModelError, match="already holds"):
        run.with_amplitude(merged, AMPLITUDE, tmp_path / "again.params")


def test_sustaining_current():
    values = run.read_params(IDEAL)
    assert run.sustaining_ictl_q(values) * values["ta4_g"] / values["ta4_ictl"] * values["r_s2"] == pytest.approx(1.0)


def test_osc_check_passes_on_the_ideal_set(icarus):
    output = run.check("icarus", icarus, IDEAL, "genshade_osc_check")
    # the mode cell opens 2 of C2's 50 units, which lifts the oscillator by 1/sqrt(0.96) on this set
    assert "oscillator at A2 = 1 1016.0" in output


def test_osc_check_fails_where_the_lead_slows_the_oscillator(icarus):
    # the C1 series resistor's lead adds damping that A2 = 1 no longer cancels, and pulls the
    # frequency 0.25% under the filter's centre
    with pytest.raises(run.ModelError, match="off the filter's centre"):
        run.check("icarus", icarus, CASES / "model_lead.params", "genshade_osc_check")


def test_startup_follows_the_growth_rate(icarus, tmp_path):
    params = run.with_amplitude(IDEAL, AMPLITUDE, tmp_path / "merged.params")
    values = run.read_params(IDEAL)
    figures = run.startup("icarus", icarus, params, stop=60e-3)
    sigma = run.EXCESS * values["ta2_g"] / (2 * (values["c2"] * (1 - linear.C2_OPEN_OSC) + values["c_vo"]))
    assert figures["growth_per_s"] == pytest.approx(sigma, rel=0.01)
    # from the seed to 90% of the final amplitude at that rate
    assert figures["startup_ms"] == pytest.approx(1e3 * math.log(0.9 * figures["amp_out_mv"] / 1e3 / run.SEED) / sigma, rel=0.01)
    assert figures["amp_q_mv"] == pytest.approx(100, rel=0.03)
    assert figures["f_osc_hz"] == pytest.approx(analytic_centre_hz(values) * osc_lift(values), rel=0.005)


def test_startup_needs_the_amplitude_block(icarus):
    with pytest.raises(run.ModelError, match="no amplitude block parameters"):
        run.startup("icarus", icarus, IDEAL)


def test_startup_without_growth_fails(icarus, tmp_path):
    params = run.with_amplitude(IDEAL, AMPLITUDE, tmp_path / "merged.params")
    with pytest.raises(run.ModelError, match="no oscillation|not settled"):
        run.startup("icarus", icarus, params, excess=-0.05, stop=20e-3)


def osc_lift(values):
    """The oscillator over the filter's centre from the C2 units that the mode cell opens."""
    return ((values["c2"] + values["c_vo"]) / (values["c2"] * (1 - linear.C2_OPEN_OSC) + values["c_vo"])) ** 0.5


def test_linear_oscillator_on_the_ideal_set():
    f_filter, f_osc, a2 = linear.oscillator(run.read_params(IDEAL))
    assert f_filter == pytest.approx(analytic_centre_hz(run.read_params(IDEAL)), rel=1e-6)
    assert f_osc == pytest.approx(f_filter * osc_lift(run.read_params(IDEAL)), rel=1e-6)
    assert a2 == pytest.approx(1.0, rel=1e-6)


def test_linear_oscillator_on_the_design_set():
    # the damping path's delays no longer lift the oscillator as they lift the filter
    values = run.read_params(CASES / "model_design.params")
    f_filter, f_osc, a2 = linear.oscillator(values)
    assert f_osc < 0.98 * f_filter * osc_lift(values)
    assert a2 > 1.2
