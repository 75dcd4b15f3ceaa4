import math

import pytest

from meas.errors import MeasureError
from meas.trim import OutOfReach, Reading, error_pct, headroom, trim, trim_at_pins


class Filter:
    """Shadow stages linear in their currents, with the gains that leak at zero current.

    fc = f0 sqrt(1 + A1) and Q = q0 sqrt(1 + A1) / (1 + A2), each times a factor that stands
    for what the law leaves out (loop delay).
    """

    def __init__(self, f0=785.0, q0=2.16, leak=(0.0, 0.0), per_amp=(3.5e8, 8.8e7), fc_factor=1.0, q_factor=1.0):
        self.f0, self.q0, self.leak, self.per_amp = f0, q0, leak, per_amp
        self.fc_factor, self.q_factor = fc_factor, q_factor
        self.labels = []

    def __call__(self, i_f, i_q, label):
        self.labels.append(label)
        a1 = self.leak[0] + self.per_amp[0] * i_f
        a2 = self.leak[1] + self.per_amp[1] * i_q
        core = label == "core"
        fc = self.f0 * math.sqrt(1 + a1) * (1 if core else self.fc_factor)
        q = self.q0 * math.sqrt(1 + a1) / (1 + a2) * (1 if core else self.q_factor)
        return Reading(a1=a1, a2=a2, fc_hz=fc, q=q)


def test_trim_known_answer():
    result = trim(Filter())
    # 1 + A1 = (1000 / 785)^2 and 1 + A2 = 1.08 (1000 / 785)
    assert result.ictl_f == pytest.approx(((1000 / 785) ** 2 - 1) / 3.5e8, rel=1e-4)
    assert result.ictl_q == pytest.approx((1.08 * 1000 / 785 - 1) / 8.8e7, rel=1e-3)
    assert result.final.fc_hz == pytest.approx(1000.0, rel=1e-4)
    assert result.final.q == pytest.approx(2.0, rel=1e-3)
    assert result.q_held


def test_trim_about_the_leaking_core():
    # ff_hot: the stages give 0.22 and 0.11 with their currents off, and the core sits at 995 Hz
    plant = Filter(f0=995.0 / math.sqrt(1.22), q0=2.33 * 1.11 / math.sqrt(1.22), leak=(0.22, 0.11))
    result = trim(plant)
    assert result.core.fc_hz == pytest.approx(995.0, rel=1e-6)
    assert result.final.fc_hz == pytest.approx(1000.0, rel=1e-4)
    assert result.final.q == pytest.approx(2.0, rel=1e-3)
    assert result.ictl_f == pytest.approx(1.22 * ((1000 / 995) ** 2 - 1) / 3.5e8, rel=1e-3)


def test_trim_correction_removes_a_centre_error():
    # the law lands 1.5% high, and the one correction brings the centre to 1 kHz
    plant = Filter(fc_factor=1.015)
    result = trim(plant)
    assert result.law.fc_hz == pytest.approx(1015.0, rel=1e-3)
    assert result.final.fc_hz == pytest.approx(1000.0, rel=2e-3)
    low = trim(Filter(fc_factor=0.985))
    assert low.ictl_f > result.ictl_f


def test_trim_correction_removes_a_q_error():
    # the law lands Q 5% high or low, and the one correction of ictl_q brings it to 2
    high = trim(Filter(q_factor=1.05))
    assert high.law.q == pytest.approx(2.1, rel=2e-3)
    assert high.final.q == pytest.approx(2.0, rel=1e-3)
    low = trim(Filter(q_factor=0.95))
    assert low.final.q == pytest.approx(2.0, rel=1e-3)
    assert high.ictl_q > trim(Filter()).ictl_q > low.ictl_q
    assert high.final.fc_hz == pytest.approx(1000.0, rel=1e-4)
    # with the centre corrected at the same time, the Q that the new centre will give is corrected
    both = trim(Filter(fc_factor=1.015, q_factor=1.05))
    assert both.final.fc_hz == pytest.approx(1000.0, rel=2e-3)
    assert both.final.q == pytest.approx(2.0, rel=1e-3)


def test_trim_q_correction_below_the_core_leaves_ictl_q_off():
    # Q so low after the law that it would need less damping than the core gives
    result = trim(Filter(q_factor=0.5))
    assert not result.q_held
    assert result.ictl_q == 1e-15


def test_trim_reads_at_most_the_count():
    # a stage at a quarter of the gain the law expects per amp still converges, within the count
    plant = Filter(per_amp=(3.5e8 / 4, 8.8e7 * 3))
    result = trim(plant, reads=6)
    assert result.reads <= 6
    assert result.final.fc_hz == pytest.approx(1000.0, rel=1e-3)
    plant = Filter()
    result = trim(plant, reads=1)
    assert result.reads == 1
    assert plant.labels == ["core", "law_1", "trimmed"]


def test_trim_out_of_reach():
    with pytest.raises(OutOfReach, match="1005"):
        trim(Filter(f0=1005.0))


def test_trim_q_out_of_reach_leaves_ictl_q_off():
    result = trim(Filter(q0=1.5), off=1e-15)
    assert not result.q_held
    assert result.ictl_q == 1e-15
    assert result.final.q == pytest.approx(1.5 * 1000 / 785, rel=1e-3)


@pytest.mark.parametrize("reading", [
    Reading(a1=0.0, a2=0.0, fc_hz=math.nan, q=2.1),
    Reading(a1=0.0, a2=0.0, fc_hz=785.0, q=-2.1),
    Reading(a1=math.nan, a2=0.0, fc_hz=785.0, q=2.1),
])
def test_trim_garbled_core_fails(reading):
    with pytest.raises(MeasureError):
        trim(lambda i_f, i_q, label: reading)


def test_trim_dead_stage_fails():
    # a stage whose gain never moves with its current
    plant = Filter(per_amp=(0.0, 8.8e7))
    with pytest.raises(MeasureError, match="does not rise"):
        trim(plant)


@pytest.mark.parametrize("arguments", [dict(reads=0), dict(reads=2.5), dict(off=0.0), dict(tolerance=math.nan)])
def test_trim_bad_settings(arguments):
    with pytest.raises(MeasureError):
        trim(Filter(), **arguments)


# trim from out alone

def blind(plant):
    """The plant with its stage gains hidden, as a test program sees it at the pins."""
    def measure(i_f, i_q, label):
        reading = plant(i_f, i_q, label)
        return Reading(a1=math.nan, a2=math.nan, fc_hz=reading.fc_hz, q=reading.q)
    return measure


def test_trim_at_pins_known_answer():
    # the design gains are the plant's, so the first setting is already the law's
    plant = Filter()
    result = trim_at_pins(blind(plant), gains=plant.per_amp)
    assert result.reads == 1
    assert result.ictl_f == pytest.approx(((1000 / 785) ** 2 - 1) / 3.5e8, rel=1e-6)
    assert result.ictl_q == pytest.approx((1.08 * 1000 / 785 - 1) / 8.8e7, rel=1e-6)
    assert result.final.fc_hz == pytest.approx(1000.0, rel=1e-6)
    assert result.final.q == pytest.approx(2.0, rel=1e-6)


def test_trim_at_pins_corrects_wrong_design_gains():
    # stages at 0.6 and 1.5 times the design gains, with the law's errors on top and a leaking core
    plant = Filter(f0=880.0, leak=(0.1, 0.05), per_amp=(0.6 * 3.5e8, 1.5 * 8.8e7), fc_factor=1.01, q_factor=1.05)
    result = trim_at_pins(blind(plant), gains=(3.5e8, 8.8e7))
    assert 1 < result.reads <= 4
    assert result.final.fc_hz == pytest.approx(1000.0, rel=2e-3)
    assert result.final.q == pytest.approx(2.0, rel=2e-3)
    assert plant.labels[0] == "core" and plant.labels[1:] == [f"pins_{read}" for read in range(1, result.reads + 1)]


def test_trim_at_pins_out_of_reach():
    with pytest.raises(OutOfReach, match="1005"):
        trim_at_pins(blind(Filter(f0=1005.0)))


@pytest.mark.parametrize("arguments", [dict(reads=0), dict(gains=(0.0, 1e8)), dict(gains=(1e8, math.nan)), dict(off=-1.0)])
def test_trim_at_pins_bad_settings(arguments):
    with pytest.raises(MeasureError):
        trim_at_pins(blind(Filter()), **arguments)


def test_trim_at_pins_garbled_reading_fails():
    with pytest.raises(MeasureError):
        trim_at_pins(lambda i_f, i_q, label: Reading(a1=0.0, a2=0.0, fc_hz=math.nan, q=2.1))


def test_error_pct_sign():
    assert error_pct(1010.0, 1000.0) == pytest.approx(1.0)
    assert error_pct(990.0, 1000.0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        error_pct(math.nan, 1000.0)
    with pytest.raises(MeasureError):
        error_pct(1000.0, 0.0)


def test_headroom():
    assert headroom("ictl_f", 0.388, 0.05) == 0.388
    with pytest.raises(OutOfReach, match="ictl_f sits at 30 mV"):
        headroom("ictl_f", 0.03, 0.05)
    with pytest.raises(MeasureError, match="nan"):
        headroom("ictl_f", math.nan, 0.05)
