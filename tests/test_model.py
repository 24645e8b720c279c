"""Known-answer tests of the z-domain model (model/loop_model.py)."""

import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_model as lm  # noqa: E402

T400 = 2.5e-9
KD = 200e-12  # s/V a stage, the synthetic line's slope


def synthetic(**over):
    """A line with a straight td(VC) (slope -KD), flat pump currents, no filter pole unless asked."""
    grid = [0.5, 0.7, 0.9, 1.1, 1.3]
    base = 300e-12
    td = [[base * (1 + 0.5 * b) - KD * (v - 0.5) for v in grid] for b in range(4)]
    p = dict(corner="tt", vdd=1.8, vc_grid=grid, td=td, t_fix=1.0e-9, t_tree=0.5e-9,
             icp_unit_up=[2e-6] * 5, icp_unit_dn=[2e-6] * 5, t_pfd_reset=100e-12,
             c1=1.0e-12, c2=0.2e-12, r=0.0, v_mid=0.9, i_leak=10e-12, bb_offset=0.0, half_stage=0.0,
             harm_rule=dict(lm.DEFAULT_HARM_RULE), source="synthetic test line")
    p.update(over)
    return lm.Params(**p)


def vc_for_delay(params, band, tap, target):
    """VC at which t_fix + N*td(band, VC) equals target, on the synthetic straight line."""
    td0 = params.td[band][0]
    n = lm.TAPS[tap]
    return 0.5 + (td0 - (target - params.t_fix) / n) / KD


def locked_pairing(model):
    """The PFD's pairing of a locked loop: R of each cycle with F from the edge one period earlier."""
    model.pairing = 1
    return model


def run(model, cycles, **codes):
    c = dict(band=0, tap=0, k=16, hold=0, en=1, ip=8)
    c.update(codes)
    return [model.cycle(**c) for _ in range(cycles)]


# ---- the first-order step response ----

@pytest.mark.parametrize("start_ps", [+80.0, -80.0])
def test_step_response_is_first_order(start_ps):
    """K = 0, no half stage, R = 0: e[n] = e[0]*(1 - a)^n exactly, a = Icp*N*kd/C."""
    p = synthetic()
    m = locked_pairing(lm.LoopModel(p, 1 / T400))
    ip = 14  # Icp = (1 + 14) * 2 uA = 30 uA; a = 30u * 6 * 200p / 1.2p = 0.03
    a = 30e-6 * 6 * KD / 1.2e-12
    assert m.loop_gain(0, 0, ip, 0.9, k=0) == pytest.approx(a, rel=1e-9)
    m.vc = m.vcp = vc_for_delay(p, 0, 0, T400 + start_ps * 1e-12)
    out = run(m, 60, k=0, ip=ip)
    e = np.array([o["e_s"] for o in out])
    assert e[0] == pytest.approx(start_ps * 1e-12, abs=1e-16)
    want = e[0] * (1 - a) ** np.arange(60)
    assert np.allclose(e, want, atol=1e-16)
    # a factor 2 in the gain is far outside: after 40 cycles (1 - a)^40 = 0.30 against (1 - 2a)^40 = 0.08
    assert abs(e[40] / e[0] - (1 - a) ** 40) < 0.01


def test_sign_moves_the_error_toward_zero():
    """FB late (F lags R): UP raises VC, the line speeds up, FB comes earlier; and the other way round. A swapped
    pump or line sign would grow the error."""
    p = synthetic()
    for start, vc_dir in ((+150e-12, +1), (-150e-12, -1)):
        m = locked_pairing(lm.LoopModel(p, 1 / T400))
        m.vc = m.vcp = vc_for_delay(p, 0, 0, T400 + start)
        v0 = m.vc
        out = run(m, 300, k=0, ip=8)
        assert (out[0]["vc"] - v0) * vc_dir > 0
        assert abs(out[-1]["e_s"]) < 1e-12
        assert np.sign(out[0]["q"]) == vc_dir


def test_reset_pulse_mismatch_charge():
    """At e = 0 the charge is (Iup - Idn)*t_rst: sign follows the larger current."""
    for up, dn in ((3e-6, 2e-6), (2e-6, 3e-6)):
        p = synthetic(icp_unit_up=[up] * 5, icp_unit_dn=[dn] * 5)
        m = locked_pairing(lm.LoopModel(p, 1 / T400))
        m.vc = m.vcp = vc_for_delay(p, 0, 0, T400)
        o = m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=0)
        assert o["e_s"] == pytest.approx(0.0, abs=1e-16)
        assert o["q"] == pytest.approx(2 * (up - dn) * 100e-12, rel=1e-9)


# ---- the dither ----

@pytest.mark.parametrize("k", [0, 1, 7, 16, 25, 31])
def test_dither_mean_is_k_over_32(k):
    m = lm.LoopModel(synthetic(), 1 / T400)
    run(m, 5, k=3)  # any starting state of the accumulator
    d = [o["d"] for o in run(m, 65, k=k)]
    assert sum(d[1:33]) == k and sum(d[33:65]) == k  # d[0] came from the last k = 3 update


@pytest.mark.parametrize("k, share", [(8, -0.25), (24, +0.25), (16, 0.0)])
def test_lock_point_moves_with_the_code(k, share):
    """With the half stage, FB - REF settles at td*(K/32 - 1/2) on average: later for K above 16."""
    p = synthetic(half_stage=0.5)
    m = lm.LoopModel(p, 1 / T400)
    m.vc = m.vcp = vc_for_delay(p, 0, 0, T400)
    out = run(m, 1600, k=k, ip=8)
    err = np.array([o["err_s"] for o in out[-320:]])
    td = m.td(0, out[-1]["vc"])
    assert err.mean() == pytest.approx(share * td, abs=1.0e-12)


def test_modulator_reset_clears_it():
    m = lm.LoopModel(synthetic(), 1 / T400)
    run(m, 7, k=13)
    run(m, 1, k=13, rst_b=0)
    assert (m.acc, m.d) == (0, 0)


# ---- the filter's ripple pole ----

def test_ripple_pole_charge_is_shared():
    """A charge on C1 ends shared by C1 and C2: VC approaches VCP with tau = R*C1*C2/C, and the total stays."""
    p = synthetic(r=80e3)
    m = lm.LoopModel(p, 1 / T400)
    tau = 80e3 * 1e-12 * 0.2e-12 / 1.2e-12
    assert m.tau_rc == pytest.approx(tau)
    m.vcp, m.vc = 1.0, 0.9
    m._relax()
    d = 0.1 * math.exp(-T400 / tau)
    assert m.vcp - m.vc == pytest.approx(d, rel=1e-9)
    assert 1e-12 * m.vcp + 0.2e-12 * m.vc == pytest.approx(1e-12 * 1.0 + 0.2e-12 * 0.9, rel=1e-12)


# ---- small-signal figures ----

def test_loop_figures_first_order():
    """R = 0: L = a/(z - 1); at a = 0.05 f_ref/BW is 122.5 (the exact -3 dB point), PM = 90 - asin(a/2)."""
    unit = 0.05 * 1.2e-12 / (6 * KD) / (1 + 8)
    p = synthetic(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, half_stage=0.5)
    m = lm.LoopModel(p, 1 / T400)
    f = lm.loop_figures(m, 0, 0, 8, 0.9, k=16)
    assert f["a"] == pytest.approx(0.05, rel=1e-9)
    assert f["fref_over_bw"] == pytest.approx(122.5, abs=0.3)
    assert f["pm_deg"] == pytest.approx(90 - math.degrees(math.asin(0.025)), abs=0.05)


def test_loop_figures_with_pole_lose_margin():
    """A pole near the bandwidth costs phase: the margin falls below the first-order 88.6 deg."""
    unit = 0.05 * 1.2e-12 / (6 * KD) / 9
    p = synthetic(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, half_stage=0.5, r=2e6)
    m = lm.LoopModel(p, 1 / T400)
    f = lm.loop_figures(m, 0, 0, 8, 0.9)
    assert 20 < f["pm_deg"] < 85


def test_loop_figures_no_crossover_fails():
    p = synthetic(icp_unit_up=[1e-9] * 5, icp_unit_dn=[1e-9] * 5, half_stage=0.5)
    m = lm.LoopModel(p, 1 / T400)
    f = lm.loop_figures(m, 0, 0, 0, 0.9)  # a = 2e-5 still crosses near w = a: not an error
    assert f["fref_over_bw"] == pytest.approx(2 * math.pi / f["a"], rel=0.03)
    flat = synthetic(td=[[300e-12] * 5] * 4)  # no delay slope: no loop
    with pytest.raises(ValueError):
        lm.loop_figures(lm.LoopModel(flat, 1 / T400), 0, 0, 8, 0.9)


# ---- the bang-bang flop and the anti-harmonic flag ----

@pytest.mark.parametrize("offset", [0.0, 20e-12])
def test_bbq_says_fb_leads(offset):
    p = synthetic(bb_offset=offset)
    for err, want in ((-30e-12, 1), (+30e-12, 0), (offset - 5e-12, 1), (offset + 5e-12, 0)):
        m = lm.LoopModel(p, 1 / T400)
        m.vc = m.vcp = vc_for_delay(p, 0, 0, T400 + err)
        o = m.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=0)
        assert o["err_s"] == pytest.approx(err, abs=1e-15)
        assert o["bbq"] == want


@pytest.mark.parametrize("span, tap, want", [
    (0.8, 4, 0), (0.95, 4, 0), (1.1, 4, 1), (1.4, 4, 1), (2.0, 4, 1), (2.3, 4, 1),
    # td = 0.13 T: T2 .. T10 at 0.26, 0.52, 0.78, 1.04, 1.30 T read 0 1 1 0 0. The decode reads only up to the
    # selected tap rounded down to even: taps 6 and 7 (T6 at 0.78 T) are not flagged, taps 8, 9, 10 are
    (1.3, 0, 0), (1.3, 1, 0), (1.3, 2, 1), (1.3, 3, 1), (1.3, 4, 1),
])
def test_harm_flag(span, tap, want):
    """span: T0..T10 = 10*td in periods; HARM = 1 when the span from T0 to the selected tap rounded down to even
    exceeds a period (cells/ord_ahd.sch)."""
    td_target = span * T400 / 10
    p = synthetic(vc_grid=[0.0, 2.0], td=[[td_target, td_target]] * 4, icp_unit_up=[2e-6] * 2,
                  icp_unit_dn=[2e-6] * 2)
    m = lm.LoopModel(p, 1 / T400)
    assert m.harm_flag(0, 0.9, tap) == want
    assert m.cycle(band=0, tap=tap, k=16, hold=1, en=1, ip=0)["harm"] == want
    if tap == 4:
        assert m.harm_flag(0, 0.9) == want  # no tap given: the whole line, as tap 10


# ---- standby ----

def test_standby_decay():
    p = synthetic(i_leak=12e-12)
    m = lm.LoopModel(p, 1 / T400)
    m.standby(1e-6)  # short: linear, dV = i*t/C = 12 pA * 1 us / 1.2 pF = 10 uV
    assert 0.9 - m.vc == pytest.approx(10e-6, rel=1e-3)
    m.standby(10.0)  # long: towards VSS, never below
    assert 0.0 <= m.vc < 1e-3
    p = synthetic(i_leak=-12e-12)
    m = lm.LoopModel(p, 1 / T400)
    m.standby(10.0)
    assert 1.8 - 1e-3 < m.vc <= 1.8


def test_hold_ties_both_nodes():
    m = lm.LoopModel(synthetic(r=80e3), 1 / T400)
    m.vc, m.vcp = 0.6, 1.2
    o = m.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=15)
    assert o["vc"] == o["vcp"] == 0.9


def test_fb_step_adds_delay():
    p = synthetic()
    m = lm.LoopModel(p, 1 / T400)
    m.vc = m.vcp = vc_for_delay(p, 0, 0, T400)
    m.set_fb_step(100e-12)
    o = m.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=0)
    assert o["err_s"] == pytest.approx(100e-12, abs=1e-15)


# ---- parameters: good, missing, garbled ----

def test_json_round_trip(tmp_path):
    p = synthetic()
    p.to_json(tmp_path / "p.json")
    q = lm.Params.from_json(tmp_path / "p.json")
    assert asdict(q) == asdict(p)


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("c1"),
    lambda d: d.update(td=d["td"][:3]),
    lambda d: d.update(vc_grid=list(reversed(d["vc_grid"]))),
    lambda d: d.update(icp_unit_up=["x"] * 5),
    lambda d: d.update(t_fix=float("nan")),
    lambda d: d.update(source=""),
    lambda d: d.update(corner=""),
    lambda d: d.update(corner=" tt"),
    lambda d: d.update(pump_codes=[1, 8], icp_up_codes=[[2e-6] * 5] * 2),  # rows of one field alone
    lambda d: d.update(pump_codes=[8, 1], icp_up_codes=[[2e-6] * 5] * 2, icp_dn_codes=[[2e-6] * 5] * 2,
                       q0_codes=[[0.0] * 5] * 2),  # codes not ascending
    lambda d: d.update(pump_codes=[1, 8], icp_up_codes=[[2e-6] * 5] * 2, icp_dn_codes=[[2e-6] * 4] * 2,
                       q0_codes=[[0.0] * 5] * 2),  # a row off the grid
    lambda d: d.update(leak_vc=[0.1, 0.9], leak_i=[1e-12]),
    lambda d: d.update(leak_vc=[0.9, 0.1], leak_i=[1e-12, 2e-12]),
    lambda d: d.update(hold_t=[0.0, 1e-7, 2e-7], hold_vc_vss=[0.0, 0.5, 0.9], hold_vc_vdd=[0.5, 0.7, 0.9]),
    lambda d: d.update(hold_t=[0.0, 1e-7, 2e-7], hold_vc_vss=[0.0, 0.5, 0.95], hold_vc_vdd=[1.8, 1.2, 0.9]),
    lambda d: d.update(hold_t=[1e-9, 1e-7, 2e-7], hold_vc_vss=[0.0, 0.5, 0.9], hold_vc_vdd=[1.8, 1.2, 0.9]),
    lambda d: d.update(t_fix_band=[1e-9, 1e-9, 1e-9]),
    lambda d: d.update(t_fix_band=[None] * 4),
    lambda d: d.update(extra=1),
])
def test_json_bad_input_fails(tmp_path, edit):
    d = asdict(synthetic())
    edit(d)
    (tmp_path / "p.json").write_text(json.dumps(d))
    with pytest.raises((ValueError, TypeError)):
        lm.Params.from_json(tmp_path / "p.json")


def test_bad_codes_fail():
    m = lm.LoopModel(synthetic(), 1 / T400)
    for bad in (dict(band=4), dict(tap=5), dict(k=32), dict(ip=32), dict(hold=2), dict(k=-1)):
        c = dict(band=0, tap=0, k=16, hold=0, en=1, ip=8)
        c.update(bad)
        with pytest.raises(ValueError):
            m.cycle(**c)


def test_params_tt_file_loads():
    """The generated tt set the logic's bench uses: loads, names its generator, and at its 400 MHz lock point
    (band 0, tap 9, pump code 7, VC 0.68 V: the search rule on the figures of 2026-12-21) the loop settles with a in the
    window."""
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    assert p.corner == "tt" and "generated by model/gen_table.py" in p.source
    m = lm.LoopModel(p, 400e6)
    m.vc = m.vcp = 0.63  # band 0, tap 9 (index 3): FB late of its lock
    m.pairing = 1
    out = run(m, 600, band=0, tap=3, k=16, ip=7)
    err = np.array([o["err_s"] for o in out[-64:]])
    # K = 16 aligns F with R less the pump's charge at zero error q0: the detector's mean error e balances
    # q0 + Iup*e = 0 (q0 < 0, F after R) or q0 - Idn*|e| = 0 (q0 > 0), and FB - REF is e plus
    # (dither_step/2 - half_stage)*td
    vc = out[-1]["vc"]
    iup, idn = m.icp(7, vc)
    q0 = m.q0(7, vc)
    e = -q0 / iup if q0 < 0 else -q0 / idn
    want = e + (p.dither_step / 2 - p.half_stage) * m.td(0, vc)
    assert abs(err.mean() - want) < 3e-12 and np.ptp(err) < 10e-12
    assert 0.66 < out[-1]["vc"] < 0.70  # 0.677 V on the tt figures of 2026-12-21
    # the window at the lock that the logic's fine search leaves, FB - REF at the bang-bang offset (the search
    # rule's lock VC, 0.680 V; f_ref/BW 92.9 there); the untrimmed K = 16 lock above sits at about 0.677 V
    import gen_table  # noqa: PLC0415
    v_lock = gen_table.lock_vc(m, 0, 3)
    assert 0.665 < v_lock < 0.695
    f = lm.loop_figures(m, 0, 3, 7, v_lock)
    assert 80 <= f["fref_over_bw"] <= 200 and f["pm_deg"] >= 55


def test_pfd_pairing_after_power_up():
    """After power-up the first R edge precedes every F edge: the first UP pulse lasts from R to the F edge that
    the same REF edge launched (the whole delay, here about a period); from the next cycle the pairing slips when
    the next R edge came within the reset pulse (t_rst = 100 ps), so FB 80 ps late is then seen as +80 ps and FB
    80 ps early as -80 ps. FB 150 ps early is not: the PFD goes on pumping UP for T - 150 ps (the wrong way)."""
    p = synthetic()
    m = lm.LoopModel(p, 1 / T400)
    vc = vc_for_delay(p, 0, 0, T400 - 150e-12)
    for _ in range(3):
        m.vc = m.vcp = vc
        assert m.cycle(band=0, tap=0, k=0, hold=1, en=1, ip=8)["e_s"] == pytest.approx(T400 - 150e-12, abs=1e-15)
    for err in (+80e-12, -80e-12):
        m = lm.LoopModel(p, 1 / T400)
        vc = vc_for_delay(p, 0, 0, T400 + err)
        m.vc = m.vcp = vc
        first = m.cycle(band=0, tap=0, k=0, hold=1, en=1, ip=8)
        assert first["e_s"] == pytest.approx(T400 + err, abs=1e-15)
        assert first["q"] == pytest.approx(20e-6 * (T400 + err + 100e-12) - 20e-6 * 100e-12, rel=1e-6)
        m.vc = m.vcp = vc
        assert m.cycle(band=0, tap=0, k=0, hold=1, en=1, ip=8)["e_s"] == pytest.approx(err, abs=1e-15)
    m = locked_pairing(lm.LoopModel(p, 1 / T400))  # once paired near lock, FB 120 ps early is -120 ps
    m.vc = m.vcp = vc_for_delay(p, 0, 0, T400 - 120e-12)
    assert m.cycle(band=0, tap=0, k=0, hold=1, en=1, ip=8)["e_s"] == pytest.approx(-120e-12, abs=1e-15)


# ---- the pump at several codes, and its charge at zero error ----

def coded(**over):
    """The synthetic line with the pump measured at codes 1, 8 and 23: total currents not proportional to (1 + c)
    (a fixed segment unlike the switched ones), and a zero-error charge of its own."""
    up = {1: 5e-6, 8: 20e-6, 23: 50e-6}  # A in all at each code
    dn = {1: 4e-6, 8: 19e-6, 23: 52e-6}
    q0 = {1: -0.2e-15, 8: -0.8e-15, 23: -2.3e-15}
    codes = [1, 8, 23]
    p = dict(pump_codes=codes, icp_up_codes=[[up[c] / (1 + c)] * 5 for c in codes],
             icp_dn_codes=[[dn[c] / (1 + c)] * 5 for c in codes], q0_codes=[[q0[c]] * 5 for c in codes])
    p.update(over)
    return synthetic(**p), up, dn, q0


def test_pump_codes_interpolate():
    """Measured codes come back exactly; between them the total current is linear in the code; beyond them it
    follows the end pair's line (code 0 from 1 and 8, code 31 from 8 and 23); q0 likewise."""
    p, up, dn, q0 = coded()
    m = lm.LoopModel(p, 1 / T400)
    for c in (1, 8, 23):
        assert m.icp(c, 0.9) == pytest.approx((up[c], dn[c]), rel=1e-12)
        assert m.q0(c, 0.9) == pytest.approx(q0[c], rel=1e-12)
    assert m.icp(4, 0.9)[0] == pytest.approx(5e-6 + 15e-6 * 3 / 7, rel=1e-12)
    assert m.icp(15, 0.9)[1] == pytest.approx(19e-6 + 33e-6 * 7 / 15, rel=1e-12)
    assert m.icp(0, 0.9)[0] == pytest.approx(5e-6 - 15e-6 / 7, rel=1e-12)
    assert m.icp(31, 0.9)[0] == pytest.approx(50e-6 + 30e-6 * 8 / 15, rel=1e-12)
    assert m.q0(31, 0.9) == pytest.approx(-2.3e-15 - 1.5e-15 * 8 / 15, rel=1e-12)
    # measured at one code only: Icp = (1 + c)*unit and q0 scales alike
    one = synthetic(pump_codes=[8], icp_up_codes=[[2e-6] * 5], icp_dn_codes=[[3e-6] * 5], q0_codes=[[-0.9e-15] * 5])
    m1 = lm.LoopModel(one, 1 / T400)
    assert m1.icp(3, 0.9) == pytest.approx((8e-6, 12e-6), rel=1e-12)
    assert m1.q0(17, 0.9) == pytest.approx(-0.9e-15 * 2, rel=1e-12)


@pytest.mark.parametrize("q0_fc", [-0.8, +0.6])
def test_zero_error_charge_is_q0(q0_fc):
    """At e = 0 the pump's charge is the measured q0 (either sign), not (Iup - Idn)*t_rst; away from zero it adds
    Iup*e or -Idn*|e|."""
    p, up, dn, _ = coded(q0_codes=[[q0_fc * 1e-15] * 5] * 3)
    m = locked_pairing(lm.LoopModel(p, 1 / T400))
    m.vc = m.vcp = vc_for_delay(p, 0, 0, T400)
    o = m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=8)
    assert o["e_s"] == pytest.approx(0.0, abs=1e-16)
    assert o["q"] == pytest.approx(q0_fc * 1e-15, rel=1e-9)
    assert m.charge(8, 0.9, 50e-12) == pytest.approx(q0_fc * 1e-15 + up[8] * 50e-12, rel=1e-12)
    assert m.charge(8, 0.9, -50e-12) == pytest.approx(q0_fc * 1e-15 - dn[8] * 50e-12, rel=1e-12)


def test_lock_offset_follows_q0():
    """In lock with K = 0 and no ripple pole, the mean detector error cancels q0: e = -q0/Idn when q0 > 0 (DN
    longer), e = -q0/Iup when q0 < 0 (UP longer); the two signs land on opposite sides."""
    for q0, want_sign in ((+1.5e-15, -1), (-1.5e-15, +1)):
        p, up, dn, _ = coded(q0_codes=[[q0] * 5] * 3)
        m = locked_pairing(lm.LoopModel(p, 1 / T400))
        m.vc = m.vcp = vc_for_delay(p, 0, 0, T400)
        out = run(m, 800, k=0, ip=8)
        e = np.mean([o["e_s"] for o in out[-50:]])
        want = -q0 / (dn[8] if q0 > 0 else up[8])
        assert e == pytest.approx(want, rel=0.02) and np.sign(e) == want_sign


# ---- the fixed path per band ----

def test_t_fix_per_band():
    p = synthetic(t_fix_band=[1.0e-9, 1.1e-9, None, 0.9e-9])
    m = lm.LoopModel(p, 1 / T400)
    assert [m.t_fix_of(b) for b in range(4)] == [1.0e-9, 1.1e-9, p.t_fix, 0.9e-9]
    assert m.delay(1, 0, 0.9) - m.delay(3, 0, 0.9) == pytest.approx(0.2e-9 + 6 * (m.td(1, 0.9) - m.td(3, 0.9)))


def test_any_corner_name():
    assert lm.Params(**{**asdict(synthetic()), "corner": "ss_125c_1v62"}).corner == "ss_125c_1v62"


# ---- the loop's fractional latency ----

def test_stage_times():
    """The edge compared next was launched one period before (delay about T): stage k is read at (k + 1/2)*td
    less t_land (half the reset pulse) after the pulse; at a two-period lock a period earlier still."""
    p = synthetic(t_pfd_reset=100e-12)
    m = lm.LoopModel(p, 1 / T400)
    vc = vc_for_delay(p, 0, 0, T400)
    td = m.td(0, vc)
    assert m.stage_times(0, 0, vc) == pytest.approx([(k + 0.5) * td - 50e-12 for k in range(6)], abs=1e-16)
    vc2 = vc_for_delay(p, 1, 4, 2 * T400)
    td2 = m.td(1, vc2)
    assert m.stage_times(1, 4, vc2) == pytest.approx([-T400 + (k + 0.5) * td2 - 50e-12 for k in range(10)], abs=1e-16)
    assert 0 < m.latency(0, 0, vc) < 0.5


def test_sample_response_is_the_filter_sampled():
    """sample_response(s) is the z-transform of VC read at s, T + s, 2T + s, ... after a unit charge on C1:
    (1 - exp(-(nT + s)/tau))/C for n = 0, 1, ... (and one cycle later for a negative s); summed at |z| > 1, where
    the series converges."""
    p = synthetic(r=80e3)
    m = lm.LoopModel(p, 1 / T400)
    tau, c = m.tau_rc, m.c_total
    for s in (0.3 * T400, T400, -0.4 * T400):
        z = 1.01 * np.exp(1j * 0.3)
        n = np.arange(0, 4000)
        t = n * T400 + s
        x = np.where(t >= 0, (1 - np.exp(-np.maximum(t, 0) / tau)) / c, 0.0)
        seq_z = np.sum(x * z ** -(n + 1))  # the sample at n comes at comparison n + 1 after the pulse
        assert m.sample_response(s, z) == pytest.approx(seq_z, rel=2e-3)


def test_latency_costs_margin_with_the_pole():
    """With R = 0 VC steps at the pulse and the sampling time does not matter: L = a/(z - 1). With the ripple pole
    the line's early sampling (about 0.3 of a period after the pulse) costs phase against reading VC a whole period
    later, and the time-domain model gives the same one-cycle response as L(z)."""
    unit = 0.05 * 1.2e-12 / (6 * KD) / 9
    flat = synthetic(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, half_stage=0.5)
    m0 = lm.LoopModel(flat, 1 / T400)
    z = np.exp(1j * np.array([0.01, 0.1, 1.0]))
    vc = vc_for_delay(flat, 0, 0, T400)
    assert m0.open_loop(0, 0, 8, vc, z) == pytest.approx(0.05 / (z - 1), rel=1e-9)
    pole = synthetic(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, half_stage=0.5, r=8e6)
    m = lm.LoopModel(pole, 1 / T400)
    f = lm.loop_figures(m, 0, 0, 8, vc)
    # a whole-cycle model of the same loop: PM from L with every stage at s = T
    w = np.logspace(-4, math.log10(math.pi), 20001)
    zz = np.exp(1j * w)
    icp = 9 * unit
    l_whole = icp * KD * (6 + 0.5 - 0.5) * m.sample_response(T400, zz)
    pm_whole = 180 + math.degrees(np.angle(l_whole[np.nonzero(np.abs(l_whole) < 1)[0][0]]))
    assert 0.3 < pm_whole - f["pm_deg"] < 15
    # time domain: one pulse moves the next comparison's delay by N*kd*(the mean VC change that its stages read)
    lone = synthetic(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, r=8e6)  # no half stage: e = 0 in lock at K = 0
    m = lm.LoopModel(lone, 1 / T400)
    m.vc = m.vcp = vc
    m.pairing = 1
    assert m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=8)["q"] == pytest.approx(0.0, abs=1e-24)
    m.set_fb_step(100e-12)
    o1 = m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=8)  # sees the step; pumps UP
    o2 = m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=8)
    q = o1["q"]
    v_read = np.mean([(1 - math.exp(-s / m.tau_rc)) for s in m.stage_times(0, 0, vc)]) * q / m.c_total
    v_whole = (1 - math.exp(-T400 / m.tau_rc)) * q / m.c_total  # every stage read a period after the pulse
    assert o1["e_s"] - o2["e_s"] == pytest.approx(6 * KD * v_read, rel=0.02)
    assert v_whole > 2 * v_read


# ---- the converter's lags (VC -> VN, VP -> the line) ----

def lagged_line(tn, tp, r=8e6, **over):
    """The synthetic line with the converter's lags tn (VN) and tp (VP) at every VC."""
    return synthetic(cv_vc=[0.5, 1.3], tau_cvn=[tn, tn], tau_cvp=[tp, tp], r=r, **over)


def _integrate_lag(f, tau, x0, t_end, steps=200000):
    """A first-order lag of f(t) from x0, by small exact steps of a piecewise-constant input (the reference)."""
    x, h = x0, t_end / steps
    for j in range(steps):
        x = f((j + 0.5) * h) + (x - f((j + 0.5) * h)) * math.exp(-h / tau)
    return x


@pytest.mark.parametrize("tau_c", [2e-9, 5e-9])
def test_converter_lag_of_each_segment(tau_c):
    """The lag of VC's decay after a pulse, M + (V0 - M)*exp(-t/tau), and of a constant VC, against a numerical
    integration of tau_c*x' = VC - x; tau_c = tau_rc takes the repeated-pole form."""
    m = lm.LoopModel(lagged_line(tau_c, tau_c), 1 / T400)
    tau = m.tau_rc
    mean, v0, x0 = 0.8, 0.7, 0.65
    for tc in (tau_c, tau):
        seg = ("rc", mean, v0, ((x0, tc), (x0, tc)))
        for s in (0.4e-9, 2.5e-9):
            want = _integrate_lag(lambda t: mean + (v0 - mean) * math.exp(-t / tau), tc, x0, s)
            assert m._lagged(seg, s, x0, tc) == pytest.approx(want, abs=2e-6)
    const = ("const", 0.9, ((0.8, tau_c), (0.8, tau_c)))
    assert m._lagged(const, tau_c, 0.8, tau_c) == pytest.approx(0.9 - 0.1 * math.exp(-1), abs=1e-12)
    # no lag: VC itself
    assert m._lagged(const, 1e-9, 0.8, 0.0) == 0.9


def test_converter_state_set_from_outside_relaxes_to_vc():
    """With VC held (no pump: HOLD off, a locked loop with no error) the line's VX starts where set_converter put
    it and relaxes to VC with the mean of the two lags: the comparison's error follows N*td(VX)."""
    tn, tp = 2e-9, 6e-9
    p = lagged_line(tn, tp, r=0.0, icp_unit_up=[1e-15] * 5, icp_unit_dn=[1e-15] * 5)
    m = lm.LoopModel(p, 1 / T400)
    vc = vc_for_delay(p, 0, 0, T400)
    m.start_locked(0, 0, vc)
    m.set_converter(vc - 0.05, vc - 0.05)
    o = m.cycle(band=0, tap=0, k=0, hold=0, en=1, ip=0)
    times = m.stage_times(0, 0, vc)
    # the edge compared in the first cycle reads VX at its stages' times after the state was set (s from then)
    want_vx = np.mean([vc - 0.05 * 0.5 * (math.exp(-max(s, 0) / tn) + math.exp(-max(s, 0) / tp))
                       for s in times])
    total = p.t_fix + 6 * m.td(0, want_vx)
    assert o["err_s"] == pytest.approx(m.wrap(total), abs=1e-15)
    # a period after this cycle's pulse (two after the state was set), VC still held
    assert m.vx_at(T400) == pytest.approx(vc - 0.025 * (math.exp(-2 * T400 / tn) + math.exp(-2 * T400 / tp)),
                                          abs=1e-9)


def test_converter_lag_zero_is_the_old_model():
    """Lags of 0 give the same cycles and L(z) as a set without the converter's figures."""
    base = synthetic(r=8e6, half_stage=0.5, icp_unit_up=[3e-7] * 5, icp_unit_dn=[3e-7] * 5)
    zero = lagged_line(0.0, 0.0, half_stage=0.5, icp_unit_up=[3e-7] * 5, icp_unit_dn=[3e-7] * 5)
    outs = []
    for p in (base, zero):
        m = lm.LoopModel(p, 1 / T400)
        m.start_locked(0, 0, 0.8)
        m.set_fb_step(60e-12)
        outs.append([c["err_s"] for c in run(m, 30, ip=4)])
    assert outs[0] == pytest.approx(outs[1], abs=1e-18)
    z = np.exp(1j * np.array([0.01, 0.3]))
    assert (lm.LoopModel(base, 1 / T400).open_loop(0, 0, 4, 0.8, z)
            == pytest.approx(lm.LoopModel(zero, 1 / T400).open_loop(0, 0, 4, 0.8, z), rel=1e-12))


def test_line_response_is_the_lagged_filter_sampled():
    """line_response(s) against the z-transform of the lagged VC read at s, T + s, ... after a unit charge:
    the mean over the two lags of 1 - exp(-t/tc) - tau/(tau - tc)*(exp(-t/tau) - exp(-t/tc)), over C."""
    tn, tp = 2e-9, 7e-9
    m = lm.LoopModel(lagged_line(tn, tp), 1 / T400)
    tau, c = m.tau_rc, m.c_total

    def x(t, tc):
        return 1 - np.exp(-t / tc) - tau / (tau - tc) * (np.exp(-t / tau) - np.exp(-t / tc))

    for s in (0.3 * T400, T400, -0.4 * T400):
        z = 1.01 * np.exp(1j * 0.3)
        n = np.arange(0, 4000)
        t = np.maximum(n * T400 + s, 0)
        seq = np.where(n * T400 + s >= 0, 0.5 * (x(t, tn) + x(t, tp)) / c, 0.0)
        assert m.line_response(s, z, 0.9) == pytest.approx(np.sum(seq * z ** -(n + 1)), rel=2e-3)


def test_converter_lag_costs_margin():
    """The lags cost phase margin and add peaking (a wider -3 dB bandwidth) against the same loop without them;
    the longer lag costs more, in either order of the two."""
    unit = 0.05 * 1.2e-12 / (6 * KD) / 9
    kw = dict(icp_unit_up=[unit] * 5, icp_unit_dn=[unit] * 5, half_stage=0.5)
    vc = vc_for_delay(synthetic(**kw), 0, 0, T400)
    f0 = lm.loop_figures(lm.LoopModel(synthetic(r=8e6, **kw), 1 / T400), 0, 0, 8, vc)
    f1 = lm.loop_figures(lm.LoopModel(lagged_line(2e-9, 4e-9, **kw), 1 / T400), 0, 0, 8, vc)
    f2 = lm.loop_figures(lm.LoopModel(lagged_line(8e-9, 2e-9, **kw), 1 / T400), 0, 0, 8, vc)
    f3 = lm.loop_figures(lm.LoopModel(lagged_line(2e-9, 8e-9, **kw), 1 / T400), 0, 0, 8, vc)
    assert f0["pm_deg"] > f1["pm_deg"] > f2["pm_deg"]
    assert f2["pm_deg"] == pytest.approx(f3["pm_deg"], abs=1e-9)
    assert f0["fref_over_bw"] > f1["fref_over_bw"]
    assert f1["a"] == pytest.approx(f0["a"], rel=1e-12)


def test_converter_figures_bad_input_fails():
    with pytest.raises(ValueError):
        lagged_line(2e-9, -1e-9)
    with pytest.raises(ValueError):
        synthetic(cv_vc=[0.5, 1.3], tau_cvn=[1e-9, 1e-9])  # tau_cvp missing
    with pytest.raises(ValueError):
        synthetic(cv_vc=[1.3, 0.5], tau_cvn=[1e-9, 1e-9], tau_cvp=[1e-9, 1e-9])


# ---- HOLD: the divider's settling from each rail ----

def held(tau_lo=40e-9, tau_hi=60e-9, **over):
    """The synthetic line with HOLD waveforms: exponential from VSS (tau_lo) and from VDD (tau_hi) to v_mid."""
    t = [0.0] + list(np.geomspace(2e-9, 2e-6, 30))
    vm, vdd = 0.9, 1.8
    p = dict(hold_t=t, hold_vc_vss=[vm * (1 - math.exp(-x / tau_lo)) for x in t],
             hold_vc_vdd=[vm + (vdd - vm) * math.exp(-x / tau_hi) for x in t])
    p.update(over)
    return synthetic(**p)


@pytest.mark.parametrize("tau_lo, tau_hi", [(40e-9, 60e-9), (60e-9, 40e-9)])
def test_hold_settles_from_either_side(tau_lo, tau_hi):
    """From any start, HOLD follows the measured path of its side: v_mid - (v_mid - v0)*exp(-t/tau_lo) below v_mid,
    v_mid + (v0 - v_mid)*exp(-t/tau_hi) above; each side with its own time constant."""
    m = lm.LoopModel(held(tau_lo, tau_hi), 1 / T400)
    for v0, tau in ((0.2, tau_lo), (1.5, tau_hi), (0.0, tau_lo), (1.8, tau_hi)):
        for dt in (5e-9, 50e-9, 200e-9):
            want = 0.9 + (v0 - 0.9) * math.exp(-dt / tau)
            assert m.hold_advance(v0, dt) == pytest.approx(want, abs=2e-4)
    # beyond the last reading the distance keeps falling and never crosses v_mid
    assert 0.9 - 1e-6 <= m.hold_advance(0.1, 5e-6) <= 0.9


def test_hold_in_cycles_and_power_up():
    """With the waveforms, power-up starts VC at VSS and HOLD settles it over the cycles (pump off): after n
    cycles VC = v_mid*(1 - exp(-n*T/tau)); without them HOLD ties at once, as before."""
    m = lm.LoopModel(held(), 1 / T400)
    assert m.vc == m.vcp == 0.0
    for n in range(1, 41):
        o = m.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=15)
        assert o["q"] == 0.0
    assert m.vc == pytest.approx(0.9 * (1 - math.exp(-40 * T400 / 40e-9)), abs=5e-4)
    assert m.vcp == m.vc
    m0 = lm.LoopModel(synthetic(), 1 / T400)
    m0.vc, m0.vcp = 0.3, 1.2
    assert m0.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=15)["vc"] == 0.9


def test_hold_after_standby_depends_on_its_length():
    """A long standby lets VC drift to a rail; the same number of HOLD cycles then leaves it further from v_mid
    than after a short one."""
    p = held(i_leak=10e-12, leak_vc=[0.0, 1.8], leak_i=[1e-9, 1e-9])  # 1 nA down at every level
    left = {}
    for seconds in (1e-6, 1e-2):
        m = lm.LoopModel(p, 1 / T400)
        m.vc = m.vcp = 0.9
        m.standby(seconds)
        for _ in range(20):
            m.cycle(band=0, tap=0, k=16, hold=1, en=1, ip=8)
        left[seconds] = 0.9 - m.vc
    assert 0 < left[1e-6] < 1e-3 and left[1e-2] > 5 * left[1e-6]


# ---- standby: the leakage where it was measured ----

@pytest.mark.parametrize("v_stop, g", [(0.6, 2e-12), (1.2, 5e-12)])
def test_standby_drift_to_the_zero_of_the_leakage(v_stop, g):
    """A leakage linear in VC, zero at v_stop (i = g*(V - v_stop)): VC approaches v_stop from either side with
    tau = C/g, and does not pass it."""
    levels = [0.0, 0.45, 0.9, 1.35, 1.8]
    p = synthetic(leak_vc=levels, leak_i=[g * (v - v_stop) for v in levels])
    for v0 in (0.1, 1.7):
        for seconds in (0.05, 0.3, 3.0):
            m = lm.LoopModel(p, 1 / T400)
            m.vc = m.vcp = v0
            m.standby(seconds)
            want = v_stop + (v0 - v_stop) * math.exp(-g * seconds / 1.2e-12)
            assert m.vc == pytest.approx(want, abs=2e-4)


@pytest.mark.parametrize("i", [3e-10, -3e-10])
def test_standby_constant_leakage(i):
    """A constant current drifts VC by i*t/C (1 nA for 1 ms on 1.2 pF: 0.25 V) and stops at the rail."""
    p = synthetic(leak_vc=[0.0, 1.8], leak_i=[i, i])
    m = lm.LoopModel(p, 1 / T400)
    m.vc = m.vcp = 0.9
    m.standby(1e-3)
    assert m.vc == pytest.approx(0.9 - i * 1e-3 / 1.2e-12, abs=1e-4)
    m.standby(1.0)
    assert m.vc == (0.0 if i > 0 else 1.8)


def test_standby_without_the_curve_uses_vdd_half():
    """i_leak alone (read at vdd/2): the current is i_leak at vdd/2, falling to zero at the rail it drives to."""
    for i in (6e-12, -6e-12):
        m = lm.LoopModel(synthetic(i_leak=i), 1 / T400)
        assert m.leak(0.9) == pytest.approx(i)
        assert m.leak(0.0 if i > 0 else 1.8) == 0.0


# ---- bench model's reach figures (model/bench.py) ----

def _bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import bench  # noqa: PLC0415
    return bench


@pytest.mark.parametrize("edge_ps, transitions_ps", [
    (137.0, [(130.0, 140.0)]),  # the rule right: two runs
    (137.0, [(200.0, 210.0)]),  # the rule optimistic: bisection below it
    (137.0, [(50.0, 60.0), (130.0, 140.0)]),  # a narrow gap of the rule that the logic locks through
    (137.0, [(50.0, 60.0), (300.0, 310.0)]),  # ... and an optimistic second edge
    (-88.0, [(-80.0, -90.0)]),  # the negative side
    (-88.0, [(-150.0, -160.0)]),
])
def test_reach_side_finds_the_edge(edge_ps, transitions_ps):
    bench = _bench()
    calls = []

    def locks(x):
        calls.append(x)
        return abs(x) < abs(edge_ps) * 1e-12

    tr = [(a * 1e-12, b * 1e-12) for a, b in transitions_ps]
    x, res, bounded = bench.reach_side(locks, tr, None)
    assert len(calls) <= bench.REACH_RUNS and not bounded
    assert abs(x) < abs(edge_ps) * 1e-12 and np.sign(x) == np.sign(edge_ps)
    assert abs(edge_ps * 1e-12) - abs(x) <= res + 1e-15 and res <= 40e-12  # the edge lies within the resolution
    if transitions_ps == [(130.0, 140.0)]:
        assert len(calls) == 2 and x == pytest.approx(130e-12) and res == pytest.approx(10e-12)


def test_reach_side_bounded_or_without_an_edge():
    bench = _bench()
    with pytest.raises(bench.MeasureError):  # every try locks, and the rule ended without locking at its limit
        bench.reach_side(lambda x: True, [(100e-12, 110e-12)], None)
    # the rule and the logic lock up to the scan's limit: bounded there
    x, res, bounded = bench.reach_side(lambda x: True, [], -950e-12)
    assert bounded and x == pytest.approx(-950e-12)
    # the rule locks to its limit but the logic does not: bisection from 0
    x, res, bounded = bench.reach_side(lambda x: x > -300e-12, [], -950e-12)
    assert not bounded and -300e-12 < x <= -300e-12 + res and res < 60e-12


def test_reach_rule_and_shift():
    """The rule on the committed tt set at 200 MHz: the shifted set's delay moves by the extra delay, the rule
    locks at 0 and not at its first transition's failing point above; below, it locks down to the scan's limit on
    the tt set, and on the ff set it stops locking at its first transition."""
    bench = _bench()
    import gen_table  # noqa: PLC0415
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    q = bench.with_extra_delay(p, 123e-12)
    assert lm.LoopModel(q, 200e6).delay(2, 3, 0.8) - lm.LoopModel(p, 200e6).delay(2, 3, 0.8) == pytest.approx(123e-12)
    table = gen_table.read_svh()
    assert bench.rule_locks(p, 200e6, table, 0.0)
    tr, last = bench.rule_transitions(p, 200e6, table, +1.0)
    ok, bad = tr[0]
    assert ok > 0 and bad == pytest.approx(ok + 10e-12) and not bench.rule_locks(p, 200e6, table, bad)
    assert bench.rule_locks(p, 200e6, table, ok)
    # on the tt set (bench model at tt, 2026-12-21) the rule locks down to the negative scan's limit: no change
    tr_n, last_n = bench.rule_transitions(p, 200e6, table, -1.0)
    limit_n = bench.reach_limit(p, 200e6, -1.0)
    assert tr_n == [] and last_n < 0 and abs(last_n - limit_n) < bench.REACH_STEP_S
    assert bench.rule_locks(p, 200e6, table, last_n)
    # on the ff set it changes on the negative side, once, from a lock to none a step further
    f = lm.Params.from_json(ROOT / "tests" / "cases" / "params_ff.json")
    tr_f, last_f = bench.rule_transitions(f, 200e6, table, -1.0)
    assert tr_f[0][0] < 0 and tr_f[0][1] == pytest.approx(tr_f[0][0] - 10e-12) and last_f is None
    assert bench.rule_locks(f, 200e6, table, tr_f[0][0]) and not bench.rule_locks(f, 200e6, table, tr_f[0][1])


def test_reach_limit_below_keeps_every_band_valid():
    """The negative scan ends where the shortest fixed path (t_fix or a band's own t_fix_band, unequal in either
    order) would vanish: the set shifted to the limit is valid, and one 20 ps further is not."""
    bench = _bench()
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_ss.json")
    for shorter_band in (0, 3):
        bands = [p.t_fix + 30e-12] * 4
        bands[shorter_band] = p.t_fix - 200e-12  # one band's fixed path shorter than t_fix
        q = lm.Params(**{**{f: getattr(p, f) for f in p.__dataclass_fields__}, "t_fix_band": bands})
        limit = bench.reach_limit(q, 200e6, -1.0)
        assert limit == pytest.approx(-(p.t_fix - 200e-12 - 20e-12))
        bench.with_extra_delay(q, limit)  # valid at the limit
        with pytest.raises(ValueError):
            bench.with_extra_delay(q, limit - 20e-12)
    assert bench.reach_limit(p, 200e6, +1.0) == pytest.approx(5e-9 - 10e-12)


def test_reach_figures_with_a_cosim_that_follows_the_rule(tmp_path):
    """A cosim that locks exactly where the coarse-search rule does: reach_ps and reach_min_ps are the rule's last
    locking extra delays before its first failure, two runs a side, at 10 ps; a cosim that locks only within 30 ps
    of the replica tree's delay gives bisection toward 0."""
    bench = _bench()
    import gen_table  # noqa: PLC0415
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_ss.json")
    table = gen_table.read_svh()

    class Rule:
        def run(self, params_json, fref_mhz, cases, workdir):
            q = lm.Params.from_json(params_json)
            return {"cold_lock_us": 5.0 if bench.rule_locks(q, fref_mhz * 1e6, table, 0.0) else None}

    r = bench.reach(p, 400, tmp_path, Rule())
    tr, _ = bench.rule_transitions(p, 400e6, table, +1.0)
    tr_n, _ = bench.rule_transitions(p, 400e6, table, -1.0)
    assert r["reach"] == pytest.approx(tr[0][0]) and r["reach_res"] == pytest.approx(10e-12)
    assert r["reach_min"] == pytest.approx(tr_n[0][0]) and r["reach_runs"] == 4 and r["reach_bounded"] == []
    assert 0 < r["reach"] < 2.5e-9 and r["reach_min"] < 0

    class Narrow:  # locks only within 30 ps of the replica tree's delay
        def run(self, params_json, fref_mhz, cases, workdir):
            q = lm.Params.from_json(params_json)
            return {"cold_lock_us": 5.0 if abs(q.t_fix - p.t_fix) < 30e-12 else None}

    r = bench.reach(p, 400, tmp_path / "narrow", Narrow())
    assert 0 <= r["reach"] <= 30.1e-12 and -30.1e-12 <= r["reach_min"] <= 0 and r["reach_runs"] <= 2 * bench.REACH_RUNS


# ---- bench model's pump and filter decks (model/blocks.py): the new figures ----

def _blocks():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks  # noqa: PLC0415
    return blocks


def _pulse(t, starts, width, vdd=1.8, edge=20e-12):
    v = np.zeros_like(t)
    for s in starts:
        v = np.maximum(v, vdd * (np.clip((t - s) / edge, 0, 1) - np.clip((t - s - width) / edge, 0, 1)))
    return v


def pump_raw(iup, idn, q0, rst=270e-12, period=2.5e-9):
    """A pump run as the deck writes it: R edges a period apart, the output current of each cycle a block of
    zero-error charge q0 (spread over the reset pulse), plus Iup for the offset (+400 ps blocks) or -Idn (-400 ps)."""
    bl = _blocks()
    t = np.arange(0, 13 * period, 1e-12)
    r = np.array([bl.T_FIRST + k * period for k in range(12)])
    i = np.zeros_like(t)
    up_starts, dn_starts = [], []
    for k, (rk, off) in enumerate(zip(r, bl.pump_offsets())):
        i[(t >= rk) & (t < rk + rst)] += q0 / rst
        if off > 0:
            i[(t >= rk) & (t < rk + off)] += iup
        elif off < 0:
            i[(t >= rk + off) & (t < rk)] -= idn
        fk = rk + off
        up_starts.append((rk, max(rk, fk) + rst - rk))
        dn_starts.append((fk, max(rk, fk) + rst - fk))
    up = np.maximum.reduce([_pulse(t, [s], w) for s, w in up_starts])
    dn = np.maximum.reduce([_pulse(t, [s], w) for s, w in dn_starts])
    return {"time": t, "i(vout)": i, "v(up)": up, "v(dn)": dn, "v(r)": _pulse(t, r, period / 2)}


def test_pump_figures_at_three_codes():
    """Unequal currents and charges at each code and VC come back per code unit and per code; the reset pulse is
    the mean UP and DN width at offset 0."""
    bl = _blocks()
    vcs = bl.PUMP_VC
    want = {}
    raws = {}
    for c in bl.PUMP_CODES:
        for i, vc in enumerate(vcs):
            iup, idn, q0 = (1 + c) * (1e-6 + 2e-6 * vc), (1 + c) * (1.1e-6 + 1.8e-6 * vc), -(0.3 + 0.05 * c) * 1e-15 * vc
            want[(c, i)] = (iup, idn, q0)
            raws[(c, i)] = pump_raw(iup, idn, q0)
    got = bl.pump_figures(raws, 1.8, bl.PUMP_PERIOD)
    assert got["pump_codes"] == list(bl.PUMP_CODES) == [1, 8, 23]
    for j, c in enumerate(bl.PUMP_CODES):
        for i in range(len(vcs)):
            iup, idn, q0 = want[(c, i)]
            assert got["up_codes"][j][i] == pytest.approx(iup / (1 + c), rel=0.01)
            assert got["dn_codes"][j][i] == pytest.approx(idn / (1 + c), rel=0.01)
            assert got["q0_codes"][j][i] == pytest.approx(q0, rel=0.02)
    assert got["icp_unit_up"] == got["up_codes"][1]  # code 8 fills the single-code fields
    assert got["q0_mid"] == got["q0_codes"][1][1]
    assert got["t_pfd_reset"] == pytest.approx(270e-12, abs=3e-12)
    del raws[(23, 2)]
    with pytest.raises(bl.MeasureError):
        bl.pump_figures(raws, 1.8, bl.PUMP_PERIOD)


def test_pump_table_keeps_a_signed_charge():
    bl = _blocks()
    q = [-0.5e-15, -0.8e-15, -1.2e-15]
    got = bl.pump_table(bl.PUMP_VC, q, positive=False)
    assert got[0] == pytest.approx(-0.5e-15) and got[-1] == pytest.approx(-1.2e-15) and all(x < 0 for x in got)
    with pytest.raises(bl.MeasureError):
        bl.pump_table(bl.PUMP_VC, q)


def filter_text(vdd=1.8, vm=0.675, tau_lo=45e-9, tau_hi=60e-9, leak=lambda v: 1e-12 * (v - 0.9), drop=None):
    """A filter deck's log: the AC points of a C1-R-C2 network, the hold level, the leakage at each level and VC
    under HOLD from each rail (exponential, each side its own time constant)."""
    bl = _blocks()
    lines = [f"filter_hold_v = {vm}", f"filter_leak_a = {leak(vdd / 2)}"]
    for j, f in enumerate(bl.FILTER_FREQS):
        s = 2j * math.pi * f
        z2 = 1 / (s * 0.2e-12)
        z = 1 / (s * 0.5e-12 + 1 / (35e3 + z2))
        v1, v2 = z, z * z2 / (35e3 + z2)
        lines += [f"vr_vcpa_{j} = {v1.real:.9e}", f"vi_vcpa_{j} = {v1.imag:.9e}",
                  f"vr_vca_{j} = {v2.real:.9e}", f"vi_vca_{j} = {v2.imag:.9e}"]
    for j, share in enumerate(bl.LEAK_SHARES):
        lines.append(f"filter_leak_a_{j} = {leak(share * vdd):.6e}")
    for j, t in enumerate(bl.HOLD_TIMES):
        lines.append(f"hold_vss_{j}  =  {vm * (1 - math.exp(-t / tau_lo)):.9e}")
        lines.append(f"hold_vdd_{j}  =  {vm + (vdd - vm) * math.exp(-t / tau_hi):.9e}")
    return "\n".join(x for x in lines if drop is None or not x.startswith(drop))


@pytest.mark.parametrize("tau_lo, tau_hi", [(45e-9, 60e-9), (60e-9, 45e-9)])
def test_filter_hold_and_leak_figures(tau_lo, tau_hi):
    """The settling to 1 mV from each rail is tau*ln(distance/1 mV) of its own side; the leakage comes back at
    each level; the waveforms load into the model, which follows them."""
    bl = _blocks()
    got = bl.filter_figures(filter_text(tau_lo=tau_lo, tau_hi=tau_hi), vdd=1.8)
    assert got["hold_settle_vss"] == pytest.approx(tau_lo * math.log(0.675 / 1e-3), rel=0.02)
    assert got["hold_settle_vdd"] == pytest.approx(tau_hi * math.log(1.125 / 1e-3), rel=0.02)
    assert got["leak_vc"] == pytest.approx([0.09, 0.45, 0.9, 1.35, 1.71])
    assert got["leak_i"] == pytest.approx([1e-12 * (v - 0.9) for v in got["leak_vc"]], rel=1e-5)
    p = synthetic(v_mid=0.675, hold_t=got["hold_t"], hold_vc_vss=got["hold_vc_vss"], hold_vc_vdd=got["hold_vc_vdd"],
                  leak_vc=got["leak_vc"], leak_i=got["leak_i"])
    m = lm.LoopModel(p, 1 / T400)
    assert m.hold_advance(0.2, 100e-9) == pytest.approx(0.675 - 0.475 * math.exp(-100e-9 / tau_lo), abs=1e-3)
    assert m.hold_advance(1.5, 100e-9) == pytest.approx(0.675 + 0.825 * math.exp(-100e-9 / tau_hi), abs=1e-3)


@pytest.mark.parametrize("drop", ["hold_vdd_7 ", "hold_vss_0 ", "filter_leak_a_3"])
def test_filter_missing_hold_or_leak_fails(drop):
    bl = _blocks()
    with pytest.raises(bl.MeasureError):
        bl.filter_figures(filter_text(drop=drop), vdd=1.8)


def test_filter_hold_garbled_fails():
    bl = _blocks()
    # from VDD the waveform starting at VSS (swapped), and a hold that has not settled at the last reading
    with pytest.raises(bl.MeasureError):
        bl.filter_figures(filter_text(tau_hi=-60e-9), vdd=1.8)
    with pytest.raises(bl.MeasureError):
        bl.filter_figures(filter_text(tau_lo=600e-9), vdd=1.8)
    text = filter_text().replace("hold_vss_0  =  0.000000000e+00", "hold_vss_0  =  1.700000000e+00")
    with pytest.raises(bl.MeasureError):
        bl.filter_figures(text, vdd=1.8)


def test_deck_texts_carry_the_codes_and_the_hold(tmp_path):
    """The pump deck runs each code at each VC (code 23 = IP4..IP0 10111), the filter deck reads the leakage at
    each level and VC under HOLD from both rails."""
    bl = _blocks()
    ports = {"ord_vcvt": "VC EN VBN VN VP VDD VSS", "ord_bias": "EN VBN VBP VDD VSS", "ord_dcell": "IN OUT VN VP B0 B1 EN ENB VDD VSS",
             "ord_hcell": "IN OUT VN VP B0 B1 EN ENB VDD VSS", "ord_pfd": "R F UP UP_B DN DN_B VDD VSS",
             "ord_cp": "UP UP_B DN DN_B OUT EN VN VP IP0 IP1 IP2 IP3 IP4 VBNC VBPC VBN VDD VSS",
             "ord_lpf": "VCP VC HOLD EN VBP VDD VSS"}
    net = tmp_path / "cells.spice"
    net.write_text("\n".join(f".subckt {c} {p}\n.ends" for c, p in ports.items()))
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(net), "SIGNOFF_VDD": "1.8"}
    text, _ = bl.pump_deck(env, bl.PUMP_PERIOD)
    runs = text.split("tran ")
    assert len(runs) == 1 + 9
    block23 = [b for b in runs if "alter vip4src 1.8" in b and "alter vip3src 0" in b]
    assert len(block23) == 3
    assert all("alter vip0src 1.8" in b and "alter vip1src 1.8" in b and "alter vip2src 1.8" in b for b in block23)
    assert [name for _, name in bl.pump_runs()][:2] == ["pump_c1_0", "pump_c1_1"]
    ftext, _ = bl.filter_deck(env)
    assert ftext.count("echo \"filter_leak_a_") == len(bl.LEAK_SHARES)
    assert ftext.count("find v(vcz)") == ftext.count("find v(vcu)") == len(bl.HOLD_TIMES)
    assert ".ic v(vcpz)=0 v(vcz)=0 v(vcpu)=1.8 v(vcu)=1.8" in ftext


def test_print_blocks_with_a_lost_band(capsys):
    """The new figures print by name; a band whose line lost pulses (t_fix_band None) prints no t_fix."""
    bench = _bench()
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    p.t_fix_band = [1.01e-9, 1.02e-9, 1.03e-9, None]
    p.pump_codes, p.icp_up_codes, p.icp_dn_codes = [1, 8], [p.icp_unit_up] * 2, [p.icp_unit_dn] * 2
    p.q0_codes = [[-0.2e-15] * 9, [-0.8e-15] * 9]
    p.leak_vc, p.leak_i = [0.09, 0.9], [-9e-12, -1e-12]
    p.validate()
    extra = {"t0": [0.0] * 4, "td_edge_diff": None, "bands_lost": [3], "t_fix_spread": 2e-11, "q0_mid": -0.8e-15,
             "r_spread": 0.2, "filter_freq": 2e7, "hold_settle_vss": 2.5e-7, "hold_settle_vdd": 2.4e-7}
    bench.print_blocks(p, extra)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert out["t_fix_b2_ps"] == "1030.00" and "t_fix_b3_ps" not in out
    assert out["pump_q0_c8_mid_fc"] == "-0.8000" and out["icp_up_c1_mid_ua"] == f"{p.icp_unit_up[4] * 2e6:.4f}"
    assert out["i_leak_90mv_pa"] == "-9.000" and out["hold_settle_vdd_ns"] == "240.00"


# ---- bench model's converter runs (model/blocks.py, converter_figures) ----

def _cv_text(tn, tp, freqs=(1e4, 5.005e6, 1e7), gn=0.55, gp=-0.70):
    """wrdata rows of a first-order VN/VC (gain gn) and VP/VC (gain gp, inverted) with lags tn and tp."""
    rows = []
    for f in freqs:
        hn = gn / (1 + 2j * math.pi * f * tn)
        hp = gp / (1 + 2j * math.pi * f * tp)
        rows.append(f" {f:.10e} {hn.real:.10e} {hn.imag:.10e} {f:.10e} {hp.real:.10e} {hp.imag:.10e}")
    return "\n".join(rows) + "\n"


def test_converter_figures_known_lags():
    blocks = _bench().blocks
    texts = {0: _cv_text(3e-9, 7e-9), 1: _cv_text(2e-9, 5e-9), 2: _cv_text(7e-9, 3e-9)}
    tn, tp = blocks.converter_figures(texts)
    # the 10 kHz reference row carries a phase of its own (2 pi f tau there), which the ratio takes off: about
    # 0.2% of the phase at 5 MHz, so the lag reads about 0.2% short
    assert tn == pytest.approx([3e-9, 2e-9, 7e-9], rel=3e-3)
    assert tp == pytest.approx([7e-9, 5e-9, 3e-9], rel=3e-3)


@pytest.mark.parametrize("edit", ["missing", "garbled", "short", "lead", "one_row"])
def test_converter_figures_bad_input_fails(edit):
    blocks = _bench().blocks
    texts = {0: _cv_text(3e-9, 7e-9), 1: _cv_text(2e-9, 5e-9), 2: _cv_text(7e-9, 3e-9)}
    if edit == "missing":
        del texts[1]
    elif edit == "garbled":
        texts[2] = texts[2].replace("e-", "x-", 1)
    elif edit == "short":
        texts[0] = "\n".join(" ".join(line.split()[:4]) for line in texts[0].splitlines())
    elif edit == "lead":
        texts[1] = _cv_text(-3e-9, 5e-9)
    else:
        texts[0] = texts[0].splitlines()[0] + "\n"
    with pytest.raises(blocks.MeasureError):
        blocks.converter_figures(texts)
