import subprocess

import pytest

from orcanary.characterise import settle

RAW = """Title: * settle
Date: Tue Dec 22 03:30:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(clk)\tvoltage
\t2\tv(xdut.s)\tvoltage
\t3\tv(m.xdut.x0.msky130_fd_pr__nfet_01v8#body)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t1.700000000000000e+00
\t0.000000000000000e+00
 1\t1.000000000000000e-09
\t0.000000000000000e+00
\t1.799000000000000e+00
\t1.000000000000000e-03
"""


def test_reads_the_last_point(tmp_path):
    path = tmp_path / "settled.raw"
    path.write_text(RAW)
    state = settle.read_state(path)
    assert state == {"clk": 0.0, "xdut.s": 1.799, "m.xdut.x0.msky130_fd_pr__nfet_01v8#body": 1e-3}
    assert settle.ic_lines(state, ["CLK"]) == [".ic v(xdut.s)=1.799"]


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"), RAW.rsplit("\t", 1)[0],
                                  RAW.replace("\t1.799000000000000e+00", "\tnan-ish"),
                                  RAW.replace("Values:", "Valeurs:"),
                                  RAW.replace(" 1\t1.000000000000000e-09", " 1\t0.000000000000000e+00")])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "settled.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        settle.read_state(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="wrote nothing"):
        settle.read_state(tmp_path / "settled.raw")


def test_nothing_to_hold_fails():
    with pytest.raises(ValueError, match="without a node"):
        settle.ic_lines({"clk": 0.0, "m.x#body": 0.1}, ["clk"])


def test_ngspice_writes_what_is_read(tmp_path):
    # an RC held at 1 V by its source settles the capacitor node to 1 V
    deck = ["* rc", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", ".control",
            *settle.control(20, 100), ".endc", ".end"]
    (tmp_path / "rc.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True)
    state = settle.read_state(tmp_path / settle.RAW)
    assert state["b"] == pytest.approx(1.0, abs=1e-6)
    assert settle.ic_lines(state, ["a"]) == [".ic v(b)=1"]


def test_an_ic_that_klu_drops_fails(tmp_path):
    from orcanary.characterise import bench
    # b has nothing but the voltage source that drives it, so KLU has no diagonal element to hold it with
    deck = ["* rc", "v1 a 0 1", "b1 b 0 v=v(a)", ".ic v(b)=0.5", "r1 a c 1k", "c1 c 0 1p", *bench.CONTROL,
            "tran 1p 10p", 'echo "done"', ".endc", ".end"]
    with pytest.raises(RuntimeError, match="KLU mode cannot create"):
        bench.run("\n".join(deck) + "\n", tmp_path, "rc")
