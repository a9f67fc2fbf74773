import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_rules.py"
CASES = ROOT / "tests" / "cases" / "kit_rules"

spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)


def write_gds(case, folder):
    numbers = kit_rules.layer_numbers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, *corners = line.split()
        x1, y1, x2, y2 = map(float, corners)
        layer = layout.layer(*numbers[name])
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def violations(output, rule):
    counts = re.findall(rf"^  {re.escape(rule)}.*, (\d+) violations$", output, re.M)
    assert counts, output
    return sum(map(int, counts))


RULES = [
    ("lu", "LU.b"),
    ("m1", "Metal1 space beside width > 0.3 um"),
    ("mx", "Metal"),
    ("wide", "Metal4 space beside width > 10 um"),
    ("top", "TopMetal2 space"),
]


@pytest.mark.parametrize("prefix, rule", RULES)
def test_passing_case(prefix, rule, tmp_path):
    code, output = run(write_gds(f"{prefix}_pass.txt", tmp_path))
    assert code == 0, output
    assert violations(output, rule) == 0


@pytest.mark.parametrize("prefix, rule", RULES)
def test_failing_case(prefix, rule, tmp_path):
    code, output = run(write_gds(f"{prefix}_fail.txt", tmp_path))
    assert code == 1, output
    assert violations(output, rule) > 0


def test_partly_distant_strip_is_flagged(tmp_path):
    code, output = run(write_gds("lu_fail.txt", tmp_path))
    assert re.search(r"farthest N\+ (\d+\.\d+) um", output)
    farthest = float(re.search(r"farthest N\+ (\d+\.\d+) um", output).group(1))
    assert farthest == pytest.approx(41.0, abs=0.05)


def test_missing_file(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no GDS" in output


def test_layout_without_metal1(tmp_path):
    code, output = run(write_gds("no_metal1.txt", tmp_path))
    assert code == 2
    assert "Metal1" in output
