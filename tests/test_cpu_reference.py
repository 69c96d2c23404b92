import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402
import cpu_reference  # noqa: E402


def square_wave(path, period, stop, step=0.05e-9):
    lines, time = [], 0.0
    while time <= stop + step / 2:
        level = 1.8 if (time % period) >= period / 2 else 0.0
        lines.append(f"{time:.6e} {level:.6e}")
        time += step
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_edges_known_answer(tmp_path):
    path = square_wave(tmp_path / "ring.txt", 10e-9, 100e-9)
    assert cpu_reference.check_ring(path) == 10


def test_ring_that_stops_early_or_dies_fails(tmp_path):
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.check_ring(square_wave(tmp_path / "short.txt", 10e-9, 60e-9))
    dead = tmp_path / "dead.txt"
    square_wave(dead, 10e-9, 40e-9)
    dead.write_text(dead.read_text() + "".join(f"{t * 1e-9:.6e} 0.0\n" for t in range(41, 101)))
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.check_ring(dead)


def test_garbled_or_missing_ring_fails(tmp_path):
    garbled = square_wave(tmp_path / "garbled.txt", 10e-9, 100e-9)
    garbled.write_text(garbled.read_text().replace("1.800000e+00", "1.8x", 1))
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.check_ring(garbled)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.check_ring(tmp_path / "none.txt")


def test_unit_is_the_faster_run_in_either_order(tmp_path):
    for name, text in (("start", "31.5\n"), ("end", "29.25\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cpu_seconds.txt").write_text(text)
    assert cpu_reference.unit([tmp_path / "start", tmp_path / "end"]) == pytest.approx(29.25)
    assert cpu_reference.unit([tmp_path / "end", tmp_path / "start"]) == pytest.approx(29.25)


@pytest.mark.parametrize("text", ["", "about 30\n", "-30\n", "0\n", "nan\n"])
def test_unreadable_reference_time_fails(tmp_path, text):
    (tmp_path / "cpu_seconds.txt").write_text(text)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([tmp_path])


def test_reference_without_a_run_fails(tmp_path):
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([tmp_path])
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.kit_lines(tmp_path / "nokit")


def bench_run(root, config, bench, corner, text):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name in ("command.log.cmd", "command.log"):
        (folder / name).write_text("")
    (folder / "cpu_seconds.txt").write_text(text)


def test_bench_times_in_units(tmp_path, capsys):
    bench_run(tmp_path, "osscpclk", "loop", "tt", "60.0\n")
    bench_run(tmp_path, "osscpclk", "loop", "ff", "30.0\n")
    bench_run(tmp_path, "osscpclk", "vco", "tt", "15.0\n")
    assert bench_times.main(tmp_path, unit=30.0) == 0
    lines = capsys.readouterr().out.splitlines()
    loop = next(line for line in lines if line.startswith("osscpclk loop")).split()
    assert loop[2:5] == ["2", "90", "3.00"]
    vco = next(line for line in lines if line.startswith("osscpclk vco")).split()
    assert vco[4] == "0.50"
    assert lines[-1] == "benches used 3.50 units of 30.00 CPU-seconds"


def test_bench_times_refuses_a_garbled_record(tmp_path):
    bench_run(tmp_path, "osscpclk", "loop", "tt", "sixty\n")
    assert bench_times.main(tmp_path, unit=30.0) == 1


@pytest.mark.parametrize("text", ["thirty", "0", "-29.5", "inf"])
def test_bench_times_refuses_a_bad_unit(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench_times.seconds(text)
