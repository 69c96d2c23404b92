import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=3 l=0.15
X2 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4.75 l=3.8
X3 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4.75 l=3.8
X4 a b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=20
C0 a vss 1e-15
.ends cell
"""


def test_parallel_fingers_join_with_summed_sizes():
    text, before, after = merge_fingers.merge(NETLIST)
    lines = text.splitlines()
    joined = [line for line in lines if line.startswith("X0 ")][0]
    assert "w=6" in joined and "ad=1" in joined and "as=0.5" in joined and "l=0.15" in joined
    assert not any(line.startswith("X1 ") for line in lines)


def test_long_channel_units_and_other_lengths_stay_apart():
    text, _, _ = merge_fingers.merge(NETLIST)
    lines = text.splitlines()
    assert any(line.startswith("X2 ") for line in lines) and any(line.startswith("X3 ") for line in lines)
    assert any(line.startswith("X4 ") and "w=3" in line for line in lines)


def test_resistors_and_capacitors_pass_unchanged():
    text, _, _ = merge_fingers.merge(NETLIST)
    assert "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=20" in text and "C0 a vss 1e-15" in text


def test_no_device_grows_past_the_widest_bin():
    fingers = "".join(f"X{k} vss g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2\n" for k in range(30))
    text, before, after = merge_fingers.merge(f".subckt caps g vss\n{fingers}.ends caps\n")
    widths = [line.split("w=")[1].split()[0] for line in text.splitlines() if line.startswith("X")]
    assert before == 30 and after == 2 and widths == ["400", "200"]


def test_a_transistor_without_four_nodes_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt bad a\nX0 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bad\n")
