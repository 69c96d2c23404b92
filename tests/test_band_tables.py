"""Band tables of the logic bench made from the oscillator bench's tables, and the case list's sweeps."""

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/cases"))
sys.path.insert(0, str(ROOT))

import make_measured_band_tables as measured  # noqa: E402
from tb import case_list  # noqa: E402

RUN = "signoff sim at {corner}, test run"


def band_rows(temperature=-40, lock_band=3):
    """Rows of a made-up oscillator table: band b runs at (800 - 40 b) MHz x (1 + 0.5 (v - 0.85)).

    The lock band has two more levels, bent up by 10 MHz so that a linear fill would show.
    """
    rows = []
    for band in range(16):
        levels = [0.4, 0.85, 1.3] + ([0.625, 1.075] if band == lock_band else [])
        for level in levels:
            hertz = (800 - 40 * band) * 1e6 * (1 + 0.5 * (level - 0.85))
            if level in (0.625, 1.075):
                hertz += 10e6
            rows.append([band, temperature, level, hertz])
    rows.append([0, 125, 0.85, 700e6])
    return rows


def write(folder, rows, name="tt_temp_-40", header="band,temp_c,vctrl_v,frequency_hz"):
    path = folder / name / "vco_bands.csv"
    path.parent.mkdir(parents=True)
    lines = [header] + [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_table(tmp_path):
    parameters = measured.table(write(tmp_path, band_rows()), RUN)
    assert parameters.temperatures_c == [-40.0]
    assert parameters.vctrl_v == [0.4, 0.625, 0.85, 1.075, 1.3]
    assert parameters.corner == "tt"
    # band 7 is filled linearly at 0.625 V, the lock band keeps its own point
    assert parameters.frequency_hz[7][0][1] == pytest.approx(520e6 * (1 - 0.5 * 0.225))
    assert parameters.frequency_hz[3][0][1] == pytest.approx(680e6 * (1 - 0.5 * 0.225) + 10e6)
    assert parameters.frequency_hz[0][0][2] == pytest.approx(800e6)
    assert parameters.frequency_hz[15][0][0] == pytest.approx(200e6 * 0.775)
    # the other end's drift row is not taken
    assert parameters.frequency_hz[0][0][2] != pytest.approx(700e6)
    assert "signoff sim at tt, test run" in parameters.source
    assert "make_measured_band_tables.py" in parameters.source
    assert parameters.vref_v == pytest.approx(0.85)
    assert measured.name_of(parameters) == "bands_measured_tt_cold.json"


def test_row_order_does_not_matter(tmp_path):
    rows = band_rows()
    shuffled = rows[:]
    random.Random(3).shuffle(shuffled)
    first = measured.table(write(tmp_path / "a", rows), RUN)
    second = measured.table(write(tmp_path / "b", shuffled), RUN)
    assert first.frequency_hz == second.frequency_hz


def test_pump_and_bias_follow_the_corner(tmp_path):
    rows = [[band, 125, level, hertz] for band, _, level, hertz in band_rows() if _ == -40]
    parameters = measured.table(write(tmp_path, rows, "ss_temp_125"), RUN)
    assert parameters.corner == "ss"
    assert parameters.vref_v == pytest.approx(0.835)
    assert measured.name_of(parameters) == "bands_measured_ss_hot.json"


@pytest.mark.parametrize("change", ["missing band", "one level", "garbled", "header", "folder", "short span",
                                    "twice"])
def test_bad_input_fails(tmp_path, change):
    rows = band_rows()
    name, header = "tt_temp_-40", "band,temp_c,vctrl_v,frequency_hz"
    if change == "missing band":
        rows = [row for row in rows if row[0] != 9]
    elif change == "one level":
        rows = [row for row in rows if row[0] != 9 or row[2] == 0.85]
    elif change == "garbled":
        rows[5][3] = "nan"
    elif change == "header":
        header = "band,temp,vctrl,f"
    elif change == "folder":
        name = "typical_-40"
    elif change == "short span":
        rows = [row for row in rows if row[0] != 9 or row[2] != 1.3]
    elif change == "twice":
        rows.append(rows[0])
    path = write(tmp_path, rows, name, header)
    with pytest.raises(measured.TableError):
        measured.table(path, RUN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measured.TableError):
        measured.table(tmp_path / "tt_temp_-40" / "vco_bands.csv", RUN)
    assert measured.main(["--run", RUN, str(tmp_path / "tt_temp_-40" / "vco_bands.csv")]) == 1


def test_sweep_expands_one_case_a_ratio(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "a"\nkind = "lock"\n\n'
                    '[[sweep]]\nname = "s"\nkind = "calibrations"\nratios = [16, 18]\nphases = 3\nseed = 100\n')
    cases = case_list.read(path)
    assert [case["name"] for case in cases] == ["a", "s_16", "s_17", "s_18"]
    assert [case.get("ratio") for case in cases] == [None, 16, 17, 18]
    assert [case.get("seed") for case in cases] == [None, 116, 117, 118]
    assert all("ratios" not in case for case in cases)


@pytest.mark.parametrize("text", ['[[sweep]]\nname = "s"\nkind = "x"\n',
                                  '[[case]]\nname = "a_16"\n\n[[sweep]]\nname = "a"\nratios = [16, 16]\n',
                                  '[[case]]\nkind = "lock"\n',
                                  '[[case]\n'])
def test_bad_case_list_fails(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(case_list.CaseListError):
        case_list.read(path)
