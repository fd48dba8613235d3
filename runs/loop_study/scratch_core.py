import sys, math, os
import numpy as np
from andrailkit.sizing import analysis, core, probe
from andrailkit.sizing.kit import corner_named
from andrailkit.sizing.tables import read_sizes
from andrailkit.sizing.ngspice import run_deck, figures
from andrailkit.sizing.probe import _deck

P = dict(rm=20e3, cm=46.0, cc=41.0, bleed_top=(8.0, 7), bleed_bot=(7.0, 2), ck=26.0, ch=16.0,
         mf1=(1.5, 0.25), mf2=(4.0, 1.0), mf3=(0.15, 1.0), mf4=(3.0, 0.5), mf5=(2.0, 0.25),
         mf6=(0.5, 4.0), mf7=(0.5, 2.0), md4=(1.0, 1.0), md5=(0.15, 10.0), slowgate="vbn", fast=True, mf1model="sg13_lv_pmos")

def extra(p):
    rm_l = p["rm"] / 260 * 0.5
    s = (f"XRM d7 rm 0 rppd w=0.5e-6 l={rm_l:.4g}e-6\n"
         f"XCM rm vout cap_cmim w={p['cm']}e-6 l={p['cm']}e-6\n"
         f"XCC vout r11 cap_cmim w={p['cc']}e-6 l={p['cc']}e-6\n")
    bt, bb = p["bleed_top"], p["bleed_bot"]
    s += (f"XMB2 vout vbn rb 0 sg13_lv_nmos w={bt[0]*bt[1]}u l=4u ng={bt[1]}\n"
          f"XMB1 rb vbn 0 0 sg13_lv_nmos w={bb[0]*bb[1]}u l=4u ng={bb[1]}\n")
    if not p["fast"]:
        return s
    s += ("XMD1 gx vc2 vout vout sg13_hv_pmos w=40u l=0.5u ng=4\n"
          "XMD2 gx gh 0 0 sg13_hv_nmos w=6u l=4u ng=12\n"
          f"XMD4 dx dx gx gx sg13_lv_pmos w={p['md4'][0]}u l={p['md4'][1]}u ng=1\n"
          "XMD3 dx dx 0 0 sg13_hv_nmos w=0.5u l=4u ng=1\n")
    if p['slowgate'] == "sym":
        s += (f"XMD5a sm sm dx sm sg13_lv_pmos w={p['md5'][0]}u l={p['md5'][1]}u ng=1\n"
              f"XMD5b sm sm gh sm sg13_lv_pmos w={p['md5'][0]}u l={p['md5'][1]}u ng=1\nLtie3 dx sm 1e9\n")
    for k in range(0 if p['slowgate'] == "sym" else p.get('slowunits', 4)):
        a = "dx" if k == 0 else f"s{k}"
        b = "gh" if k == p.get('slowunits', 4) - 1 else f"s{k+1}"
        g = a if p['slowgate'] == "own" else p['slowgate']
        s += f"XMD5{k} {b} {g} {a} dx sg13_lv_pmos w={p['md5'][0]}u l={p['md5'][1]}u ng=1\n"
    s += (f"XCH gh 0 cap_cmim w={p['ch']}e-6 l={p['ch']}e-6\nLtie2 dx gh 1e9\n"
          f"Vami {p.get('misrc', 'vdd_pass')} mis 0\nXMF1 inv gx mis vdd_pass {p['mf1model']} w={p['mf1'][0]}u l={p['mf1'][1]}u ng=1\n"
          f"XMF2 inv vbn 0 0 sg13_lv_nmos w={p['mf2'][0]}u l={p['mf2'][1]}u ng=1\n"
          f"XMF3 inv inv 0 0 sg13_lv_nmos w={p['mf3'][0]}u l={p['mf3'][1]}u ng=1\n"
          f"Vamf4 d7 d7f 0\nXMF4 d7f inv ck 0 sg13_lv_nmos w={p['mf4'][0]}u l={p['mf4'][1]}u ng=1\n"
          f"XMF5 inv ck 0 0 sg13_lv_nmos w={p['mf5'][0]}u l={p['mf5'][1]}u ng=1\n"
          f"XMF6 ck vbn 0 0 sg13_lv_nmos w={p['mf6'][0]}u l={p['mf6'][1]}u ng=1\n"
          f"XMF7 ck inv 0 0 sg13_lv_nmos w={p['mf7'][0]}u l={p['mf7'][1]}u ng=1\n"
          f"XCK ck 0 cap_cmim w={p['ck']}e-6 l={p['ck']}e-6\n")
    return s

def setup(cname, load, p, probe_loop=False):
    corner = corner_named(cname)
    devices = read_sizes()
    bias, bd = analysis.bias_current(devices, corner)
    values = {"bias": bias, **bd}
    f = analysis.operating(devices, corner, bias, load)
    guess = analysis._guess(corner, values, f)
    body = core.netlist(devices, corner, load)
    if probe_loop:
        body = body.replace("XM8 vout g8 ", "XM8 vout g8m ")
        body += "Vlp g8m g8 0 ac 0\nIlp 0 g8 0 ac 0\n"
    body += extra(p)
    nodes = core.full_guess(guess, corner.vdd, core.units(devices))
    if p["fast"]:
        nodes.update({"gx": 0.95, "dx": 0.55, "gh": 0.55, "inv": 0.02, "ck": 0.01, "rb": 0.1,
                      **{f"s{k}": 0.55 for k in range(1, 4)}, "sm": 0.55})
    nodes["rm"] = nodes["d7"]
    return corner, devices, body + core._nodesets(nodes) + core.NEWTON

OPV = "vout vc2 d7 g8 gx dx gh inv ck rb".split()

def op(cname, load, p):
    corner, devices, body = setup(cname, load, p)
    names = OPV if p["fast"] else [v for v in OPV if v in ("vout","vc2","d7","g8","rb")]
    ctl = "op\n" + "".join(f"let {n}_v = v({n})\n" for n in names) + \
        "let isup = -(i(Vbias)+i(Vclamp)+i(Vpass))\n" + ("let imi=i(Vami)*1e9\nlet ipd=i(Vamf4)*1e9\nprint imi ipd\n" if p["fast"] else "") + "print " + " ".join(n+"_v" for n in names) + " isup\n"
    out, _ = run_deck(_deck("x", core.header_for(corner), body, ctl), f"x-op-{cname}")
    assert "Transient op" not in out
    vals = figures(out, [n+"_v" for n in names] + ["isup"] + (["imi", "ipd"] if p["fast"] else []), "x")
    vals["iq"] = vals["isup"] - load
    return vals

def loop(cname, load, p):
    corner, devices, body = setup(cname, load, p, probe_loop=True)
    ctl = ("op\nset wr_singlescale\n"
           "alter Vlp acmag=1\nalter Ilp acmag=0\nac dec 20 10 1e9\n"
           "let vx1r=real(v(g8))\nlet vx1i=imag(v(g8))\nlet vy1r=real(v(g8m))\nlet vy1i=imag(v(g8m))\n"
           "wrdata v.txt vx1r vx1i vy1r vy1i\n"
           "alter Vlp acmag=0\nalter Ilp acmag=1\nac dec 20 10 1e9\n"
           "let ivr=real(i(Vlp))\nlet ivi=imag(i(Vlp))\nwrdata i.txt ivr ivi\n")
    out, t = run_deck(_deck("x", core.header_for(corner), body, ctl), f"x-loop-{cname}", ["v.txt", "i.txt"])
    assert "Transient op" not in out
    v, i = t["v.txt"], t["i.txt"]
    f = v[:, 0]
    vx = v[:, 1] + 1j * v[:, 2]; vy = v[:, 3] + 1j * v[:, 4]
    iv = i[:, 1] + 1j * i[:, 2]
    tv = -vx / vy
    iy = -iv; ix = iy - 1
    ti = -ix / iy
    T = (tv * ti - 1) / (tv + ti + 2)
    mag = 20 * np.log10(np.abs(T)); ph = np.unwrap(np.angle(T)) * 180 / math.pi
    k = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(k) == 0:
        return dict(dc=mag[0], pm=float('nan'))
    k = k[0]
    fr = mag[k] / (mag[k] - mag[k + 1])
    fu = 10 ** (math.log10(f[k]) + fr * (math.log10(f[k + 1]) - math.log10(f[k])))
    pm = 180 + ph[k] + fr * (ph[k + 1] - ph[k])
    return dict(dc=mag[0], fu=fu, pm=pm, ncross=len(np.nonzero(np.diff(np.sign(mag)))[0]))

def step(cname, p, t0=2e-6, edge=1e-6, hold=20e-6):
    corner, devices, body = setup(cname, 0.0, p)
    body = body.replace("Iload vout 0 0\n", f"Iload vout 0 pwl(0 0 {t0} 0 {t0+edge} 500u {t0+edge+hold} 500u {t0+2*edge+hold} 0)\n")
    tend = t0 + 2 * edge + hold + 20e-6
    ctl = (f"tran 2n {tend} 0 5n\n"
           f"meas tran v0 find v(vout) at={t0*0.99}\n"
           f"meas tran vlow min v(vout) from={t0} to={t0+edge+hold}\n"
           f"meas tran vset find v(vout) at={t0+edge+hold}\n"
           f"meas tran vhigh max v(vout) from={t0+edge+hold} to={tend}\n"
           f"meas tran vend find v(vout) at={tend*0.999}\n"
           f"meas tran rmax max v(vout) from={tend-8e-6} to={tend}\n"
           f"meas tran rmin min v(vout) from={tend-8e-6} to={tend}\n"
           "let under=(v0-vlow)*1e3\nlet over=(vhigh-vend)*1e3\nlet ring=(rmax-rmin)*1e3\nlet drop=(v0-vset)*1e3\nprint under over ring drop\n")
    out, _ = run_deck(_deck("x", core.header_for(corner), body, ctl), f"x-step-{cname}")
    assert "Transient op" not in out
    return figures(out, ["under", "over", "ring", "drop"], "x")

def wave(cname, p, t0=2e-6, edge=1e-6, hold=20e-6, nodes=("vout","d7","g8","gx","inv","ck","r11")):
    corner, devices, body = setup(cname, 0.0, p)
    body = body.replace("Iload vout 0 0\n", f"Iload vout 0 pwl(0 0 {t0} 0 {t0+edge} 500u {t0+edge+hold} 500u {t0+2*edge+hold} 0)\n")
    tend = t0 + 2 * edge + hold + 20e-6
    names = [n for n in nodes if p["fast"] or n not in ("gx","inv","ck")]
    ctl = (f"tran 2n {tend} 0 5n\nset wr_singlescale\nlinearize\n" + "wrdata w.txt " + " ".join(f"v({n})" for n in names) + "\n")
    out, t = run_deck(_deck("x", core.header_for(corner), body, ctl), f"x-wave-{cname}", ["w.txt"])
    return names, t["w.txt"]
