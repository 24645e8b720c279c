"""Known-answer tests of the line bench's post script (benches/line_post.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import line_post  # noqa: E402


def log_text(ranges, fmt="{:.6e}", guard=True, segments=None, width=1.0):
    """An ngspice-style log holding d<b>_fast_ps and d<b>_slow_ps for the given (fast, slow) pairs, and (unless
    guard is False) the swallowed-pulse guard's figures: each edge's five two-stage segments (2*d each, or the
    given segments) and its width ratio at T10."""
    lines = ["Circuit: line bench", "Measurements for Transient Analysis", ""]
    for b, (fast, slow) in enumerate(ranges):
        lines.append(f"ab_{b}_fast            =  1.100000e-08")
        lines.append(f"d{b}_fast_ps          =  " + fmt.format(fast))
        lines.append(f"d{b}_slow_ps          =  " + fmt.format(slow))
        lines.append(f"s{b}_fast_ps          =  1.000000e+02")
        if guard:
            for end, d in (("fast", fast), ("slow", slow)):
                segs = segments if segments is not None else [2 * d] * 5
                for k, s in enumerate(segs, start=1):
                    lines.append(f"s{b}_{end}_{k}_ps        =  " + fmt.format(s))
                lines.append(f"w{b}_{end}_ratio        =  " + fmt.format(width))
    return "\n".join(lines) + "\n"


# The expected figures, from the definitions. Bands (fast, slow): (100, 250), (180, 450), (300, 700), (400, 900).
#   stage_min = 100 (band 0, fast end), stage_max = 900 (band 3, slow end).
#   0-1: both reach 180..250 = 70, narrower is band 0 (150): 46.667 %
#   1-2: both reach 300..450 = 150, narrower is band 1 (270): 55.556 %
#   2-3: both reach 400..700 = 300, narrower is band 2 (400): 75 %       -> worst 46.667 % (first pair)
CASE_A = [(100, 250), (180, 450), (300, 700), (400, 900)]
# Bands (100, 300), (150, 400), (200, 500), (480, 900):
#   0-1: 150..300 = 150 over 200: 75 %;  1-2: 200..400 = 200 over 250: 80 %;
#   2-3: 480..500 = 20 over 300: 6.667 %                                 -> worst 6.667 % (last pair)
CASE_B = [(100, 300), (150, 400), (200, 500), (480, 900)]


def test_known_answer_first_pair_worst():
    fig = dict(line_post.figures(log_text(CASE_A)))
    assert fig["stage_min_ps"] == pytest.approx(100)
    assert fig["stage_max_ps"] == pytest.approx(900)
    assert fig["overlap_01_pct"] == pytest.approx(46.6667, abs=1e-3)
    assert fig["overlap_12_pct"] == pytest.approx(55.5556, abs=1e-3)
    assert fig["overlap_23_pct"] == pytest.approx(75.0, abs=1e-3)
    assert fig["band_overlap_pct"] == pytest.approx(46.6667, abs=1e-3)


def test_known_answer_last_pair_worst():
    fig = dict(line_post.figures(log_text(CASE_B)))
    assert fig["band_overlap_pct"] == pytest.approx(6.6667, abs=1e-3)
    assert fig["overlap_01_pct"] == pytest.approx(75.0, abs=1e-3)
    assert fig["overlap_12_pct"] == pytest.approx(80.0, abs=1e-3)


def test_disjoint_bands_give_zero_not_negative():
    ranges = [(100, 250), (180, 450), (300, 500), (600, 900)]
    worst, pairs = line_post.band_overlap(ranges)
    assert pairs[2] == 0.0
    assert worst == 0.0


def test_overlap_is_symmetric_and_uses_the_narrower_band():
    a, b = (100, 300), (200, 600)  # both reach 200..300 = 100; narrower is a (200): 50 %, not 25 %
    assert line_post.overlap_pct(a, b) == pytest.approx(50.0)
    assert line_post.overlap_pct(b, a) == pytest.approx(50.0)


def test_extremes_picked_wherever_they_are():
    # least fast-end delay in band 3, greatest slow-end delay in band 0: and the other way round
    ranges = [(150, 990), (140, 700), (130, 600), (120, 500)]
    assert line_post.stage_min(ranges) == 120
    assert line_post.stage_max(ranges) == 990
    ranges = [(120, 500), (130, 600), (140, 700), (150, 990)]
    assert line_post.stage_min(ranges) == 120
    assert line_post.stage_max(ranges) == 990


def test_fast_and_slow_ends_are_not_swapped():
    # stage_min comes from the fast ends only, stage_max from the slow ends only
    ranges = [(100, 250), (180, 450), (300, 700), (400, 900)]
    assert line_post.stage_min(ranges) != 250
    assert line_post.stage_max(ranges) != 400
    delays = line_post.parse_delays(log_text(ranges))
    assert delays[(0, "fast")] == 100 and delays[(0, "slow")] == 250


def test_scale_is_kept():
    # values are ps in and ps out: a factor of 2 or 1e12 would show here
    fig = dict(line_post.figures(log_text([(2 * f, 2 * s) for f, s in CASE_A])))
    assert fig["stage_min_ps"] == pytest.approx(200)
    assert fig["stage_max_ps"] == pytest.approx(1800)
    assert fig["band_overlap_pct"] == pytest.approx(46.6667, abs=1e-3)


def test_inverted_band_is_an_error():
    ranges = list(CASE_A)
    ranges[2] = (700, 300)  # fast end slower than slow end
    with pytest.raises(line_post.LineFigureError, match="band 2"):
        line_post.figures(log_text(ranges))


def test_missing_figure_is_an_error():
    text = log_text(CASE_A).replace("d3_slow_ps", "x3_slow_ps")
    with pytest.raises(line_post.LineFigureError, match="d3_slow_ps"):
        line_post.figures(text)


def test_failed_measure_is_an_error():
    text = log_text(CASE_A).replace("d1_fast_ps          =  1.800000e+02", "d1_fast_ps          =   failed")
    with pytest.raises(line_post.LineFigureError, match="d1_fast_ps"):
        line_post.figures(text)


def test_conflicting_duplicate_is_an_error():
    text = log_text(CASE_A) + "d0_fast_ps = 1.5e+02\n"
    with pytest.raises(line_post.LineFigureError, match="twice"):
        line_post.figures(text)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(CASE_A))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_post.main([]) == 0
    out = capsys.readouterr().out
    assert "stage_min_ps = 100" in out
    assert "stage_max_ps = 900" in out
    assert "band_overlap_pct = 46.67" in out


def test_main_fails_on_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ngspice: fatal error\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_post.main([]) != 0
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))  # no run.log there
    assert line_post.main([]) != 0
    assert "cannot read" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert line_post.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ---- the guard against a swallowed pulse ----

def test_guard_passes_a_clean_edge_with_a_short_first_segment():
    # the first segment (driven by ord_ibuf's sharp edge) is a little faster: no error
    fig = dict(line_post.figures(log_text(CASE_A, segments=[180, 200, 200, 205, 200], width=0.93)))
    assert fig["stage_min_ps"] == pytest.approx(100)


@pytest.mark.parametrize("where", [0, 2, 4])
def test_guard_fails_on_a_pulse_lost_in_any_segment(where):
    # a pulse lost in one segment adds a whole 5 ns period to that segment alone, wherever it is
    segs = [400.0] * 5
    segs[where] += 5000.0
    with pytest.raises(line_post.LineFigureError, match=f"segment {where + 1}"):
        line_post.figures(log_text(CASE_A, segments=segs))


def test_guard_fails_on_crossings_out_of_order():
    with pytest.raises(line_post.LineFigureError, match="not positive"):
        line_post.figures(log_text(CASE_A, segments=[400, 400, -50, 400, 400]))


@pytest.mark.parametrize("width", [0.3, 1.9])
def test_guard_fails_on_a_narrowed_or_stretched_pulse(width):
    with pytest.raises(line_post.LineFigureError, match="width"):
        line_post.figures(log_text(CASE_A, width=width))


def test_guard_figures_missing_is_an_error():
    with pytest.raises(line_post.LineFigureError, match="s0_fast_1_ps"):
        line_post.figures(log_text(CASE_A, guard=False))
    text = log_text(CASE_A).replace("w2_slow_ratio", "x2_slow_ratio")
    with pytest.raises(line_post.LineFigureError, match="w2_slow_ratio"):
        line_post.figures(text)


def test_main_fails_on_a_swallowed_pulse(tmp_path, capsys):
    segs = [400.0, 400.0, 400.0, 5400.0, 400.0]
    (tmp_path / "run.log").write_text(log_text(CASE_A, segments=segs))
    assert line_post.main([str(tmp_path / "run.log")]) == 1
    assert "segment 4" in capsys.readouterr().err


# ---- the tuning bench ----

VCS = (5, 7, 9, 11, 13)
CUR = {5: 50.0, 7: 125.0, 9: 200.0, 11: 275.0, 13: 350.0}  # uA: a straight line, 375 uA/V
T0 = (40.0, 60.0, 90.0, 100.0)  # ps
Q = (10000.0, 20000.0, 45000.0, 60000.0)  # ps*uA: 10, 20, 45 and 60 fC


def tuning_text(cur=CUR, t0=T0, q=Q, drop=None):
    lines = ["tuning curves", ""]
    for v in VCS:
        if drop != f"i_{v:02d}_ua":
            lines.append(f"i_{v:02d}_ua = {cur[v]:.6e}")
        for b in range(4):
            name = f"d{b}_{v:02d}_ps"
            if name != drop:
                lines.append(f"{name} = {t0[b] + q[b] / cur[v]:.6e}")
    return "\n".join(lines) + "\n"


def test_tuning_fit_recovers_t0_and_q():
    fig = dict(line_post.tuning_figures(tuning_text()))
    for b in range(4):
        assert fig[f"t0_{b}_ps"] == pytest.approx(T0[b], abs=1e-3)
        assert fig[f"q_{b}_fc"] == pytest.approx(Q[b] / 1000.0, rel=1e-5)


def test_tuning_current_slope_straight_and_bent():
    fig = dict(line_post.tuning_figures(tuning_text()))
    assert fig["islope_ratio"] == pytest.approx(1.0)
    assert fig["di_05_07_ua_per_v"] == pytest.approx(375.0)
    # bent at the top: slopes 375, 375, 375, 125 uA/V -> ratio 3, wherever the least slope sits
    bent = {**CUR, 13: 300.0}
    assert dict(line_post.tuning_figures(tuning_text(cur=bent)))["islope_ratio"] == pytest.approx(3.0)
    low = {5: 100.0, 7: 125.0, 9: 200.0, 11: 275.0, 13: 350.0}  # least slope at the bottom
    assert dict(line_post.tuning_figures(tuning_text(cur=low)))["islope_ratio"] == pytest.approx(3.0)


def test_tuning_current_that_falls_is_an_error():
    falling = {**CUR, 11: 190.0}
    with pytest.raises(line_post.LineFigureError, match="does not rise"):
        line_post.tuning_figures(tuning_text(cur=falling))


def test_grid_known_answer_and_largest_gap_in_either_place():
    # td(band, 0.9 V) of 100, 200, 300, 400 ps: points N*td in ns, N = 6..10:
    # 0.6 0.7 0.8 0.9 1.0 | 1.2 1.4 1.6 1.8 1.8(3x0.6) ... the largest gap is 1.0 -> 1.2, 20 %
    tds = {(b, 9): 100.0 * (b + 1) for b in range(4)}
    grid = line_post.coarse_grid(tds)
    assert len(grid) == 20
    assert grid[0][0] == pytest.approx(0.6) and grid[-1][0] == pytest.approx(4.0)
    assert line_post.grid_gap_pct(grid) == pytest.approx(20.0)
    # the same gap at the top instead: the worst is picked wherever it is
    pts = [(1.0, 0, 6), (1.1, 0, 7), (1.2, 0, 8), (1.5, 0, 9)]
    assert line_post.grid_gap_pct(pts) == pytest.approx(25.0)
    pts = [(1.0, 0, 6), (1.25, 0, 7), (1.3, 0, 8), (1.35, 0, 9)]
    assert line_post.grid_gap_pct(pts) == pytest.approx(25.0)


def test_tuning_grid_from_a_log():
    fig = dict(line_post.tuning_figures(tuning_text()))
    td09 = [T0[b] + Q[b] / CUR[9] for b in range(4)]  # 90, 160, 315, 400 ps
    assert fig["grid_min_ns"] == pytest.approx(6 * td09[0] / 1000.0)
    assert fig["grid_max_ns"] == pytest.approx(10 * td09[3] / 1000.0)


@pytest.mark.parametrize("drop", ["i_09_ua", "d3_13_ps", "d0_05_ps"])
def test_tuning_missing_point_is_an_error(drop):
    with pytest.raises(line_post.LineFigureError, match=drop):
        line_post.tuning_figures(tuning_text(drop=drop))


def test_tuning_main(tmp_path, capsys):
    (tmp_path / "run.log").write_text(tuning_text())
    assert line_post.main(["--tuning", str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out
    assert "t0_0_ps = 40" in out and "grid_gap_pct" in out
    (tmp_path / "bad.log").write_text("ngspice: fatal error\n")
    assert line_post.main(["--tuning", str(tmp_path / "bad.log")]) == 1


def test_least_slope_known_answer_at_the_top():
    # td = t0 + Q/I with I rising 375 uA/V: the delay falls least over the top step, 1.1 to 1.3 V:
    # band 0: 10000 * (1/275 - 1/350) / 0.2 = 38.961 ps/V; band 3: 60000 * (...) = 233.77 ps/V
    fig = dict(line_post.tuning_figures(tuning_text()))
    assert fig["least_slope_b0_ps_per_v"] == pytest.approx(38.961, abs=1e-2)
    assert fig["least_slope_b3_ps_per_v"] == pytest.approx(233.77, abs=1e-1)
    assert fig["least_slope_ps_per_v"] == pytest.approx(38.961, abs=1e-2)


def test_least_slope_is_picked_wherever_it_is_and_keeps_its_sign():
    # band 0 delays 300, 200, 150, 140, 100 ps at 0.5 .. 1.3 V: steps 500, 250, 50, 200 ps/V -> least 50 (third)
    tds = {(0, v): d for v, d in zip(VCS, (300.0, 200.0, 150.0, 140.0, 100.0))}
    assert line_post.delay_slopes(tds, 0) == pytest.approx([500.0, 250.0, 50.0, 200.0])
    assert line_post.least_slope(tds, 0) == pytest.approx(50.0)
    # the same delays reversed in VC: the delay rises with VC, so every slope is negative, the least -500
    rev = {(0, v): d for v, d in zip(VCS, (100.0, 140.0, 150.0, 200.0, 300.0))}
    assert line_post.least_slope(rev, 0) == pytest.approx(-500.0)
    # a flat top step reads zero, not the mean of the steps
    flat = {(0, v): d for v, d in zip(VCS, (300.0, 200.0, 150.0, 120.0, 120.0))}
    assert line_post.least_slope(flat, 0) == pytest.approx(0.0)


def test_least_slope_of_a_band_that_turns_back_is_printed_negative():
    # band 2's delay rises by 10 ps from 1.1 to 1.3 V: its least slope is -50 ps/V and is the worst of the bands
    text = tuning_text().replace(f"d2_13_ps = {T0[2] + Q[2] / CUR[13]:.6e}", f"d2_13_ps = {T0[2] + Q[2] / CUR[11] + 10.0:.6e}")
    fig = dict(line_post.tuning_figures(text))
    assert fig["least_slope_b2_ps_per_v"] == pytest.approx(-50.0, abs=1e-3)
    assert fig["least_slope_ps_per_v"] == pytest.approx(-50.0, abs=1e-3)


def test_line_deck_stops_at_its_last_measure():
    """benches/line.sp: each of the eight runs has a breakpoint (after the fourth REF edge, R and F high, T10 low),
    set after the first operating point; a slow end's run also waits for tstop<b>, set from the same band's fast run
    (its T0 crossing plus five times its T0-to-T10 time plus 3 ns) between the two runs; every breakpoint is
    deleted before the next is set and before the standby runs, which run to 40 ns."""
    lines = (Path(__file__).resolve().parents[1] / "benches" / "line.sp").read_text().splitlines()
    control = lines[lines.index(".control") + 1:]
    default = "stop when time > 16n when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv"
    runs = [k for k, c in enumerate(control) if c == "tran 20p 32n"]
    standby = [k for k, c in enumerate(control) if c == "tran 100p 40n"]
    assert len(runs) == 8 and len(standby) == 5
    stops = [k for k, c in enumerate(control) if c.startswith("stop ")]
    assert control.index("op") < stops[0] < runs[0]
    for n, run in enumerate(runs):
        band, slow = divmod(n, 2)
        last = max(k for k in stops if k < run)
        want = default if not slow else default.replace("16n when", f"16n when time > $tstop{band} when", 1)
        assert control[last] == want, n
        if n:  # the breakpoint before it was deleted, after the run before
            assert control[last - 1] == "delete all" and runs[n - 1] < last, n
        if slow:  # tstop<b> from the fast run of the same band, between the two runs
            let = control.index(f"let tst{band} = g{band}_fast + 5*(h{band}_fast - g{band}_fast) + 3n")
            assert runs[n - 1] < let < control.index(f"set tstop{band} = $&tst{band}") < run
    assert [k for k in stops if k > runs[-1]] == []
    assert runs[-1] < max(k for k, c in enumerate(control) if c == "delete all") < standby[0]
    # the fourth REF edge is at 16 ns: REF's pulse starts at 1 ns with a 5 ns period
    assert "vref refs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)" in lines
