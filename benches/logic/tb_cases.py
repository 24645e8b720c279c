"""cocotb cases of the logic ord_ctrl around the loop's z-domain model (model/loop_model.py).

One cocotb test, `run_cases`, runs the cases named in $ORD_CASES ("name:fref_mhz,..."), each from power-up with
a fresh model, and writes one JSON record a case to $ORD_RESULTS: ok, message, figures. A case that fails is
recorded with its reason and the next case runs; the runner (benches/logic/cosim.py) counts them.

The coupling (the model's interface): a logic cycle is four reference cycles. Before each rising edge of LCLK the
bench gives the RTL the bbq and harm of the last reference cycle; after the edge it reads the RTL's outputs and
calls LoopModel.cycle() four times with them. Standby with the reference stopped is LoopModel.standby(seconds)
with no LCLK edge. Model time is counted in reference periods; the simulator's own time is not used.
"""

import json
import math
import os
import re
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import gen_table  # noqa: E402
import loop_model as lm  # noqa: E402

# The specification's limits in logic cycles: cold lock 20 us and relock 4 us at 200 MHz (a logic cycle is
# four reference periods, 20 ns there). At 400 MHz the same counts are used (10 us and 2 us).
COLD_LOCK_CYCLES = 1000
# A design aid: with $ORD_TRACE set, every logic cycle is written there (fref, cycle, state, codes, flags, bbq,
# harm, VC, FB - REF in ps).
TRACE = open(os.environ["ORD_TRACE"], "w") if os.environ.get("ORD_TRACE") else None
RELOCK_CYCLES = 200
K_MID = 16


class CaseFailed(Exception):
    pass


def check(cond, msg):
    if not cond:
        raise CaseFailed(msg)


def one_hot_tap(sel):
    """SEL (one-hot, SEL0 = tap 6) -> tap code 0..4; anything else fails."""
    for tap in range(5):
        if sel == 1 << tap:
            return tap
    raise CaseFailed(f"SEL is not one-hot: {sel:05b}")


class Harness:
    """The RTL and the model, stepped together one logic cycle at a time."""

    OUTS = ("REG_RDATA", "BAND", "SEL", "K", "IP", "HOLD", "EN", "LOCK", "LOL", "STATUS", "FAIL")

    def __init__(self, dut, params, fref_mhz):
        self.dut = dut
        self.p = params
        self.fref_mhz = fref_mhz
        self.model = lm.LoopModel(params, fref_mhz * 1e6)
        self.T = self.model.T
        self.n = 0  # logic cycles stepped
        self.bbq = 0
        self.harm = 0
        self.errs = []  # FB - REF (s) of every reference cycle with EN high, (n, err)
        self.last = None  # the model's last result
        self.fed = []  # the BBQ sample given to the RTL at each logic cycle
        self.out = None
        self.fig = {}  # the case's figures

    # ---- the pins ----
    def outputs(self):
        o = {}
        for name in self.OUTS:
            v = getattr(self.dut, name).value
            try:
                o[name] = int(v)
            except ValueError:
                raise CaseFailed(f"{name} is unknown: {v}") from None
        o["TAP"] = one_hot_tap(o["SEL"])
        check(o["STATUS"] == (o["BAND"] << 8) | (o["TAP"] << 5) | o["K"],
              f"STATUS {o['STATUS']:010b} is not {{band, tap, K}}")
        self.out = o
        return o

    async def start(self):
        d = self.dut
        for name in ("LCLK", "STBY_REQ", "BBQ", "HARM", "REG_EN", "REG_WE", "REG_ADDR", "REG_WDATA"):
            getattr(d, name).value = 0
        d.RST_B.value = 1
        await Timer(1, "ns")
        self.model.reset()
        await self.reset(ref_cycles=8)

    def _ref_cycles(self, o, count, rst_b=1):
        r = None
        for _ in range(count):
            r = self.model.cycle(o["BAND"], o["TAP"], o["K"], o["HOLD"], o["EN"], o["IP"], rst_b)
            if o["EN"] and rst_b:
                self.errs.append((self.n, r["err_s"]))
        self.last = r
        self.bbq, self.harm = r["bbq"], r["harm"]

    async def reset(self, ref_cycles=8):
        """RST_B low for some reference cycles (ord_div4 gives no LCLK edge meanwhile), then released."""
        d = self.dut
        d.RST_B.value = 0
        await Timer(1, "ns")
        o = self.outputs()
        self._ref_cycles(o, ref_cycles, rst_b=0)
        d.RST_B.value = 1
        await Timer(1, "ns")
        return o

    async def step(self, count=1):
        d = self.dut
        for _ in range(count):
            d.BBQ.value = self.bbq
            d.HARM.value = self.harm
            self.fed.append(self.bbq)
            await Timer(1, "ns")
            d.LCLK.value = 1
            await Timer(1, "ns")
            o = self.outputs()
            self._ref_cycles(o, 4)
            if TRACE is not None:
                TRACE.write(f"{self.fref_mhz:g},{self.n},{int(d.state_q.value)},{o['BAND']},{o['TAP']},{o['K']},"
                            f"{o['IP']},{o['HOLD']},{o['LOCK']},{o['FAIL']},{self.bbq},{self.harm},"
                            f"{self.model.vc:.4f},{self.last['err_s'] * 1e12:.1f}\n")
            d.LCLK.value = 0
            await Timer(2, "ns")
            self.n += 1
        return self.out

    async def run_until(self, pred, max_cycles):
        """Steps until pred(outputs) holds; returns the cycles taken, or None."""
        for i in range(1, max_cycles + 1):
            o = await self.step()
            if pred(o):
                return i
        return None

    async def reg_write(self, addr, data):
        d = self.dut
        d.REG_EN.value, d.REG_WE.value, d.REG_ADDR.value, d.REG_WDATA.value = 1, 1, addr, data
        await self.step()
        d.REG_EN.value, d.REG_WE.value = 0, 0

    async def reg_read(self, addr):
        d = self.dut
        d.REG_EN.value, d.REG_WE.value, d.REG_ADDR.value = 1, 0, addr
        o = await self.step()
        d.REG_EN.value = 0
        return o["REG_RDATA"]

    async def standby(self, seconds, clocked_cycles=0):
        """STBY_REQ high; the reference runs clocked_cycles logic cycles more, then stops for `seconds`;
        STBY_REQ low and the reference restarts. Returns the outputs just before the exit."""
        d = self.dut
        d.STBY_REQ.value = 1
        await Timer(1, "ns")
        o = self.outputs()
        check(o["EN"] == 0 and o["LOCK"] == 0 and o["HOLD"] == 1,
              f"STBY_REQ high: EN {o['EN']}, LOCK {o['LOCK']}, HOLD {o['HOLD']} (want 0, 0, 1)")
        if clocked_cycles:
            await self.step(clocked_cycles)
        self.model.standby(seconds)
        self.fig["vc_after_standby"] = self.model.vc
        o = self.outputs()
        d.STBY_REQ.value = 0
        await Timer(1, "ns")
        return o

    # ---- figures ----
    def us(self, cycles):
        return cycles * 4 * self.T * 1e6

    def mean_err(self, since_cycle):
        e = [v for n, v in self.errs if n >= since_cycle]
        check(len(e) > 0, "no reference cycle to average")
        return sum(e) / len(e)

    def lock_state(self):
        o = self.out
        vc = self.model.vc
        return {"band": o["BAND"], "tap": o["TAP"], "k": o["K"], "ip": o["IP"], "vc": vc,
                "a": self.model.loop_gain(o["BAND"], o["TAP"], o["IP"], vc)}


# ---------------------------------------------------------------------------------------------------------------
# Shared steps
# ---------------------------------------------------------------------------------------------------------------

async def cold_lock(h, limit=COLD_LOCK_CYCLES, measure_to=5 * COLD_LOCK_CYCLES):
    """From reset to LOCK: returns the cycles taken (the case fails past `limit`)."""
    n = await h.run_until(lambda o: o["LOCK"] == 1 or o["FAIL"] == 1, measure_to)
    check(n is not None, f"no LOCK within {measure_to} logic cycles")
    check(h.out["FAIL"] == 0, f"FAIL after {n} logic cycles, no lock")
    h.fig["cold_lock_cycles"] = n
    h.fig["cold_lock_us"] = h.us(n)
    check(n <= limit, f"cold lock took {n} logic cycles ({h.us(n):.2f} us), more than {limit}")
    return n


async def holds_lock(h, cycles=64, tag="lock"):
    """LOCK stays high for `cycles`, no LOL, HARM low; the mean FB - REF over the last half lies within two fine
    codes (td/16) and 5 ps of the bang-bang flop's threshold."""
    lol0 = h.out["LOL"]
    start = h.n
    for _ in range(cycles):
        o = await h.step()
        check(o["LOCK"] == 1, f"{tag}: LOCK fell {h.n - start} cycles after it rose")
        check(o["LOL"] == lol0, f"{tag}: LOL changed while in lock")
        check(h.harm == 0, f"{tag}: HARM high in lock")
    o = h.out
    table_ip = {(b, t): ip for b, t, ip in TABLE}[(o["BAND"], o["TAP"])]
    check(o["IP"] == table_ip, f"{tag}: IP {o['IP']} in lock on band {o['BAND']} tap {o['TAP']}, the table's "
          f"{table_ip}")
    window = h.fed[-cycles:]
    longest = run = 1
    for a, b in zip(window, window[1:]):
        run = run + 1 if a == b else 1
        longest = max(longest, run)
    h.fig[f"{tag}_longest_run"] = float(longest)
    td = h.model.td(o["BAND"], h.model.vc)
    err = h.mean_err(start + cycles // 2)
    tol = td / 16 + 5e-12
    h.fig[f"{tag}_err_ps"] = (err - h.p.bb_offset) * 1e12
    check(abs(err - h.p.bb_offset) <= tol,
          f"{tag}: mean FB - REF {err * 1e12:.1f} ps, threshold {h.p.bb_offset * 1e12:.1f} ps, tolerance "
          f"{tol * 1e12:.1f} ps")


def expect_reset_outputs(o):
    want = {"BAND": int(CAND0[0]), "TAP": int(CAND0[1]), "K": K_MID, "HOLD": 1, "LOCK": 0, "LOL": 0, "FAIL": 0,
            "REG_RDATA": 0}
    for key, val in want.items():
        check(o[key] == val, f"after reset {key} = {o[key]}, want {val}")
    check(o["EN"] == 1, "after reset EN is not 1 with STBY_REQ low")


def read_table(path):
    """The table include (rtl/ord_ctrl_table.svh) -> [(band, tap, ip)] in search order; raises ValueError when an
    entry is missing or doubled, or the pairs are not the 20 (band, tap) pairs (model/gen_table.py's reader)."""
    return gen_table.read_svh(path)


TABLE = read_table(os.environ.get("ORD_TABLE", ROOT / "rtl" / "ord_ctrl_table.svh"))
CAND0 = TABLE[0][:2]  # band and tap of the table's first pair: the outputs after reset


# ---------------------------------------------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------------------------------------------

async def case_cold_lock(h):
    """Reset to LOCK within the specification's count, then holds lock near the threshold."""
    await cold_lock(h)
    await holds_lock(h)
    h.fig["lock_state"] = h.lock_state()


def _two_period_pair(h):
    """The pair whose line spans more than the detector's bound at VC mid-range and whose total delay there lies
    nearest two periods: a start that heads for a two-period lock."""
    m = h.model
    best = None
    for band in range(4):
        for tap in range(5):
            if not m.harm_flag(band, h.p.v_mid, tap):
                continue
            miss = abs(m.delay(band, tap, h.p.v_mid) - 2 * h.T)
            if best is None or miss < best[0]:
                best = (miss, band, tap)
    check(best is not None, "precondition: no pair spans two periods at this frequency")
    return best[1], best[2]


async def case_two_period_start(h):
    """Calibration started from forced codes that put the line across two periods: HARM must restart the search,
    which then locks on a pair with HARM low; the harmonic pair is barred and the HARM record set."""
    band, tap = _two_period_pair(h)
    h.fig["forced_pair"] = [band, tap]
    await h.step(4)
    await h.reg_write(1, (band << 3) | tap)
    await h.reg_write(3, 4)
    await h.reg_write(0, 1 << 3)  # START_FORCED
    # The forced pair must be reached and released (HOLD low) before the restart.
    n = await h.run_until(lambda o: o["BAND"] == band and o["TAP"] == tap and o["HOLD"] == 0, 20)
    check(n is not None, "the forced pair was never driven with HOLD low")
    n = await h.run_until(lambda o: o["HOLD"] == 1, 40)
    check(n is not None, "HARM high with the loop closed did not restart the search (HOLD never rose again)")
    await cold_lock(h)
    o = h.out
    check((o["BAND"], o["TAP"]) != (band, tap), "locked on the two-period pair")
    stat0 = await h.reg_read(4)
    check(stat0 & 0x10, f"STAT0 {stat0:08b}: HARM record not set")
    await holds_lock(h)


def expected_search(h, step):
    """The coarse search's rule (rtl/ord_ctrl.sv, worked by model/gen_table.py's search) on the model at VC
    mid-range with a step in the returned clock's delay: the index (table order) of the first pair that lags after a
    lead in its down-set, HARM low; None when there is none (the first pair's trial is expected_pair's)."""
    found = gen_table.search(h.model, [(0.0, band, tap) for band, tap, _ in TABLE], step)
    return found[0] if found is not None and found[1] == "found" else None


def expected_pair(h, step):
    """The pair (table index) the logic closes the loop on after a search with a step in the returned clock's delay:
    the search rule's pair, or, when it finds none and the first pair lagged with HARM low, the first pair (its
    trial with the loop closed, ord_ctrl's FMOVE); None when neither."""
    found = gen_table.search(h.model, [(0.0, band, tap) for band, tap, _ in TABLE], step)
    return None if found is None else found[0]


def pair_margin(h, band, tap, step):
    """The least distance (s) of FB - REF from the bang-bang threshold, wrapped to a period, over the control
    range with a step in the returned clock's delay: small when the pair can align somewhere in the range."""
    m = h.model
    g = h.p.vc_grid
    vcs = [g[0] + i * (g[-1] - g[0]) / 200 for i in range(201)]
    return min(abs(m.wrap(m.delay(band, tap, v) + step - h.p.bb_offset)) for v in vcs)


def pair_aligns(h, band, tap, step, guard=20e-12):
    """True when the pair's FB - REF, with a step in the returned clock's delay, crosses the bang-bang threshold
    (modulo a period) inside the control range, with at least `guard` (s) of error beyond it at both ends of the
    range: the loop can settle there. The delay falls as VC rises, so FB - REF - bb_offset runs from e(VC min)
    down to e(VC max), and the pair aligns where that span holds a whole number of periods."""
    m = h.model
    g = h.p.vc_grid
    hi = m.delay(band, tap, g[0]) + step - h.p.bb_offset
    lo = m.delay(band, tap, g[-1]) + step - h.p.bb_offset
    if not lo < hi:
        raise CaseFailed(f"precondition: the delay of band {band} tap {tap} does not fall as VC rises")
    k = math.ceil((lo + guard) / h.T)
    return k * h.T <= hi - guard


def _beyond_reach_step(h):
    """A step in the returned clock's delay after which the search rule finds no pair and the first pair cannot
    align at any VC of the control range, placed as far as the scan finds from the steps where that fails.
    Returns the step (s)."""
    steps = 200
    band0, tap0, _ = TABLE[0]
    # no pair found at mid-range, and the first pair (tried with the loop closed when it lags) cannot align either
    found = [expected_search(h, i * h.T / steps) is None and pair_margin(h, band0, tap0, i * h.T / steps) > 100e-12
             for i in range(steps)]
    best = None
    for i in range(steps):
        if not found[i]:
            continue
        # distance, in scan points, to the nearest step where some pair is found (the scan wraps at a period)
        dist = min((abs(i - j) if abs(i - j) <= steps // 2 else steps - abs(i - j))
                   for j in range(steps) if not found[j]) if not all(found) else steps
        if best is None or dist > best[0]:
            best = (dist, i * h.T / steps)
    check(best is not None and best[0] >= 4, "precondition: no step puts every pair out of reach")
    return best[1]


async def case_beyond_reach(h):
    """The returned clock beyond the line's reach: FAIL set, no LOCK, the register shows FAIL."""
    s = _beyond_reach_step(h)
    h.fig["fb_step_ns"] = s * 1e9
    h.model.set_fb_step(s)
    n = await h.run_until(lambda o: o["FAIL"] == 1 or o["LOCK"] == 1, 5 * COLD_LOCK_CYCLES)
    check(n is not None, "neither FAIL nor LOCK")
    check(h.out["LOCK"] == 0, "LOCK with the returned clock out of reach")
    h.fig["fail_cycles"] = n
    check(n <= COLD_LOCK_CYCLES, f"FAIL took {n} logic cycles, more than {COLD_LOCK_CYCLES}")
    for _ in range(100):
        o = await h.step()
        check(o["LOCK"] == 0 and o["FAIL"] == 1, "FAIL did not stay, or LOCK rose")
    stat0 = await h.reg_read(4)
    check(stat0 & 0x20 and not stat0 & 0x80, f"STAT0 {stat0:08b}: want FAIL set and LOCK clear")
    check(stat0 & 0x0F == 10, f"STAT0 state {stat0 & 0x0F}, want FAIL (10)")


def _first_pair_step(h):
    """A step in the returned clock's delay after which no pair crosses a period at mid-range while the first
    pair lags just past one (FB 20 to 150 ps late) and can align at a higher VC: the lock lies below every pair's
    delay at mid-range, as at the slow corner at 400 MHz. Returns the step (s)."""
    m = h.model
    band0, tap0, _ = TABLE[0]
    for i in range(1, 1000):
        s = i * h.T / 1000
        late = m.wrap(m.delay(band0, tap0, h.p.v_mid) + s - h.p.bb_offset)
        if not 20e-12 < late < 150e-12 or m.harm_flag(band0, h.p.v_mid, tap0):
            continue
        if expected_search(h, s) is None and pair_aligns(h, band0, tap0, s):
            return s
    raise CaseFailed("precondition: no step leaves the lock just below the first pair's delay")


async def case_first_pair(h):
    """The lock lies below every pair's delay at mid-range: the search finds no crossing, the first pair (which
    lagged) is tried with the loop closed, and the loop locks on it with VC above mid-range."""
    s = _first_pair_step(h)
    h.fig["fb_step_ns"] = s * 1e9
    h.model.set_fb_step(s)
    await cold_lock(h)
    o = h.out
    check((o["BAND"], o["TAP"]) == TABLE[0][:2], f"locked on band {o['BAND']} tap {o['TAP']}, not the first pair")
    check(h.model.vc > h.p.v_mid, f"VC {h.model.vc:.3f} V at lock, not above mid-range")
    await holds_lock(h)


def _band_scaled(p, band, scale, case):
    """The figures with one band's stage delays times `scale` at every VC, the rest as they are (a case's line)."""
    data = {f: getattr(p, f) for f in p.__dataclass_fields__}
    data["td"] = [[x * scale for x in row] if b == band else list(row) for b, row in enumerate(p.td)]
    data["source"] = f"{p.source}; band {band}'s stage delays x{scale:.4f} (case {case})"
    out = lm.Params(**data)
    out.validate()
    return out


INVERT_GAP_S = 50e-12  # band 1's tap 6 this much shorter than band 0's tap 10 at VC mid in case inverted_order (the
                       # line at fast transistors, 1.89 V, 125 C, schematic netlists: 49 to 71 ps shorter from 200 to
                       # 258 MHz, where the tt figures put it 33 ps longer)


def _inverted_params(p, first=4, gap=INVERT_GAP_S):
    """The figures with the stage delays of the band of table pair first + 1 scaled (at every VC) so that that
    pair, the next in the table's order, is `gap` shorter than pair `first` at VC mid: the two pairs out of the
    table's order, as six stages of band 1 against ten of band 0 are at fast transistors, 1.89 V and 125 C. Fails
    unless the two pairs lie in different bands (within a band the order cannot invert)."""
    (b0, t0, _), (b1, t1, _) = TABLE[first], TABLE[first + 1]
    check(b0 != b1, f"precondition: table pairs {first} and {first + 1} are of one band")
    m = lm.LoopModel(p, 400e6)
    want = (m.t_fix_of(b0) + lm.TAPS[t0] * m.td(b0, p.v_mid) - gap - m.t_fix_of(b1)) / lm.TAPS[t1]
    return _band_scaled(p, b1, want / m.td(b1, p.v_mid), "inverted_order")


def _any_lead_rule(h, step):
    """What a rule that rests on the table's order would take: the first pair that lags after any pair that led,
    HARM low (the case's precondition, not the logic's rule)."""
    m = h.model
    v = h.p.v_mid
    lead_seen = False
    for i, (band, tap, _) in enumerate(TABLE):
        lead = m.wrap(m.delay(band, tap, v) + step - h.p.bb_offset) < 0
        if lead:
            lead_seen = True
        elif lead_seen and not m.harm_flag(band, v, tap):
            return i
    return None


async def case_inverted_order(h, first=4):
    """Two pairs out of the table's order (table pairs 4 and 5, band 0 tap 10 and band 1 tap 6, with the second
    made 50 ps shorter) and the returned clock's delay placed so that the lead/lag boundary at half a period falls
    between them: the later pair lags, below half a period, after the earlier one led. The logic must not close
    the loop there: it ends on a pair past a period, which locks and holds."""
    p = _inverted_params(h.p, first)
    h.p = p
    h.model = lm.LoopModel(p, h.fref_mhz * 1e6)
    m = h.model
    mid = 0.5 * (m.delay(*TABLE[first][:2], p.v_mid) + m.delay(*TABLE[first + 1][:2], p.v_mid))
    step = (h.T / 2 + p.bb_offset - mid) % h.T
    h.fig["fb_step_ns"] = step * 1e9
    check(_any_lead_rule(h, step) == first + 1,
          f"precondition: a rule on the table's order would end on pair {_any_lead_rule(h, step)}, not {first + 1}")
    want = expected_pair(h, step)
    check(want is not None and want != first + 1, f"precondition: the logic's rule gives pair {want}")
    band, tap, _ = TABLE[want]
    check(pair_aligns(h, band, tap, step), f"precondition: pair {want} cannot align in the control range")
    h.fig["expected_pair"] = want
    m.set_fb_step(step)
    await cold_lock(h)
    o = h.out
    check((o["BAND"], o["TAP"]) == (band, tap), f"locked on band {o['BAND']} tap {o['TAP']}, not pair {want}")
    await holds_lock(h)


ALIAS_SHARE = 0.455  # case harm_alias: band 3's stage at VC mid made this share of a period (two stages 0.91 of a
                     # period, so that ord_ahd's even-tap samples alias: at ss, 1.71 V, -40 C and 400 MHz the line's
                     # band 3 reads 1138 ps a stage, 0.455 of a period, schematic netlists)


def _alias_params(p, fref_hz, share=ALIAS_SHARE):
    """The figures with band 3's stage delays scaled (at every VC) to `share` of a period at VC mid: every band 3
    pair then spans two periods or more from T0 to its tap while the decode of its even taps reads HARM low."""
    m = lm.LoopModel(p, fref_hz)
    return _band_scaled(p, 3, share / fref_hz / m.td(3, p.v_mid), "harm_alias")


def _without_harm_bar(h, step):
    """The search's rule with HARM read at each pair alone, not barred by its down-set's (the case's precondition,
    not the logic's rule): the index of the first pair that lags after a lead in its down-set with its own HARM low,
    else None."""
    m = h.model
    v = h.p.v_mid
    led = set()
    for i, (band, tap, _) in enumerate(TABLE):
        lead = m.wrap(m.delay(band, tap, v) + step - h.p.bb_offset) < 0
        if lead:
            led.add((band, tap))
        elif not m.harm_flag(band, v, tap) and any(gen_table.below(band, tap, b, t) for b, t in led):
            return i
    return None


async def case_harm_alias(h):
    """The lock lies just below the first pair's delay (as in first_pair) and band 3 is so slow that ord_ahd's
    decode reads HARM low on its pairs, two periods and more long, while shorter pairs of their down-sets read it
    high. A rule that trusted each pair's own HARM would close the loop on a band 3 pair; the logic must bar them
    and lock on the first pair's trial."""
    p = _alias_params(h.p, h.fref_mhz * 1e6)
    h.p = p
    h.model = lm.LoopModel(p, h.fref_mhz * 1e6)
    s = _first_pair_step(h)
    h.fig["fb_step_ns"] = s * 1e9
    blind = _without_harm_bar(h, s)
    check(blind is not None and TABLE[blind][0] == 3,
          f"precondition: without the down-set's HARM the rule gives pair {blind}, not one of band 3")
    check(not h.model.harm_flag(3, p.v_mid, TABLE[blind][1]), "precondition: the band 3 pair reads HARM high")
    h.fig["blind_pair"] = blind
    h.model.set_fb_step(s)
    await cold_lock(h)
    o = h.out
    check((o["BAND"], o["TAP"]) == TABLE[0][:2], f"locked on band {o['BAND']} tap {o['TAP']}, not the first pair")
    check(h.model.vc > h.p.v_mid, f"VC {h.model.vc:.3f} V at lock, not above mid-range")
    await holds_lock(h)


async def _standby_relock(h, seconds, clocked_cycles=0):
    before = dict(h.out)
    o = await h.standby(seconds, clocked_cycles)
    for key in ("BAND", "TAP", "K", "IP"):
        check(o[key] == before[key], f"standby changed {key}: {before[key]} -> {o[key]}")
    n = await h.run_until(lambda o: o["LOCK"] == 1 or o["FAIL"] == 1, 5 * COLD_LOCK_CYCLES)
    check(n is not None and h.out["LOCK"] == 1, "no relock after standby")
    o = h.out
    for key in ("BAND", "TAP", "IP"):
        check(o[key] == before[key], f"relocked with another {key}: {before[key]} -> {o[key]}")
    check(abs(o["K"] - before["K"]) <= 2, f"relocked with K {o['K']}, before standby {before['K']}")
    check(o["LOL"] == 0, "LOL set by a standby")
    return n


def _standby_case(seconds, clocked_cycles=0):
    async def case(h):
        await cold_lock(h)
        await holds_lock(h, 32, "before")
        n = await _standby_relock(h, seconds, clocked_cycles)
        h.fig["relock_cycles"] = n
        h.fig["relock_us"] = h.us(n)
        check(n <= RELOCK_CYCLES, f"relock took {n} logic cycles ({h.us(n):.2f} us), more than {RELOCK_CYCLES}")
        await holds_lock(h, 64, "after")
    case.__doc__ = (f"Lock, standby of {seconds:g} s (reference stopped"
                    + (f" after {clocked_cycles} clocked cycles" if clocked_cycles else " at once")
                    + "), codes kept, relock within the specification's count.")
    return case


RELOCK_LENGTHS = (1e-6, 1e-4, 1e-2)


async def case_relock(h):
    """Lock, then standbys of 1 us, 100 us and 10 ms in turn, each with its relock (for the model bench). Every
    length gets a figure: the relock time in us, or None when there was no relock (the case then fails, and the
    lengths after it are not run and are None too)."""
    await cold_lock(h)
    await holds_lock(h, 32, "before")
    h.fig["lock_state"] = h.lock_state()
    h.fig["relock_us"] = {repr(s): None for s in RELOCK_LENGTHS}
    for seconds in RELOCK_LENGTHS:
        n = await _standby_relock(h, seconds)
        h.fig["relock_us"][repr(seconds)] = h.us(n)
        check(n <= RELOCK_CYCLES, f"relock after {seconds:g} s took {n} logic cycles, more than {RELOCK_CYCLES}")
        await holds_lock(h, 32, f"after_{seconds:g}")


def _unreachable_jump(h):
    """A step in the returned clock's delay that the locked pair cannot follow at any VC of the control range
    (FB - REF stays at least 150 ps from the threshold), while the logic's search (its rule, or the first pair's
    trial when the rule finds none: expected_pair) ends on another pair that can."""
    o = h.out
    best = None
    for i in range(1, 100):
        s = i * h.T / 100
        margin = pair_margin(h, o["BAND"], o["TAP"], s)
        idx = expected_pair(h, s)
        if idx is None or margin < 150e-12:
            continue
        band, tap, _ = TABLE[idx]
        if not pair_aligns(h, band, tap, s):
            continue
        if best is None or margin > best[0]:
            best = (margin, s)
    check(best is not None, "precondition: no step that the locked pair cannot follow and another can")
    return best[1]


def _harm_step(h):
    """A step that makes FB earlier, so that the locked pair must slow down until the anti-harmonic flag rises
    (the line spanning more than its bound) before the loop is aligned again. Returns the step (s)."""
    m = h.model
    o = h.out
    g = h.p.vc_grid
    vc_lock = m.vc
    vcs = [vc_lock - i * (vc_lock - g[0]) / 400 for i in range(401)]
    flagged = [v for v in vcs if m.harm_flag(o["BAND"], v, o["TAP"])]
    check(flagged, "precondition: the locked pair never spans two periods in the control range")
    v_h = flagged[0] - 0.03  # 30 mV past the flag's onset
    check(v_h > g[0], "precondition: the flag's onset lies at the end of the control range")
    return m.delay(o["BAND"], o["TAP"], vc_lock) - m.delay(o["BAND"], o["TAP"], v_h)  # negative


async def case_harm_in_lock(h):
    """HARM rising while in lock (a step in the returned clock's phase makes the loop slow the line until it
    spans more than the detector's bound): the search restarts at once, without LOL, and locks again."""
    await cold_lock(h)
    await holds_lock(h, 32, "before")
    s = _harm_step(h)
    h.fig["step_ns"] = s * 1e9
    h.model.set_fb_step(s)
    seen_harm = False
    for _ in range(400):
        prev = h.out
        o = await h.step()
        if o["HOLD"] == 1:
            break
        seen_harm = seen_harm or h.harm == 1
    else:
        raise CaseFailed("no restart within 400 logic cycles of the step")
    check(seen_harm, "the search restarted without HARM")
    check(prev["LOCK"] == 1, "LOCK had fallen before the restart (not a restart from lock)")
    check(o["LOL"] == 0, "a HARM restart set LOL")
    stat0 = await h.reg_read(4)
    check(stat0 & 0x10, f"STAT0 {stat0:08b}: HARM record not set")
    await cold_lock(h)
    await holds_lock(h, 32, "after")


async def case_phase_jump(h):
    """A jump in the returned clock's phase that the line cannot follow: LOL rises and LOCK falls, the search
    restarts and locks again; LOL stays until CLR_LOL clears it."""
    await cold_lock(h)
    await holds_lock(h, 32, "before")
    s = _unreachable_jump(h)
    h.fig["jump_ns"] = s * 1e9
    h.model.set_fb_step(s)
    n = await h.run_until(lambda o: o["LOL"] == 1, 400)
    check(n is not None, "no LOL within 400 logic cycles of the jump")
    check(h.out["LOCK"] == 0, "LOCK high with LOL just set")
    h.fig["lol_cycles"] = n
    await cold_lock(h)
    check(h.out["LOL"] == 1, "LOL did not stay set")
    await holds_lock(h, 32, "after")
    await h.reg_write(0, 1 << 5)  # CLR_LOL
    o = await h.step(2)
    check(o["LOL"] == 0, "CLR_LOL did not clear LOL")
    check(o["LOCK"] == 1, "CLR_LOL dropped LOCK")


def _followed_step_case(seconds):
    async def case(h):
        await cold_lock(h)
        await holds_lock(h, 32, "before")
        h.model.set_fb_step(seconds)
        await holds_lock(h, 160, "after_step")
    case.__doc__ = (f"A {seconds * 1e12:g} ps step in the returned clock's phase, which the analog loop follows: "
                    "LOCK stays high, no LOL, and the mean error returns to the threshold.")
    return case


async def case_registers(h):
    """Register writes and reads: the r/w registers read back, the status registers follow the outputs, writes
    to status addresses are ignored, a tap above 4 is taken as 4, RESTART restarts, TRACK_OFF freezes K."""
    await h.step(2)
    await h.reg_write(1, 0b11_111)
    check(await h.reg_read(1) == 0b11_100, "FORCE_BT: tap 7 not taken as 4")
    await h.reg_write(2, 0b1_0110)
    check(await h.reg_read(2) == 0b1_0110, "FORCE_K does not read back")
    await h.reg_write(3, 0x19)
    check(await h.reg_read(3) == 0x19, "FORCE_IP does not read back its five bits")
    await h.reg_write(2, 0xFF)
    check(await h.reg_read(2) == 0x1F, "FORCE_K keeps bits beyond its five")
    # Writes to the status addresses change nothing: the r/w registers keep their values, no mode starts.
    await h.reg_write(2, 0b0_0101)
    want = {0: 0, 1: 0b11_100, 2: 0b0_0101, 3: 0x19}
    for addr in (4, 5, 6, 7):
        await h.reg_write(addr, 0xFF)
    for addr, val in want.items():
        got = await h.reg_read(addr)
        check(got == val, f"after writes to addresses 4..7 register {addr} reads {got:#04x}, want {val:#04x}")
    o = h.out
    check(o["HOLD"] == 1 and o["K"] == K_MID, "writes to addresses 4..7 changed the outputs")
    stat0 = await h.reg_read(4)
    check(stat0 & 0x0F in (0, 1, 2), f"writes to addresses 4..7 moved the state to {stat0 & 0x0F}")
    await cold_lock(h)
    o = h.out
    check(await h.reg_read(5) == (o["BAND"] << 3) | o["TAP"], "STAT_BT does not follow BAND and SEL")
    o = h.out
    check(await h.reg_read(6) == o["K"], "STAT_K does not follow K")
    o = h.out
    ip = await h.reg_read(7)
    check(ip & 0x1F == o["IP"], "STAT_IP does not follow IP")
    stat0 = await h.reg_read(4)
    check(stat0 >> 7 == 1 and stat0 & 0x0F == 6, f"STAT0 {stat0:08b} in lock, want LOCK and state 6")
    # TRACK_OFF: K stays for 200 cycles in lock.
    await h.reg_write(0, 1 << 4)
    check(await h.reg_read(0) == 1 << 4, "CTRL does not read back TRACK_OFF")
    k0 = h.out["K"]
    for _ in range(200):
        o = await h.step()
        check(o["K"] == k0, "K moved with TRACK_OFF set")
    await h.reg_write(0, 0)
    # RESTART: lock drops, the search starts again from the first pair, and locks again.
    await h.reg_write(0, 1)
    o = await h.step()
    check(o["LOCK"] == 0 and o["HOLD"] == 1, "RESTART did not drop LOCK and raise HOLD")
    stat0 = await h.reg_read(4)
    check(stat0 & 0x0F == 0, f"after RESTART the state is {stat0 & 0x0F}, want INIT (0)")
    check(await h.reg_read(0) == 0, "RESTART does not read 0")
    await cold_lock(h)
    await holds_lock(h, 32)


async def case_manual(h):
    """Manual mode: the forced codes drive BAND, SEL (one tap a cycle), K and IP, HOLD follows MAN_HOLD and LOCK
    stays low; clearing MANUAL restarts calibration, which locks."""
    await cold_lock(h)
    await h.reg_write(1, (2 << 3) | 4)
    await h.reg_write(2, 7)
    await h.reg_write(3, 12)
    await h.reg_write(0, (1 << 1) | (1 << 2))  # MANUAL, MAN_HOLD
    n = await h.run_until(lambda o: o["BAND"] == 2 and o["TAP"] == 4 and o["K"] == 7 and o["IP"] == 12, 8)
    check(n is not None, "manual mode: the forced codes did not reach the outputs within 8 cycles")
    for _ in range(20):
        o = await h.step()
        check(o["LOCK"] == 0 and o["HOLD"] == 1, "manual mode: LOCK high or HOLD not following MAN_HOLD")
    await h.reg_write(1, (2 << 3) | 0)
    seen = []
    for _ in range(6):
        o = await h.step()
        seen.append(o["TAP"])
    check(seen[:4] == [3, 2, 1, 0] or seen[1:5] == [3, 2, 1, 0], f"the tap did not step one a cycle: {seen}")
    await h.reg_write(0, 1 << 1)  # MAN_HOLD low
    o = await h.step(2)
    check(o["HOLD"] == 0, "manual mode: HOLD did not follow MAN_HOLD low")
    await h.reg_write(0, 0)  # leave manual mode
    o = await h.step()
    check(o["HOLD"] == 1 and o["LOCK"] == 0, "leaving manual mode did not restart calibration")
    await cold_lock(h)
    await holds_lock(h, 32)


async def case_reset_mid_search(h):
    """A reset in the coarse search and another in the fine search: outputs return to their reset values at
    once, and the calibration starts again and locks."""
    await h.step(80)
    stat0 = await h.reg_read(4)
    check(stat0 & 0x0F in (1, 2), f"after 80 cycles the state is {stat0 & 0x0F}, not the coarse search")
    o = await h.reset(ref_cycles=6)
    expect_reset_outputs(o)
    n = await h.run_until(lambda o: o["HOLD"] == 0, 1000)
    check(n is not None, "the search never released HOLD")
    await h.step(40)
    stat0 = await h.reg_read(4)
    check(stat0 & 0x0F == 4, f"40 cycles after release the state is {stat0 & 0x0F}, not the fine search (4)")
    o = await h.reset(ref_cycles=6)
    expect_reset_outputs(o)
    await cold_lock(h)
    await holds_lock(h, 32)


CASES = {
    "cold_lock": case_cold_lock,
    "two_period_start": case_two_period_start,
    "beyond_reach": case_beyond_reach,
    "first_pair": case_first_pair,
    "inverted_order": case_inverted_order,
    "harm_alias": case_harm_alias,
    "standby_1us": _standby_case(1e-6),
    "standby_100us": _standby_case(1e-4),
    "standby_10ms": _standby_case(1e-2),
    "standby_1s": _standby_case(1.0),
    "standby_clocked_100us": _standby_case(1e-4, clocked_cycles=8),
    "relock": case_relock,
    "phase_jump": case_phase_jump,
    "harm_in_lock": case_harm_in_lock,
    "step_40ps": _followed_step_case(40e-12),
    "step_150ps": _followed_step_case(150e-12),
    "step_minus_150ps": _followed_step_case(-150e-12),
    "registers": case_registers,
    "manual": case_manual,
    "reset_mid_search": case_reset_mid_search,
}


def parse_cases(text):
    """'name:fref_mhz,...' -> [(name, fref_mhz)]; an unknown name or a bad frequency raises ValueError."""
    out = []
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        name, _, f = item.partition(":")
        if name not in CASES:
            raise ValueError(f"unknown case {name!r}")
        fref = float(f)
        if not (math.isfinite(fref) and fref > 0):
            raise ValueError(f"bad frequency in {item!r}")
        out.append((name, fref))
    if not out:
        raise ValueError("no case named")
    return out


@cocotb.test()
async def run_cases(dut):
    params = lm.Params.from_json(os.environ["ORD_PARAMS"])
    cases = parse_cases(os.environ["ORD_CASES"])
    results = []
    for name, fref in cases:
        label = f"{name}_{fref:g}"
        h = Harness(dut, params, fref)
        rec = {"case": label, "name": name, "fref_mhz": fref, "ok": False, "message": "", "figures": h.fig}
        try:
            await h.start()
            expect_reset_outputs(h.out)
            await CASES[name](h)
            rec["ok"] = True
        except CaseFailed as err:
            rec["message"] = str(err)
        except Exception as err:  # a broken case is a failed case, with its trace
            rec["message"] = f"{type(err).__name__}: {err}\n{traceback.format_exc()}"
        rec["logic_cycles"] = h.n
        dut._log.info("%s %s %s", label, "ok" if rec["ok"] else "FAILED", rec["message"])
        results.append(rec)
    if TRACE is not None:
        TRACE.flush()
    with open(os.environ["ORD_RESULTS"], "w") as fh:
        json.dump(results, fh, indent=1, default=float)
