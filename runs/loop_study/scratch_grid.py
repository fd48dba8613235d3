import sys, json, itertools
from concurrent.futures import ProcessPoolExecutor
sys.path.insert(0, "runs/loop_study")
import os
os.environ.setdefault("PDK", "ihp-sg13g2")

def one(args):
    c, over = args
    from scratch_core import P, op, loop, step
    p = dict(P); p.update(over)
    try:
        o0 = op(c, 0.0, p)
        pms = [loop(c, ld, p)["pm"] for ld in (0, 50e-6, 500e-6)]
        s = step(c, p)
        return c, over, dict(iq=o0["iq"]*1e6, pm=pms, under=s["under"], over=s["over"], ring=s["ring"],
                             imi=o0.get("imi", 0), ipd=o0.get("ipd", 0))
    except Exception as e:
        return c, over, dict(err=str(e)[-200:])

if __name__ == "__main__":
    corners = sys.argv[1].split(",")
    configs = json.loads(sys.argv[2])
    jobs = [(c, cfg) for cfg in configs for c in corners]
    with ProcessPoolExecutor(8) as pool:
        for c, over, r in pool.map(one, jobs):
            if "err" in r:
                print(c, json.dumps(over), "ERR", r["err"].replace("\n", " ")[:150]); continue
            print(f"{c:8s} {json.dumps(over):70s} iq={r['iq']:.2f} pm={r['pm'][0]:.0f}/{r['pm'][1]:.0f}/{r['pm'][2]:.0f} "
                  f"under={r['under']:.1f} over={r['over']:.1f} ring={r['ring']:.2f} imi={r['imi']:.0f}n ipd={r['ipd']:.0f}n", flush=True)
