"""Variants of the committed device table through the core as drawn, one corner a worker.

    PYTHONPATH=src python scripts/loop_study.py CORNERS VARIANTS [--jobs N]

CORNERS is a comma-separated list of corner names, VARIANTS a JSON list of
{device: {field: value}} changes to the committed table, for example '[{}, {"MD4": {"w": 0.5}}]'.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor

from andrailkit.sizing import analysis
from andrailkit.sizing.design import with_size
from andrailkit.sizing.kit import SizingError, corner_named
from andrailkit.sizing.tables import read_sizes


def figures(job):
    name, changes = job
    devices = read_sizes()
    for device, change in changes.items():
        devices = with_size(devices, device, **change)
    try:
        values = analysis.at_corner(devices, corner_named(name)).values
    except SizingError as error:
        return name, changes, str(error).splitlines()[0]
    loads = values["core"]["loads"]
    idle = loads[min(loads)]
    stepped = values["core"]["step"]
    margins = " / ".join(f"{loads[load]['pm']:.0f}" for load in sorted(loads))
    return name, changes, (
        f"Iq {max(f['iq'] for f in loads.values()) * 1e6:.2f} uA, "
        f"PSR {max(f['psr'] for f in loads.values()):.1f} dB, "
        f"PM {margins} deg, "
        f"undershoot {stepped['undershoot'] * 1e3:.1f} mV, overshoot "
        f"{stepped['overshoot'] * 1e3:.1f} mV, ringing {stepped['ringing'] * 1e3:.2f} mV, "
        f"inverter {idle['iinverter'] * 1e9:.0f} nA, pull-down {idle['ipulldown'] * 1e9:.0f} nA, "
        f"GX {idle['gx'] * 1e3:.0f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("corners")
    parser.add_argument("variants")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    variants = json.loads(args.variants)
    jobs = [(name, changes) for changes in variants for name in args.corners.split(",")]
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for name, changes, line in pool.map(figures, jobs):
            print(f"{name:8s} {json.dumps(changes)}: {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
