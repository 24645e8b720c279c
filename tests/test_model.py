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
    lambda d: d.update(corner="typ"),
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
    (band 0, tap 10, pump code 10, VC 0.745 V: the search rule on these figures) the loop settles with a in the
    window."""
    p = lm.Params.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    assert p.corner == "tt" and "generated by model/gen_table.py" in p.source
    m = lm.LoopModel(p, 400e6)
    m.vc = m.vcp = 0.70  # band 0, tap 10 (index 4): FB late of its lock
    m.pairing = 1
    out = run(m, 600, band=0, tap=4, k=16, ip=10)
    err = np.array([o["err_s"] for o in out[-64:]])
    # K = 16 aligns F with R less the pump's mismatch over the reset pulse: the detector's mean error e balances
    # Iup*t_rst = Idn*(|e| + t_rst), and FB - REF is e plus (dither_step/2 - half_stage)*td
    vc = out[-1]["vc"]
    iup, idn = m.icp(10, vc)
    want = -(iup - idn) * p.t_pfd_reset / idn + (p.dither_step / 2 - p.half_stage) * m.td(0, vc)
    assert abs(err.mean() - want) < 3e-12 and np.ptp(err) < 10e-12
    assert 0.72 < out[-1]["vc"] < 0.77
    f = lm.loop_figures(m, 0, 4, 10, out[-1]["vc"])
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
