"""Far-end margin scan and corner choice, on made-up eyes and logs"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.lane import analysis as an   # noqa: E402
from benches.lane import eyes   # noqa: E402
from benches.cosim.cosim import prbs7_bits   # noqa: E402

UI = an.UI
A = 0.1


def made_up_eye():
    """PRBS7 at +-A with linear edges one UI long, centred on the bit boundaries: the height is
    2A (1 - 2|d|/UI) at d from the centre and the width at threshold x is 1 - |x|/A UI."""
    ref = np.array(prbs7_bits(127), dtype=int)
    bits = np.r_[ref, ref]
    level = np.where(bits > 0, A, -A)
    t_mid = (np.arange(len(bits)) + 0.5) * UI
    t = np.arange(0, t_mid[-1], 0.05e-12)
    v = np.interp(t, t_mid, level)
    far = an.eye(t, v, 2 * UI, 130, ref)
    return t, v, far


def test_phase_scan_known_heights():
    print("height against phase on a made-up eye")
    t, v, far = made_up_eye()
    offsets, heights = eyes.phase_scan(t, v, far)
    at = lambda d: heights[int(np.argmin(np.abs(offsets - d)))]   # noqa: E731
    assert at(0.0) == pytest.approx(2 * A, abs=1e-3)
    assert at(-UI / 4) == pytest.approx(A, abs=2e-3)
    assert at(UI / 4) == pytest.approx(A, abs=2e-3)
    assert heights.max() == pytest.approx(far["height"], abs=1e-9)
    assert offsets[int(np.argmax(heights))] == pytest.approx(0.0, abs=0.5e-12)


def test_threshold_scan_known_widths():
    print("width against threshold on a made-up eye")
    t, v, far = made_up_eye()
    levels, widths = eyes.threshold_scan(t, v, far, [-A / 2, 0.0, A / 2, 1.2 * A])
    assert widths[0] == pytest.approx(0.5, abs=0.01)
    assert widths[1] == pytest.approx(far["width_ui"], abs=1e-9)
    assert widths[1] == pytest.approx(1.0, abs=0.01)
    assert widths[2] == pytest.approx(0.5, abs=0.01)
    assert widths[3] == 0.0


def test_scan_against_eye_catches_a_factor_of_two():
    print("a scan that disagrees with the eye must fail")
    t, v, far = made_up_eye()
    offsets, heights = eyes.phase_scan(t, v, far)
    eyes.check_scan(far, heights, far["width_ui"])
    with pytest.raises(SystemExit):
        eyes.check_scan(far, heights * 2, far["width_ui"])
    with pytest.raises(SystemExit):
        eyes.check_scan(far, heights, far["width_ui"] / 2)


def test_longest_open_wraps():
    print("longest open run on the circle")
    assert eyes.longest_open([1, 1, 0, 0, 1]) == 3
    assert eyes.longest_open([0, 1, 1, 0, 1]) == 2
    assert eyes.longest_open([1, 1, 1]) == 3
    assert eyes.longest_open([0, 0]) == 0


def test_worst_corner_in_both_orders():
    print("smallest far eye, corners given in both orders")
    a = {"far_eye_height_mv": 150.0, "far_eye_width_ui": 0.80}
    b = {"far_eye_height_mv": 120.0, "far_eye_width_ui": 0.85}
    assert eyes.worst_corner({"a": a, "b": b}) == "b"
    assert eyes.worst_corner({"b": b, "a": a}) == "b"
    c = {"far_eye_height_mv": 120.0, "far_eye_width_ui": 0.70}
    assert eyes.worst_corner({"b": b, "c": c}) == "c"
    assert eyes.worst_corner({"c": c, "b": b}) == "c"


def test_worst_corner_without_figures_fails():
    print("a corner without far-eye figures must fail")
    with pytest.raises(SystemExit):
        eyes.worst_corner({"a": {"far_eye_height_mv": 150.0}})
    with pytest.raises(SystemExit):
        eyes.worst_corner({})


def test_read_figures(tmp_path):
    print("figures from a command.log, progress lines skipped")
    log = tmp_path / "command.log"
    log.write_text("[19:06] model: trained pi_code 75\npi_code = 75\nfar_eye_height_mv = 185\n"
                   "training: corner tt, seed 1\n")
    assert eyes.read_figures(log) == {"pi_code": 75.0, "far_eye_height_mv": 185.0}
    log.write_text("far_eye_height_mv = lots\n")
    with pytest.raises(SystemExit):
        eyes.read_figures(log)
    with pytest.raises(SystemExit):
        eyes.read_figures(tmp_path / "none.log")


def test_missing_waveform_fails(tmp_path):
    print("a lane folder without lane.txt must fail")
    (tmp_path / "command.log").write_text("far_eye_height_mv = 185\n")
    with pytest.raises(SystemExit):
        eyes.far_end(tmp_path)
