import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import lock_bench  # noqa: E402

FILTER = """.subckt other a b
c1 a 0 {99p}
.ends
.subckt lf vctrl vmid vss
r1 vctrl vmid {2.6k*rscale}
c1 vmid vss {40p*cscale}
c2 vctrl vss {1.33p*cscale}
cw1 vctrl vss {0.15f*wscale}
cw2 vmid vss {0.15f*wscale}
.ends lf
"""


def test_filter_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER)
    on_control, on_middle = lock_bench.filter_capacitors(netlist)
    assert on_control == pytest.approx(1.33015e-12, rel=1e-9)
    assert on_middle == pytest.approx(40.00015e-12, rel=1e-9)


def test_filter_ports_in_other_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER.replace(".subckt lf vctrl vmid vss", ".subckt lf vmid vctrl vss"))
    on_first, on_second = lock_bench.filter_capacitors(netlist)
    assert (on_first, on_second) == pytest.approx((40.00015e-12, 1.33015e-12), rel=1e-9)


def test_no_filter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\n.ends\n")
    with pytest.raises(lock_bench.SimulationError, match="no lf cell"):
        lock_bench.filter_capacitors(netlist)


def test_filter_without_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER.replace("c1 vmid vss {40p*cscale}\n", "").replace("cw2 vmid vss {0.15f*wscale}\n", ""))
    with pytest.raises(lock_bench.SimulationError, match="no capacitor"):
        lock_bench.filter_capacitors(netlist)
