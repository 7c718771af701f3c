import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402


def test_average_current_known_duty_cycles():
    # 128 cycles with W = 25: awake for 3 + 25 + 128 + 4 = 160 us a conversion
    assert plots.average_current_ua(0.0, 128, 30.0, 0.1, 25) == pytest.approx(0.1)
    assert plots.average_current_ua(3125.0, 128, 30.0, 0.1, 25) == pytest.approx(0.1 + 0.5 * 29.9)
    assert plots.average_current_ua(1e6, 128, 30.0, 0.1, 25) == pytest.approx(30.0)
    # a longer conversion at the same rate costs more
    assert plots.average_current_ua(10.0, 16384, 30.0, 0.1, 25) > plots.average_current_ua(10.0, 1024, 30.0, 0.1, 25)


def test_wake_cycles_come_from_the_rtl():
    assert 1 <= plots.wake_cycles() <= 32


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_figures(str(tmp_path / "none.log"))


def test_ripple_shift_needs_every_run(tmp_path):
    import measure
    for corner in plots.CORNERS:
        folder = tmp_path / "ripple" / corner
        folder.mkdir(parents=True)
        lines = [f"{prefix}_quiet_mv = 28.0" for prefix in ("dvbe", "output")]
        lines += [f"{prefix}_rise{x}_mv = 28.0" for prefix in ("dvbe", "output")
                  for x in measure.RIPPLE_NEAR_TENTHS + measure.RIPPLE_FAR_TENTHS]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        plots.ripple_shift(str(tmp_path), str(tmp_path / "img"))
