"""The probes' figures against a second simulation or a hand calculation, at one point each."""
import math

import numpy as np
import pytest

from andrailkit.sizing import analysis, kit, probe
from andrailkit.sizing.design import M19_OPTION, table
from andrailkit.sizing.ngspice import figures, run_deck
from andrailkit.sizing.tables import read_sizes

TT = kit.Corner("tt", "tt", 27.0)


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def operating_point(device, w, l, vgs, vds, corner=TT):
    """gm, gds and ids that the PSP model itself reports at one bias point."""
    sign = kit.check_device(device)
    body = (f"Vd d 0 {sign * vds:.6g}\nVg g 0 {sign * vgs:.6g}\n"
            f"XM1 d g 0 0 {device} w={w:.6g}u l={l:.6g}u ng=1\n")
    inner = f"@n.xm1.n{device}"
    control = (f"op\nlet gm = {inner}[gm]\nlet gds = {inner}[gds]\nlet ids = abs({inner}[ids])\n"
               "print gm gds ids\n")
    deck = f"* op\n{kit.model_header(corner)}{body}.control\nset num_threads=1\n{control}.endc\n.end\n"
    output, _ = run_deck(deck, f"op-{device}")
    return figures(output, ["gm", "gds", "ids"], "op")


@pytest.mark.parametrize("device, w, l, current", [("sg13_lv_pmos", 2.0, 0.5, 0.5e-6),
                                                    ("sg13_lv_nmos", 2.0, 4.0, 0.5e-6),
                                                    ("sg13_hv_pmos", 10.0, 0.5, 0.5e-6)])
def test_n_and_lambda_against_the_models_own_gm_and_gds(device, w, l, current):
    # n from the slope of ln Id against VG (probe) and from Id / (gm VT) of the model's op point;
    # lambda from the slope of the drain sweep (probe) and from gds / Id of the op point
    found = probe.params(device, w, l, TT, current, 0.6)
    op = operating_point(device, w, l, found.vgs, 0.6)
    assert op["ids"] == pytest.approx(current, rel=0.01)
    assert found.n == pytest.approx(op["ids"] / (op["gm"] * found.vt), rel=0.02)
    assert found.lam == pytest.approx(op["gds"] / op["ids"], rel=0.05)
    assert 1.0 < found.n < 2.5


def test_vdsat_in_weak_inversion_is_three_thermal_voltages():
    # deep in weak inversion Id follows 1 - exp(-VDS/VT); 95 % of it is reached at VT ln 20.
    # A PMOS serves: the lv NMOS's output conductance in weak inversion (lambda near 0.5 /V
    # at L = 4 um) blurs the knee, and its probe gives 113 mV at 20 nA and 10 / 4 um.
    found = probe.params("sg13_lv_pmos", 10.0, 4.0, TT, 20e-9, 0.6)
    assert found.vdsat == pytest.approx(found.vt * math.log(20), rel=0.15)


def test_cmim_against_hand_calculation():
    # cap_typ: 1.5 fF/um2 x 37 x 37 um + 40 aF/um x 4 x 37 um = 2.0594 pF
    assert probe.cmim_capacitance(37.0, 37.0, TT) == pytest.approx(2.0594e-12, rel=0.005)


def test_string_and_filter_corner_against_an_ac_sweep():
    # second simulation: the -3 dB frequency of the string driving a cap_cmim of 37 x 37 um
    resistance = probe.string_resistance("sg13_lv_pmos", 0.15, 4.0, 5, TT, 0.7)
    capacitance = probe.cmim_capacitance(37.0, 37.0, TT)
    body = "Va n0 0 0.7 ac 1\n"
    for unit in range(5):
        body += f"XR{unit} n{unit} n{unit} n{unit + 1} n0 sg13_lv_pmos w=0.15u l=4u ng=1\n"
    body += "XC1 n5 0 cap_cmim w=37e-6 l=37e-6\n"
    control = "ac dec 50 1e-4 10\nmeas ac f3db when vm(n5)=0.70711 fall=1\n"
    deck = (f"* rc\n{kit.model_header(TT)}{kit.passive_header(TT)}{body}"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")
    output, _ = run_deck(deck, "rc")
    swept = figures(output, ["f3db"], "rc")["f3db"]
    assert swept == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=0.05)


def test_gate_current_and_leakage_scale_with_area_and_width():
    small = probe.gate_current_per_um2("sg13_lv_pmos", 1.0, 1.0, TT, 0.0, 1.2, 1.2, 1.2)
    large = probe.gate_current_per_um2("sg13_lv_pmos", 4.0, 2.0, TT, 0.0, 1.2, 1.2, 1.2)
    assert large == pytest.approx(small, rel=0.15)
    assert small > 0
    # M8's leakage is its leakage per um of one 5 um finger times its width: check that against
    # the current of four such fingers in one instance
    per_um = probe.off_leakage_per_um("sg13_lv_pmos", 5.0, 0.2, TT, 0.15)
    four = probe.drain_current("sg13_lv_pmos", 5.0, 0.2, TT, 0.0, 0.15, ng=4)
    assert four == pytest.approx(per_um * 20.0, rel=0.02)


def test_thick_oxide_gates_carry_no_current_in_the_kit_models():
    # the filter offset budget rests on this; a model update that adds gate current fails here
    assert probe.gate_current("sg13_hv_pmos", 10.0, 0.5, TT, 0.7, 1.1, 0.5, 1.1, ng=4) == 0.0
    assert probe.gate_current("sg13_lv_pmos", 10.0, 0.5, TT, 0.7, 1.1, 0.5, 1.1, ng=4) > 1e-15


def clamp_deck(devices, corner, bias, drain7):
    """M5 and M6 as a diode-connected composite at I5, M7 at I7 with its gate on VC1."""
    parts = table(devices)

    def instance(name, drain, gate, source, bulk):
        device = parts[name]
        return (f"X{name} {drain} {gate} {source} {bulk} {device.model} "
                f"w={device.width:.6g}u l={device.l:.6g}u ng={device.ng}\n")

    body = (f"Vdd vdd 0 {corner.vdd}\n" + instance("M5", "mid", "vc1", "vdd", "vdd")
            + instance("M6", "vc1", "vc1", "mid", "vdd") + f"I5 vc1 0 {bias}\n"
            + instance("M7", "d7", "vc1", "out", "out") + f"I7 vdd out {bias}\n"
            + f"Vd7 d7 0 {drain7:.6g}\n")
    control = "op\nlet dropout = v(vdd) - v(out)\nlet vsd7 = v(out) - v(d7)\nprint dropout vsd7\n"
    deck = f"* clamp\n{kit.model_header(corner)}{body}.control\nset num_threads=1\n{control}.endc\n.end\n"
    output, _ = run_deck(deck, f"clamp-{drain7:.3f}")
    return figures(output, ["dropout", "vsd7"], "clamp")


def test_dropout_against_a_simulation_of_the_clamp():
    # the dropout is VSG5 - VSG7 with VC2 = VC1; simulated with the committed sizes at tt
    devices = read_sizes()
    bias = 0.5e-6
    found = analysis.clamp(devices, TT, analysis.Branches.nominal(bias), 500e-6)
    drain7 = TT.vdd - found["vsg8"] - found["vsg9"]
    simulated = clamp_deck(devices, TT, bias, drain7)
    assert simulated["dropout"] == pytest.approx(found["dropout"], abs=0.005)
    assert simulated["vsd7"] == pytest.approx(found["vsd7"], abs=0.005)

    # the CLM term's sense: a larger VSD7 raises the dropout by n lambda VT per volt
    lower = clamp_deck(devices, TT, bias, drain7 - 0.2)
    slope = (lower["dropout"] - simulated["dropout"]) / (lower["vsd7"] - simulated["vsd7"])
    expected = found["n_clamp"] * found["lam7"] * probe.thermal_voltage(TT.temp)
    assert slope > 0
    assert slope == pytest.approx(expected, rel=0.3)


def test_bias_core_against_equation_8_with_its_own_voltages():
    # I_B = VSD3 / R3 with R3 of equation 8: mu Cox S3 (VSG1 - |Vth3| - VSD3 / 2)
    devices = read_sizes()
    current, detail = analysis.bias_current(devices, TT)
    m3 = table(devices)["M3"]
    hand = detail["vsd3"] * detail["mu_cox3"] * m3.aspect * (
        detail["vsg1"] - detail["vth3"] - 0.5 * detail["vsd3"])
    assert current == pytest.approx(hand, rel=0.15)
    assert detail["bias_eq8"] == pytest.approx(hand, rel=1e-9)
    # equation 9 stands beside it, higher because it drops VSD3 / 2 from M3's overdrive
    assert detail["bias_eq9"] > current


def test_bias_core_with_no_stable_point_in_its_sweep_fails():
    parts = table(read_sizes())
    with pytest.raises(kit.SizingError, match="one stable point"):
        probe.bias_loop(parts["M1"], parts["M4"], parts["M2"], parts["M3"], TT, low=2e-6,
                        high=4e-6)


def test_bias_core_refuses_an_nmos():
    parts = table(read_sizes())
    with pytest.raises(ValueError, match="must be a PMOS"):
        probe.bias_loop(parts["M1"], parts["M4"], parts["M15"], parts["M3"], TT)


def test_settling_of_the_precharge_against_on_conductance_over_mc():
    # the tail of the precharge decays as exp(-t g / C), with g the switch's conductance at
    # VC2 close to VC1 and C the capacitance of MC; a narrow M29 alone keeps the tail slow.
    # With MC empty at the start the residual at 16 and 32 us is still 19 and 7.5 mV at
    # ss_cold, where M29's source is VC2 and its VGS grows with the residual, so the decay
    # there runs 1.4 times g / C; the pulses of 48 and 64 us lie in the small-signal tail.
    parts = table(read_sizes())
    ss_cold = kit.corner_named("ss_cold")
    narrow = analysis.replace(parts["M29"], w=0.3, ng=1)
    switch = [(narrow, "vc2", "vc1", "vss", "high")]
    early, late = (probe.precharge(parts["M5"], parts["M6"], parts["MR1"], 5, parts["MC"], switch,
                                   1e-6, ss_cold, pulse) for pulse in (48e-6, 64e-6))
    assert late["residual"] > 1e-3
    vc1 = late["vc1"]
    step = math.sqrt(early["residual"] * late["residual"])
    conductance = probe.drain_current(narrow.model, narrow.w, narrow.l, ss_cold, ss_cold.vdd - vc1,
                                      step, vsb=vc1) / step
    capacitance = probe.cmim_capacitance(parts["MC"].w, parts["MC"].l, ss_cold)
    rate = math.log(early["residual"] / late["residual"]) / 16e-6
    assert rate == pytest.approx(conductance / capacitance, rel=0.3)


def test_m10_current_against_m5_at_the_two_drain_voltages():
    # M10 and M5 share VSG, so I10 = I5 (W10 / W5) Id(VSD10) / Id(VSD5), with Id of M5's own
    # geometry at that VSG; the nominal ratio W10 / W5 alone is about 18 % short at ss_cold
    parts = table(read_sizes())
    ss_cold = kit.corner_named("ss_cold")
    m5, m10 = parts["M5"], parts["M10"]
    vsd, amps, run, inside = probe.clamp_mirror(m5, parts["M6"], m10, 1e-6, ss_cold)
    current = float(np.interp(0.5, vsd, amps))
    vsg = ss_cold.vdd - inside["vc1"]
    at = [probe.drain_current(m5.model, m5.w, m5.l, ss_cold, vsg, drop, ng=m5.ng)
          for drop in (0.5, inside["vsd5"])]
    hand = 1e-6 * m10.width / m5.width * at[0] / at[1]
    assert current == pytest.approx(hand, rel=0.05)
    assert current > 1.1e-6 * m10.width / m5.width
    assert 0.03 < inside["vsd5"] < 0.1


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_sink_mirror_against_the_ratio_of_composite_aspects(corner):
    # in weak inversion a self-cascode carries current in proportion to Sb St / (Sb + St)
    parts = table(read_sizes())
    volts, amps, run, vbn = probe.sink_mirror((parts["M17"], parts["M18"]), (parts["M11"], parts["M12"]),
                                         1e-6, kit.corner_named(corner))
    ratio = (analysis.composite_aspect(parts["M11"], parts["M12"])
             / analysis.composite_aspect(parts["M17"], parts["M18"]))
    assert float(np.interp(0.6, volts, amps)) == pytest.approx(1e-6 * ratio, rel=0.25)


# Listed miss (README, "Known misses"): M19, left out of the table in step 4 but kept as the
# paper's option (design.M19_OPTION), is 0.15 um wide and 8 um long, and at the bias
# current its gate sits in weak inversion, where the kit's model gives such a device more current
# per square than M17 and M18; the sink read 1.99 times the ratio of aspects at tt and 1.38 times
# at ss_cold when this case was written, and 1.66 and 0.84 times against the step-4 reference
# (M17 4 / 4, M18 16 / 4 um), so ss_cold now passes and only tt is marked, strictly. The
# single-device deck itself is checked in the next test.
@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: M19's current per square is not that of the reference")),
    "ss_cold"])
def test_single_device_sink_against_the_ratio_of_aspects(corner):
    # M19 alone against the M17 over M18 composite, as in the test above, read at VDD
    parts = table(read_sizes())
    spec = kit.corner_named(corner)
    volts, amps, run, vbn = probe.sink_mirror((parts["M17"], parts["M18"]), (M19_OPTION,), 1e-6,
                                              spec)
    ratio = M19_OPTION.aspect / analysis.composite_aspect(parts["M17"], parts["M18"])
    assert float(np.interp(spec.vdd, volts, amps)) == pytest.approx(1e-6 * ratio, rel=0.25)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_single_device_sink_against_the_device_alone_at_vbn(corner):
    # second simulation: M19 with its gate at the VBN that the mirror deck reports and its
    # drain at VDD carries what the mirror deck reads at VDD
    parts = table(read_sizes())
    spec = kit.corner_named(corner)
    m19 = M19_OPTION
    volts, amps, run, vbn = probe.sink_mirror((parts["M17"], parts["M18"]), (m19,), 1e-6, spec)
    alone = probe.drain_current(m19.model, m19.w, m19.l, spec, vbn, spec.vdd, ng=m19.ng)
    assert 0.2 < vbn < 0.6
    assert float(np.interp(spec.vdd, volts, amps)) == pytest.approx(alone, rel=0.01)


def test_knee_of_an_ideal_weak_inversion_curve():
    # Id ~ 1 - exp(-VDS / VT) reaches 95 % at VT ln 20
    volts = np.arange(0.0, 1.2005, 0.001)
    amps = 1e-6 * (1 - np.exp(-volts / 0.025))
    current, lam, knee = probe.knee(volts, amps, 0.6, "ideal")
    assert knee == pytest.approx(0.025 * math.log(20), abs=0.0015)
    assert lam == pytest.approx(0.0, abs=1e-6)
    assert current == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("amps, point, message", [
    (lambda v: 1e-6 * (1 - np.exp(-v / 0.025)), 1.5, "outside the sweep"),
    (lambda v: 1e-6 * np.ones_like(v), 0.6, "no triode region"),
    (lambda v: 1e-6 * (0.5 - v), 0.6, "not positive"),
])
def test_knee_refuses_a_curve_it_cannot_read(amps, point, message):
    volts = np.arange(0.0, 1.2005, 0.001)
    with pytest.raises(kit.SizingError, match=message):
        probe.knee(volts, amps(volts), point, "garbled")
