import pytest

from osscpclk import spice


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_table_with_one_time_column(tmp_path):
    path = write(tmp_path / "single.txt", [[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]])
    data = spice.table(path, ["a", "b"])
    assert data["time"] == pytest.approx([0.0, 1e-9])
    assert data["a"] == pytest.approx([1.0, 3.0])
    assert data["b"] == pytest.approx([2.0, 4.0])


def test_table_with_time_before_every_vector(tmp_path):
    path = write(tmp_path / "repeated.txt", [[0.0, 1.0, 0.0, 2.0, 0.0, 5.0], [1e-9, 3.0, 1e-9, 4.0, 1e-9, 6.0]])
    data = spice.table(path, ["a", "b", "c"])
    assert data["b"] == pytest.approx([2.0, 4.0])
    assert data["c"] == pytest.approx([5.0, 6.0])


def test_table_refuses_wrong_column_count(tmp_path):
    path = write(tmp_path / "short.txt", [[0.0, 1.0, 2.0, 3.0, 4.0]])
    with pytest.raises(spice.SimulationError):
        spice.table(path, ["a", "b", "c"])


def test_table_refuses_missing_or_empty(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "none.txt", ["a"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "empty.txt", ["a"])


def test_supply_voltage_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n")
    assert spice.supply_voltage(header) == pytest.approx(1.71)
    header.write_text(".temp 125\n")
    with pytest.raises(spice.SimulationError):
        spice.supply_voltage(header)


def test_corner_needs_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.corner()


def fake_kit(monkeypatch, tmp_path):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=1 l=1\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet w=1 l=1\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_kit_cells_adds_only_what_is_missing(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    deck = (f'title\n.include "{netlist}"\nx1 a 0 0 v v b sky130_fd_sc_hd__inv_1\n'
            "x2 b 0 0 v v c sky130_fd_sc_hd__buf_1\n* x3 c 0 0 v v d sky130_fd_sc_hd__and2_1\n")
    cells = spice.kit_cells(deck)
    assert ".subckt sky130_fd_sc_hd__buf_1" in cells
    assert "inv_1" not in cells
    assert "and2_1" not in cells


def test_kit_cells_refuses_unknown_cell(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.kit_cells("title\nx1 a 0 0 v v b sky130_fd_sc_hd__nokit_9\n")


def test_kit_cells_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.kit_cells("title\nx1 a 0 0 v v b sky130_fd_sc_hd__buf_1\n")


@pytest.mark.parametrize("text, scale", [(None, 1.0), ("1", 1.0), ("0.5", 0.5), ("0.25", 0.25)])
def test_step_scale_from_the_environment(monkeypatch, text, scale):
    if text is None:
        monkeypatch.delenv("OSSCPCLK_STEP_SCALE", raising=False)
    else:
        monkeypatch.setenv("OSSCPCLK_STEP_SCALE", text)
    assert spice.step_scale() == scale


@pytest.mark.parametrize("text", ["half", "", "0", "-0.5", "2", "nan"])
def test_a_garbled_step_scale_fails(monkeypatch, text):
    monkeypatch.setenv("OSSCPCLK_STEP_SCALE", text)
    with pytest.raises(RuntimeError):
        spice.step_scale()


def test_temperature_read_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.71\n.temp -40\n")
    assert spice.temperature(header) == -40.0
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(spice.SimulationError):
        spice.temperature(header)


def test_joined_lines_joins_continuations_in_order():
    body = "xa a b\n+ w=1 l=2\n* note\nxb c d\n+w=3\n+ l=4"
    assert spice.joined_lines(body) == ["xa a b w=1 l=2", "* note", "xb c d w=3 l=4"]
    assert spice.joined_lines("+ w=1\nxa a") == ["+ w=1", "xa a"]
