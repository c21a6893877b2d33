"""Known answers for the offset-storage loop margins of benches/ota_storage.sp and for benches/ota_stb.py.

The storage deck runs here with each op-amp replaced by a linear loop whose return ratio is known:
each output has ro and co to ground, a switch rsw to its storage node with cs, and a
transconductance from the storage node that pulls its own output down, g (1 + k v(CLK)).
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_storage.sp"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import ota_stb  # noqa: E402
from model import blocks  # noqa: E402

VDD = 1.2
LOOP = dict(g=1e-3, k=0.0, ro=1e6, co=0.5e-12, rsw=10e3, cs=1e-12)


def return_ratio(f, g, k, ro, co, rsw, cs, clk):
    """T of one side: the transconductance times the switch divider over the output admittance."""
    s = 2j * np.pi * f
    output, switch, storage = 1 / ro + s * co, 1 / rsw, s * cs
    divider = switch / (storage + switch)
    return g * (1 + k * clk) * divider / (output + switch * (1 - divider))


def margin(**loop):
    """Phase margin (deg) and crossover (MHz), from a fine grid."""
    f = np.logspace(3, np.log10(3e9), 200001)
    t = return_ratio(f, **loop)
    i = np.nonzero(np.abs(t) < 1)[0][0]
    return 180 + np.degrees(np.angle(t[i])), f[i] * 1e-6


def line(values):
    return " ".join(f"{key}={value:g}" for key, value in values.items())


def run(folder, signal, reference, drop=None):
    track = (".subckt track VDD VSS CLK SOUTP SOUTN ROUTP ROUTN\n"
             f"xsigamp SOUTP SOUTN CLK VSS loop {line(signal)}\n"
             f"xrefamp ROUTP ROUTN CLK VSS loop {line(reference)}\n"
             ".ends track\n"
             f".subckt loop OUTP OUTN CLK VSS {line(LOOP)}\n")
    for side in ("p", "n"):
        track += (f"ro{side} OUT{side.upper()} VSS {{ro}}\nco{side} OUT{side.upper()} VSS {{co}}\n"
                  f"rs{side} OUT{side.upper()} store{side} {{rsw}}\ncs{side} store{side} VSS {{cs}}\n"
                  f"bg{side} OUT{side.upper()} VSS i={{g*(1 + k*v(CLK))*v(store{side})}}\n")
    track += ".ends loop\n"
    text = DECK.read_text()
    text, count = re.subn(r"(?ms)^\.subckt track .*?^\.ends track\n", track, text)
    assert count == 1
    lines = [line for line in text.split("\n") if not line.startswith(".include")]
    lines.insert(1, f".param vdd={VDD}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    path = folder / "deck.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=120, cwd=folder)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)$", done.stdout)}, done.stdout


def expect(loop, clk):
    return margin(**(LOOP | loop), clk=clk)


@pytest.mark.parametrize("signal, reference", [(dict(rsw=20e3), dict(rsw=5e3)), (dict(rsw=5e3), dict(rsw=20e3))])
def test_worst_loop_in_both_orders(tmp_path, signal, reference):
    figures, _ = run(tmp_path, signal, reference)
    sig, ref = expect(signal, 0)[0], expect(reference, 0)[0]
    assert figures["storage_sig_deg"] == pytest.approx(sig, abs=0.3)
    assert figures["storage_ref_deg"] == pytest.approx(ref, abs=0.3)
    assert figures["pm_storage_deg"] == pytest.approx(min(sig, ref), abs=0.3)
    assert abs(sig - ref) > 10


def test_crossover_and_gain(tmp_path):
    figures, _ = run(tmp_path, dict(rsw=20e3), dict(g=0.5e-3))
    pm, ugf = expect(dict(rsw=20e3), VDD)
    assert figures["storage_sig_ck1_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["ugf_storage_sig_ck1_mhz"] == pytest.approx(ugf, rel=0.01)
    pm, ugf = expect(dict(g=0.5e-3), VDD)
    assert figures["storage_ref_ck1_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["ugf_storage_ref_ck1_mhz"] == pytest.approx(ugf, rel=0.01)
    assert figures["dc_storage_sig_db"] == pytest.approx(20 * np.log10(1e-3 * 1e6), abs=0.01)
    assert figures["dc_storage_ref_db"] == pytest.approx(20 * np.log10(0.5e-3 * 1e6), abs=0.01)


@pytest.mark.parametrize("k, worse", [(0.5, "ck1"), (-0.3, "ck2")])
def test_worst_clock_phase_in_both_orders(tmp_path, k, worse):
    figures, _ = run(tmp_path, dict(k=k), dict(k=k))
    high, low = expect(dict(k=k), VDD)[0], expect(dict(k=k), 0)[0]
    assert figures["storage_sig_ck1_deg"] == pytest.approx(high, abs=0.3)
    assert figures["storage_sig_ck2_deg"] == pytest.approx(low, abs=0.3)
    assert figures["storage_sig_deg"] == pytest.approx(min(high, low), abs=0.3)
    assert figures[f"storage_sig_{worse}_deg"] == figures["storage_sig_deg"]


@pytest.mark.parametrize("drop", ["isshp", "iss", "irolp"])
def test_missing_injection_fails(tmp_path, drop):
    _, log = run(tmp_path, {}, {}, drop=drop)
    with pytest.raises(blocks.RunFailed):
        blocks.read_figures("storage", log, ota_stb.STORAGE)


def test_balanced_injections_pass(tmp_path):
    _, log = run(tmp_path, {}, {})
    assert blocks.read_figures("storage", log, ota_stb.STORAGE)["pm_storage_deg"] > 0


# ota_stb.py

@pytest.mark.parametrize("amplify, storage", [(90.4, 22.9), (58.0, 65.2)])
def test_worse_deck_in_both_orders(amplify, storage):
    figures = {"amplify": {"pm_amplify_deg": amplify}, "storage": {"pm_storage_deg": storage}}
    assert ota_stb.worst_margin(figures) == min(amplify, storage)


def logs(folder, amplify="ota_stb_amplify.log", storage="ota_stb_storage.log"):
    for name, case in (("amplify", amplify), ("storage", storage)):
        if case:
            (folder / name).mkdir()
            (folder / name / "run.log").write_text((CASES / case).read_text())


def test_logs_read(tmp_path):
    logs(tmp_path)
    figures = ota_stb.collect(tmp_path)
    assert figures["amplify"]["pm_amplify_deg"] == pytest.approx(90.43777)
    assert figures["amplify"]["cm_pm_deg"] == pytest.approx(91.5977, abs=1e-4)
    assert figures["storage"]["pm_storage_deg"] == pytest.approx(22.9083)
    assert ota_stb.worst_margin(figures) == pytest.approx(22.9083)


@pytest.mark.parametrize("storage", ["ota_stb_storage_truncated.log", "ota_stb_storage_garbled.log",
                                     "ota_stb_storage_stepping.log", None])
def test_bad_storage_log_fails(tmp_path, storage):
    logs(tmp_path, storage=storage)
    with pytest.raises(blocks.RunFailed):
        ota_stb.collect(tmp_path)
