"""Sampled z-domain model of the Ordith loop: one update per reference cycle.

The loop (docs/loop-design.md, sections 1 and 2; docs/model.md gives the equations used here):

    REF -> input stage -> T0 -> N stages (band, VC) -> tap N -> mux, output buffer, tree -> FB
    R = T0 + D*td (the dither mux, D from the first-order 5-bit modulator)
    F = FB + the matched path (copies of the input stage and the dither mux, plus half a stage)
    PFD(R, F) -> pump into VCP (C1) -> R -> VC (C2) -> converter (VN, VP: two lags) -> line

Per reference cycle n, with VC[n] the control voltage while the cycle's edge runs through the line (the line
reads it through the converter: VX = (VXn + VXp)/2, each a first-order lag of VC, tau_cvn and tau_cvp, below):

    delay[n] = t_fix + step + N*td(band, VC[n])            FB - REF before wrapping to a period
    e[n]     = (delay[n] - m*T) + half_stage*td            the detector's error, F minus R; m is the
               - D[n]*dither_step*td                      PFD's pairing of edges (kept between cycles)
    Q[n]     = Iup*(max(e, 0) + t_rst) - Idn*(max(-e, 0) + t_rst)
               Iup = (1 + ip)*icp_unit_up(VC), Idn = (1 + ip)*icp_unit_dn(VC); t_rst the PFD's reset pulse
    VCP     += Q/C1, then VCP and VC relax through R for one period (exact two-node solution)
    D[n+1]   = carry(acc + K), acc = (acc + K) mod 32      (registered: D applies to the next cycle)

The converter: ord_vcvt's outputs VN and VP follow VC with the lags of their loads (every starving gate of the
line): tau_cvn dVXn/dt = VC - VXn and likewise VXp, VXn and VXp in VC's units. A stage's falling edge is set by
its NMOS starving current and its rising edge by its PMOS one, and an edge crosses the stages with alternate
directions, so the line's delay follows the mean VX = (VXn + VXp)/2. The lags come from bench model's line deck
(an ac analysis of VN/VC and VP/VC at three VC). Without them (tau 0) the line reads VC at once.

The bang-bang flop samples FB at REF's edge: bbq = 1 when FB - REF (wrapped to one period) is below bb_offset.
The anti-harmonic flag reads the even taps 2, 4, .. M (M the selected tap rounded down to even) at delays 2*td,
4*td, ... after T0 against the reference's level (cells/ord_ahd.sch): a tap delayed by d reads 1 when d mod T lies
in [T/2, T) (50% duty), and HARM = 1 when a sample reads 1 and the next even tap's 0 (the span from T0 to tap M
exceeds one period); the rule's figures are Params.harm_rule.

Units are SI throughout (s, V, A, F, ohm).
"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field, fields

import numpy as np

N_BANDS = 4
TAPS = (6, 7, 8, 9, 10)
MOD_BITS = 5
MOD_SIZE = 1 << MOD_BITS  # 32
PUMP_FIXED = 1  # ord_cp's always-on segments: Icp = (PUMP_FIXED + c)*unit, c = IP4..IP0 = 0..31


def pump_ratio(ip):
    """p(c): the pump's current as a share of one stage's starving current, (1 + c)/80."""
    return (PUMP_FIXED + ip) / 80.0


# ---------------------------------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------------------------------

DEFAULT_HARM_RULE = {
    # cells/ord_ahd.sch: flops sample T2, T4, T6, T8, T10 at the reference's rising edge (CK rises with T0: equal
    # input-stage copies); a tap at delay d from T0 reads the reference as it was d earlier. The decode reads the
    # samples from T2 up to the selected tap rounded down to an even one (M: T6 for taps 6 and 7, T8 for 8 and 9,
    # T10 for 10) and flags a 1 followed further along the line by a 0: the span from T0 to tap M exceeds a period.
    "sample_taps": [2, 4, 6, 8, 10],
    "sample_offset_s": 0.0,  # sampling instant minus T0's edge
    "duty": 0.5,  # the reference's high share of a period
    "rule": "HARM = OR over even k from 2 to M - 2 of (S_k & ~S_(k+2)), M = the selected tap rounded down to even",
}


OPTIONAL_FIELDS = (  # fields added after the shared interface was fixed; a JSON set may omit them
    "dither_step", "pump_codes", "icp_up_codes", "icp_dn_codes", "q0_codes", "leak_vc", "leak_i", "hold_t",
    "hold_vc_vss", "hold_vc_vdd", "t_fix_band", "cv_vc", "tau_cvn", "tau_cvp")


@dataclass
class Params:
    """One corner's block figures, SI units, with the runs that measured them."""

    corner: str  # the corner's name as the configuration gives it (any name)
    vdd: float
    vc_grid: list  # V, ascending: the control range
    td: list  # td[band][i]: stage delay (s) at vc_grid[i], band 0 fastest
    t_fix: float  # s: FB - REF = t_fix + N*td(VC) at the pins, N = 6..10 the selected tap (the mean over bands)
    t_tree: float  # s: the replica tree's delay (inside t_fix)
    icp_unit_up: list  # A at vc_grid: the pump's source current per code unit at one code, Icp = (1 + c)*unit
    icp_unit_dn: list  # A at vc_grid: the pump's sink current per code unit at that code
    t_pfd_reset: float  # s: the PFD's reset pulse (UP and DN both on)
    c1: float  # F: the pump's node VCP
    c2: float  # F: the line's node VC
    r: float  # ohm: between VCP and VC
    v_mid: float  # V: the hold level
    i_leak: float  # A: leakage off VC in standby (positive discharges), measured with VC at vdd/2
    bb_offset: float  # s: FB - REF at which ord_bbpd's Q changes
    half_stage: float  # the matched path's half stage as a share of td
    harm_rule: dict = field(default_factory=lambda: dict(DEFAULT_HARM_RULE))
    source: str = ""
    # added to the shared interface (optional in a JSON set; an empty list means not measured):
    dither_step: float = 1.0  # R(D = 1) - R(D = 0) as a share of td (the dither mux's T1 path against its T0 path)
    pump_codes: list = field(default_factory=list)  # the pump codes c (ascending) the pump deck measured
    icp_up_codes: list = field(default_factory=list)  # [j][i]: A per code unit at code pump_codes[j], vc_grid[i]
    icp_dn_codes: list = field(default_factory=list)  # [j][i]: likewise, the sink
    q0_codes: list = field(default_factory=list)  # [j][i]: C, the pump's charge a cycle at zero detector error
    # (F and R together: the reset pulse's mismatch with charge injection and feedthrough; positive raises VC)
    leak_vc: list = field(default_factory=list)  # V, ascending: the levels at which the standby leakage was read
    leak_i: list = field(default_factory=list)  # A at leak_vc: the standby leakage off VC (positive discharges)
    hold_t: list = field(default_factory=list)  # s, ascending from 0: the times of the HOLD waveforms
    hold_vc_vss: list = field(default_factory=list)  # V at hold_t: VC under HOLD (EN high) from VCP = VC = VSS
    hold_vc_vdd: list = field(default_factory=list)  # V at hold_t: likewise from VDD
    t_fix_band: list = field(default_factory=list)  # s, one a band: t_fix with that band's line (None: not read)
    cv_vc: list = field(default_factory=list)  # V, ascending: where the converter's lags were read (empty: no lag)
    tau_cvn: list = field(default_factory=list)  # s at cv_vc: VN's lag behind VC (first-order equivalent)
    tau_cvp: list = field(default_factory=list)  # s at cv_vc: VP's lag likewise

    def __post_init__(self):
        self.validate()

    def validate(self):
        """Raises ValueError on a missing, garbled or inconsistent figure (a check that cannot run fails)."""
        for f in fields(self):
            if getattr(self, f.name) is None:
                raise ValueError(f"Params.{f.name} is missing")
        if not isinstance(self.corner, str) or not self.corner.strip() or self.corner != self.corner.strip():
            raise ValueError(f"Params.corner must be the corner's name, not {self.corner!r}")
        scalars = ("vdd", "t_fix", "t_tree", "t_pfd_reset", "c1", "c2", "r", "v_mid", "i_leak", "bb_offset",
                   "half_stage", "dither_step")
        for name in scalars:
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"Params.{name} must be a finite number, not {v!r}")
        for name in ("vdd", "t_fix", "c1", "c2", "v_mid"):
            if getattr(self, name) <= 0:
                raise ValueError(f"Params.{name} must be positive")
        for name in ("r", "t_pfd_reset", "t_tree", "half_stage", "dither_step"):
            if getattr(self, name) < 0:
                raise ValueError(f"Params.{name} must not be negative")
        if not self.v_mid < self.vdd:
            raise ValueError("Params.v_mid must lie below vdd")
        grid = _as_vector("vc_grid", self.vc_grid)
        if len(grid) < 2 or np.any(np.diff(grid) <= 0):
            raise ValueError("Params.vc_grid must hold at least two ascending voltages")
        if not isinstance(self.td, (list, tuple)) or len(self.td) != N_BANDS:
            raise ValueError(f"Params.td must hold {N_BANDS} bands")
        for b, row in enumerate(self.td):
            v = _as_vector(f"td[{b}]", row)
            if len(v) != len(grid):
                raise ValueError(f"Params.td[{b}] has {len(v)} points, vc_grid {len(grid)}")
            if np.any(v <= 0):
                raise ValueError(f"Params.td[{b}] must be positive")
        for name in ("icp_unit_up", "icp_unit_dn"):
            v = _as_vector(name, getattr(self, name))
            if len(v) != len(grid):
                raise ValueError(f"Params.{name} has {len(v)} points, vc_grid {len(grid)}")
            if np.any(v <= 0):
                raise ValueError(f"Params.{name} must be positive")
        self._validate_codes(grid)
        self._validate_leak()
        self._validate_hold()
        self._validate_converter()
        if self.t_fix_band:
            if not isinstance(self.t_fix_band, (list, tuple)) or len(self.t_fix_band) != N_BANDS:
                raise ValueError(f"Params.t_fix_band must hold {N_BANDS} bands (None for a band not read)")
            got = [t for t in self.t_fix_band if t is not None]
            if not got:
                raise ValueError("Params.t_fix_band reads no band")
            v = _as_vector("t_fix_band", got)
            if np.any(v <= 0):
                raise ValueError("Params.t_fix_band must be positive")
        if not isinstance(self.harm_rule, dict):
            raise ValueError("Params.harm_rule must be a dict")
        taps = self.harm_rule.get("sample_taps")
        if taps is None or list(taps) != [2, 4, 6, 8, 10]:
            raise ValueError("Params.harm_rule.sample_taps must be [2, 4, 6, 8, 10] (the detector's decode)")
        for key in ("sample_offset_s", "duty"):
            v = self.harm_rule.get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"Params.harm_rule.{key} must be a finite number")
        if not 0 < self.harm_rule["duty"] < 1:
            raise ValueError("Params.harm_rule.duty must lie between 0 and 1")
        if not isinstance(self.source, str) or not self.source.strip():
            raise ValueError("Params.source must name the runs the figures come from")

    def _validate_codes(self, grid):
        given = [bool(getattr(self, n)) for n in ("pump_codes", "icp_up_codes", "icp_dn_codes", "q0_codes")]
        if not any(given):
            return
        if not all(given):
            raise ValueError("Params.pump_codes, icp_up_codes, icp_dn_codes and q0_codes go together")
        codes = self.pump_codes
        if (not isinstance(codes, (list, tuple)) or any(isinstance(c, bool) or not isinstance(c, int) for c in codes)
                or any(not 0 <= c <= 31 for c in codes) or list(codes) != sorted(set(codes))):
            raise ValueError(f"Params.pump_codes must be ascending codes 0..31, not {codes!r}")
        for name in ("icp_up_codes", "icp_dn_codes", "q0_codes"):
            rows = getattr(self, name)
            if not isinstance(rows, (list, tuple)) or len(rows) != len(codes):
                raise ValueError(f"Params.{name} must hold one row for each of pump_codes {list(codes)}")
            for j, row in enumerate(rows):
                v = _as_vector(f"{name}[{j}]", row)
                if len(v) != len(grid):
                    raise ValueError(f"Params.{name}[{j}] has {len(v)} points, vc_grid {len(grid)}")
                if name != "q0_codes" and np.any(v <= 0):
                    raise ValueError(f"Params.{name}[{j}] must be positive")

    def _validate_leak(self):
        if not self.leak_vc and not self.leak_i:
            return
        lv, li = _as_vector("leak_vc", self.leak_vc), _as_vector("leak_i", self.leak_i)
        if len(lv) < 2 or len(lv) != len(li) or np.any(np.diff(lv) <= 0):
            raise ValueError("Params.leak_vc must hold two or more ascending levels, and leak_i one current each")
        if lv[0] < 0 or lv[-1] > self.vdd:
            raise ValueError("Params.leak_vc must lie between 0 and vdd")

    def _validate_converter(self):
        given = [bool(getattr(self, n)) for n in ("cv_vc", "tau_cvn", "tau_cvp")]
        if not any(given):
            return
        if not all(given):
            raise ValueError("Params.cv_vc, tau_cvn and tau_cvp go together")
        v = _as_vector("cv_vc", self.cv_vc)
        if np.any(np.diff(v) <= 0):
            raise ValueError("Params.cv_vc must be ascending")
        for name in ("tau_cvn", "tau_cvp"):
            t = _as_vector(name, getattr(self, name))
            if len(t) != len(v) or np.any(t < 0) or np.any(t > 1e-6):
                raise ValueError(f"Params.{name} must hold one lag (0 to 1 us) at each of cv_vc")

    def _validate_hold(self):
        given = [bool(getattr(self, n)) for n in ("hold_t", "hold_vc_vss", "hold_vc_vdd")]
        if not any(given):
            return
        if not all(given):
            raise ValueError("Params.hold_t, hold_vc_vss and hold_vc_vdd go together")
        t = _as_vector("hold_t", self.hold_t)
        lo, hi = _as_vector("hold_vc_vss", self.hold_vc_vss), _as_vector("hold_vc_vdd", self.hold_vc_vdd)
        if len(t) < 3 or t[0] != 0 or np.any(np.diff(t) <= 0) or len(lo) != len(t) or len(hi) != len(t):
            raise ValueError("Params.hold_t must rise from 0 in three or more points, with a VC of each wave at each")
        if not (lo[0] < self.v_mid < hi[0]):
            raise ValueError("the HOLD waveforms must start below (from VSS) and above (from VDD) the hold level")
        for name, w in (("hold_vc_vss", lo), ("hold_vc_vdd", hi)):
            if abs(w[-1] - self.v_mid) > HOLD_END:
                raise ValueError(f"Params.{name} ends {abs(w[-1] - self.v_mid) * 1e3:.2f} mV from v_mid")

    @staticmethod
    def from_json(path) -> "Params":
        with open(path) as fh:
            data = json.load(fh)
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a JSON object")
        names = {f.name for f in fields(Params)}
        unknown = sorted(set(data) - names - {"comment"})
        if unknown:
            raise ValueError(f"{path}: unknown fields {unknown}")
        missing = sorted(n for n in names if n not in data and n not in OPTIONAL_FIELDS)
        if missing:
            raise ValueError(f"{path}: missing fields {missing}")
        return Params(**{n: data[n] for n in names if n in data})

    def to_json(self, path):
        self.validate()
        with open(path, "w") as fh:
            json.dump(asdict(self), fh, indent=1)
            fh.write("\n")


HOLD_END = 2e-3  # V: each HOLD waveform must end this close to v_mid (the operating point's hold level)
HOLD_FLOOR = 1e-6  # V: distances from v_mid below this are taken as settled


def _as_vector(name, values):
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"Params.{name} is not a list of numbers") from None
    if v.ndim != 1 or not np.all(np.isfinite(v)):
        raise ValueError(f"Params.{name} must be a flat list of finite numbers")
    return v


# ---------------------------------------------------------------------------------------------------------------
# Interpolation: monotone piecewise cubic (Fritsch-Carlson), so that the slope d td/dVC is continuous
# ---------------------------------------------------------------------------------------------------------------

class Curve:
    """y(x) through measured points, monotone cubic between them, held flat beyond the ends."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        h = np.diff(self.x)
        s = np.diff(self.y) / h
        m = np.empty_like(self.y)
        m[0], m[-1] = s[0], s[-1]
        for i in range(1, len(self.x) - 1):
            if s[i - 1] * s[i] <= 0:
                m[i] = 0.0
            else:  # weighted harmonic mean (Fritsch and Butland)
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                m[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i])
        self.m = m

    def _locate(self, x):
        xc = min(max(x, self.x[0]), self.x[-1])
        i = int(np.clip(np.searchsorted(self.x, xc) - 1, 0, len(self.x) - 2))
        h = self.x[i + 1] - self.x[i]
        return xc, i, h, (xc - self.x[i]) / h

    def __call__(self, x):
        _, i, h, t = self._locate(x)
        h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
        h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
        return float(h00 * self.y[i] + h10 * h * self.m[i] + h01 * self.y[i + 1] + h11 * h * self.m[i + 1])

    def slope(self, x):
        """dy/dx; zero beyond the ends (the curve is held flat there)."""
        if x < self.x[0] or x > self.x[-1]:
            return 0.0
        _, i, h, t = self._locate(x)
        d00, d10 = 6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1
        d01, d11 = -6 * t**2 + 6 * t, 3 * t**2 - 2 * t
        return float((d00 * self.y[i] + d01 * self.y[i + 1]) / h + d10 * self.m[i] + d11 * self.m[i + 1])


# ---------------------------------------------------------------------------------------------------------------
# The loop
# ---------------------------------------------------------------------------------------------------------------

def _bit(x):
    return 1 if x else 0


def harm_decode(td, period, rule, tap=len(TAPS) - 1):
    """The anti-harmonic decode (cells/ord_ahd.sch) for a stage delay td (s) and a reference period (s), by the
    harm_rule `rule` (DEFAULT_HARM_RULE's keys), tap the tap index 0..4 (taps 6..10): the even taps T2 .. TM are
    sampled (M the selected tap rounded down to an even one), and HARM = 1 when a sample reads 1 and the next even
    tap's reads 0. A tap at delay d after T0 reads 1 when d mod T lies in [(1 - duty)*T, T). A plain function of
    its figures, so that a bench with measured td (benches/search.py) decodes as the model does."""
    last = TAPS[tap] // 2 * 2
    s = {}
    for k in rule["sample_taps"]:
        if k > last:
            break
        d = k * td - rule["sample_offset_s"]
        phase = (d % period) / period
        s[k] = _bit(phase >= 1.0 - rule["duty"])
    return _bit(any(s[k] and not s[k + 2] for k in s if k + 2 in s))


class LoopModel:
    """The loop at one corner and one reference frequency, stepped one reference cycle at a time."""

    HISTORY = 4  # the per-cycle VC segments kept for the line's sampling (two periods back reach every lock)
    DV_STEP = 1e-3  # V: the standby drift is integrated through the leakage curve in steps of this

    def __init__(self, params: Params, fref_hz: float, seed: int = 1):
        if not (isinstance(fref_hz, (int, float)) and math.isfinite(fref_hz) and fref_hz > 0):
            raise ValueError(f"fref_hz must be a positive frequency, not {fref_hz!r}")
        params.validate()
        self.p = params
        self.fref = float(fref_hz)
        self.T = 1.0 / self.fref
        self.seed = seed  # the model is deterministic; kept for the interface (noise is not modelled)
        self.rng = np.random.default_rng(seed)
        self.td_curve = [Curve(params.vc_grid, row) for row in params.td]
        self.up_curve = Curve(params.vc_grid, params.icp_unit_up)
        self.dn_curve = Curve(params.vc_grid, params.icp_unit_dn)
        self.codes = list(params.pump_codes)
        if self.codes:
            self.up_code_curves = [Curve(params.vc_grid, row) for row in params.icp_up_codes]
            self.dn_code_curves = [Curve(params.vc_grid, row) for row in params.icp_dn_codes]
            self.q0_code_curves = [Curve(params.vc_grid, row) for row in params.q0_codes]
        c1, c2, r = params.c1, params.c2, params.r
        self.c_total = c1 + c2
        self.tau_rc = r * c1 * c2 / self.c_total  # the filter's internal time constant (VCP against VC)
        self.relax = math.exp(-self.T / self.tau_rc) if self.tau_rc > 0 else 0.0
        self.t_land = 0.5 * params.t_pfd_reset  # the pump's charge lands this long after the edge enters T0
        self._hold = self._hold_tables() if params.hold_t else None
        if params.cv_vc:
            self._cv = (np.asarray(params.cv_vc, dtype=float), np.asarray(params.tau_cvn, dtype=float),
                        np.asarray(params.tau_cvp, dtype=float))
        else:
            self._cv = None
        if params.leak_vc:
            self._leak_v = np.asarray(params.leak_vc, dtype=float)
            self._leak_i = np.asarray(params.leak_i, dtype=float)
        else:
            self._leak_v = None
        self.reset()

    # ---- state ----
    def reset(self):
        """Analog state at power-up: with the HOLD waveforms measured, the filter's capacitors empty (VCP = VC =
        VSS), so that the first HOLD settles them as the divider does; without them, VCP = VC = v_mid (HOLD then
        ties at once). The modulator and flags cleared, no FB step."""
        v0 = 0.0 if self._hold is not None else self.p.v_mid
        self.vcp = v0
        self.vc = v0
        self.acc = 0
        self.d = 0
        self.harm = 0
        self.bbq = 0
        self.fb_step = 0.0
        self.pairing = None  # the PFD's edge pairing m, set by the first cycle after power-up or standby
        self.n = 0
        self._segs = []
        self._seg_end = None
        self._x_set = None  # the converter's (VXn, VXp) for the next restart of the history (set_converter)

    def set_fb_step(self, seconds):
        """Adds a step to the returned clock's delay (the tree's): FB moves later by `seconds`."""
        if not math.isfinite(seconds):
            raise ValueError("the step must be a finite number of seconds")
        self.fb_step += float(seconds)

    # ---- block figures at a state ----
    def td(self, band, vc):
        return self.td_curve[band](vc)

    def kd(self, band, vc):
        """The stage's delay slope -d td/dVC (s/V, positive when the line is faster as VC rises)."""
        return -self.td_curve[band].slope(vc)

    def icp(self, ip, vc):
        """(Iup, Idn) in A for pump code ip at VC. With the pump measured at several codes, each current is
        interpolated linearly in the code between the two nearest measured codes (and extrapolated from the end
        pair beyond them); measured at one code, or with the single-code fields only, Icp = (1 + ip)*unit."""
        if not self.codes:
            return (PUMP_FIXED + ip) * self.up_curve(vc), (PUMP_FIXED + ip) * self.dn_curve(vc)
        up = [(PUMP_FIXED + c) * f(vc) for c, f in zip(self.codes, self.up_code_curves)]
        dn = [(PUMP_FIXED + c) * f(vc) for c, f in zip(self.codes, self.dn_code_curves)]
        iup, idn = self._in_code(ip, up), self._in_code(ip, dn)
        if not (iup > 0 and idn > 0):
            raise ValueError(f"pump code {ip}: the currents interpolate to {iup:.3e} and {idn:.3e} A")
        return iup, idn

    def q0(self, ip, vc):
        """The pump's charge a cycle at zero detector error (C, positive raises VC) for code ip at VC: measured
        (q0_codes, interpolated in the code as icp), or, without it, (Iup - Idn)*t_rst."""
        if not self.codes:
            iup, idn = self.icp(ip, vc)
            return (iup - idn) * self.p.t_pfd_reset
        return self._in_code(ip, [f(vc) for f in self.q0_code_curves])

    def _in_code(self, ip, values):
        codes = self.codes
        if len(codes) == 1:
            return values[0] * (PUMP_FIXED + ip) / (PUMP_FIXED + codes[0])
        j = int(np.clip(np.searchsorted(codes, ip) - 1, 0, len(codes) - 2))
        c0, c1 = codes[j], codes[j + 1]
        return values[j] + (values[j + 1] - values[j]) * (ip - c0) / (c1 - c0)

    def charge(self, ip, vc, e):
        """The pump's charge a cycle for the detector's error e (F - R): q0 + Iup*max(e, 0) - Idn*max(-e, 0)."""
        iup, idn = self.icp(ip, vc)
        return self.q0(ip, vc) + iup * max(e, 0.0) - idn * max(-e, 0.0)

    def t_fix_of(self, band):
        """The fixed path with this band's line: t_fix_band[band] where it was read, else t_fix."""
        tb = self.p.t_fix_band
        if tb and tb[band] is not None:
            return float(tb[band])
        return self.p.t_fix

    def delay(self, band, tap, vc):
        """FB - REF at the pins before wrapping, the line at one VC: t_fix(band) + step + N*td(band, VC)."""
        return self.t_fix_of(band) + self.fb_step + TAPS[tap] * self.td(band, vc)

    def wrap(self, t):
        """t wrapped into [-T/2, T/2)."""
        return (t + self.T / 2) % self.T - self.T / 2

    def n_eff(self, tap, k=16):
        """The stages whose delay the detector sees move with VC: the N of the tap, plus the matched path's half
        stage on F, less the dither's mean share K/32 of the first stage on R (N itself at K = 16 when the half
        stage is 0.5 and the dither step 1)."""
        return TAPS[tap] + self.p.half_stage - self.p.dither_step * k / MOD_SIZE

    def loop_gain(self, band, tap, ip, vc, k=16):
        """The per-cycle gain a = Icp*Kd/C at a state, Icp the mean of the up and down currents, Kd = N_eff*kd."""
        iup, idn = self.icp(ip, vc)
        return 0.5 * (iup + idn) * self.n_eff(tap, k) * self.kd(band, vc) / self.c_total

    def stage_times(self, band, tap, vc):
        """When each of the N stages of the edge that the next comparison reads is crossed, as s after the last
        pump pulse (the previous cycle's). The pulse lands t_land after the reference edge of its cycle enters T0
        (the middle of the PFD's reset pulse, R taken at T0); the edge compared next was launched m periods
        before that comparison, m = round(delay/T) (the fixed path and the line against the period), and crosses
        stage k at (k + 1/2)*td after T0: s_k = (1 - m)*T + (k + 1/2)*td - t_land. Times after a period are the
        next pulse's: they are held at T (the comparison's own cycle)."""
        td = self.td(band, vc)
        m = round(self.delay(band, tap, vc) / self.T)
        base = (1 - m) * self.T - self.t_land
        return [min(base + (k + 0.5) * td, self.T) for k in range(TAPS[tap])]

    def latency(self, band, tap, vc):
        """The line's mean sampling time after the pulse, as a share of the period (1 when the line read VC just
        before the next pulse, as a model with whole-cycle latency has it)."""
        return float(np.mean(self.stage_times(band, tap, vc))) / self.T

    def harm_flag(self, band, vc, tap=len(TAPS) - 1):
        """The anti-harmonic decode (cells/ord_ahd.sch) at this cycle's stage delay (harm_decode). With no tap
        given, the whole line up to T10 is read (tap 10)."""
        return harm_decode(self.td(band, vc), self.T, self.p.harm_rule, tap)

    # ---- VC between pulses ----
    def _sync_history(self):
        """The segments describe VC since the last pulses; a state set from outside (a preset VC) restarts them,
        with the converter settled at VC unless set_converter gave its state."""
        if self._seg_end != (self.vcp, self.vc):
            x = self._x_set if self._x_set is not None else (self.vc, self.vc)
            self._x_set = None
            self._segs = [("const", self.vc, self._lags(x, self.vc))]
            self._seg_end = (self.vcp, self.vc)

    def _push(self, seg, vc):
        """Appends the segment that starts at this cycle's pulse (VC there: vc), with the converter's state there:
        the last segment's lagged values at its end."""
        last = self._segs[-1]
        x = tuple(self._lagged(last, self.T, x0, tc) for x0, tc in last[-1])
        self._segs.append(seg + (self._lags(x, vc),))
        del self._segs[:-self.HISTORY]
        self._seg_end = (self.vcp, self.vc)

    # ---- the converter's lags (VC -> VN, VP) ----
    def cv_taus(self, vc):
        """(tau_cvn, tau_cvp) at vc: linear between the measured levels, held at the end values; (0, 0) without
        the figures."""
        if self._cv is None:
            return 0.0, 0.0
        v, tn, tp = self._cv
        return float(np.interp(vc, v, tn)), float(np.interp(vc, v, tp))

    def _lags(self, x, vc):
        """((VXn, tau_cvn), (VXp, tau_cvp)) for a segment starting with the converter at x, its lags at vc."""
        tn, tp = self.cv_taus(vc)
        return ((float(x[0]), tn), (float(x[1]), tp))

    def set_converter(self, xn, xp):
        """The converter's state (VXn, VXp, in VC's units) at the present pulse, for a state set from outside
        (VCP and VC preset): the history restarts from it at the next cycle."""
        self._x_set = (float(xn), float(xp))
        self._seg_end = None

    def _lagged(self, seg, s, x0, tc):
        """A first-order lag tc of the segment's VC, from x0 at its start, at s after it (exact for each kind of
        segment; under HOLD the divider settles over about 100 ns, so the lag is left out and the lagged value is
        VC)."""
        kind = seg[0]
        if tc <= 0 or kind == "hold":
            return self._seg_vc(seg, s)
        fc = math.exp(-s / tc)
        if kind == "const":
            v = seg[1]
            return v + (x0 - v) * fc
        _, mean, v0 = seg[:3]
        tau = self.tau_rc
        if tau <= 0:  # VC reaches the mean at the pulse
            return mean + (x0 - mean) * fc
        if abs(tau - tc) <= 1e-9 * tau:
            g = (s / tau) * math.exp(-s / tau)
        else:
            g = tau / (tau - tc) * (math.exp(-s / tau) - fc)
        return mean + (v0 - mean) * g + (x0 - mean) * fc

    def _seg_vx(self, seg, s):
        return 0.5 * sum(self._lagged(seg, s, x0, tc) for x0, tc in seg[-1])

    def vx_at(self, s):
        """The line's VX = (VXn + VXp)/2 at s after the last pump pulse, as vc_at (s >= T: at the next pulse);
        VC itself without the converter's figures."""
        if self._cv is None:
            return self.vc_at(s)
        j = math.floor(s / self.T)
        if s >= self.T:
            return self._seg_vx(self._segs[-1], self.T)
        idx = len(self._segs) - 1 + j
        if idx < 0:
            return self._seg_vx(self._segs[0], 0.0)
        return self._seg_vx(self._segs[idx], s - j * self.T)

    def _seg_vc(self, seg, s):
        kind = seg[0]
        if kind == "const":
            return seg[1]
        if kind == "rc":  # VC = M + (VC0 - M)*exp(-s/tau) after a pulse
            _, mean, v0 = seg[:3]
            f = math.exp(-s / self.tau_rc) if self.tau_rc > 0 else 0.0
            return mean + (v0 - mean) * f
        return self.hold_advance(seg[1], s)  # "hold": the divider's settling from VC0

    def vc_at(self, s):
        """VC at s after the last pump pulse (s <= T; a negative s reaches back into earlier cycles)."""
        j = math.floor(s / self.T)
        if s >= self.T:
            return self.vc
        idx = len(self._segs) - 1 + j
        if idx < 0:
            return self._seg_vc(self._segs[0], 0.0)
        return self._seg_vc(self._segs[idx], s - j * self.T)

    # ---- HOLD: the divider's settling ----
    def _hold_tables(self):
        p = self.p
        t = np.asarray(p.hold_t, dtype=float)
        out = {}
        for side, wave in (("lo", p.hold_vc_vss), ("hi", p.hold_vc_vdd)):
            d = np.maximum(np.abs(np.asarray(wave, dtype=float) - p.v_mid), HOLD_FLOOR)
            d = np.minimum.accumulate(d)  # the distance from the hold level only falls
            out[side] = (t, np.log(d))
        return out

    def hold_advance(self, v0, seconds):
        """VC after `seconds` under HOLD from v0: on the waveform measured from the rail on v0's side, from the
        point where it passes v0 (the divider's settling is first order in VC: the same path from any start),
        interpolated in the log of the distance from v_mid and extrapolated beyond the last reading with its last
        slope. Without the waveforms, HOLD ties VC to v_mid at once."""
        vm = self.p.v_mid
        if self._hold is None:
            return vm
        side = "lo" if v0 <= vm else "hi"
        t, ld = self._hold[side]
        d0 = abs(v0 - vm)
        if d0 <= HOLD_FLOOR:
            return v0
        l0 = math.log(d0)
        if l0 >= ld[0]:
            t0 = 0.0
        elif l0 <= ld[-1]:
            t0 = t[-1] + (self._tail_time(t, ld, l0))
        else:
            t0 = float(np.interp(-l0, -ld, t))
        t1 = t0 + seconds
        if t1 <= t[-1]:
            l1 = float(np.interp(t1, t, ld))
        else:  # beyond the readings: on the last slope (or flat, when the readings end flat)
            slope = (ld[-1] - ld[-2]) / (t[-1] - t[-2])
            l1 = ld[-1] + min(slope, 0.0) * (t1 - t[-1])
        d1 = min(math.exp(l1), d0)  # the distance never grows
        return vm - d1 if side == "lo" else vm + d1

    @staticmethod
    def _tail_time(t, ld, l0):
        """Time beyond the last reading at which the log distance reaches l0 on the last slope (0 when flat)."""
        slope = (ld[-1] - ld[-2]) / (t[-1] - t[-2])
        return (l0 - ld[-1]) / slope if slope < 0 else 0.0

    # ---- one reference cycle ----
    def cycle(self, band, tap, k, hold, en, ip, rst_b=1) -> dict:
        """One reference cycle with the logic's outputs. Returns bbq, harm, err_s (FB - REF at the pins,
        wrapped to one period), vc, vcp, d (the dither bit used in this cycle's comparison), e_s (the
        detector's error F - R), q (the pump's charge, C)."""
        _check_code("band", band, N_BANDS - 1)
        _check_code("tap", tap, len(TAPS) - 1)
        _check_code("k", k, MOD_SIZE - 1)
        _check_code("ip", ip, 31)
        for name, v in (("hold", hold), ("en", en), ("rst_b", rst_b)):
            _check_code(name, v, 1)
        self.n += 1
        if not en:
            # EN low: the line, pump and detectors are parked; the cycle is a period of standby.
            self.standby(self.T)
            self.bbq = 0
            if not rst_b:
                self.acc, self.d, self.harm = 0, 0, 0
            return {"bbq": 0, "harm": self.harm, "err_s": float("nan"), "vc": self.vc, "vcp": self.vcp,
                    "d": self.d, "e_s": float("nan"), "q": 0.0}

        p = self.p
        self._sync_history()
        vc = self.vc
        td = self.td(band, vc)
        # The edge compared now crossed the line while the last pulses' charge was reaching VC: each stage is read
        # at its own time (stage_times), and the line's delay is N stages at their mean VC.
        vc_line = float(np.mean([self.vx_at(s) for s in self.stage_times(band, tap, vc)]))
        vx_now = self.vx_at(self.T)  # the matched path, the dither mux and the taps that HARM reads, now
        total = self.t_fix_of(band) + self.fb_step + TAPS[tap] * self.td(band, vc_line)
        err_pins = self.wrap(total)

        # The PFD pairs each R edge with an F edge (e = F - R). For a fixed offset both pairings are stable, so
        # the pairing is kept from cycle to cycle. After power-up or standby the first R edge precedes every F
        # edge: UP rises with it and falls with the first F edge, which the same REF edge launched, so the first
        # pulse lasts the whole delay (e = delay + offset, often more than a period). From the next cycle the
        # pairing slips by a period when e leaves (-(T - t_rst), T - t_rst): an R edge that comes during the
        # reset pulse is lost, and the F edge after it comes first.
        d_bit = self.d
        offset = self._offset(self.td(band, vx_now), d_bit)
        fresh = self.pairing is None
        if fresh:  # the first R edge pairs with the first F edge, which the same REF edge launched
            self.pairing = 0
        e = total + offset - self.pairing * self.T
        reach = self.T - p.t_pfd_reset
        if not fresh:  # the first pulse after a restart is whole (UP from R until F); the slip comes after it
            while e >= reach:
                self.pairing += 1
                e -= self.T
            while e <= -reach:
                self.pairing -= 1
                e += self.T

        if hold:
            # HOLD: the pump is off (its enable is EN and not HOLD) and the divider pulls VCP and VC, together
            # (a few kohm of gates against its 50 kohm), toward v_mid over the period.
            q = 0.0
            mean = (p.c1 * self.vcp + p.c2 * self.vc) / self.c_total
            self.vcp = self.vc = self.hold_advance(mean, self.T)
            seg = ("hold", mean)
        else:
            q = self.charge(ip, vc, e)
            self.vcp += q / p.c1
            mean = (p.c1 * self.vcp + p.c2 * self.vc) / self.c_total
            seg = ("rc", mean, self.vc)
            self._relax()

        self.bbq = _bit(self.wrap(err_pins - p.bb_offset) < 0)
        self.harm = self.harm_flag(band, vx_now, tap) if rst_b else 0

        # The modulator: registered carry, applied to the next cycle's comparison.
        if rst_b:
            s = self.acc + k
            self.d = _bit(s >= MOD_SIZE)
            self.acc = s % MOD_SIZE
        else:
            self.acc, self.d = 0, 0

        self.vcp = min(max(self.vcp, 0.0), p.vdd)
        self.vc = min(max(self.vc, 0.0), p.vdd)
        self._push(seg, vc)
        return {"bbq": self.bbq, "harm": self.harm, "err_s": err_pins, "vc": self.vc, "vcp": self.vcp,
                "d": d_bit, "e_s": e, "q": q}

    def _offset(self, td, d_bit):
        """F - R beyond FB - REF: the matched path's half stage less the dither's step when D = 1."""
        return self.p.half_stage * td - d_bit * self.p.dither_step * td

    def start_locked(self, band, tap, vc):
        """Presets VCP = VC = vc and the PFD's pairing that a loop locked near vc has (e nearest zero)."""
        self.vc = self.vcp = float(vc)
        total = self.delay(band, tap, self.vc)
        self.pairing = round((total + self._offset(self.td(band, self.vc), self.d)) / self.T)

    def _relax(self):
        """VCP and VC share their charge through R over one period: the mean stays, the difference decays."""
        c1, c2 = self.p.c1, self.p.c2
        mean = (c1 * self.vcp + c2 * self.vc) / self.c_total
        diff = (self.vcp - self.vc) * self.relax
        self.vcp = mean + diff * c2 / self.c_total
        self.vc = mean - diff * c1 / self.c_total

    # ---- standby ----
    def leak(self, v):
        """The standby leakage off VC at level v (A, positive discharges): the measured curve (leak_vc, leak_i),
        linear between its levels and held at its end values beyond them; without it, i_leak (read at vdd/2) as a
        conductance to the rail it drives toward: i_leak*v/(vdd/2) to VSS when positive, i_leak*(vdd - v)/(vdd/2)
        toward VDD when negative."""
        p = self.p
        if self._leak_v is not None:
            return float(np.interp(v, self._leak_v, self._leak_i))
        half = p.vdd / 2
        return p.i_leak * v / half if p.i_leak > 0 else p.i_leak * (p.vdd - v) / half

    def drift(self, v, seconds):
        """VC after `seconds` of standby from v: dV/dt = -leak(V)/C, C = C1 + C2 (R ties VCP to VC within
        nanoseconds), integrated through the leakage curve in steps of DV_STEP, each exact for a current linear
        across it (i(t) = i0*exp(-g*t/C), g = di/dV); the node approaches a level where the leakage changes sign
        and stops at a rail."""
        c, vdd = self.c_total, self.p.vdd
        left = float(seconds)
        for _ in range(int(vdd / self.DV_STEP) + 4):
            if left <= 0:
                break
            i0 = self.leak(v)
            if i0 == 0:
                break
            v1 = min(max(v + (-self.DV_STEP if i0 > 0 else self.DV_STEP), 0.0), vdd)
            if v1 == v:  # at the rail it drives toward
                break
            i1 = self.leak(v1)
            stops = i1 * i0 <= 0
            if stops:  # the leakage changes sign in this step: VC approaches the level where it is zero
                v1 = self._leak_zero(v, v1)
                if v1 == v:
                    break
                i1 = 0.0
            g = (i1 - i0) / (v1 - v)
            if abs(g) * left / c < 1e-9:  # a current about constant across the step
                dt = (v1 - v) * c / -i0
                v_end = v - i0 * left / c
            else:
                dt = math.inf if stops else -c * math.log(i1 / i0) / g
                v_end = v + i0 * (math.exp(-g * left / c) - 1.0) / g
            if dt >= left:
                v = v_end
                break
            left -= dt
            v = v1
        return min(max(v, 0.0), vdd)

    def _leak_zero(self, va, vb):
        ia, ib = self.leak(va), self.leak(vb)
        if ia == ib:
            return vb
        return va + (vb - va) * ia / (ia - ib)

    def standby(self, seconds):
        """EN low with REF stopped: VCP and VC share their charge through R, and drift together through the
        leakage (drift). The PFD restarts its pairing afterwards, and VC's history of pulses is cleared."""
        if not (math.isfinite(seconds) and seconds >= 0):
            raise ValueError("standby length must be a finite, non-negative number of seconds")
        self._relax_for(seconds)
        mean = (self.p.c1 * self.vcp + self.p.c2 * self.vc) / self.c_total
        shift = self.drift(mean, seconds) - mean
        self.vcp = min(max(self.vcp + shift, 0.0), self.p.vdd)
        self.vc = min(max(self.vc + shift, 0.0), self.p.vdd)
        self.pairing = None
        self._segs = [("const", self.vc, self._lags((self.vc, self.vc), self.vc))]  # the converter settled
        self._seg_end = (self.vcp, self.vc)

    def _relax_for(self, seconds):
        c1, c2 = self.p.c1, self.p.c2
        f = math.exp(-seconds / self.tau_rc) if self.tau_rc > 0 else 0.0
        mean = (c1 * self.vcp + c2 * self.vc) / self.c_total
        diff = (self.vcp - self.vc) * f
        self.vcp = mean + diff * c2 / self.c_total
        self.vc = mean - diff * c1 / self.c_total

    # ---- small-signal view at a lock point ----
    def sample_response(self, s, z):
        """VC per unit charge on C1, read at s after each pulse, as a function of z (the sampled filter):
        with j = floor(s/T) and s' = s - j*T, z^j*[1/(C*(z - 1)) - exp(-s'/tau)/(C*(z - r))], r = exp(-T/tau).
        At s = T it is the whole-cycle form 1/(C*(z - 1)) - r/(C*(z - r))."""
        z = np.asarray(z, dtype=complex)
        ct = self.c_total
        j, sp = self._sample_split(s)
        rs = math.exp(-sp / self.tau_rc) if self.tau_rc > 0 else 0.0
        return z ** j * (1.0 / (ct * (z - 1.0)) - rs / (ct * (z - self.relax)))

    def _sample_split(self, s):
        """(j, s'): the reading at s after a pulse as whole periods j back and s' into that period (s at or after T
        is read at the next pulse: j = 0, s' = T)."""
        if s >= self.T:
            return 0, self.T
        j = math.floor(s / self.T)
        return j, s - j * self.T

    def line_response(self, s, z, vc):
        """The line's VX per unit charge on C1, read at s after each pulse (sample_response through the
        converter's two lags at vc, their mean). A lag tc turns VC's step into 1 - exp(-t/tc) and its decay
        exp(-t/tau) into tau/(tau - tc)*(exp(-t/tau) - exp(-t/tc)); each exponential exp(-t/x) samples as
        exp(-s'/x)/(z - exp(-T/x))."""
        taus = self.cv_taus(vc)
        if not any(t > 0 for t in taus):
            return self.sample_response(s, z)
        z = np.asarray(z, dtype=complex)
        ct, T = self.c_total, self.T
        j, sp = self._sample_split(s)
        tau = self.tau_rc
        out = 0.0
        for tc in taus:
            if tc <= 0:
                out = out + 0.5 * self.sample_response(s, z)
                continue
            if tau > 0 and abs(tau - tc) <= 1e-6 * tau:
                tc = tau * (1.0 + 1e-6)  # the repeated pole, as the limit of two close ones
            ec = math.exp(-sp / tc) / (z - math.exp(-T / tc))
            resp = 1.0 / (z - 1.0) - ec
            if tau > 0:
                er = math.exp(-sp / tau) / (z - self.relax)
                resp = resp - tau / (tau - tc) * (er - ec)
            out = out + 0.5 * z ** j * resp / ct
        return out

    def open_loop(self, band, tap, ip, vc, z, k=16):
        """L(z) at a state: from the detector's error to the line's correction of the next comparison's error.
        The charge Icp*e lands on C1; VC follows through R, and the line's VX follows VC through the converter's
        lags (line_response); each of the N stages of the edge compared next reads VX at its own time after the
        pulse (stage_times: the loop's fractional latency), the matched path's half stage and the dither's step
        read it just before the next pulse. Exact for the two-node filter and the two first-order lags."""
        iup, idn = self.icp(ip, vc)
        icp = 0.5 * (iup + idn)
        kd = self.kd(band, vc)
        z = np.asarray(z, dtype=complex)
        resp = sum(self.line_response(s, z, vc) for s in self.stage_times(band, tap, vc))
        resp = resp + (self.p.half_stage - self.p.dither_step * k / MOD_SIZE) * self.line_response(self.T, z, vc)
        return icp * kd * resp


def _check_code(name, v, top):
    if isinstance(v, bool):
        v = int(v)
    if not isinstance(v, (int, np.integer)) or not 0 <= v <= top:
        raise ValueError(f"{name} must be an integer 0..{top}, not {v!r}")


# ---------------------------------------------------------------------------------------------------------------
# Loop figures from the small-signal view
# ---------------------------------------------------------------------------------------------------------------

def loop_figures(model: LoopModel, band, tap, ip, vc, k=16, points=200001):
    """fref_over_bw (f_ref over the closed-loop -3 dB frequency) and pm_deg (180 deg plus L's phase where
    |L| = 1) at a lock point, from L(z) on the unit circle, and a, the per-cycle gain Icp*Kd/C.
    Raises ValueError when the loop has no crossover or no -3 dB point below f_ref/2."""
    w = np.logspace(-9, math.log10(math.pi), points)
    z = np.exp(1j * w)
    L = model.open_loop(band, tap, ip, vc, z, k)
    H = L / (1.0 + L)
    l_dc = model.open_loop(band, tap, ip, vc, np.exp(1j * 1e-13), k)
    h0 = abs(l_dc / (1.0 + l_dc))  # the closed loop's gain at (nearly) zero frequency
    mag_l = np.abs(L)
    cross = np.nonzero(mag_l < 1.0)[0]
    if mag_l[0] < 1.0 or len(cross) == 0:
        raise ValueError("the open loop has no unity-gain crossover")
    i = cross[0]
    pm = 180.0 + math.degrees(np.angle(L[i]))
    below = np.nonzero(np.abs(H) < h0 / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise ValueError("the closed loop has no -3 dB point below f_ref/2")
    j = below[0]
    # linear interpolation between the two samples that bracket the -3 dB level
    h_a, h_b = abs(H[j - 1]), abs(H[j])
    wj = w[j - 1] + (w[j] - w[j - 1]) * (h_a - h0 / math.sqrt(2.0)) / (h_a - h_b)
    return {"fref_over_bw": 2 * math.pi / wj, "pm_deg": pm, "a": model.loop_gain(band, tap, ip, vc, k)}
