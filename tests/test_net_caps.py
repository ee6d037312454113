# ==============================================================================
# test_net_caps.py    Twin-net capacitance sums on known netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout/net_caps.py"
sys.path.insert(0, str(ROOT / "layout"))
import net_caps  # noqa: E402

KNOWN = CASES / "net_caps_known.spice"

# Summed by hand from net_caps_known.spice (fF)
#   stem        A      B      A-B    A to B
KNOWN_FIGURES = {
    "in":      (5.00,  4.50,  0.50,  3.00),
    "starved": (3.10,  3.60, -0.50,  2.00),
    "common":  (3.50,  3.70, -0.20,  1.50),
    "tail":    (8.10,  8.05,  0.05,  0.00),
    "mid":     (2.10,  2.50, -0.40,  0.60),
    "restore": (2.25,  2.45, -0.20,  0.15),
}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def table(stdout):
    lines = stdout.splitlines()
    assert lines[0].split()[0] == "stem"
    rows = {}
    for line in lines[1:]:
        stem, *figures = line.split()
        rows[stem] = tuple(float(figure) for figure in figures)
    return lines[1:], rows


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stem", list(KNOWN_FIGURES))
def test_known_sums(stem):
    result = run(KNOWN, stem)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines, rows = table(result.stdout)
    assert len(lines) == 1
    assert rows[stem] == pytest.approx(KNOWN_FIGURES[stem], abs=0.006)


def test_default_stems():
    result = run(KNOWN)
    assert result.returncode == 0, result.stderr
    lines, rows = table(result.stdout)
    assert [line.split()[0] for line in lines] == net_caps.STEMS
    assert net_caps.STEMS == ["in", "starved", "common", "tail", "mid", "restore"]
    for stem, figures in KNOWN_FIGURES.items():
        assert rows[stem] == pytest.approx(figures, abs=0.006), stem


def test_shorted_capacitor_is_ignored():
    capacitors = net_caps.read_capacitors(KNOWN)
    assert not [item for item in capacitors if item[0] == item[1]]
    assert len(capacitors) == 23
    assert net_caps.twin_figures(capacitors, "in")[0] == pytest.approx(5.00, abs=1e-9)


@pytest.mark.parametrize("text,farads", [
    ("2.5f",    2.5e-15),
    ("3F",      3e-15),
    ("1.2e-15", 1.2e-15),
    ("1.2f",    1.2e-15),
    ("0.002p",  2e-15),
    ("4n",      4e-9),
    (".5u",     5e-7),
    ("7m",      7e-3),
    ("1e2",     100.0),
])
def test_value_suffixes(text, farads):
    assert net_caps.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.25x", "abc", "", "1.2meg", "1.2ff", "nan", "e-15"])
def test_value_garbled(text):
    with pytest.raises(ValueError):
        net_caps.parse_value(text)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name,stems,message", [
    ("net_caps_no_subckt.spice",  ["in"],           "no .subckt line"),
    ("net_caps_bad_value.spice",  ["in"],           "value '1.25x' does not parse"),
    ("net_caps_short_line.spice", ["in"],           "capacitor Cw1 has 3 fields"),
    ("net_caps_known.spice",      ["in", "edge"],   "net edge_a appears in no capacitor line"),
    ("net_caps_self_only.spice",  ["in"],           "net in_b appears in no capacitor line"),
])
def test_fault_exits_two(name, stems, message):
    path = CASES / name
    result = run(path, *stems)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr
    assert message in result.stderr


def test_missing_file_exits_two(tmp_path):
    path = tmp_path / "absent.spice"
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert f"{path}: no such netlist" in result.stderr
