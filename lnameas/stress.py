"""Terminal voltages of MOS devices against their ratings, over the steps of a level staircase."""
import dataclasses

import numpy as np

TERMINALS = ("drain", "gate", "source", "body")
PAIRS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source"), "vgb": ("gate", "body")}


class StressError(ValueError):
    pass


@dataclasses.dataclass
class Worst:
    device: str
    pair: str
    volts: float
    limit_v: float

    @property
    def margin_v(self):
        return self.limit_v - self.volts


def largest_voltages(devices):
    """Worst magnitude of each terminal difference over a group of devices.

    devices maps a device name to {terminal: waveform}; every device needs all four
    terminals as arrays of one length. Returns {pair: (volts, device)}.
    """
    if not devices:
        raise StressError("no devices to read")
    worst = {}
    for name, terminals in devices.items():
        missing = [terminal for terminal in TERMINALS if terminal not in terminals]
        if missing:
            raise StressError(f"{name}: no waveform for {', '.join(missing)}")
        waves = {terminal: np.asarray(terminals[terminal], dtype=float) for terminal in TERMINALS}
        shapes = {wave.shape for wave in waves.values()}
        if len(shapes) != 1 or len(next(iter(shapes))) != 1 or next(iter(shapes)) == (0,):
            raise StressError(f"{name}: waveforms are empty, not 1-D or of unequal length")
        for pair, (first, second) in PAIRS.items():
            difference = np.abs(waves[first] - waves[second])
            if not np.all(np.isfinite(difference)):
                raise StressError(f"{name}: {pair} is not finite")
            value = float(np.max(difference))
            if pair not in worst or value > worst[pair][0]:
                worst[pair] = (value, name)
    return worst


def least_margin(devices, limits):
    """Device and pair with the least margin to its limit, as a Worst.

    limits maps every pair of PAIRS to its rating in volts. On equal margins the first
    device in the order given wins.
    """
    unknown = set(limits) ^ set(PAIRS)
    if unknown:
        raise StressError(f"limits must name exactly {', '.join(PAIRS)}; mismatch in {', '.join(sorted(unknown))}")
    worst = None
    for name, terminals in devices.items():
        for pair, (volts, _) in largest_voltages({name: terminals}).items():
            found = Worst(name, pair, volts, limits[pair])
            if worst is None or found.margin_v < worst.margin_v:
                worst = found
    if worst is None:
        raise StressError("no devices to read")
    return worst


def step_windows(time, ends_s, window_s, least_points=8):
    """Index slices of the last window_s of each step, or None for a step the record does not reach.

    ends_s are the steps' end times, increasing. A step counts as reached when the record
    runs to its end and the window holds at least least_points samples.
    """
    time = np.asarray(time, dtype=float)
    ends = np.asarray(ends_s, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise StressError("time must be a finite, increasing 1-D record of two points or more")
    if ends.ndim != 1 or len(ends) == 0 or np.any(np.diff(ends) <= 0):
        raise StressError("step ends must increase")
    if not window_s > 0 or np.any(np.diff(np.concatenate(([time[0]], ends))) < window_s):
        raise StressError("the window must be positive and no longer than any step")
    # ngspice's last point can fall a rounding error short of the stop time
    tolerance = 1e-6 * window_s
    windows = []
    for end in ends:
        if time[-1] < end - tolerance:
            windows.append(None)
            continue
        first = int(np.searchsorted(time, end - window_s - tolerance, side="left"))
        last = int(np.searchsorted(time, end + tolerance, side="right"))
        windows.append(slice(first, last) if last - first >= least_points else None)
    return windows


def largest_safe(levels_dbm, margins_v):
    """Largest safe level of a staircase and the step above it, as indices.

    margins_v holds each step's least margin in volts, or None for a step not reached.
    A level is safe when its step and every step below it were reached with a margin of
    zero or more. Returns (safe, above): safe is None when the first step fails, and
    above is None when the staircase holds no reached step above the safe one.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or len(levels) != len(margins_v):
        raise StressError("one margin per level is needed")
    if np.any(np.diff(levels) <= 0):
        raise StressError("levels must increase")
    safe = None
    for index, margin in enumerate(margins_v):
        if margin is None:
            return safe, None
        if not np.isfinite(margin):
            raise StressError(f"margin at {levels[index]:g} dBm is not finite")
        if margin < 0:
            return safe, index
        safe = index
    return safe, None
