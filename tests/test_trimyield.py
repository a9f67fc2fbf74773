import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("trimyield", ROOT / "scripts" / "trimyield.py")
trimyield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trimyield)


def write_sample(folder, run_name, sample, text, log="command.log"):
    run = folder / f"{run_name}_sample_{sample}"
    run.mkdir(parents=True)
    (run / log).write_text(text)


TRIMMED = "trim bench: nominal, code 18, q 1\nlocked = 1\nf0_nominal_khz = 412.5\ncode = 30\nf0_khz = {f0}\n"


def test_figures_read_from_either_log(tmp_path):
    write_sample(tmp_path, "slow_cold", 1, TRIMMED.format(f0=497.25))
    write_sample(tmp_path, "slow_cold_ramp_us_1.0", 1, "startup: working state\nsettle_us = 8.5\n", log="run.log")
    assert trimyield.figures(tmp_path, "slow_cold", 1)["f0_khz"] == 497.25
    assert trimyield.figures(tmp_path, "slow_cold", 1)["code"] == 30
    assert trimyield.figures(tmp_path, "slow_cold_ramp_us_1.0", 1) == {"settle_us": 8.5}


def test_missing_run_is_none(tmp_path):
    assert trimyield.figures(tmp_path, "slow_cold", 3) is None


def test_failed_run_is_marked(tmp_path):
    write_sample(tmp_path, "slow_cold", 6, "trim bench: ngspice failed in trimmed, see trimmed.log\n")
    assert trimyield.figures(tmp_path, "slow_cold", 6) == {"failed": 1.0}


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, "fast_hot", 1, "f0_khz = 5o1.2\n")
    with pytest.raises(ValueError):
        trimyield.figures(tmp_path, "fast_hot", 1)


@pytest.mark.parametrize("trimmed, started, verdict", [
    ({"locked": 1, "f0_khz": 500.0}, {"settle_us": 9.0}, "landed"),
    ({"locked": 1, "f0_khz": 484.9}, {"settle_us": 9.0}, "out of range"),
    ({"locked": 1, "f0_khz": 515.1}, {"settle_us": 9.0}, "out of range"),
    ({"locked": 1, "f0_khz": 250.0}, {"settle_us": 9.0}, "out of range"),
    ({"locked": 1, "f0_khz": 1000.0}, {"settle_us": 9.0}, "out of range"),
    ({"f0_nominal_khz": 412.0}, {"settle_us": 9.0}, "not finished"),
    ({"f0_nominal_khz": 412.0, "failed": 1}, {"settle_us": 9.0}, "no working state"),
    ({"locked": 1, "f0_khz": 500.0}, {}, "no start"),
    ({"locked": 1, "f0_khz": 500.0}, {"settle_us": 20.5}, "slow start"),
    (None, {"settle_us": 9.0}, "no run"),
    ({"locked": 1, "f0_khz": 500.0}, None, "no run"),
])
def test_judge(trimmed, started, verdict):
    assert trimyield.judge(trimmed, started) == verdict


def test_record_counts_each_verdict(tmp_path):
    trim_folder, start_folder = tmp_path / "trim", tmp_path / "start"
    for sample, f0 in ((1, 500.5), (2, 520.0), (3, 486.0)):
        write_sample(trim_folder, "slow_hot", sample, TRIMMED.format(f0=f0))
        write_sample(start_folder, "slow_hot_ramp_us_1.0", sample, f"settle_us = {5 * sample}\n", log="run.log")
    write_sample(trim_folder, "slow_hot", 4, "trim bench: nominal, code 18, q 1\n")
    head, rows = trimyield.record("slow_hot", 4, trim_folder, start_folder)
    assert head == "slow_hot: 3 of 4 run to the end, 3 locked, 3 of 4 started, 2 within 485 to 515 kHz"
    assert [row.split()[-1] for row in rows] == ["landed", "range", "landed", "run"]


def test_record_without_startup(tmp_path):
    for sample, f0 in ((1, 499.0), (2, 470.0)):
        write_sample(tmp_path, "fast_cold", sample, TRIMMED.format(f0=f0))
    head, rows = trimyield.record("fast_cold", 2, tmp_path)
    assert head == "fast_cold: 2 of 2 run to the end, 2 locked, start-up not run, 1 within 485 to 515 kHz"
    assert [row.split()[-1] for row in rows] == ["landed", "range"]
