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


FAKE_NGSPICE = """#!{python}
import os, resource, sys
from pathlib import Path

copy = Path.cwd().name
number = int(copy.split("-")[1])
fault = dict(item.split(":") for item in os.environ.get("FAKE_FAULTS", "").split(",") if item).get(copy)
used = resource.getrusage(resource.RUSAGE_SELF)
while used.ru_utime + used.ru_stime < 0.1 * number:
    sum(range(1000))
    used = resource.getrusage(resource.RUSAGE_SELF)
if fault == "error":
    print("Error: no such device")
    sys.exit(1)
stop = 60e-9 if fault == "stopped" else 100e-9
lines = [f"{{k * 0.05e-9:.6e}} {{1.8 if (k // 100) % 2 else 0.0:.6e}}" for k in range(round(stop / 0.05e-9) + 1)]
if fault == "garbled":
    lines[1000] = "5.0e-08 1.8x"
if fault != "missing":
    Path("ring.txt").write_text("\\n".join(lines) + "\\n")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    for part in (cpu_reference.MODELS, cpu_reference.CELLS):
        (kit / part).parent.mkdir(parents=True, exist_ok=True)
        (kit / part).write_text("")
    program = tmp_path / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(cpu_reference, "NGSPICE", str(program))
    return tmp_path / "batch"


def write_batch(folder, values, recorded=None):
    for number, value in enumerate(values, 1):
        (folder / f"copy-{number}").mkdir(parents=True)
        (folder / f"copy-{number}" / "cpu_seconds.txt").write_text(f"{value}\n")
    recorded = cpu_reference.median(values) if recorded is None else recorded
    (folder / cpu_reference.MEDIAN).write_text(f"{recorded}\n")
    return folder


def test_median_of_odd_and_even_copies():
    assert cpu_reference.median([52.6, 38.5, 42.5]) == pytest.approx(42.5)
    assert cpu_reference.median([10.0, 1.0, 2.0]) == pytest.approx(2.0)
    assert cpu_reference.median([47.0, 39.0, 44.0, 41.0]) == pytest.approx(42.5)
    assert cpu_reference.median([10.0, 3.0, 1.0, 2.0]) == pytest.approx(2.5)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.median([])


def test_unit_is_the_lower_median_in_either_order(tmp_path):
    odd = write_batch(tmp_path / "odd", [40.1, 38.5, 52.6])
    even = write_batch(tmp_path / "even", [41.0, 39.0, 44.0, 47.0])
    assert cpu_reference.batch_median(odd) == pytest.approx(40.1)
    assert cpu_reference.batch_median(even) == pytest.approx(42.5)
    assert cpu_reference.unit([odd, even]) == pytest.approx(40.1)
    assert cpu_reference.unit([even, odd]) == pytest.approx(40.1)

    slow = write_batch(tmp_path / "slow", [45.0, 44.0, 46.0])
    assert cpu_reference.unit([slow, even]) == pytest.approx(42.5)
    assert cpu_reference.unit([even, slow]) == pytest.approx(42.5)


def test_missing_or_partial_batch_fails(tmp_path):
    good = write_batch(tmp_path / "good", [40.0, 41.0])
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([good, tmp_path / "none"])
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([])

    partial = write_batch(tmp_path / "partial", [40.0, 41.0, 42.0])
    (partial / cpu_reference.MEDIAN).unlink()
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([good, partial])

    gap = write_batch(tmp_path / "gap", [40.0, 41.0, 42.0])
    (gap / "copy-2" / "cpu_seconds.txt").unlink()
    (gap / "copy-2").rmdir()
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(gap)

    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / cpu_reference.MEDIAN).write_text("40.0\n")
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(empty)


def test_median_that_does_not_match_its_copies_fails(tmp_path):
    stale = write_batch(tmp_path / "stale", [40.0, 41.0, 60.0], recorded=30.0)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(stale)
    mean = write_batch(tmp_path / "mean", [40.0, 41.0, 60.0], recorded=47.0)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(mean)


@pytest.mark.parametrize("text", ["", "about 30\n", "-30\n", "0\n", "nan\n"])
def test_unreadable_copy_time_fails(tmp_path, text):
    folder = write_batch(tmp_path / "batch", [40.0, 41.0, 42.0])
    (folder / "copy-3" / "cpu_seconds.txt").write_text(text)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(folder)


@pytest.mark.parametrize("text", ["", "about 30\n", "-30\n", "0\n", "nan\n"])
def test_unreadable_batch_median_fails(tmp_path, text):
    folder = write_batch(tmp_path / "batch", [40.0, 41.0, 42.0])
    (folder / cpu_reference.MEDIAN).write_text(text)
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch_median(folder)


def test_batch_takes_each_copy_cpu_from_its_own_wait(fake_ngspice):
    seconds, middle = cpu_reference.batch(fake_ngspice, copies=3)
    assert len(seconds) == 3
    for number, value in enumerate(seconds, 1):
        assert 0.1 * number - 0.005 <= value < 0.1 * number + 0.04
        assert cpu_reference.read_seconds(fake_ngspice / f"copy-{number}" / "cpu_seconds.txt") == value
    assert middle == pytest.approx(seconds[1])
    assert cpu_reference.unit([fake_ngspice]) == pytest.approx(seconds[1])


@pytest.mark.parametrize("fault", ["error", "garbled", "stopped", "missing"])
def test_one_failed_copy_fails_the_batch(fake_ngspice, monkeypatch, fault):
    write_batch(fake_ngspice, [40.0, 41.0])
    monkeypatch.setenv("FAKE_FAULTS", f"copy-2:{fault}")
    with pytest.raises(cpu_reference.CpuReferenceError, match="copy-2"):
        cpu_reference.batch(fake_ngspice, copies=2)
    assert not (fake_ngspice / cpu_reference.MEDIAN).exists()
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.unit([fake_ngspice])


def test_batch_command_prints_copies_and_median(fake_ngspice, capsys):
    assert cpu_reference.main(["batch", str(fake_ngspice), "--copies", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("2 copies at once:")
    assert [line.split()[0] for line in lines[1:]] == ["copy-1", "copy-2", "median"]
    assert cpu_reference.main(["unit", str(fake_ngspice)]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(float(lines[3].split()[1]), abs=0.006)


@pytest.mark.parametrize("copies", [0, -1])
def test_batch_of_no_copies_fails(fake_ngspice, copies):
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch(fake_ngspice, copies=copies)


def test_batch_without_a_kit_fails(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch(fake_ngspice, copies=1)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(cpu_reference.CpuReferenceError):
        cpu_reference.batch(fake_ngspice, copies=1)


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
