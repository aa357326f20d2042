"""The lowpass's transfer from the core's model (wicket_sizer.model.lowpass), as lab notes.

The circuit of Section 3.1.2 of the dissertation on the committed follower's core: its eight devices as drawn (the
pairs' dummies left out), M1's gate on OUT, no CC and no RZ, the Q-setting loss MQ (an nfet diode at v3 of M3's
finger and L, 10 fingers against M3's 9, k = 1.11) fed by its own pfet mirror MBQ (40 of MB3's fingers against its
36), C1 = 3 pF at OUT (a MIM's 2 pF and the 1 pF load) and C3 = 4.6 pF at v3 as ideal capacitors of the test
circuit (Q_p near 0.7 by the first-order form sqrt(gm2 C3/(gm3 C1))/k), at tt_27_3v3 with IN at the window's middle.
Second simulation: ngspice's operating point of that circuit, its every device's figures put into the model, and
its AC run. Eq. 2.99 in its general form (the loss at v3 added to g_3) stands beside.
"""

import copy
import dataclasses
import math

import numpy as np
import pytest

from conftest import ROOT, run_ngspice
from wicket_sizer.corners import corner, header
from wicket_sizer.design import KIT_MODEL, Fet, load_design, load_spec
from wicket_sizer.equations import follower as eq
from wicket_sizer.kit_values import parse
from wicket_sizer.model import lowpass as lp
from wicket_sizer.model.nmos2_core import ModelError
from wicket_sizer.netlist import NETS, fet_entries
from wicket_sizer.ngspice import read_columns
from wicket_sizer.tables import SAVED, compose

SPEC = ROOT / "designs" / "follower.toml"
CORNER = "tt_27_3v3"
C1_F, C3_F = 3e-12, 4.6e-12
Q_FINGERS, QB_FINGERS = 10, 40        # MQ against M3's 9 fingers, MBQ against MB3's 36
LOSS = {"MQ": "v3 v3 0 0", "MBQ": "v3 IBIAS VDD VDD"}


def _instance(name: str, f: Fet, nets: str) -> str:
    j = f.junctions()
    return (f"X{name} {nets} {KIT_MODEL[f.kind]} w={f.w_um:.6g} l={f.l_um:.6g} nf={f.nf} ad={j['ad']:.6g} "
            f"as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}")


def _ref(name: str, kind: str, part: str) -> str:
    return f"@m.x{name.lower()}.m{KIT_MODEL[kind]}[{part}]"


def loss_fets(design) -> dict[str, Fet]:
    m3, mb3 = design.fets["M3"], design.fets["MB3"]
    return {"MQ": Fet("MQ", "nfet", round(m3.finger_w_um * Q_FINGERS, 6), m3.l_um, Q_FINGERS),
            "MBQ": Fet("MBQ", "pfet", round(mb3.finger_w_um * QB_FINGERS, 6), mb3.l_um, QB_FINGERS)}


def with_loss(design):
    """The committed design point with MQ and MBQ among its devices, as the lowpass's model reads them."""
    return dataclasses.replace(design, fets={**design.fets, **loss_fets(design)})


def lowpass_deck(c, design, vin_v: float, ibias_ua: float | None = None) -> tuple[str, dict[str, str]]:
    loss = loss_fets(design)
    kinds = {}
    ibias_a = (design.ibias_ua if ibias_ua is None else ibias_ua) * 1e-6
    lines = [f"* the lowpass on the committed core at {c.name} (tests/test_lowpass_model.py)", header(c).rstrip(),
             f".param ibias={ibias_a:.6g}"]
    for e in fet_entries(design):
        nets = " ".join("0" if n == "VSS" else "OUT" if n == "SNS" else n for n in e["nets"].split())
        lines.append(_instance(e["name"], design.fets[e["name"]], nets))
        kinds[e["name"]] = design.fets[e["name"]].kind
    for name, f in loss.items():
        lines.append(_instance(name, f, LOSS[name]))
        kinds[name] = f.kind
    lines += [f"C1 OUT 0 {C1_F:g}", f"C3 v3 0 {C3_F:g}", "VDD VDD 0 {vdd}", f"VIN IN 0 dc {vin_v:.6g} ac 1",
              "IBIAS IBIAS 0 {ibias}", ".control", "option numdgt=7", "op"]
    for name, kind in kinds.items():
        for part in SAVED:
            lines += [f"let {name.lower()}_{part} = {_ref(name, kind, part)}", f"print {name.lower()}_{part}"]
    lines += ["let n_v3 = v(v3)", "print n_v3", "let n_out = v(out)", "print n_out",
              "set wr_singlescale", "set wr_vecnames", "ac dec 40 100k 1g",
              "let hr = real(v(out))", "let hi = imag(v(out))", "wrdata ac.txt hr hi", ".endc", ".end", ""]
    return "\n".join(lines), kinds


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    out = tmp_path_factory.mktemp("lowpass")
    c = corner(CORNER)
    design = load_design()
    vin_v = load_spec(SPEC)["_window"].at("mid")
    deck, kinds = lowpass_deck(c, design, vin_v)
    text = run_ngspice(deck, out)
    names = tuple(f"{n.lower()}_{p}" for n in kinds for p in SAVED)
    found = parse(text, names + ("n_v3", "n_out"), positive=False)
    dev = {n: {k: float(v[0]) for k, v in compose({p: np.array([found[f"{n.lower()}_{p}"]]) for p in SAVED},
                                                   kind).items()} for n, kind in kinds.items()}
    cols = read_columns(out / "ac.txt", ["frequency", "hr", "hi"])
    return {"dev": dev, "f": np.array(cols["frequency"]), "h": np.array(cols["hr"]) + 1j * np.array(cols["hi"]),
            "nodes": {"v3": found["n_v3"], "OUT": found["n_out"]}, "vin": vin_v}


def _f_p(g) -> float:
    return lp.pole_pair(g["dev"], C1_F, C3_F)[0]


def test_model_against_the_ac_run(second_simulation):
    # Case: the circuit above. Figure: the model's Vout/Vin against ngspice's AC run at 13 frequencies from f_p/10 to
    # 10 f_p, magnitude within 2 % and phase within 2 deg (the model is quasi-static, every device in full). A
    # factor of 2 in Q_p moves |H(f_p)| by a factor near 2, a loss of the wrong sign puts a pole in the right half-
    # plane: both far past the tolerance (the two cases below).
    g = second_simulation
    f_p = _f_p(g)
    for f_hz in f_p * np.logspace(-1, 1, 13):
        k = int(np.argmin(np.abs(np.log(g["f"] / f_hz))))
        h = lp.transfer(g["dev"], C1_F, C3_F, g["f"][k])[0]
        assert abs(h) == pytest.approx(abs(g["h"][k]), rel=0.02), g["f"][k]
        assert math.degrees(np.angle(h / g["h"][k])) == pytest.approx(0.0, abs=2.0), g["f"][k]


def test_pole_pair_and_eq_2_99_in_its_general_form(second_simulation):
    # Case: the same point. Figures: the model's pole pair (its two least natural frequencies) against Eq. 2.100 of
    # Eq. 2.99's elements with the loss g_Q at v3 (MQ's gm + gds and MBQ's gds): f_p within 5 %, Q_p within 10 %
    # (Eq. 2.99 leaves out the local loop, M3's Cgd and the IBIAS node); H_0 against the AC run's |H| at 100 kHz
    # within 0.5 % (Eq. 2.99 takes v2 as following OUT exactly and leaves out M2's gmbs: 0.9682 against 0.9714 when
    # this test was written), and the model's own |H| there within 0.05 %. Hand figure: Q_p near 0.7 by the
    # first-order form, within 20 %. Without the loss Eq. 2.100 reads
    # Q_p above 3: the loss is what the model's Q_p holds.
    g = second_simulation
    f_p, q_p = lp.pole_pair(g["dev"], C1_F, C3_F)
    e = lp.elements(g["dev"], C1_F, C3_F)
    f_eq, q_eq, h0 = eq.eq_2_100(**e)
    assert f_p == pytest.approx(f_eq, rel=0.05)
    assert q_p == pytest.approx(q_eq, rel=0.10)
    assert h0 == pytest.approx(abs(g["h"][0]), rel=0.005)
    assert abs(lp.transfer(g["dev"], C1_F, C3_F, g["f"][0])[0]) == pytest.approx(abs(g["h"][0]), rel=5e-4)
    k = (g["dev"]["MQ"]["gm"] + g["dev"]["MQ"]["gds"] + g["dev"]["MBQ"]["gds"]) / e["gm3p_s"]
    assert q_p == pytest.approx(math.sqrt(e["gm2_s"] * e["c3_f"] / (e["gm3p_s"] * e["c1_f"])) / k, rel=0.20)
    assert 0.5 < q_p < 1.0
    assert eq.eq_2_100(**dict(e, gq_s=0.0))[1] > 3.0


def test_a_loss_left_out_misses_the_ac_run(second_simulation):
    # Case: MQ's gm and gds set to 0 in the model (the loss left out). Figure: |H| at f_p more than twice the AC
    # run's, far past the 2 % of the first case.
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    dev["MQ"]["gm"] = dev["MQ"]["gds"] = 0.0
    f_p = _f_p(g)
    k = int(np.argmin(np.abs(np.log(g["f"] / f_p))))
    assert abs(lp.transfer(dev, C1_F, C3_F, g["f"][k])[0]) > 2.0 * abs(g["h"][k])


def test_a_loss_of_the_wrong_sign_is_refused(second_simulation):
    # Case: MQ's gm reversed in sign (a loss that feeds v3), and the pole pair of a model whose loss is a
    # negative conductance at Eq. 2.100's guess. Figure: the pole pair refused, never read as a Q_p.
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    dev["MQ"]["gm"] = -dev["MQ"]["gm"]
    with pytest.raises(ModelError, match="gq_s must not be negative"):
        lp.pole_pair(dev, C1_F, C3_F)


@pytest.mark.parametrize("where", ["no MQ", "MBQ's gds not finite", "C3 of 0"])
def test_the_model_refuses_missing_or_garbled_figures(second_simulation, where):
    g = second_simulation
    dev = copy.deepcopy(g["dev"])
    c3 = C3_F
    if where == "no MQ":
        del dev["MQ"]
    elif where == "MBQ's gds not finite":
        dev["MBQ"]["gds"] = math.nan
    else:
        c3 = 0.0
    with pytest.raises(ModelError):
        lp.transfer(dev, C1_F, c3, [1e6])


def test_the_core_nets_hold_the_loss_apart():
    # Case: the lowpass's own devices are not the core's: no name of MQ or MBQ among the core's nets, and MQ sits
    # on v3 as a diode with its source at VSS.
    assert not set(lp.LOSS_NETS) & set(NETS)
    assert lp.LOSS_NETS["MQ"] == ("v3", "v3", "VSS", "VSS")


# ---------------------------------------------------------------------------------------------------------------
# The DC solve with the loss at v3, and the tuning law (the model's IBIAS for a cutoff) against ngspice


def _f3db(f: np.ndarray, h: np.ndarray) -> float:
    """f_-3dB of an AC run: |H| = |H(first point)|/sqrt 2, interpolated in log f between the two points about it."""
    mag = np.abs(h)
    k = int(np.flatnonzero(mag <= mag[0] / math.sqrt(2))[0])
    t = (mag[k - 1] - mag[0] / math.sqrt(2)) / (mag[k - 1] - mag[k])
    return float(10 ** (math.log10(f[k - 1]) + t * (math.log10(f[k]) - math.log10(f[k - 1]))))


def test_dc_solve_with_the_loss_against_the_operating_point(second_simulation):
    # Case: the circuit above, solved from the tables (LowpassCore: v3 from I(MB2) + I(MBQ) = I(M2) + I(MQ)).
    # Figures: v3 and OUT within 10 mV of ngspice's operating point, MQ's current within 5 % of ngspice's; M2's
    # current the mirrors' less MQ's (KCL at v3) to 1e-9.
    g = second_simulation
    c = corner(CORNER)
    op = lp.LowpassCore(with_loss(load_design()), c).solve(g["vin"])
    assert op.nodes_v["v3"] == pytest.approx(g["nodes"]["v3"], abs=0.01)
    assert op.nodes_v["OUT"] == pytest.approx(g["nodes"]["OUT"], abs=0.01)
    assert op.currents_a["I_MQ"] == pytest.approx(g["dev"]["MQ"]["id"], rel=0.05)
    assert op.currents_a["I_M2"] == pytest.approx(op.currents_a["I2"] + op.currents_a["IQ"] - op.currents_a["I_MQ"],
                                                  rel=1e-9)
    assert op.idd_a > op.currents_a["IBIAS"] + op.currents_a["I1"] + op.currents_a["I2"] + op.currents_a["I3"]


@pytest.mark.xfail(strict=True, reason="listed miss (design review DR-92): the model's IBIAS for 15 MHz, 14.83 uA, is "
                   "10.7 % above ngspice's 13.39 uA: the tables read gm of M2 6.8 % low there (the kit's W "
                   "bins and the grid's VSB steps, DR-88), and f_c goes as IBIAS to the power 0.71 here")
def test_tuning_law_against_ngspice_tuned_ibias(tmp_path):
    # Case: the tuning law puts the model's f_-3dB on 15 MHz at tt_27_3v3 inside 1 to 100 uA; ngspice's AC runs of
    # the same circuit at that IBIAS and at 0.9 of it give f_-3dB against IBIAS, and the IBIAS that ngspice puts on
    # 15 MHz follows by interpolation in log f against log IBIAS. Figure: the model's IBIAS within 10 % of ngspice's
    # (the engine's tuning law is held to 10 % of the benches'); the model's own f_-3dB on 15 MHz to 1e-4 and its
    # Q_p between 0.5 and 1. When this test was written: the model's IBIAS 14.83 uA, where ngspice read 16.13 MHz.
    c = corner(CORNER)
    design = load_design()
    vin_v = load_spec(SPEC)["_window"].at("mid")
    tuned = lp.tune(with_loss(design), c, 15e6, vin_v, C1_F, C3_F, 1.0, 100.0)
    assert tuned.f_3db_hz == pytest.approx(15e6, rel=1e-4)
    assert 0.5 < tuned.q_p < 1.0 and 1.0 < tuned.ibias_ua < 100.0
    f3 = {}
    for k, i_ua in enumerate((tuned.ibias_ua, 0.9 * tuned.ibias_ua)):
        deck, _ = lowpass_deck(c, design, vin_v, i_ua)
        run_ngspice(deck, tmp_path / f"run{k}")
        cols = read_columns(tmp_path / f"run{k}" / "ac.txt", ["frequency", "hr", "hi"])
        f3[i_ua] = _f3db(np.array(cols["frequency"]), np.array(cols["hr"]) + 1j * np.array(cols["hi"]))
    (i1, f1), (i2, f2) = f3.items()
    slope = math.log(f1 / f2) / math.log(i1 / i2)
    i_ngspice = i1 * (15e6 / f1) ** (1 / slope)
    assert tuned.ibias_ua == pytest.approx(i_ngspice, rel=0.10), (tuned.ibias_ua, i_ngspice, f3)


def test_a_cutoff_out_of_the_reference_range_is_refused():
    # Case: 200 MHz asked of the same circuit within 1 to 100 uA. Figure: ModelError naming the range's f_-3dB.
    c = corner(CORNER)
    with pytest.raises(ModelError, match="out of reach"):
        lp.tune(with_loss(load_design()), c, 200e6, load_spec(SPEC)["_window"].at("mid"), C1_F, C3_F, 1.0, 100.0)


def test_the_lowpass_solve_refuses_a_design_point_without_its_loss():
    with pytest.raises(ModelError, match="MQ"):
        lp.LowpassCore(load_design(), corner(CORNER))
