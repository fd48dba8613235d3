"""Loop gain of the core at M8's gate by Tian's method, and its phase margin."""
import math

import numpy as np

from .core import netlist, run
from .kit import SizingError

# the sweep reaches well below the lowest unity-gain frequency and well above the highest
START_HZ = 10.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 40

# at the start of the sweep the loop must be negative feedback with some gain
LEAST_DC_GAIN_DB = 20.0
DC_PHASE_DEG = 45.0


def return_ratio(vx, vy, iz):
    """Tian's return ratio from the two injections at one break.

    The break has a voltage source from the driving side x to the loaded side y (v(y) - v(x) is
    the injected voltage) and a current source of 1 A into x. vx and vy are the voltages of the
    voltage-injection run; iz is the current through the voltage source (from y to x, as ngspice
    gives it) in the current-injection run. Tv = -vx / vy and Ti = -ix / iy, with iy the current
    into the loaded side and ix the current out of the driving side, give
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    vx, vy, iz = (np.asarray(value, dtype=complex) for value in (vx, vy, iz))
    if np.any(vy == 0) or np.any(iz == 0):
        raise SizingError("a probe run gave no signal on the loaded side of the break")
    voltage_ratio = -vx / vy
    into_load = -iz
    out_of_driver = into_load - 1.0
    current_ratio = -out_of_driver / into_load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise SizingError("the two injections give no return ratio")
    return (voltage_ratio * current_ratio - 1) / denominator


def margins(frequency, ratio):
    """Phase margin at every unity-gain crossing (the least is taken), the first crossing
    frequency and the gain at the start of the sweep, from a return ratio that is positive
    for negative feedback."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.size < 3 or frequency.size != ratio.size:
        raise SizingError(f"a loop sweep of {frequency.size} frequencies and {ratio.size} "
                          "points cannot be read")
    if not np.all(np.isfinite(ratio)) or not np.all(np.diff(frequency) > 0):
        raise SizingError("the loop sweep holds a value that is not finite or not rising")
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if not gain[0] >= LEAST_DC_GAIN_DB:
        raise SizingError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.1f} dB, less "
                          f"than {LEAST_DC_GAIN_DB:g} dB")
    if not abs(phase[0]) <= DC_PHASE_DEG:
        raise SizingError(f"the loop phase at {frequency[0]:g} Hz is {phase[0]:.0f} degrees, "
                          "so it is no negative feedback there")
    crossings = np.nonzero((gain[:-1] >= 0) != (gain[1:] >= 0))[0]
    if crossings.size == 0:
        raise SizingError(f"the loop gain does not cross 0 dB below {frequency[-1]:g} Hz")
    found = []
    for index in crossings:
        share = gain[index] / (gain[index] - gain[index + 1])
        log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1]
                                                                    / frequency[index])
        found.append((10 ** log_f, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return {"pm": min(pm for _, pm in found), "unity": found[0][0], "dc_gain": float(gain[0]),
            "crossings": len(found)}


def _control():
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}\n"
    return ("op\nset wr_singlescale\n"
            "alter Vlp acmag=1\nalter Ilp acmag=0\n" + sweep
            + "let vx_re = real(v(g8))\nlet vx_im = imag(v(g8))\n"
            "let vy_re = real(v(g8m))\nlet vy_im = imag(v(g8m))\n"
            "wrdata voltage.txt vx_re vx_im vy_re vy_im\n"
            "alter Vlp acmag=0\nalter Ilp acmag=1\n" + sweep
            + "let iz_re = real(i(Vlp))\nlet iz_im = imag(i(Vlp))\n"
            "wrdata current.txt iz_re iz_im\n")


def loop_gain(devices, corner, load, guess, header=None):
    """Frequencies and return ratio of the core's loop, broken at M8's gate."""
    body = netlist(devices, corner, load, loop_probe=True)
    name = f"core-loop-{load * 1e6:g}u-{corner.name}"
    _, tables = run(devices, corner, body, guess, _control(), name, header,
                    ["voltage.txt", "current.txt"])
    voltage, current = tables["voltage.txt"], tables["current.txt"]
    if voltage.shape[1] != 5 or current.shape[1] != 3 or voltage.shape[0] != current.shape[0]:
        raise SizingError(f"{name}: the probe runs wrote {voltage.shape} and {current.shape} "
                          "tables, not one sweep each")
    if not np.allclose(voltage[:, 0], current[:, 0]):
        raise SizingError(f"{name}: the two probe runs swept different frequencies")
    ratio = return_ratio(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                         current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], ratio


def phase_margin(devices, corner, load, guess, header=None):
    frequency, ratio = loop_gain(devices, corner, load, guess, header)
    return margins(frequency, ratio)
