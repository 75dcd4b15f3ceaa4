"""Integrated output noise split by the block that makes it."""

import math

from .errors import MeasureError

TOTAL = "onoise_total"


def _bare(name):
    name = name.strip()
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def split(vectors, top="xdut"):
    """Group the per-device integrated noise of an ngspice noise summary.

    vectors maps summary names to one-point arrays in V rms. ngspice names a MOS
    'onoise_total.m.xdut.x1.xpair.msky130...' and a resistor 'onoise_total_r.xdut.x1.xr.x0.rend1'
    or 'onoise_total_rload', and adds parts of each ('.id', '.1overf', '_thermal'); only
    whole devices are summed. Devices inside the top instance group by the instance below
    it (x1, xbias); bench devices group by their own name. Returns (total, {group: rms}).
    """
    entries = {}
    for name, value in vectors.items():
        bare = _bare(name)
        if not bare.startswith(TOTAL):
            continue
        if len(value) != 1:
            raise MeasureError(f"'{bare}' holds {len(value)} points, an integrated noise summary holds one")
        number = float(abs(value[0]))
        if not math.isfinite(number):
            raise MeasureError(f"'{bare}' is not finite")
        if bare == TOTAL:
            entries[None] = number
        elif bare[len(TOTAL)] in "._":
            entries[bare[len(TOTAL) + 1:]] = number
    if None not in entries:
        raise MeasureError(f"no '{TOTAL}' in the noise summary")
    total = entries.pop(None)
    if not entries:
        raise MeasureError("the noise summary has no per-device entries (run noise with a points-per-summary value)")

    devices = set(entries)
    groups = {}
    for device, rms in entries.items():
        if any(device[:cut] in devices for cut in range(1, len(device)) if device[cut] in "._"):
            continue
        path = device.split(".")
        if len(path[0]) == 1 and len(path) > 1:
            path = path[1:]
        group = path[1] if path[0] == top and len(path) > 2 else path[0]
        groups[group] = groups.get(group, 0.0) + rms**2

    summed = math.sqrt(sum(groups.values()))
    if not math.isclose(summed, total, rel_tol=0.01):
        raise MeasureError(f"the device entries add up to {summed:.4g} V rms, the summary total is {total:.4g} V rms")
    return total, {group: math.sqrt(power) for group, power in sorted(groups.items())}
