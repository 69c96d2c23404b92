import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import trim_table  # noqa: E402


def test_quadratic_recovers_a_parabola_and_its_slope():
    vctrl = [0.4, 0.625, 0.85, 1.075, 1.3]
    frequency = [500e6 + 300e6 * (v - 0.85) + 80e6 * (v - 0.85) ** 2 for v in vctrl]
    value, slope = trim_table.quadratic(vctrl, frequency, 0.9)
    assert value == pytest.approx(500e6 + 300e6 * 0.05 + 80e6 * 0.05**2, rel=1e-9)
    assert slope == pytest.approx(300e6 + 2 * 80e6 * 0.05, rel=1e-9)


def test_lock_point_is_none_outside_the_curve():
    vctrl = [0.4, 0.85, 1.3]
    frequency = [400e6, 500e6, 600e6]
    assert trim_table.lock_point(vctrl, frequency, 550e6) == pytest.approx(1.075, abs=1e-6)
    assert trim_table.lock_point(vctrl, frequency, 650e6) is None


def test_best_trim_follows_the_gain():
    # at the nominal gain trim 3 fits exactly; at half the gain the trim must rise to the top code
    nominal = [(24, 27.0, 270e6, True)]
    low = [(24, 27.0, 135e6, True)]
    assert trim_table.best_trim(nominal) == (3, pytest.approx(1.0))
    assert trim_table.best_trim(low)[0] == 7
    assert trim_table.best_trim([(24, 27.0, 540e6, True)])[0] == 0


def test_worst_point_sets_the_spread_in_either_order():
    points = [(24, -40.0, 270e6, True), (24, 125.0, 400e6, True)]
    assert trim_table.best_trim(points)[1] == pytest.approx(trim_table.best_trim(points[::-1])[1])
    assert trim_table.best_trim(points)[1] > 1.1


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(trim_table.TableError):
        trim_table.read_points(str(tmp_path / "none.csv"))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band,temp_c,vctrl_v,frequency_hz\n3,27,0.85,fast\n")
    with pytest.raises(trim_table.TableError):
        trim_table.read_points(str(garbled))
    falling = [(0, 27.0, v, f) for v, f in ((0.4, 600e6), (0.85, 500e6), (1.3, 400e6))]
    with pytest.raises(trim_table.TableError):
        trim_table.curves(falling)


def corner_points(parameters, band, trim):
    """Margin and gain of every lock point that the phase margin row looks at for one band and trim."""
    from model import blocks, linear
    from model.parameters import ParameterError

    column = parameters.vctrl_v.index(parameters.vref_v)
    ratios = set()
    searched = False
    for temperature in sorted({parameters.corner_temperature_c, -40.0, 125.0}):
        index = parameters.temperatures_c.index(temperature)
        preset = {code: rows[index][column] for code, rows in zip(parameters.bands, parameters.frequency_hz)}
        for ratio in trim_table.RATIOS:
            if band in blocks.reachable_bands(preset, ratio):
                ratios.add(ratio)
                searched = True
    found = []
    for ratio in trim_table.RATIOS:
        if searched and ratio not in ratios:
            continue
        for temperature in parameters.temperatures_c:
            try:
                point = linear.band_margin(parameters, band, trim, ratio - 16, temperature)
            except ParameterError:
                continue
            gain = point["icp_a"] * point["kvco_hz_per_v"] / ratio / trim_table.NOMINAL_GAIN
            found.append((point["margin_deg"], gain, parameters.corner == "tt" and temperature == 27.0))
    return found, searched


def two_corners(tmp_path):
    from model.parameters import Parameters

    case = Path(__file__).resolve().parent / "cases" / "bands_typical.json"
    typical = Parameters.from_json(case)
    typical.corner_temperature_c = 27.0
    # a slow corner whose pump runs 1.6 times stronger, which costs margin at the high trims
    slow = Parameters.from_json(case)
    slow.corner, slow.corner_temperature_c = "ss", 125.0
    slow.up_current_a = [[value * 1.6 for value in row] for row in slow.up_current_a]
    slow.down_current_a = [[value * 1.6 for value in row] for row in slow.down_current_a]
    paths = [tmp_path / "tt.json", tmp_path / "ss.json"]
    typical.to_json(paths[0])
    slow.to_json(paths[1])
    return [typical, slow], paths


def test_margin_mode_takes_the_gain_nearest_nominal_that_holds_the_margin(tmp_path):
    corners, paths = two_corners(tmp_path)
    rows = trim_table.margin_rows(paths)
    assert rows == trim_table.margin_rows(paths[::-1])
    assert [row[0] for row in rows] == list(range(16))
    checked = 0
    for band, trim, _, note, least in rows:
        if least is None:
            continue
        points = {}
        for other in trim_table.TRIMS:
            points[other] = []
            for parameters in corners:
                found, searched = corner_points(parameters, band, other)
                points[other] += found
        assert least == pytest.approx(min(point[0] for point in points[trim]))

        def distance(found):
            near = [point for point in found if point[2]] or found
            return max(abs(math.log(point[1])) for point in near)

        holding = [other for other in trim_table.TRIMS
                   if points[other] and min(point[0] for point in points[other]) >= 51.0]
        if holding:
            assert trim in holding
            assert all(distance(points[trim]) <= distance(points[other]) + 1e-12 for other in holding)
            checked += 1
        else:
            assert "under" in note
            assert least == pytest.approx(max(min(point[0] for point in points[other])
                                              for other in trim_table.TRIMS if points[other]))
    assert checked > 5


def test_margin_mode_needs_the_corner_temperature(tmp_path):
    from model.parameters import Parameters

    corners, paths = two_corners(tmp_path)
    corners[1].corner_temperature_c = None
    corners[1].to_json(paths[1])
    with pytest.raises(trim_table.TableError, match="temperature"):
        trim_table.margin_rows(paths)


def test_typical_gain_on_the_band_nearest_600_mhz(tmp_path):
    from model import linear

    corners, _ = two_corners(tmp_path)
    typical = corners[0]
    trims = {band: 3 for band in range(16)}
    band, gain, margin = trim_table.typical_gain(typical, trims)
    column = typical.vctrl_v.index(typical.vref_v)
    presets = {code: rows[1][column] for code, rows in zip(typical.bands, typical.frequency_hz)}
    assert band == min(presets, key=lambda code: abs(presets[code] - 600e6))
    point = linear.band_margin(typical, band, 3, 8, 27.0)
    assert gain == pytest.approx(point["icp_a"] * point["kvco_hz_per_v"] / 24 / (17.5e-6 * 270e6 / 24))
    doubled = trim_table.typical_gain(typical, {code: 7 for code in range(16)})[1]
    assert doubled / gain == pytest.approx(11 / 7, rel=0.02)


def test_margin_mode_refuses_two_files_of_one_corner():
    case = Path(__file__).resolve().parent / "cases" / "bands_typical.json"
    with pytest.raises(trim_table.TableError):
        trim_table.margin_rows([case, case])


def test_margin_mode_fails_on_a_missing_parameter_file(tmp_path):
    from model.parameters import ParameterError

    with pytest.raises(ParameterError):
        trim_table.margin_rows([tmp_path / "none.json"])


# VERIFY's tolerance from the band step

def bank(path, step, temperature=-40, top=900e6):
    """An oscillator table whose bands fall by a fixed ratio at the preset, with a point either side."""
    lines = ["band,temp_c,vctrl_v,frequency_hz"]
    for band in range(16):
        preset = top / (1 + step) ** band
        for vctrl, share in ((0.4, 0.8), (0.85, 1.0), (1.3, 1.2)):
            lines.append(f"{band},{temperature},{vctrl:g},{preset * share:.6e}")
    # a few bands at the other end, as the oscillator bench writes them
    lines.append(f"0,{125 if temperature == -40 else -40},0.85,{top * 0.5:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_miss_limit_of_known_steps():
    # 12% is 7.68 counts of 64, half of it 3.84, so a miss of 5 passes and 6 fails
    assert trim_table.miss_limit(0.12) == 5
    assert trim_table.miss_limit(0.06) == 3
    assert trim_table.miss_limit(0.25) == 10
    # exactly on a whole count, the miss passes
    assert trim_table.miss_limit(0.125) == 6


def test_preset_step_reads_the_bank(tmp_path):
    _, points = trim_table.own_temperature(trim_table.read_points(bank(tmp_path / "a.csv", 0.115)))
    assert trim_table.preset_step(points) == pytest.approx(0.115, rel=1e-5)


def test_largest_step_wins_in_either_order(tmp_path):
    small = bank(tmp_path / "small.csv", 0.105)
    large = bank(tmp_path / "large.csv", 0.1202, temperature=125)
    for order in ([small, large], [large, small]):
        step, where = trim_table.largest_step(order)
        assert step == pytest.approx(0.1202, rel=1e-5)
        assert where == large
        assert trim_table.miss_limit(step) == 5


def test_step_outside_the_window_is_left_out(tmp_path):
    # a wide step between two bands under 380 MHz is not the oscillator bench's row
    path = tmp_path / "slow.csv"
    bank(path, 0.09)
    lines = path.read_text().splitlines()
    lines = [line.replace(f"{900e6 / 1.09 ** 15:.6e}", f"{900e6 / 1.09 ** 14 / 1.3:.6e}") for line in lines]
    assert lines != path.read_text().splitlines()
    path.write_text("\n".join(lines) + "\n")
    _, points = trim_table.own_temperature(trim_table.read_points(str(path)))
    assert trim_table.preset_step(points) == pytest.approx(0.09, rel=1e-5)


def test_garbled_oscillator_tables_fail(tmp_path):
    path = tmp_path / "gap.csv"
    bank(path, 0.12)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("7,-40,0.85")))
    _, points = trim_table.own_temperature(trim_table.read_points(str(path)))
    with pytest.raises(trim_table.TableError, match="preset"):
        trim_table.preset_step(points)
    rising = bank(tmp_path / "rising.csv", -0.05)
    _, points = trim_table.own_temperature(trim_table.read_points(rising))
    with pytest.raises(trim_table.TableError):
        trim_table.preset_step(points)
    with pytest.raises(trim_table.TableError):
        trim_table.largest_step([])
    for step in (float("nan"), 0.0, -0.1, 1.5):
        with pytest.raises(trim_table.TableError):
            trim_table.miss_limit(step)


def test_generated_table_carries_the_miss_limit(tmp_path):
    table = bank(tmp_path / "bank.csv", 0.12)
    rows = [(band, 3, [270.0], "N 24", 1.0) for band in range(16)]
    text = trim_table.render(rows, [table], "a test bank", (0.12, "bank"))
    assert text.startswith("// Generated by scripts/trim_table.py from a test bank.")
    assert "localparam logic [7:0] MISS_LIMIT = 8'd5;" in text
