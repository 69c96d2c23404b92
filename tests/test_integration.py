import re
import subprocess
import sys
from pathlib import Path

import pytest

from tb import integration

ROOT = Path(__file__).resolve().parents[1]
LOCK_LIMIT = 1000
LOCK_CYCLES = 64
ORDER = ["BIAS", "SEARCH", "NEAREST", "VERIFY", "TRIM", "CLOSE", "LOCKED"]


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "tb.integration", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def entries(output):
    """(cycle, text) of every time line row."""
    rows = re.findall(r"^\s*(\d+)\s+[-\d.]+\s+(.+)$", output, re.MULTILINE)
    return [(int(cycle), text) for cycle, text in rows]


# shortest scenario

def test_lock_at_24_on_typical(tmp_path):
    vcd = tmp_path / "ports.vcd"
    result = command("--cycles", "700", "--build", str(tmp_path / "build"), "--vcd", str(vcd))
    assert result.returncode == 0, result.stderr
    rows = entries(result.stdout)
    states = [(cycle, text.split(",")[0].split()[1]) for cycle, text in rows if text.startswith("state ")]
    assert [name for _, name in states] == ORDER
    entered = dict((name, cycle) for cycle, name in states)
    locked = [cycle for cycle, text in rows if text == "locked rises"]
    assert locked == [entered["LOCKED"]]
    assert locked[0] <= LOCK_LIMIT
    assert entered["LOCKED"] - entered["CLOSE"] >= LOCK_CYCLES
    assert "state LOCKED" in rows[-1][1] and "N = 24" in rows[-1][1]
    assert "monitor:" not in result.stdout

    names = re.findall(r"\$var \w+ \d+ \S+ (\w+)", vcd.read_text())
    assert names == list(integration.PORTS)


# bad options

def test_ratio_outside_range_fails(tmp_path):
    result = command("--ratio", "15", "--build", str(tmp_path))
    assert result.returncode != 0
    assert "16 to 28" in result.stderr


def test_missing_band_table_fails(tmp_path):
    result = command("--bands", str(tmp_path / "bands_nokit.json"), "--build", str(tmp_path))
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_band_table_fails(tmp_path):
    table = tmp_path / "bands_garbled.json"
    table.write_text('{"temperatures_c": [27.0], "vctrl_v": ')
    with pytest.raises(integration.ScenarioError):
        integration.band_table(str(table))


@pytest.mark.parametrize("text", [
    "100:jump",
    "2:ratio=20",
    "800:ratio=20",
    "100:ramp=150",
    "100:write=9,1",
    "100:pherr=0",
    "100:reset=1",
    "x:reset",
])
def test_bad_event_fails(text):
    with pytest.raises(integration.ScenarioError):
        integration.parse_event(text, 700, [-40.0, 27.0, 125.0])


def test_event_values():
    assert integration.parse_event("40:pherr", 700, [27.0]) == {"cycle": 40, "action": "pherr", "length": 4}
    assert integration.parse_event("40:write=3,0x07", 700, [27.0])["value"] == 7
    assert integration.parse_event("40:ramp=-40", 700, [-40.0, 125.0])["stop_c"] == -40.0


def test_temperature_outside_measured_table_fails(tmp_path):
    result = command("--bands", "measured_tt_cold", "--temperature", "27", "--build", str(tmp_path))
    assert result.returncode != 0
    assert "outside" in result.stderr
