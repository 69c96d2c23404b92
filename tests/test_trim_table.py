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


def test_margin_mode_takes_the_trim_with_the_largest_least_margin():
    from model import linear
    from model.parameters import ParameterError

    case = Path(__file__).resolve().parent / "cases" / "bands_typical.json"
    rows = trim_table.margin_rows([case])
    assert [row[0] for row in rows] == list(range(16))
    band, trim, _, _, least = next(row for row in rows if row[4] is not None)

    from model.parameters import Parameters
    parameters = Parameters.from_json(case)

    def least_margin(candidate):
        found = []
        for ratio in trim_table.RATIOS:
            for temperature in parameters.temperatures_c:
                try:
                    found.append(linear.band_margin(parameters, band, candidate, ratio - 16, temperature)["margin_deg"])
                except ParameterError:
                    pass
        return min(found)

    assert least == pytest.approx(least_margin(trim))
    assert all(least_margin(other) <= least + 1e-9 for other in trim_table.TRIMS)


def test_margin_mode_fails_on_a_missing_parameter_file(tmp_path):
    from model.parameters import ParameterError

    with pytest.raises(ParameterError):
        trim_table.margin_rows([tmp_path / "none.json"])
