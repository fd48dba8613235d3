"""The load step of the core: 0 to 500 uA in 1 us, held, and back."""
import numpy as np

from .core import STEP_END, STEP_RELEASE, STEP_START, netlist, run
from .kit import SizingError

MAX_STEP = 5e-9
REST_WINDOW = 0.5e-6      # VOUT before the step is its mean over this time
RING_WINDOW = 5e-6        # the ringing is VOUT's swing over the last this long


def step_figures(time, vout):
    """Undershoot, settled drop, overshoot and dip after the release, and ringing of one step
    run."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    end, release = STEP_END, STEP_RELEASE
    if time.size < 10 or time.size != vout.size:
        raise SizingError(f"a step run of {time.size} times and {vout.size} values cannot be read")
    if not np.all(np.isfinite(vout)) or not np.all(np.diff(time) > 0):
        raise SizingError("the step run holds a value that is not finite or a time that does "
                          "not rise")
    if time[0] > STEP_START - REST_WINDOW or time[-1] < end * (1 - 1e-6):
        raise SizingError(f"the step run spans {time[0]:g} to {time[-1]:g} s, not 0 to {end:g} s")

    def window(start, stop):
        chosen = (time >= start) & (time <= stop)
        if np.count_nonzero(chosen) < 2:
            raise SizingError(f"the step run holds no points from {start:g} to {stop:g} s")
        return vout[chosen]

    rest = float(np.mean(window(STEP_START - REST_WINDOW, STEP_START)))
    held = window(STEP_START, release)
    settled = float(np.interp(release, time, vout))
    after = window(release, end)
    tail = window(end - RING_WINDOW, end)
    return {"rest": rest, "undershoot": rest - float(np.min(held)), "drop": rest - settled,
            "overshoot": float(np.max(after)) - float(tail[-1]),
            "dip_after_release": float(tail[-1]) - float(np.min(after)),
            "ringing": float(np.max(tail) - np.min(tail))}


def load_step(devices, corner, low, high, guess, header=None):
    """The step figures of the core from low to high load and back."""
    body = netlist(devices, corner, low, step=high)
    name = f"core-step-{high * 1e6:g}u-{corner.name}"
    control = (f"tran 1n {STEP_END:g} 0 {MAX_STEP:g}\nset wr_singlescale\n"
               "wrdata step.txt v(vout)\n")
    _, tables = run(devices, corner, body, guess, control, name, header, ["step.txt"])
    data = tables["step.txt"]
    if data.shape[1] != 2:
        raise SizingError(f"{name}: step.txt holds {data.shape[1]} columns, not time and VOUT")
    return step_figures(data[:, 0], data[:, 1])
