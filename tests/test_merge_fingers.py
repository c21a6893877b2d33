"""Known answers for layout/merge_fingers.py, which merges extracted fingers into one device."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w=4.5u l=0.13u pre_layout=0"


def finger(name, drain, source, ad="1p", as_="2p", pd="3u", ps="5u", gate="g"):
    return f"{name} {drain} {gate} {source} VSS " + FINGER.format(ad=ad, pd=pd, as_=as_, ps=ps)


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_two_fingers_become_one_device():
    lines = [".subckt cell d s g VSS", finger("X0", "d", "s"), finger("X1", "d", "s", ad="3p", as_="4p"),
             "C0 d VSS 1f", ".ends"]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    found = parameters(devices[0])
    assert int(found["ng"]) == 2
    assert float(found["w"]) == pytest.approx(9e-6)
    assert float(found["ad"]) == pytest.approx(4e-12)
    assert float(found["as"]) == pytest.approx(6e-12)
    assert "C0 d VSS 1f" in merged


@pytest.mark.parametrize("first, second", [(("d", "s"), ("s", "d")), (("s", "d"), ("d", "s"))])
def test_swapped_source_and_drain_merge_with_their_areas(first, second):
    # Drain area 1p, source area 2p on both fingers, in either order of the terminals
    one = finger("X0", *first, ad="1p", as_="2p") if first == ("d", "s") else finger("X0", *first, ad="2p", as_="1p")
    two = finger("X1", *second, ad="1p", as_="2p") if second == ("d", "s") else finger("X1", *second, ad="2p", as_="1p")
    devices = [line for line in merge_fingers.merge([one, two, ".ends"]) if line.startswith("X")]
    assert len(devices) == 1
    words = devices[0].split()
    found = parameters(devices[0])
    drain_area = float(found["ad"]) if words[1] == "d" else float(found["as"])
    assert drain_area == pytest.approx(2e-12)


def test_different_gates_and_cells_stay_apart():
    lines = [finger("X0", "d", "s", gate="a"), finger("X1", "d", "s", gate="b"), ".ends",
             finger("X2", "d", "s", gate="a"), ".ends"]
    devices = [line for line in merge_fingers.merge(lines) if line.startswith("X")]
    assert len(devices) == 3


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([finger("X0", "d", "s").replace("w=4.5u", "w=4.5q")])
    with pytest.raises(ValueError):
        merge_fingers.merge([finger("X0", "d", "s").replace(" ps=5u", "")])


def test_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.end\n")
    done = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "out.spice")])
    assert done.returncode != 0
