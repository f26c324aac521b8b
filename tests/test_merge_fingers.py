"""tools/merge_fingers.py: fingers merged with their junctions kept, the rest copied."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "merge_fingers.py")
CASE = os.path.join(HERE, "cases", "merge_fingers.spice")


def run(tmp_path, text=None):
    src = CASE
    if text is not None:
        src = tmp_path / "in.spice"
        src.write_text(text)
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, TOOL, str(src), str(out)], capture_output=True, text=True)
    return r, (out.read_text() if out.exists() else "")


def devices(text):
    return [l.split() for l in text.splitlines() if "fet" in l and l[:1] in "Xx"]


def test_fingers_merge_with_areas_summed(tmp_path):
    r, text = run(tmp_path)
    assert r.returncode == 0, r.stderr
    mos = devices(text)
    # three fingers of X1 (one with drain and source exchanged) and two of X4
    assert len(mos) == 2
    x1 = dict(t.split("=") for t in mos[0][6:])
    assert mos[0][1:5] == ["d", "g", "s", "vss"]
    assert float(x1["w"]) == 12 and x1["nf"] == "3"
    # ad: 0.58 + 0.58 + 1.16 (the exchanged finger's as), as: 1.16 + 0.58 + 0.58
    assert abs(float(x1["ad"]) - 2.32) < 1e-9 and abs(float(x1["as"]) - 2.32) < 1e-9
    assert abs(float(x1["pd"]) - 17.16) < 1e-9 and abs(float(x1["ps"]) - 17.16) < 1e-9
    # other lines copied as they were
    assert "Cw0 d g 1e-15" in text and "X9 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text


def test_another_length_stays_apart(tmp_path):
    t = ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15\n"
         "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5\n")
    r, text = run(tmp_path, t)
    assert r.returncode == 0 and len(devices(text)) == 2


def test_unequal_finger_widths_fail(tmp_path):
    t = ("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15\n"
         "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n")
    r, _ = run(tmp_path, t)
    assert r.returncode == 1 and "unequal width" in r.stderr


def test_garbled_line_fails(tmp_path):
    t = "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4\n"
    r, _ = run(tmp_path, t)
    assert r.returncode == 1 and "no l" in r.stderr
