import sys, json, os
from concurrent.futures import ProcessPoolExecutor

def one(args):
    name, variant = args
    os.environ["SIGNOFF_DIR"] = f"build/loop_study"
    from andrailkit.sizing import analysis, core, design
    from andrailkit.sizing.kit import corner_named
    from andrailkit.sizing.tables import read_sizes
    orig = core.netlist
    def patched(*a, **k):
        body = orig(*a, **k)
        lines = []
        for text in body.splitlines():
            if text.startswith("XMF1 "):
                w, l = variant["mf1"]
                if variant.get("stack"):
                    lines.append(f"XMF1 inv gx mf mf sg13_lv_pmos w={w}u l={l}u ng=1")
                    lines.append(f"XMF8 mf gx vdd_pass vdd_pass sg13_lv_pmos w={w}u l={l}u ng=1")
                else:
                    lines.append(f"XMF1 inv gx vdd_pass vdd_pass {variant.get('model','sg13_lv_pmos')} w={w}u l={l}u ng=1")
                continue
            lines.append(text)
        return "\n".join(lines) + "\n"
    core.netlist = patched
    import andrailkit.sizing.loop as loop, andrailkit.sizing.step as step
    loop.netlist = patched; step.netlist = patched
    devices = read_sizes()
    for d, ch in variant.get("dev", {}).items():
        devices = design.with_size(devices, d, **ch)
    try:
        v = analysis.at_corner(devices, corner_named(name)).values
    except Exception as e:
        return name, variant, str(e).splitlines()[0][:200]
    loads = v["core"]["loads"]; s = v["core"]["step"]; idle = loads[0.0]
    return name, variant, (f"iq={max(f['iq'] for f in loads.values())*1e6:.2f} psr={max(f['psr'] for f in loads.values()):.1f} "
                           f"pm={'/'.join(str(round(loads[k]['pm'])) for k in sorted(loads))} under={s['undershoot']*1e3:.1f} over={s['overshoot']*1e3:.1f} "
                           f"ring={s['ringing']*1e3:.2f} inv={idle['iinverter']*1e9:.0f}n pd={idle['ipulldown']*1e9:.0f}n gx={idle['gx']:.3f}")

if __name__ == "__main__":
    corners = sys.argv[1].split(","); variants = json.loads(sys.argv[2])
    with ProcessPoolExecutor(int(os.environ.get("JOBS", 5))) as pool:
        for name, variant, line in pool.map(one, [(c, v) for v in variants for c in corners]):
            print(f"{name:8s} {json.dumps(variant):60s} {line}", flush=True)
