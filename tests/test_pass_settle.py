"""Known answers for benches/pass_settle.sp and for loop_settle's worst of its two decks.

The bench's measurement runs on ideal sources that hold each pass's residue at a chosen value up to
the reading and then move to a chosen final value, so every printed error follows from those.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_settle  # noqa: E402
from model import blocks  # noqa: E402

BENCH = ROOT / "benches" / "pass_settle.sp"
LSB = 1 / 1024
START = 3e-6
EDGES = [START + 5.5e-6 + k * 0.5e-6 for k in range(3)]
FINALS = {"rise": (0.13, -0.24, 0.02), "riseref": (0.25, 0.249, 0.248),
          "fall": (-0.065, -0.13, 0.24), "fallref": (0.25, 0.249, 0.248)}


def residue(name, errors, late=None):
    """A residue that sits at its final value plus errors[k] LSB until 260 ns after edge k and at
    its final value from 270 ns. With late, the value changes by late LSB 247 ns after each edge."""
    points = [(0, 0.0)]
    for edge, final, error in zip(EDGES, FINALS[name], errors):
        short = final + error * LSB
        points += [(edge + 1e-9, points[-1][1]), (edge + 2e-9, short)]
        if late is not None:
            points += [(edge + 246.9e-9, short), (edge + 247e-9, short + late * LSB)]
            short += late * LSB
        points += [(edge + 260e-9, short), (edge + 270e-9, final)]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.9e} {value:.9e}" for time, value in points) + ")"


def phase(node, passes, delay):
    """An amplify phase rising delay after the edge of each listed pass and falling 250 ns later."""
    points = [(0, 0.0)]
    for k in passes:
        rise = EDGES[k] + delay
        points += [(rise, 0.0), (rise + 0.1e-9, 1.2), (EDGES[k] + 250e-9, 1.2), (EDGES[k] + 250.1e-9, 0.0)]
    return f"v{node} {node} 0 pwl(" + " ".join(f"{time:.9e} {value:.9e}" for time, value in points) + ")"


def run(folder, errors, delay=15e-9, late=None, drop=None):
    text = BENCH.read_text()
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]
    params = re.findall(r"(?m)^\.(?:cs)?param .*\n", text)
    lines = ["pass_settle measurement on ideal sources", *[line.rstrip() for line in params], "vvdd vdd 0 1.2",
             phase("lc", (0, 2), delay), phase("hc", (1,), delay),
             *[residue(name, errors.get(name, (0, 0, 0)), late) for name in FINALS],
             f".tran 1n {EDGES[-1] + 0.5e-6 - 0.2e-9} 0 1n", control, ".end"]
    deck = "\n".join(line for line in lines if not drop or not line.startswith(drop))
    path = folder / "deck.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=120, cwd=folder)
    return done.stdout


def figures(output):
    return blocks.read_figures("pass_settle", output, loop_settle.PASSES)


def test_settled_passes_have_no_error(tmp_path):
    found = figures(run(tmp_path, {}))
    assert found["sig_pass_err_lsb"] == pytest.approx(0, abs=1e-4)
    assert found["ref_pass_err_lsb"] == pytest.approx(0, abs=1e-4)
    assert found["pass_settle_ns"] == pytest.approx(230, abs=0.2)
    assert found["rise_before_mv"] == pytest.approx(130, abs=0.01)
    assert found["rise_after_mv"] == pytest.approx(-240, abs=0.01)
    assert found["fall_before_mv"] == pytest.approx(-130, abs=0.01)
    assert found["fall_after_mv"] == pytest.approx(240, abs=0.01)


def test_step_errors_keep_their_sign(tmp_path):
    found = figures(run(tmp_path, {"rise": (0, 0.6, 0), "fall": (0, 0, -0.45),
                                   "riseref": (0, -0.2, 0), "fallref": (0, 0, 0.15)}))
    assert found["rise_pass2_lsb"] == pytest.approx(0.6, abs=2e-3)
    assert found["fall_pass3_lsb"] == pytest.approx(-0.45, abs=2e-3)
    assert found["rise_ref_pass2_lsb"] == pytest.approx(-0.2, abs=2e-3)
    assert found["fall_ref_pass3_lsb"] == pytest.approx(0.15, abs=2e-3)
    assert found["sig_pass_err_lsb"] == pytest.approx(0.6, abs=2e-3)
    assert found["ref_pass_err_lsb"] == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("rise, fall", [((0.3, 0, 0), (0, 0, -0.5)), ((0, 0, -0.5), (0.3, 0, 0))])
def test_worst_pass_in_both_orders(tmp_path, rise, fall):
    found = figures(run(tmp_path, {"rise": rise, "fall": fall, "riseref": fall, "fallref": rise}))
    assert found["sig_pass_err_lsb"] == pytest.approx(0.5, abs=2e-3)
    assert found["ref_pass_err_lsb"] == pytest.approx(0.5, abs=2e-3)


def test_read_230_ns_after_the_phase_starts(tmp_path):
    # The phase starts 15 ns after the edge, so the residue is read at 245 ns, before the late change.
    found = figures(run(tmp_path, {"rise": (0, 0.4, 0)}, late=0.3))
    assert found["rise_pass2_lsb"] == pytest.approx(0.4, abs=2e-3)


def test_read_where_the_next_set_samples(tmp_path):
    # A phase that starts 30 ns after the edge leaves the reading at 249.5 ns, after the late change.
    found = figures(run(tmp_path, {"rise": (0, 0.4, 0)}, delay=30e-9, late=0.3))
    assert found["rise_pass2_lsb"] == pytest.approx(0.7, abs=2e-3)
    assert found["pass_settle_ns"] == pytest.approx(219.5, abs=0.2)


@pytest.mark.parametrize("drop", ["vfall ", "vhc "])
def test_missing_input_fails(tmp_path, drop):
    with pytest.raises(blocks.RunFailed):
        figures(run(tmp_path, {}, drop=drop))


def test_worst_of_both_decks_in_both_orders():
    first = {"sig_first_err_lsb": 0.07, "ref_first_err_lsb": 0.3}
    passes = {"sig_pass_err_lsb": 0.57, "ref_pass_err_lsb": 0.12}
    assert loop_settle.worst_errors({"first": first, "passes": passes}) == {"sig_err_lsb": 0.57, "ref_err_lsb": 0.3}
    first = {"sig_first_err_lsb": 0.57, "ref_first_err_lsb": 0.12}
    passes = {"sig_pass_err_lsb": 0.07, "ref_pass_err_lsb": 0.3}
    assert loop_settle.worst_errors({"first": first, "passes": passes}) == {"sig_err_lsb": 0.57, "ref_err_lsb": 0.3}


def test_missing_or_garbled_log_fails(tmp_path):
    (tmp_path / "first").mkdir()
    (tmp_path / "passes").mkdir()
    (tmp_path / "first").joinpath("run.log").write_text(
        "\n".join(f"{name} = 0.1" for name in loop_settle.FIRST) + "\n")
    with pytest.raises(blocks.RunFailed, match="no log"):
        loop_settle.collect(tmp_path)
    (tmp_path / "passes").joinpath("run.log").write_text(
        "\n".join(f"{name} = 0.1" for name in loop_settle.PASSES[:-1]) + f"\n{loop_settle.PASSES[-1]} = nan\n")
    with pytest.raises(blocks.RunFailed, match="not a number"):
        loop_settle.collect(tmp_path)
    (tmp_path / "passes").joinpath("run.log").write_text(
        "\n".join(f"{name} = 0.1" for name in loop_settle.PASSES[:-1]) + "\n")
    with pytest.raises(blocks.RunFailed, match="did not finish"):
        loop_settle.collect(tmp_path)


def test_smaller_step_cuts_only_the_largest_step():
    deck = "x\n.tran 5n {start+7u-0.2n} 0 0.4n uic\n.control\n"
    assert loop_settle.smaller_step("passes", deck) == "x\n.tran 5n {start+7u-0.2n} 0 0.32n uic\n.control\n"
    with pytest.raises(blocks.RunFailed):
        loop_settle.smaller_step("passes", "x\n.tran 5n 1u\n")


def test_stopped_run_is_retried_once(tmp_path, monkeypatch):
    folder = tmp_path / "passes"
    folder.mkdir()
    (folder / "run.sp").write_text("x\n.tran 5n 7u 0 0.5n uic\n")
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.02e-06\n")
    monkeypatch.setattr(blocks, "start_together", lambda runs: {name: 0 for name in runs})
    codes = loop_settle.retry_stopped({"passes": folder}, {"passes": 1})
    assert codes == {"passes": 0}
    assert "0.4n uic" in (folder / "run.sp").read_text()
    assert (folder / "run.stopped.log").exists()


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    folder = tmp_path / "passes"
    folder.mkdir()
    (folder / "run.sp").write_text("x\n.tran 5n 7u 0 0.5n uic\n")
    (folder / "run.log").write_text("Error: measure rise_short find(AT) : out of interval\n")
    monkeypatch.setattr(blocks, "start_together", lambda runs: pytest.fail("a run was started again"))
    assert loop_settle.retry_stopped({"passes": folder}, {"passes": 1}) == {"passes": 1}
