import os
import re
import subprocess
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


def test_exact_duplicates_get_m_and_mult():
    text = (".subckt cell a b vdd vss\n"
            "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=4\n"
            "X1 a b vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.5 as=0.5 pd=3 ps=3\n"
            "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=4 m=2\n"
            "X3 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=4\n"
            "X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=3 l=4\n"
            "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=20\n"
            "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=20\n"
            ".ends cell\n")
    joined, before, after = merge_fingers.join_duplicates(text)
    lines = joined.splitlines()
    assert before == 6 and after == 3
    assert "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=4 m=4 mult=4" in lines
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)
    assert any(line.startswith("X3 ") and "m=" not in line for line in lines)
    assert any(line.startswith("X4 ") and "m=" not in line for line in lines)
    assert lines.count("X5 a b vss sky130_fd_pr__res_high_po_0p35 l=20") == 1
    assert lines.count("X6 a b vss sky130_fd_pr__res_high_po_0p35 l=20") == 1


def test_duplicates_with_unequal_m_and_mult_fail():
    with pytest.raises(ValueError):
        merge_fingers.join_duplicates("X0 a b vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 m=2 mult=3\n")


def operating_points(folder, unjoined, joined):
    """Node voltages and supply and output currents of both forms of the pump, with one side on at a time."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's models can't be found"
    root = Path(os.environ["PDK_ROOT"])
    (folder / "unjoined.spice").write_text(unjoined)
    (folder / "joined.spice").write_text(re.sub(r"(?im)^(\.subckt|\.ends)\s+chargepump\b", r"\1 chargepump_joined",
                                                joined))
    # each form on its own supply, output source and bias currents
    forms = ""
    for form, cell in (("a", "chargepump"), ("b", "chargepump_joined")):
        forms += (f"vsupply_{form} vdd_{form} 0 1.8\nvout_{form} out_{form} 0 0.85\n"
                  f"iibn_{form} vdd_{form} ibn_{form} 10u\niibp_{form} ibp_{form} 0 2u\n"
                  f"x{form} up upb dn dnb trim2 trim1 trim0 ibn_{form} ibp_{form} cal out_{form} vdd_{form} 0 {cell}\n")
    (folder / "pump.sp").write_text(f"""* charge pump with and without its duplicates joined
.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "unjoined.spice"
.include "joined.spice"
.param upon=1
vup up 0 {{1.8 * upon}}
vupb upb 0 {{1.8 * (1 - upon)}}
vdn dn 0 {{1.8 * (1 - upon)}}
vdnb dnb 0 {{1.8 * upon}}
vtrim2 trim2 0 0
vtrim1 trim1 0 1.8
vtrim0 trim0 0 1.8
vcal cal 0 0
{forms}.control
set num_threads=1
set numdgt=10
op
print all > up.txt
alterparam upon=0
reset
op
print all > down.txt
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    points = []
    for name in ("up.txt", "down.txt"):
        values = {}
        for line in (folder / name).read_text().splitlines():
            found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if found:
                values[found.group(1)] = float(found.group(2))
        points.append(values)
    return points


def test_joined_duplicates_give_the_same_operating_point(tmp_path):
    # signoff's own extraction of the drawn pump, which make test draws first (make layout)
    source = Path(__file__).resolve().parents[1] / "build/extracted/chargepump.spice"
    if not source.is_file():
        pytest.fail(f"{source} does not exist; run make layout")
    unjoined, _, _ = merge_fingers.merge(source.read_text())
    joined, before, after = merge_fingers.join_duplicates(unjoined)
    assert after < before

    for values in operating_points(tmp_path, unjoined, joined):
        nets = [name[3:] for name in values if name.startswith("xa.") and "#" not in name]
        assert len(nets) > 50
        for net in nets:
            assert values[f"xb.{net}"] == pytest.approx(values[f"xa.{net}"], abs=1e-6), net
        for source in ("vsupply", "vout"):
            single, joined_current = values[f"{source}_a#branch"], values[f"{source}_b#branch"]
            assert abs(single) > 1e-6
            assert joined_current == pytest.approx(single, rel=1e-5, abs=1e-12), source
