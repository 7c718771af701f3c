import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "timing"))
import timing_diagram  # noqa: E402

VCD = """$timescale 1ps $end
$scope module timing_tb $end
$var wire 1 ! pd $end
$var wire 14 " count [13:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
1!
bx "
$end
#5000
0!
b101 "
#9000
1!
"""


def test_vcd_reader_known_changes(tmp_path):
    path = tmp_path / "known.vcd"
    path.write_text(VCD)
    changes = timing_diagram.read_vcd(str(path))
    assert changes["pd"] == [(0, 1), (pytest.approx(5.0), 0), (pytest.approx(9.0), 1)]
    assert changes["count"] == [(0, None), (pytest.approx(5.0), 5)]
    path.write_text(VCD.replace("$timescale 1ps $end", ""))
    with pytest.raises(timing_diagram.DiagramError):
        timing_diagram.read_vcd(str(path))


def test_diagram_fails_on_a_missing_signal(tmp_path):
    path = tmp_path / "known.vcd"
    path.write_text(VCD)
    with pytest.raises(timing_diagram.DiagramError):
        timing_diagram.draw(timing_diagram.read_vcd(str(path)), str(tmp_path / "out.png"))
