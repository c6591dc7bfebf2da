import importlib.util

import pytest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("device_study", ROOT / "benches" / "study" / "device.py")
device = importlib.util.module_from_spec(spec)
spec.loader.exec_module(device)


def rows(fts):
    """Sweep rows (vbe, ic, ft10, ft40, ftunity) with the collector current rising by 1 mA a row."""
    return [(0.8 + 0.01 * index, 1e-3 * (index + 1), ft, ft, ft) for index, ft in enumerate(fts)]


@pytest.mark.parametrize("fts, top", [
    ([100, 300, 250, 310, 200], 3),
    ([100, 310, 250, 300, 200], 1),
])
def test_peak_is_the_highest_of_two_maxima(fts, top):
    peak, _, _ = device.peak_and_window(rows(fts))
    assert peak == rows(fts)[top]


def test_window_ends_just_under_ninety_percent():
    fts = [200, 269.99, 270, 290, 300, 280, 270, 269.99, 300]
    peak, first, last = device.peak_and_window(rows(fts))
    assert peak[2] == 300
    assert (first[2], last[2]) == (270, 270)
    assert (first[1], last[1]) == pytest.approx((3e-3, 7e-3))


def test_current_between_rows_is_interpolated():
    sweep = rows([100, 200, 300])
    assert device.at_current(sweep, 2, 1.5e-3) == pytest.approx(150)
    assert device.at_current(sweep, 0, 2.5e-3) == pytest.approx(0.815)


def test_current_outside_the_sweep_fails():
    with pytest.raises(SystemExit):
        device.at_current(rows([100, 200, 300]), 2, 3.5e-3)


def point(index):
    return f"point {0.74 + 0.005 * index:.3f} {1e-5 * (index + 1):.5e} 1e9 1e9 1.2e9"


def test_full_sweep_is_read():
    log = "\n".join(point(index) for index in range(device.STEPS))
    assert len(device.curve(log)) == device.STEPS


@pytest.mark.parametrize("broken", [
    lambda lines: lines[:-1],
    lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0] + " "] + lines[6:],
])
def test_missing_point_or_failed_measure_fails(broken):
    lines = [point(index) for index in range(device.STEPS)]
    with pytest.raises(SystemExit):
        device.curve("\n".join(broken(lines)))
