"""The trim at test: control currents from the Q-hold law, then one correction of each from the centre and Q."""

import math
from dataclasses import dataclass

from .errors import MeasureError
from .law import correct_centre, correct_q, q_hold, scale_current


class OutOfReach(MeasureError):
    """No setting of the control currents reaches the centre."""


@dataclass(frozen=True)
class Reading:
    """One setting as simulated: stage gains at 100 Hz, centre and Q."""

    a1: float
    a2: float
    fc_hz: float
    q: float


@dataclass(frozen=True)
class Trim:
    core: Reading
    law: Reading
    final: Reading
    reads: int
    ictl_f: float
    ictl_q: float
    q_held: bool


def check_settings(reads, **positive):
    if not (isinstance(reads, int) and reads >= 1):
        raise MeasureError(f"reads must be a count of at least 1, not {reads!r}")
    for name, value in positive.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name.replace('_', ' ')} must be positive, not {value:g}")


def trim(measure, f=1000.0, q=2.0, start=(2.17e-9, 2.6e-9), off=1e-15, reads=6, tolerance=1e-3):
    """Trim through measure(ictl_f, ictl_q, label), which returns a Reading of that setting.

    The core is read with both currents at off. The law's A1 and A2 are then approached from
    start by scaling each current about the core's gain, for at most reads settings, until
    both 1 + A lie within tolerance. The centre and Q of that setting correct ictl_f and ictl_q
    once. Where the law, or the correction, asks A2 for less than the core gives, ictl_q stays
    off and Q is left as it comes.
    """
    check_settings(reads, off=off, tolerance=tolerance, start_ictl_f=start[0], start_ictl_q=start[1])

    core = measure(off, off, "core")
    a1_target, a2_target = q_hold(f, core.fc_hz, core.q, q, core.a1, core.a2)
    if not a1_target > core.a1:
        raise OutOfReach(f"f_core is {core.fc_hz:.6g} Hz with both currents off, so no setting reaches {f:g} Hz")

    q_held = a2_target > core.a2
    i_f, i_q = start[0], start[1] if q_held else off
    for read in range(1, reads + 1):
        law = measure(i_f, i_q, f"law_{read}")
        f_done = abs((1 + law.a1) / (1 + a1_target) - 1) < tolerance
        q_done = not q_held or abs((1 + law.a2) / (1 + a2_target) - 1) < tolerance
        if (f_done and q_done) or read == reads:
            break
        i_f = scale_current(i_f, a1_target, law.a1, core.a1)[0]
        if q_held:
            i_q = scale_current(i_q, a2_target, law.a2, core.a2)[0]

    i_f = correct_centre(i_f, f, law.fc_hz, core.fc_hz)
    if q_held:
        # the centre's correction moves Q with sqrt(1 + A1), that is with the centre itself
        i_q, below = correct_q(i_q, q, law.q * f / law.fc_hz, law.a2, core.a2)
        q_held = not below
        i_q = i_q if q_held else off
    final = measure(i_f, i_q, "trimmed")
    return Trim(core=core, law=law, final=final, reads=read, ictl_f=i_f, ictl_q=i_q, q_held=q_held)


# design gains of the shadow stages per ampere at 27 C on tt (trim bench at tt), for the first setting
DESIGN_GAINS = (0.41e9, 0.092e9)


def trim_at_pins(measure, f=1000.0, q=2.0, gains=DESIGN_GAINS, off=1e-15, reads=4, tolerance=2e-3):
    """Trim from the centre and Q at out alone, as a test program or the SoC can.

    The core's centre and Q are read with both currents at off, and the law's A1 and A2
    set the first currents through the design gains per ampere. Each later setting corrects
    both currents from the centre and Q it gave, for at most reads settings, until both lie
    within tolerance. The stage gains are never read: 1 + A1 is (fc / f_core)^2 and 1 + A2
    is Q_core (fc / f_core) / Q, both on top of whatever the stages give with their currents
    off.
    """
    check_settings(reads, off=off, tolerance=tolerance, ictl_f_gain=gains[0], ictl_q_gain=gains[1])

    core = measure(off, off, "core")
    a1_target, a2_target = q_hold(f, core.fc_hz, core.q, q)
    if not a1_target > 0:
        raise OutOfReach(f"f_core is {core.fc_hz:.6g} Hz with both currents off, so no setting reaches {f:g} Hz")

    q_held = a2_target > 0
    i_f = a1_target / gains[0]
    i_q = a2_target / gains[1] if q_held else off
    for read in range(1, reads + 1):
        setting = measure(i_f, i_q, f"pins_{read}")
        f_done = abs(setting.fc_hz / f - 1) < tolerance
        q_done = not q_held or abs(setting.q / q - 1) < tolerance
        if (f_done and q_done) or read == reads:
            break
        i_f = correct_centre(i_f, f, setting.fc_hz, core.fc_hz)
        if q_held:
            a2_now = core.q * (setting.fc_hz / core.fc_hz) / setting.q - 1
            i_q, below = correct_q(i_q, q, setting.q * f / setting.fc_hz, a2_now)
            q_held = not below
            i_q = i_q if q_held else off
    return Trim(core=core, law=setting, final=setting, reads=read, ictl_f=i_f, ictl_q=i_q, q_held=q_held)


def error_pct(f_measured, f):
    if not (math.isfinite(f_measured) and f_measured > 0 and math.isfinite(f) and f > 0):
        raise MeasureError(f"centres must be positive, not {f_measured:g} and {f:g}")
    return 100 * (f_measured - f) / f


def headroom(name, voltage, floor):
    """A control pin must stay at floor or above, where the SoC's sink still delivers its current."""
    if not math.isfinite(voltage):
        raise MeasureError(f"{name} reads {voltage} V")
    if voltage < floor:
        raise OutOfReach(f"{name} sits at {voltage * 1e3:.3g} mV, below the {floor * 1e3:g} mV that its sink needs")
    return voltage
