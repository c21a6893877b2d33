"""Known answers for the pass figures of benches/loop_settle.sp.

The bench's measurement runs on ideal sources that hold each residue for its half period, so every
printed figure follows from the values given here.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop_settle.sp"
LSB = 1 / 1024
START = 3e-6
STRETCH = 1e-6

# Ends of the half periods read by the bench: FIRST, the stretched first pass (its ordinary edge
# and the stretch's end), then the second and third passes
EDGES = [START + 5.25e-6, START + 5.5e-6, START + 5.5e-6 + STRETCH, START + 5.75e-6 + STRETCH,
         START + 6e-6 + STRETCH]


def ideal(gain_b=0.99, gain_a=0.995, signal_b=None, signal_a=None, first=0.13, p1=0.245,
          main_errors=(0, 0, 0), twin_errors=(0, 0, 0), second_b=None):
    """Residues of both twins and of their reference loops for the bench's decisions, with chosen
    errors on each pass. Each list holds FIRST, the first pass at its ordinary edge and at the
    stretch's end, and the second and third passes. The twin's reference loop may pass set B with
    a gain of its own, and the twin's passes then follow it."""
    second_b = gain_b if second_b is None else second_b
    loops = {}
    for loop, decisions, errors, set_b in (("main", (1, -1, 0), main_errors, gain_b),
                                           ("twin", (0, 1, 0), twin_errors, second_b)):
        weight_b = signal_b if signal_b is not None else 2 * set_b
        weight_a = signal_a if signal_a is not None else 2 * gain_a
        p2 = set_b * p1
        p3 = gain_a * p2
        taken = [p1, p2, p3]
        passes = [(weight_b, set_b), (weight_a, gain_a), (weight_b, set_b)]
        values = [first]
        for (gain, reference_gain), decision, reference, error in zip(passes, decisions, taken, errors):
            values.append(gain * values[-1] - 2 * reference_gain * decision * reference + error)
        loops[loop] = ([values[0], values[1], values[1], values[2], values[3]], [0.0, p1, p1, p2, p3])
    return loops["main"][0], loops["twin"][0], loops["main"][1], loops["twin"][1]


def source(name, values):
    """A source that holds each value up to just after its edge."""
    points = [(0, values[0])]
    for edge, before, after in zip(EDGES, values, values[1:]):
        points += [(edge + 1e-9, before), (edge + 1.1e-9, after)]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6e} {value:.9e}" for time, value in points) + ")"


def phases(top, release):
    """The sampling sets' top-plate drives and the comparators' residue strobe about the two edges
    that end FIRST and the first pass, each falling the given time after its edge."""
    first, second = EDGES[0], EDGES[2]
    def falling(name, node, delays):
        return (f"v{name} {node} 0 pwl(0 1.2 {first + delays[0]} 1.2 {first + delays[0] + 2e-11} 0 "
                f"{first + 5e-9} 0 {first + 5.1e-9} 1.2 {second + delays[1]} 1.2 {second + delays[1] + 2e-11} 0)")
    return [falling("btv", "xsigcore.btv", top), falling("atv", "xsigcore.atv", top), falling("ctrk", "ctrk", release)]


def run(folder, main, twin, refer, second, drop=None, top=(0.5e-9, 0.5e-9), release=(1.2e-9, 1.2e-9)):
    text = BENCH.read_text()
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]
    params = re.findall(r"(?m)^\.(?:cs)?param .*\n", text)
    half = START + 5.25e-6
    lines = ["loop_settle measurement on ideal sources", *[line.rstrip() for line in params],
             source("signal", main), source("twin", twin), source("reference", refer), source("second", second),
             f"vlc lc 0 pwl(0 0 {half + 15e-9} 0 {half + 16e-9} 1.2)",
             f"vlcdelayed lcdelayed 0 pwl(0 0 {half + 244e-9} 0 {half + 245e-9} 0.6)",
             "vvdd vdd 0 1.2", "vinput input 0 0.13", "vplus plus 0 0.49", "vplusin plusin 0 0.492",
             "vminus minus 0 -0.49", "vfull full 0 0.5", "vsigcm sigcm 0 0.001", "vrefcm refcm 0 0.001",
             "vpluscm pluscm 0 0.001", "vminuscm minuscm 0 0.001", "vvcmidev vcmidev 0 1e-4",
             "vvcmienddev vcmienddev 0 1e-4", *phases(top, release),
             f".tran 1n {EDGES[-1] - 0.2e-9} 0 1n", control, ".end"]
    deck = "\n".join(line for line in lines if not drop or not line.startswith(drop))
    path = folder / "deck.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=120, cwd=folder)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}, done.stdout


def test_ideal_passes_have_no_error(tmp_path):
    figures, _ = run(tmp_path, *ideal())
    assert figures["pass_step_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["pass_err_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["first_weight"] == pytest.approx(1, abs=1e-5)
    assert figures["reference_b_pct"] == pytest.approx(99.0, abs=1e-4)
    assert figures["reference_a_pct"] == pytest.approx(99.5, abs=1e-4)


@pytest.mark.parametrize("main_error, twin_error", [(0.4e-3, 0), (0, 0.4e-3), (-0.4e-3, 0.2e-3)])
def test_step_at_first_decision(tmp_path, main_error, twin_error):
    figures, _ = run(tmp_path, *ideal(main_errors=(main_error, 0, 0), twin_errors=(twin_error, 0, 0)))
    signed = (twin_error - main_error) / 2 / LSB
    assert figures["pass_step_signed_lsb"] == pytest.approx(signed, abs=2e-3)
    assert figures["pass_step_lsb"] == pytest.approx(abs(signed), abs=2e-3)


def test_weight_of_first_decision(tmp_path):
    # The main loop takes P1 with 0.4% less than twice the reference loop's gain on set B.
    error = -0.004 * 2 * 0.99 * 0.245
    figures, _ = run(tmp_path, *ideal(main_errors=(-error, 0, 0)))
    assert figures["first_weight"] == pytest.approx(0.996, abs=2e-5)
    assert figures["pass_step_lsb"] == pytest.approx(abs(error) / 2 / LSB, abs=2e-3)


@pytest.mark.parametrize("late_main, late_twin", [(1e-3, 0.2e-3), (0.2e-3, -1e-3)])
def test_worst_pass_in_both_orders(tmp_path, late_main, late_twin):
    # errors in the second pass count a quarter at the input
    figures, _ = run(tmp_path, *ideal(main_errors=(0, late_main, 0), twin_errors=(0, late_twin, 0)))
    assert figures["main_pass2_lsb"] == pytest.approx(late_main / 4 / LSB, abs=2e-3)
    assert figures["twin_pass2_lsb"] == pytest.approx(late_twin / 4 / LSB, abs=2e-3)
    assert figures["pass_err_lsb"] == pytest.approx(max(abs(late_main), abs(late_twin)) / 4 / LSB, abs=2e-3)
    assert figures["pass_step_lsb"] == pytest.approx(0, abs=2e-3)


@pytest.mark.parametrize("change", [1.002, 0.997])
def test_reference_against_signal_gain(tmp_path, change):
    # The signal loop's gain on set B is off by a fraction: the reference loop's own figure sees
    # it on P1, and the twins' first and third passes on their residues.
    figures, _ = run(tmp_path, *ideal(signal_b=2 * 0.99 * change))
    on_p = (1 - change) * 0.99 * 0.245 / LSB
    assert figures["reference_b_lsb"] == pytest.approx(on_p, rel=0.01)
    assert figures["twin_pass1_lsb"] == pytest.approx((change - 1) * 2 * 0.99 * 0.13 / 2 / LSB, rel=0.01)
    assert figures["pass_err_lsb"] == pytest.approx(abs(on_p), rel=0.01)
    assert figures["pass_step_lsb"] == pytest.approx(0, abs=2e-3)


def test_missing_residue_fails(tmp_path):
    figures, log = run(tmp_path, *ideal(), drop="vtwin ")
    assert "pass_step_lsb" not in figures
    assert re.search(r"(?mi)error", log)


@pytest.mark.parametrize("release, gap", [((1.2e-9, 0.9e-9), 0.4e-9), ((0.6e-9, 1.5e-9), 0.1e-9)])
def test_residue_switches_after_top_plates(tmp_path, release, gap):
    figures, _ = run(tmp_path, *ideal(), release=release)
    assert figures["release_after_top_ns"] == pytest.approx(gap * 1e9, abs=0.02)


def test_residue_switches_before_top_plates(tmp_path):
    figures, _ = run(tmp_path, *ideal(), release=(1.2e-9, 0.2e-9))
    assert figures["release_after_top_ns"] == pytest.approx(-0.3, abs=0.02)


def test_each_twin_counted_in_its_own_reference(tmp_path):
    # The twin's reference loop passes 0.1% less on set B, and the twin follows it: its later
    # passes count its first residue in units of that reference, so the step stays zero.
    figures, _ = run(tmp_path, *ideal(second_b=0.99 * 0.999))
    assert figures["reference_split_uv"] == pytest.approx(-0.001 * 0.99 * 0.245 * 1e6, rel=0.01)
    assert figures["pass_step_lsb"] == pytest.approx(0, abs=2e-3)
    assert figures["second_b_lsb"] == pytest.approx(0, abs=2e-3)
    # the main loop's reference loop is then 0.1% above the twin's signal gain
    assert figures["reference_b_lsb"] == pytest.approx(0.001 * 0.99 * 0.245 / LSB, rel=0.01)
    assert figures["pass_err_lsb"] == pytest.approx(figures["reference_b_lsb"], rel=1e-6)


def test_step_from_the_reference_split(tmp_path):
    # The twin follows the main loop's reference while its own passes 0.1% less: its residue is
    # counted 0.1% too large, a step of that fraction of about R/2 at the first pass.
    main, twin, refer, _ = ideal()
    second = ideal(second_b=0.99 * 0.999)[3]
    figures, _ = run(tmp_path, main, twin, refer, second)
    expected = twin[1] * (1 / 0.999 - 1) / 2 / LSB
    assert figures["pass_step_signed_lsb"] == pytest.approx(expected, rel=0.02)
