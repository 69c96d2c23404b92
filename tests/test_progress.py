import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import progress  # noqa: E402
from osscpclk import spice  # noqa: E402


def test_start_and_end_records():
    assert progress.describe("start loop/tt/settle") == "started  loop/tt/settle"
    assert progress.describe("end loop/tt/settle 412.46") == "finished loop/tt/settle in 412 CPU-s"


def test_garbled_records_are_not_read():
    assert progress.describe("end loop/tt/settle many") is None
    assert progress.describe("start") is None
    assert progress.describe("") is None


def test_runner_writes_records(tmp_path, monkeypatch):
    target = tmp_path / "progress.txt"
    monkeypatch.setenv("OSSCPCLK_PROGRESS", str(target))
    spice.progress("start a/b/c")
    spice.progress("end a/b/c 1.5")
    assert target.read_text().splitlines() == ["start a/b/c", "end a/b/c 1.5"]


def test_runner_is_silent_without_a_target(tmp_path, monkeypatch):
    monkeypatch.delenv("OSSCPCLK_PROGRESS", raising=False)
    monkeypatch.chdir(tmp_path)
    spice.progress("start a/b/c")
    assert list(tmp_path.iterdir()) == []
