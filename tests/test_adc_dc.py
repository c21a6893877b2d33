import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("adc_dc", ROOT / "benches" / "adc_dc.py")
adc_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_dc)

INPUTS = adc_dc.INPUTS
SINGLE = ("code1", "known1")
PAIR = ("code1", "known1", "code2", "known2", "power_mw")


def on_line(low=8.0, high=1016.0):
    return [low + (high - low) * (x - INPUTS[0]) / (INPUTS[-1] - INPUTS[0]) for x in INPUTS]


# Endpoint fit

def test_codes_on_the_line_have_no_error():
    # The inputs are not evenly spaced, so a fit by index would leave about 4 codes here.
    assert adc_dc.endpoint_error(INPUTS, on_line()) == pytest.approx(0, abs=1e-9)


def test_one_code_off_the_line_is_its_distance():
    codes = on_line()
    codes[3] += 3
    assert adc_dc.endpoint_error(INPUTS, codes) == pytest.approx(3, abs=1e-9)
    codes[3] -= 6
    assert adc_dc.endpoint_error(INPUTS, codes) == pytest.approx(3, abs=1e-9)


def test_end_codes_set_the_line():
    codes = on_line()
    codes[-1] += 7
    # The line now rises 7 codes more over the span, so code 7 falls furthest below it.
    assert adc_dc.endpoint_error(INPUTS, codes) == pytest.approx(7 * (INPUTS[6] - INPUTS[0]) / (INPUTS[-1] - INPUTS[0]), abs=1e-9)


@pytest.mark.parametrize("first, second", [(2.0, -1.0), (-1.0, 2.0), (1.0, -2.0), (-2.0, 1.0)])
def test_worst_inner_code_either_way(first, second):
    codes = on_line()
    codes[2] += first
    codes[5] += second
    assert adc_dc.endpoint_error(INPUTS, codes) == pytest.approx(2, abs=1e-9)


def test_fit_needs_matching_codes():
    with pytest.raises(ValueError):
        adc_dc.endpoint_error(INPUTS, on_line()[:-1])


@pytest.mark.parametrize("first, second, expected", [(10, 997, 3), (13, 999, 3), (7, 1001, 3), (12, 999, 2)])
def test_repeat_error_takes_the_larger_change(first, second, expected):
    codes = [10, 0, 0, 0, 0, 0, 0, 1000]
    assert adc_dc.repeat_error(codes, first, second) == expected


# Run logs

def test_single_run_gives_its_code():
    figures = adc_dc.read_log("input7", CASES / "adc_dc_single.log", SINGLE)
    assert figures == {"code1": 869, "known1": 1}


def test_back_to_back_run_gives_both_codes_and_power():
    figures = adc_dc.read_log("back_to_back", CASES / "adc_dc_back_to_back.log", PAIR)
    assert (figures["code1"], figures["code2"]) == (8, 1016)
    assert figures["power_mw"] == pytest.approx(0.4692)


def test_single_log_lacks_the_second_conversion():
    with pytest.raises(adc_dc.RunFailed, match="run input7: no code2, known2, power_mw"):
        adc_dc.read_log("input7", CASES / "adc_dc_single.log", PAIR)


@pytest.mark.parametrize("case, words", [
    ("adc_dc_truncated.log", "no code1, known1"),
    ("adc_dc_garbled.log", "not a number"),
    ("adc_dc_no_strobe.log", "ngspice printed"),
    ("adc_dc_unknown_bit.log", "off its rail"),
    ("adc_dc_half_code.log", "no code of 0 to 1023"),
])
def test_bad_logs_fail_the_run(case, words):
    with pytest.raises(adc_dc.RunFailed, match=f"run input4: .*{words}"):
        adc_dc.read_log("input4", CASES / case, SINGLE)


def test_missing_log_fails_the_run(tmp_path):
    with pytest.raises(adc_dc.RunFailed, match="run input1: no log"):
        adc_dc.read_log("input1", tmp_path / "run.log", SINGLE)


def test_empty_log_fails_the_run():
    with pytest.raises(adc_dc.RunFailed, match="run input1: its log is empty"):
        adc_dc.read_run("input1", "\n\n", SINGLE)


def test_code_printed_twice_fails_the_run():
    text = (CASES / "adc_dc_single.log").read_text() + "code1 = 8.7000000000e+02\n"
    with pytest.raises(adc_dc.RunFailed, match="printed twice"):
        adc_dc.read_run("input7", text, SINGLE)


# Whole command, with a stand-in for ngspice

STAND_IN = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
values = dict(re.findall(r"(\\w+)=(\\S+)", deck.strip().split("\\n")[-2]))
x = float(values["input"])
if abs(x - {broken}) < 1e-6:
    print("Error: no convergence in transient")
    sys.exit(1)
print("code1 = %.10e" % round(511.5 + 1024 * x))
print("known1 = 1")
if values["back_to_back"] == "1":
    print("code2 = %.10e" % round(511.5 + 1024 * float(values["second_input"])))
    print("known2 = 1")
    print("power_mw = 0.5")
"""


def command(tmp_path, monkeypatch, broken=99.0):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(STAND_IN.format(python=sys.executable, broken=broken))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for key, value in {"DIR": tmp_path / "runs", "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
                       "VDD": "1.2", "CORNER": "tt"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setenv("ADC_DC_PROCESSES", "2")
    monkeypatch.setattr(adc_dc, "running_ngspice", lambda: 0)
    monkeypatch.setattr(adc_dc, "WAIT", 0.05)
    monkeypatch.setattr(adc_dc, "COSIM", Path("benches/adc_dc.sp"))
    monkeypatch.chdir(ROOT)


def test_command_prints_the_fit(tmp_path, monkeypatch, capsys):
    command(tmp_path, monkeypatch)
    adc_dc.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    codes = [round(511.5 + 1024 * x) for x in INPUTS]
    assert [float(printed[f"code{k}"]) for k in range(1, 9)] == codes
    assert float(printed["max_err_lsb"]) == pytest.approx(adc_dc.endpoint_error(INPUTS, codes), abs=1e-5)
    assert float(printed["repeat_err_lsb"]) == 0
    assert float(printed["power_mw"]) == 0.5
    assert "input=-0.2087" in (tmp_path / "runs" / "input3" / "run.sp").read_text()


def test_command_names_the_failed_run(tmp_path, monkeypatch):
    command(tmp_path, monkeypatch, broken=INPUTS[4])
    with pytest.raises(adc_dc.RunFailed, match="run input5: ngspice printed 'Error: no convergence"):
        adc_dc.main()


def test_command_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(adc_dc.RunFailed, match="SIGNOFF_DIR is not set"):
        adc_dc.main()


# Mismatch table

def test_table_lists_every_sample_in_order_and_marks_a_failure():
    text, complete = adc_dc.table(CASES / "mismatch")
    lines = text.strip().split("\n")
    assert lines[2] == "| ss_cold sample 1 | 1 | 1.84 |"
    assert lines[3].startswith("| ss_cold sample 2 | 2 | none: run input4: a code bit is off its rail")
    assert lines[4] == "| ss_cold sample 10 | 10 | 0.5 |"
    assert not complete


def test_table_needs_samples(tmp_path):
    with pytest.raises(adc_dc.RunFailed, match="no sample runs"):
        adc_dc.table(tmp_path)


# Start gate

@pytest.mark.parametrize("machine, own", [(8, 0), (3, 2)])
def test_no_start_while_the_cores_are_taken(tmp_path, monkeypatch, machine, own):
    class Running:
        def poll(self):
            return None

    monkeypatch.setattr(adc_dc, "running_ngspice", lambda: machine)
    monkeypatch.setattr(adc_dc, "RETRIES", 3)
    monkeypatch.setattr(adc_dc, "WAIT", 0)
    monkeypatch.setattr(adc_dc, "LOCK", tmp_path / "lock")
    with pytest.raises(adc_dc.RunFailed, match="run input2: no free core after 3 tries"):
        adc_dc.start("input2", tmp_path, [Running()] * own, 2, 8)
    assert not (tmp_path / "run.log").exists()
