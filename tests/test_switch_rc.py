"""Known answers for the measurement in benches/switch_rc.sp.

Each switch of the bench is replaced by a resistor of known value, so the deck needs only the kit's
capacitors, and its printed RC must equal that resistance times the kit's capacitance.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "switch_rc.sp"
CAPACITORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
TYPES = ["gate", "residue", "threshold", "zero", "refresh", "vcmi", "sum", "reset", "clear"]

# cap_cmim at cap_typ: 1.5 fF/um2 and 40 aF/um of edge
def cmim(side_um):
    return 1.5e-15 * side_um**2 + 40e-18 * 4 * side_um

UNIT = cmim(18.26)
TOP = 3 * UNIT
TAPS = cmim(25.8) + UNIT / 2
INPUT = cmim(8.16)


def run(resistance, folder, edit=lambda text: text):
    """Run the bench with each switch type replaced by a resistor. Returns the printed figures."""
    text = BENCH.read_text()
    for kind in TYPES:
        text, count = re.subn(rf"(?m)^x{kind}_n .*\n(x{kind}_p .*\n)?", f"r{kind} {kind}_a {kind}_b {resistance.get(kind, 10)}\n", text)
        assert count == 1, kind
    lines = text.split("\n")
    deck = "\n".join([lines[0], f".lib {CAPACITORS} cap_typ", ".param vdd=1.2", *lines[1:]])
    path = folder / "deck.sp"
    path.write_text(edit(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120, cwd=folder)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}, done.stdout


def test_known_answer(tmp_path):
    figures, _ = run({"gate": 10e3}, tmp_path)
    assert figures["unit_pf"] == pytest.approx(UNIT * 1e12, rel=0.01)
    assert figures["gate_rc_ns"] == pytest.approx(10e3 * UNIT * 1e9, rel=0.01)
    assert figures["rc_ns"] == pytest.approx(10e3 * UNIT * 1e9, rel=0.01)


@pytest.mark.parametrize("gate, top", [(20e3, 2e3), (2e3, 20e3)])
def test_worst_in_both_orders(tmp_path, gate, top):
    figures, _ = run({"gate": gate, "sum": top}, tmp_path)
    assert figures["gate_rc_ns"] == pytest.approx(gate * UNIT * 1e9, rel=0.01)
    assert figures["sum_rc_ns"] == pytest.approx(top * TOP * 1e9, rel=0.01)
    assert figures["rc_ns"] == pytest.approx(max(gate * UNIT, top * TOP) * 1e9, rel=0.01)


@pytest.mark.parametrize("zero, clear", [(8e3, 30e3), (30e3, 8e3)])
def test_each_capacitor(tmp_path, zero, clear):
    figures, _ = run({"zero": zero, "clear": clear}, tmp_path)
    assert figures["zero_rc_ns"] == pytest.approx(zero * TAPS * 1e9, rel=0.01)
    assert figures["clear_rc_ns"] == pytest.approx(clear * INPUT * 1e9, rel=0.01)
    assert figures["rc_ns"] == pytest.approx(max(zero * TAPS, clear * INPUT) * 1e9, rel=0.01)


def test_refresh_switch(tmp_path):
    figures, _ = run({"refresh": 40e3}, tmp_path)
    assert figures["refresh_rc_ns"] == pytest.approx(40e3 * INPUT * 1e9, rel=0.01)
    assert figures["rc_ns"] == pytest.approx(40e3 * INPUT * 1e9, rel=0.01)


def test_short_sweep_prints_nothing(tmp_path):
    figures, _ = run({}, tmp_path, lambda deck: deck.replace("dc vspan -0.3 0.3 0.01", "dc vspan -0.3 0 0.01"))
    assert "rc_ns" not in figures


def test_missing_sweep_fails(tmp_path):
    figures, log = run({}, tmp_path, lambda deck: deck.replace("dc vlow 0.25 0.35 0.01", "dc vnone 0.25 0.35 0.01"))
    assert "rc_ns" not in figures
    assert re.search(r"(?mi)^\s*error", log)
