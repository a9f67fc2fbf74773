import pathlib
import re

import pytest

from dowsefilter import ngspice


def test_divider_reads_its_known_value(tmp_path):
    deck = ["divider", "v1 a 0 3", "r1 a b 2k", "r2 b 0 1k", ".control", "op", "print v(b)", ".endc", ".end"]
    text = ngspice.run(str(tmp_path), "divider", deck)
    assert float(re.search(r"v\(b\) = (\S+)", text).group(1)) == pytest.approx(1.0, rel=1e-6)
    assert (tmp_path / "divider.sp").exists()


def test_error_line_fails(tmp_path):
    deck = ["broken", "v1 a 0 3", "x1 a 0 no_such_cell", ".control", "op", ".endc", ".end"]
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(str(tmp_path), "broken", deck)


def test_raw_reads_the_last_point_of_a_divider(tmp_path):
    deck = ["divider", "v1 a 0 3", "r1 a b 2k", "r2 b 0 1k", ".control", "op", "write divider.raw", ".endc", ".end"]
    ngspice.run(str(tmp_path), "divider", deck)
    state = ngspice.read_raw(str(tmp_path / "divider.raw"))
    assert state["v(b)"] == pytest.approx(1.0, rel=1e-9)
    assert state["v(a)"] == pytest.approx(3.0, rel=1e-9)
    assert state["i(v1)"] == pytest.approx(-1e-3, rel=1e-9)


def test_raw_of_a_sweep_gives_its_last_point(tmp_path):
    deck = ["sweep", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "dc v1 1 2 0.5", "write sweep.raw",
            ".endc", ".end"]
    ngspice.run(str(tmp_path), "sweep", deck)
    assert ngspice.read_raw(str(tmp_path / "sweep.raw"))["v(b)"] == pytest.approx(1.5, rel=1e-9)


def test_garbled_or_short_raw_fails(tmp_path):
    deck = ["divider", "v1 a 0 3", "r1 a b 2k", "r2 b 0 1k", ".control", "op", "write divider.raw", ".endc", ".end"]
    ngspice.run(str(tmp_path), "divider", deck)
    data = (tmp_path / "divider.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    (tmp_path / "text.raw").write_bytes(b"Title: not a raw file\nhello\n")
    for name in ("short.raw", "text.raw", "missing.raw"):
        with pytest.raises(ngspice.SpiceError):
            ngspice.read_raw(str(tmp_path / name))


def test_nodesets_hold_node_voltages_only():
    state = {"v(a)": 3.0, "v(b)": 1.25, "i(v1)": -1e-3, "v(x1.m1#dbody)": 0.2, "v(vdd)": 3.3}
    lines = ngspice.nodesets(state, skip={"vdd"})
    assert lines == [".nodeset v(a)=3", ".nodeset v(b)=1.25"]
    with pytest.raises(ngspice.SpiceError):
        ngspice.nodesets({"v(a)": float("nan")})
    with pytest.raises(ngspice.SpiceError):
        ngspice.nodesets({"i(v1)": 1.0})


def test_header_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=4\n")
    text = pathlib.Path(ngspice.without_mismatch(str(header), str(tmp_path / "plain.spice"))).read_text()
    assert text == ".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n"
    with pytest.raises(ngspice.SpiceError):
        ngspice.without_mismatch(str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"))
