"""Largest terminal voltages of MOS devices in a transient."""
import numpy as np

PAIRS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source"), "vgb": ("gate", "body")}


def largest_voltages(devices):
    """Worst magnitude of each terminal difference over a group of devices.

    devices maps a device name to {terminal: waveform}; every device needs all four
    terminals as arrays of one length. Returns {pair: (volts, device)}.
    """
    if not devices:
        raise ValueError("no devices to read")
    worst = {}
    for name, terminals in devices.items():
        missing = [terminal for terminal in ("drain", "gate", "source", "body") if terminal not in terminals]
        if missing:
            raise ValueError(f"{name}: no waveform for {', '.join(missing)}")
        waves = {terminal: np.asarray(terminals[terminal], dtype=float) for terminal in terminals}
        lengths = {wave.shape for wave in waves.values()}
        if len(lengths) != 1 or next(iter(lengths)) == (0,):
            raise ValueError(f"{name}: waveforms are empty or of unequal length")
        for pair, (first, second) in PAIRS.items():
            difference = np.abs(waves[first] - waves[second])
            if not np.all(np.isfinite(difference)):
                raise ValueError(f"{name}: {pair} is not finite")
            value = float(np.max(difference))
            if pair not in worst or value > worst[pair][0]:
                worst[pair] = (value, name)
    return worst
