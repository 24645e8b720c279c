"""Known-answer tests of the line bench's post script (benches/line_post.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import line_post  # noqa: E402


def log_text(ranges, fmt="{:.6e}"):
    """An ngspice-style log holding d<b>_fast_ps and d<b>_slow_ps for the given (fast, slow) pairs."""
    lines = ["Circuit: line bench", "Measurements for Transient Analysis", ""]
    for b, (fast, slow) in enumerate(ranges):
        lines.append(f"ab_{b}_fast            =  1.100000e-08")
        lines.append(f"d{b}_fast_ps          =  " + fmt.format(fast))
        lines.append(f"d{b}_slow_ps          =  " + fmt.format(slow))
        lines.append(f"s{b}_fast_ps          =  1.000000e+02")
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
