import numpy as np
import pytest

from meas import MeasureError
from meas.spread import chi2_lower, read_figure, spread

from test_cli import fails, figures


@pytest.mark.parametrize("k, table", [(29, 17.708), (99, 77.046), (199, 167.361)])
def test_chi2_quantile_against_table(k, table):
    assert chi2_lower(k) == pytest.approx(table, rel=2e-3)


def test_spread_of_known_values():
    values = [-3.0, -1.0, 1.0, 3.0, 5.0]
    result = spread(values)
    assert result["samples"] == 5
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx(np.sqrt(10.0))
    assert result["low_3sigma"] == pytest.approx(1.0 - 3 * np.sqrt(10.0))
    assert result["high_3sigma"] == pytest.approx(1.0 + 3 * np.sqrt(10.0))
    assert result["sigma_upper95"] == pytest.approx(np.sqrt(10.0) * np.sqrt(4 / chi2_lower(4)))
    assert result["high_3sigma_upper95"] > result["high_3sigma"]
    assert (result["lowest"], result["highest"]) == (-3.0, 5.0)


def test_too_few_samples_fail():
    with pytest.raises(MeasureError, match="at least 3"):
        spread([1.0, 2.0])


def test_figure_must_stand_once_as_a_number():
    assert read_figure("x = 1\nvos_mv = -1.5e+01\n", "vos_mv", "log") == -15.0
    with pytest.raises(MeasureError, match="0 lines"):
        read_figure("v1_mv = 3\n", "vos_mv", "log")
    with pytest.raises(MeasureError, match="2 lines"):
        read_figure("vos_mv = 1\nvos_mv = 2\n", "vos_mv", "log")
    with pytest.raises(MeasureError, match="not a number"):
        read_figure("vos_mv = 1.2.3\n", "vos_mv", "log")
    with pytest.raises(MeasureError, match="nan"):
        read_figure("vos_mv = nan\n", "vos_mv", "log")


def test_spread_command(tmp_path):
    logs = []
    for index, value in enumerate([10.0, 12.0, 14.0, 16.0]):
        log = tmp_path / f"sample_{index}.log"
        log.write_text(f"Circuit: offset\nvos_mv = {value}\nv1_mv = 0\n")
        logs.append(log)
    values = figures("spread", "--figure", "vos_mv", *logs)
    assert values["samples"] == 4
    assert values["vos_mv_mean"] == pytest.approx(13.0)
    assert values["vos_mv_highest"] == 16.0
    assert "cannot read" in fails("spread", "--figure", "vos_mv", tmp_path / "missing.log", *logs)
    assert "0 lines give q" in fails("spread", "--figure", "q", *logs)
