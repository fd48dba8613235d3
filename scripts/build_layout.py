# run inside klayout -zz -r, with -rd out=FOLDER
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from andrailkit.layout.samples import SAMPLES, build_sample  # noqa: E402

folder = globals().get("out", "build/gds")
os.makedirs(folder, exist_ok=True)
for name in SAMPLES:
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout, sample = build_sample(name, layout)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"{path}: {sample.bbox.width} x {sample.bbox.height} um, fingers {sample.fingers}")
