import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
import split_frontend  # noqa: E402

NETLIST = """* pintherm_frontend, extracted by Magic
.subckt pintherm_frontend vddf VSS vbp vbpc steer0 steer1 steer2 steer3 e1 e2
X1 s0 vbp vddf vddf sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=8
X2 sb0 steer0 vddf vddf sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 VSS steer0 sb0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw1 g1_0 vddf 4.7e-16
Cw2 cd0 vddf 4.0e-15
Cw3 vddf steer3 6.5e-16
.ends
"""


def test_drivers_move_and_unit_sources_stay():
    text, drivers = split_frontend.split(NETLIST)
    lines = text.splitlines()
    assert drivers == 1
    assert lines[1].split() == [".subckt", "pintherm_frontend_split", "vddf", "vddf_drv", "VSS", "vbp", "vbpc",
                                "steer0", "steer1", "steer2", "steer3", "e1", "e2"]
    assert lines[2].split()[3:5] == ["vddf", "vddf"]
    assert lines[3].split()[3:5] == ["vddf_drv", "vddf_drv"]
    assert lines[4] == NETLIST.splitlines()[4]
    assert lines[5].split()[:3] == ["Cw1", "g1_0", "vddf_drv"]
    assert lines[6].split()[:3] == ["Cw2", "cd0", "vddf"]
    assert lines[7].split()[:3] == ["Cw3", "vddf_drv", "steer3"]


def test_refuses_other_netlists():
    with pytest.raises(split_frontend.SplitError):
        split_frontend.split(NETLIST.replace("pintherm_frontend vddf", "pintherm_sampler vddf"))
    with pytest.raises(split_frontend.SplitError):
        split_frontend.split("\n".join(line for line in NETLIST.splitlines() if "pfet_01v8 " not in line))
    with pytest.raises(split_frontend.SplitError):
        split_frontend.split("")
