import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("area_estimate",
                                              Path(__file__).resolve().parents[1] / "scripts" / "area_estimate.py")
area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area)

LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_1
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__buf_1
"""

NETLIST = """* tiny block
.subckt unit a vss w=2
xc a bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={w*2}
xs bottom a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends unit

.subckt tiny a b vdd vss
* 2 x (1 + 0.58) = 3.16
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* 2 x 0.5 x (0.42 + 0.58) = 1.0
xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.5 l=0.42 m=2
* 0.35 x 100 = 35
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=100
* 1.38 x 2.72 = 3.7536
xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
* 3 x 6 + 0.73 = 18.73, then 5 x 10 + 0.73 = 50.73
xu1 a vss unit w=3
xu2 b vss unit w=5
cw_a a vss 10f
.ends tiny
"""

TINY = 3.16 + 1.0 + 35 + 1.38 * 2.72 + 18.73 + 50.73


def subcircuits():
    return area.read_subcircuits([NETLIST])


def test_device_sum_of_a_tiny_netlist():
    cells = area.cell_sizes(LEF)
    assert cells["sky130_fd_sc_hd__buf_1"] == pytest.approx(1.84 * 2.72)
    assert area.block_area("tiny", subcircuits(), cells) == pytest.approx(TINY)
    assert area.block_area("unit", subcircuits(), cells) == pytest.approx(2 * 4 + 0.73)


def test_layout_factor_and_scaled_blocks(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "tiny.spice").write_text(NETLIST)
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    sums, factor, areas = area.estimate(tmp_path / "cells", 2 * TINY, lef, blocks=["tiny", "unit"], drawn="tiny")
    assert factor == pytest.approx(2.0)
    assert areas["tiny"] == pytest.approx(2 * TINY)
    assert areas["unit"] == pytest.approx(2 * 8.73)
    assert sums["unit"] == pytest.approx(8.73)
    with pytest.raises(area.AreaError):
        area.layout_factor(100.0, 0.0)


def test_unknown_device_missing_size_and_missing_lef_fail(tmp_path):
    cells = area.cell_sizes(LEF)
    for line in ["xq a b c sky130_fd_pr__pnp_05v5 area=1", "xn a b vss vss sky130_fd_pr__nfet_01v8 l=1",
                 "xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2", "xi a b sky130_fd_sc_hd__nand2_1",
                 "xn a b vss vss sky130_fd_pr__nfet_01v8 w=two l=1", "r1 a b 10k"]:
        bad = area.read_subcircuits([f".subckt bad a b c vss\n{line}\n.ends\n"])
        with pytest.raises(area.AreaError):
            area.block_area("bad", bad, cells)
    with pytest.raises(area.AreaError):
        area.block_area("missing", subcircuits(), cells)
    with pytest.raises(area.AreaError, match="LEF"):
        area.estimate(tmp_path, 1.0, tmp_path / "none.lef")
