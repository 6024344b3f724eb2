#!/usr/bin/env python3
"""compression bench: one tone at centre stepped through the input level, resonator held at its centre impedance."""
import concurrent.futures
import dataclasses
import pathlib

import numpy as np

from lna_bench import (ROOT, BenchError, centre_search, control, deck, environment, figure, inner, nmos_copy,
                       read_wrdata, run, run_deck)
from lnameas.centre import find_centre
from lnameas.compression import (WEAK_LIMIT, CompressionError, compression_point, cubic_fit, emf_amplitude,
                                 first_crossing, fundamental, least_margin, real_cubic_fit)
from lnameas.linearity import available_power_dbm

LEVELS_DBM = (-40.0, -33.0, -29.0, -26.0, -23.0, -19.0, -15.0, -11.0, -6.0, 0.0)
PERIODS = 8
WORKERS = 2

# Checked at tt against 160 ns of settling and 150 steps a period. The complex change of
# the gain from -40 to -23 dBm reads 3 % larger (0.14 dB lower cubic IIP3, 2 degrees on the
# angle of c), from -40 to -18 dBm 1.8 % larger, the compression at -9 dBm differs by
# 0.005 dB and the device margins by 2 mV at most. G0 itself reads 0.01 dB and 1.2 degrees
# under the reference, the trapezoidal rule's phase error at 40 steps, which every level
# shares. The bias settles with a tail near 40 ns. Against 80 ns the cubic IIP3 reads
# 0.10 dB lower at 60 ns and 0.23 dB lower at 40 ns, and at 30 steps a period it moves by
# 0.007 dB against 40 while G0 loses another degree (tt, levels -40 to -23 dBm). We take
# 60 ns and 30 steps for the run time, about 0.25 dB under the settled cubic IIP3.
SETTLE_S = 60e-9
STEPS_PER_PERIOD = 30

EXTRA_BELOW_DB = (5.0, 10.0, 15.0)

MARGINS = ("follower_p", "follower_n", "sink_p", "sink_n")


@dataclasses.dataclass
class Compression:
    centre_hz: float
    code: int
    resonator_ohm: complex
    levels_dbm: np.ndarray
    emf_v: np.ndarray
    gains: np.ndarray
    follower_gains: np.ndarray
    x_amplitude_v: np.ndarray
    follower_margin_v: np.ndarray
    sink_margin_v: np.ndarray
    ac_gain: complex
    g0: complex
    c: complex
    real_c: float
    fit_levels_dbm: np.ndarray
    cubic_iip3_dbm: float
    real_cubic_iip3_dbm: float
    p1db_dbm: float
    follower_p1db_dbm: float
    follower_p1db_mv: float
    follower_triode_dbm: float
    sink_triode_dbm: float
    unresolved: dict

    @property
    def cubic_phase_deg(self):
        return float(np.degrees(np.angle(self.c)))

    @property
    def level_c(self):
        """Change of the gain from G0 over A^2 at each level, which a pure cubic would hold at c."""
        return (self.gains / self.g0 - 1) / self.emf_v ** 2


def resonator_impedance(env, frequency_hz, folder):
    """Differential impedance of the bond wires and BVD between the pads, at the corner's temperature."""
    body = """
xbaw x_p x_n baw_module
vdrive x_p 0 dc 0 ac 1
vground x_n 0 dc 0
""" + control(f"""
ac lin 1 {frequency_hz} {frequency_hz}
let z = 1/l.xbaw.lwire_p#branch
wrdata impedance.txt z
""")
    lines = ["Wired BAW resonator at centre", f".include {env['header']}",
             f".include {ROOT}/bench/env/lna_env.spice", body, ".end"]
    run_deck("\n".join(lines) + "\n", folder)
    return complex(read_wrdata(pathlib.Path(folder) / "impedance.txt")["z"][0])


def pad_lines():
    """The die pads of baw_module, as the bench environment gives them."""
    text = (ROOT / "bench" / "env" / "lna_env.spice").read_text().splitlines()
    start = text.index(".subckt baw_module x_p x_n")
    pads = []
    for line in text[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.lower().startswith("cpad"):
            pads.append(line)
    if len(pads) != 2:
        raise BenchError(f"expected two pad capacitors in baw_module, found {len(pads)}")
    return pads


def equivalent(impedance, frequency_hz):
    """Pads and a series R with an L or a C between the load nodes, equal to the wired resonator at one frequency.

    Harmonics of the tone see this network, not the resonator.
    """
    omega = 2 * np.pi * frequency_hz
    if not impedance.real > 0:
        raise BenchError(f"wired resonator reads {impedance:.4g} ohm, no positive resistance")
    if impedance.imag >= 0:
        reactive = f"lseries mid x_n {impedance.imag / omega:.8e}"
    else:
        reactive = f"cseries mid x_n {-1 / (omega * impedance.imag):.8e}"
    return "\n".join([".subckt baw_equivalent x_p x_n", *pad_lines(),
                      f"rseries x_p mid {impedance.real:.8e}", reactive, ".ends baw_equivalent",
                      "xbaw_equivalent x_p x_n baw_equivalent"]) + "\n"


def copies(env):
    """Bench copies of the followers and their sinks, held at the extracted core's node voltages."""
    lines = []
    for side in ("p", "n"):
        lines.append(nmos_copy(f"copy_follower_{side}", "lna_follower", "xmf", inner(env, f"xfollower.x{side}.gate"),
                               inner(env, f"xfollower.x{side}.drain"), f"out_{side}"))
        lines.append(nmos_copy(f"copy_sink_{side}", "lna_follower", "xms", f"xdut.fb_{side}", f"out_{side}", "0"))
    return "".join(lines)


def margin_vector(name):
    device = f"@n.xcopy_{name}.nsg13_lv_nmos"
    return f"{device}[vds]-{device}[vdss]", (f"{device}[vds]", f"{device}[vdss]")


def ac_gain(env, code, centre_hz, network, folder):
    """Small-signal gain from the EMF to the differential output with the same network in place."""
    body = network + control(f"""
alterparam code = {code}
reset
save out_p out_n src_p src_n
ac lin 1 {centre_hz} {centre_hz}
let gain = (v(out_p)-v(out_n))/(v(src_p)-v(src_n))
wrdata gain.txt gain
""")
    run_deck(deck(env, "LNA small-signal gain with the resonator's centre equivalent", body, resonator=False),
             folder)
    return complex(read_wrdata(pathlib.Path(folder) / "gain.txt")["gain"][0])


def level_run(env, code, centre_hz, network, level_dbm, folder, settle_s, periods, steps_per_period):
    """One tone at level_dbm available power; fundamentals of the EMF, x and the output, and device margins."""
    emf = emf_amplitude(level_dbm)
    step = 1 / (centre_hz * steps_per_period)
    stop = settle_s + periods / centre_hz
    saved = ["out_p", "out_n", "x_p", "x_n", "src_p", "src_n"]
    lets = []
    for name in MARGINS:
        expression, vectors = margin_vector(name)
        saved += vectors
        lets.append(f"let margin_{name} = {expression}")
    lets = "\n".join(lets)
    # Saving starts two steps early, so the window of whole periods opens inside the record
    # even where ngspice places no point exactly at the start time.
    body = ".option method=trap klu\n" + network + copies(env) + control(f"""
alterparam code = {code}
alterparam tone = {emf}
alterparam ftone = {centre_hz}
reset
save {" ".join(saved)}
tran {step} {stop} {settle_s - 2 * step} {step}
let vout = v(out_p)-v(out_n)
let vx = v(x_p)-v(x_n)
let vemf = v(src_p)-v(src_n)
{lets}
wrdata level.txt vout vx vemf {" ".join(f"margin_{name}" for name in MARGINS)}
""")
    run_deck(deck(env, f"LNA single tone at centre, {level_dbm:g} dBm available", body, resonator=False), folder)
    data = read_wrdata(pathlib.Path(folder) / "level.txt")
    time = data["time"].real
    window = time >= stop - periods / centre_hz - step / 2
    tones = {name: fundamental(time, data[name].real, centre_hz, periods) for name in ("vout", "vx", "vemf")}
    return tones, {name: data[f"margin_{name}"].real[window] for name in MARGINS}


def compression(env, code, centre_hz, folder, levels_dbm=LEVELS_DBM, settle_s=SETTLE_S, periods=PERIODS,
                steps_per_period=STEPS_PER_PERIOD, weak_only=False):
    """Single-tone sweep at centre_hz and tuning code `code` on the circuit that env names.

    The resonator is replaced by its impedance at centre_hz at the corner's temperature, so
    harmonics see that equivalent network and not the resonator. c is per V^2 of the
    differential source EMF amplitude, and G0 is the gain from that EMF to the differential
    output. G0 carries the transient's phase error (about 2 degrees at 30 steps a period),
    and ac_gain is the same gain from an AC run without it. A compression or triode point
    that the sweep does not reach reads NaN, with the reason in `unresolved`, so that the
    fit stays usable.

    With weak_only the sweep climbs WORKERS levels at a time and stops at the first level
    whose gain has left the weakly nonlinear range, which gives the cubic of the whole sweep
    from fewer and cheaper levels.
    """
    folder = pathlib.Path(folder)
    levels = np.sort(np.asarray(levels_dbm, dtype=float))
    impedance = resonator_impedance(env, centre_hz, folder / "resonator")
    network = equivalent(impedance, centre_hz)
    small_signal = ac_gain(env, code, centre_hz, network, folder / "ac")

    def one(level):
        return level_run(env, code, centre_hz, network, level, folder / f"level_{level:+g}dbm", settle_s, periods,
                         steps_per_period)

    def gains_of(found):
        return [found[level][0]["vout"] / found[level][0]["vemf"] for level in sorted(found)]

    def changes(found):
        gains = gains_of(found)
        return [abs(gain / gains[0] - 1) for gain in gains]

    def strong(found):
        return max(changes(found)) > WEAK_LIMIT

    def next_likely_strong(found, level):
        top = max(found)
        return changes(found)[-1] * (emf_amplitude(level) / emf_amplitude(top)) ** 2 > WEAK_LIMIT

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = {}
        pending = list(levels)

        # A level that the cubic alone predicts past the weak range runs by itself, since
        # it is likely the last one needed.
        def climb():
            while pending and not (weak_only and found and strong(found)):
                count = WORKERS if weak_only else len(pending)
                if weak_only and found and next_likely_strong(found, pending[0]):
                    count = 1
                part = pending[:count]
                del pending[:count]
                found.update(zip(part, pool.map(one, part)))

        climb()

        # A circuit that is already compressing at the lowest level gets three more levels
        # below it, once, so that the cubic is still sized from weak levels.
        try:
            cubic_fit([emf_amplitude(level) for level in sorted(found)], gains_of(found))
        except CompressionError:
            extra = levels[0] - np.array(EXTRA_BELOW_DB)
            found.update(zip(extra, pool.map(one, extra)))
            climb()
    levels = np.array(sorted(found))
    results = [found[level] for level in levels]

    emf = np.array([emf_amplitude(level) for level in levels])
    tones = [tone for tone, _ in results]
    gains = np.array([tone["vout"] / tone["vemf"] for tone in tones])
    follower_gains = np.array([tone["vout"] / tone["vx"] for tone in tones])
    x_amplitude = np.array([abs(tone["vx"]) / 2 for tone in tones])
    follower_margin = least_margin([margins["follower_p"] for _, margins in results],
                                   [margins["follower_n"] for _, margins in results])
    sink_margin = least_margin([margins["sink_p"] for _, margins in results],
                               [margins["sink_n"] for _, margins in results])

    fit = cubic_fit(emf, gains)
    real_fit = real_cubic_fit(emf, gains)

    # points within the sweep
    unresolved = {}

    def point(name, measure):
        try:
            return measure()
        except CompressionError as error:
            unresolved[name] = str(error)
            return float("nan")

    # The whole circuit's drop in dB grows nearly in proportion to the input power, so its
    # 1 dB point is interpolated in power. Against a sweep of 3 to 4 dB steps this agreed
    # within 0.05 dB, where interpolation in dBm was 0.3 dB off. The follower's drop follows
    # its own input swing, so its 1 dB point is found in x amplitude and then placed in level.
    # At fast_cold x hardly grows from -6 to -4 dBm, which leaves that level loose by 2 dB
    # while the amplitude holds within 5 mV.
    power_mw = 10 ** (levels / 10)
    p1db = point("p1db_dbm", lambda: 10 * np.log10(compression_point(power_mw, gains)))
    if np.all(np.diff(x_amplitude) > 0):
        follower_p1db_v = point("follower_p1db", lambda: compression_point(x_amplitude, follower_gains))
    else:
        unresolved["follower_p1db"] = "the swing at x does not grow with every level"
        follower_p1db_v = float("nan")
    follower_p1db = float(np.interp(np.log(follower_p1db_v), np.log(x_amplitude), levels))

    return Compression(
        centre_hz=centre_hz, code=code, resonator_ohm=impedance, levels_dbm=levels, emf_v=emf, gains=gains,
        follower_gains=follower_gains, x_amplitude_v=x_amplitude, follower_margin_v=follower_margin,
        sink_margin_v=sink_margin, ac_gain=small_signal, g0=fit.g0, c=fit.c, real_c=real_fit.c,
        fit_levels_dbm=levels[fit.levels], cubic_iip3_dbm=fit.iip3_dbm,
        real_cubic_iip3_dbm=real_fit.iip3_dbm, p1db_dbm=p1db,
        follower_p1db_dbm=follower_p1db, follower_p1db_mv=1000 * follower_p1db_v,
        follower_triode_dbm=point("follower_triode_dbm",
                                  lambda: available_power_dbm(first_crossing(emf, follower_margin))),
        sink_triode_dbm=point("sink_triode_dbm", lambda: available_power_dbm(first_crossing(emf, sink_margin))),
        unresolved=unresolved)


def main():
    env = environment()
    centre = find_centre(centre_search(env))
    result = compression(env, centre.code, centre.frequency_hz, env["folder"] / "compression")
    if result.unresolved:
        raise BenchError("; ".join(f"{name}: {reason}" for name, reason in result.unresolved.items()))

    figure("cubic_iip3_dbm", result.cubic_iip3_dbm)
    figure("real_cubic_iip3_dbm", result.real_cubic_iip3_dbm)
    figure("cubic_phase_deg", result.cubic_phase_deg)
    figure("p1db_dbm", result.p1db_dbm)
    figure("follower_p1db_dbm", result.follower_p1db_dbm)
    figure("follower_p1db_mv", result.follower_p1db_mv)
    figure("follower_triode_dbm", result.follower_triode_dbm)
    figure("sink_triode_dbm", result.sink_triode_dbm)
    figure("g0_ac_error_db", abs(20 * np.log10(abs(result.g0 / result.ac_gain))))
    figure("centre_mhz", result.centre_hz / 1e6)
    return 0


if __name__ == "__main__":
    run(main, "compression")
