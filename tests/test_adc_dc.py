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
PAIR = adc_dc.PAIR_FIGURES
POWER = PAIR + ("power_mw",)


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


# Figures of the four pairs

def pairs(codes, common=(5.0, 5.0, 5.0, 5.0), power=0.5):
    runs = {}
    for (first, second), worst in zip(adc_dc.PAIRS, common):
        runs[adc_dc.pair_name(first, second)] = {"code1": codes[first - 1], "code2": codes[second - 1], "cm_dev_mv": worst}
    runs[adc_dc.pair_name(*adc_dc.PAIRS[0])]["power_mw"] = power
    return runs


def test_pairs_take_every_input_once():
    numbers = [number for pair in adc_dc.PAIRS for number in pair]
    assert sorted(numbers) == list(range(1, 9))
    assert adc_dc.PAIRS[0] == (1, 8)


def test_codes_go_back_to_their_inputs():
    codes = [10, 150, 300, 440, 580, 730, 870, 1010]
    found = adc_dc.results(pairs(codes))
    assert [found[f"code{number}"] for number in range(1, 9)] == codes
    assert found["max_err_lsb"] == pytest.approx(adc_dc.endpoint_error(INPUTS, codes), abs=1e-9)


def test_second_conversions_have_their_own_fit():
    # Input 4 is a second conversion (after input 7), input 3 a first one (ahead of input 6).
    codes = on_line()
    codes[3] += 3
    found = adc_dc.results(pairs(codes))
    assert found["second_err_lsb"] == pytest.approx(3, abs=1e-9)
    assert found["first_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["max_err_lsb"] == pytest.approx(3, abs=1e-9)
    codes = on_line()
    codes[2] -= 2
    found = adc_dc.results(pairs(codes))
    assert found["second_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["first_err_lsb"] == pytest.approx(2, abs=1e-9)


def test_second_fit_runs_through_its_own_ends():
    # Inputs 2 and 8 end the second conversions' line, so a higher code 2 lowers the line's slope.
    codes = on_line()
    codes[1] += 4
    found = adc_dc.results(pairs(codes))
    assert found["second_err_lsb"] == pytest.approx(4 * (INPUTS[7] - INPUTS[3]) / (INPUTS[7] - INPUTS[1]), abs=1e-9)
    assert found["first_err_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("common", [(3.0, 11.5, 4.0, 2.0), (11.5, 3.0, 2.0, 4.0), (2.0, 4.0, 3.0, 11.5)])
def test_common_mode_takes_the_worst_run(common):
    assert adc_dc.results(pairs(on_line(), common))["cm_dev_mv"] == 11.5


def test_power_comes_from_the_lowest_then_highest_pair():
    runs = pairs(on_line(), power=0.47)
    runs[adc_dc.pair_name(*adc_dc.PAIRS[1])]["power_mw"] = 0.9
    assert adc_dc.results(runs)["power_mw"] == 0.47


def test_a_missing_pair_fails():
    runs = pairs(on_line())
    del runs[adc_dc.pair_name(3, 6)]
    with pytest.raises(adc_dc.RunFailed, match="no figures from run input3_6"):
        adc_dc.results(runs)


# Run logs

def test_pair_gives_both_codes_and_its_common_mode():
    figures = adc_dc.read_log("input7_4", CASES / "adc_dc_pair.log", PAIR)
    assert figures == {"code1": 869, "known1": 1, "code2": 440, "known2": 1, "cm_dev_mv": 5.527519}


def test_power_pair_gives_its_power():
    # The log of the extracted converter at tt, lowest input then highest
    figures = adc_dc.read_log("input1_8", CASES / "adc_dc_power_pair.log", POWER)
    assert (figures["code1"], figures["code2"]) == (6, 1017)
    assert figures["power_mw"] == pytest.approx(0.54619512)
    assert figures["cm_dev_mv"] == pytest.approx(5.630138)


def test_pair_without_power_fails_where_power_is_wanted():
    with pytest.raises(adc_dc.RunFailed, match="run input7_4: no power_mw"):
        adc_dc.read_log("input7_4", CASES / "adc_dc_pair.log", POWER)


@pytest.mark.parametrize("case, words", [
    ("adc_dc_truncated.log", "no code1, known1, code2, known2, cm_dev_mv"),
    ("adc_dc_garbled.log", "not a number"),
    ("adc_dc_no_strobe.log", "ngspice printed"),
    ("adc_dc_unknown_bit.log", r"off its rail .*\(known2 = 0\)"),
    ("adc_dc_half_code.log", "code2 = 724.5 is no code of 0 to 1023"),
    ("adc_dc_no_common.log", "ngspice printed 'meas tran common_reading"),
])
def test_bad_logs_fail_the_run(case, words):
    with pytest.raises(adc_dc.RunFailed, match=f"run input4_5: .*{words}"):
        adc_dc.read_log("input4_5", CASES / case, PAIR)


def test_missing_log_fails_the_run(tmp_path):
    with pytest.raises(adc_dc.RunFailed, match="run input1_8: no log"):
        adc_dc.read_log("input1_8", tmp_path / "run.log", PAIR)


def test_empty_log_fails_the_run():
    with pytest.raises(adc_dc.RunFailed, match="run input1_8: its log is empty"):
        adc_dc.read_run("input1_8", "\n\n", PAIR)


def test_code_printed_twice_fails_the_run():
    text = (CASES / "adc_dc_pair.log").read_text() + "code2 = 4.4000000000e+02\n"
    with pytest.raises(adc_dc.RunFailed, match="printed twice"):
        adc_dc.read_run("input7_4", text, PAIR)


# Whole command, with a stand-in for ngspice

STAND_IN = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
values = dict(re.findall(r"(\\w+)=(\\S+)", deck.strip().split("\\n")[-2]))
first, second = float(values["input"]), float(values["second_input"])
if abs(second - {broken}) < 1e-6:
    print("Error: no convergence in transient")
    sys.exit(1)
print("code1 = %.10e" % round(511.5 + 1024 * first))
print("known1 = 1")
print("code2 = %.10e" % round(511.5 + 1024 * second))
print("known2 = 1")
print("cm_dev_mv = %.10e" % (4 + 10 * abs(first)))
if values["power"] == "1":
    print("power_mw = 0.5")
"""


# Model codes for the stand-in: two codes off by 2 and 1 against the stand-in's, one of each sign
MODEL_CODES = [round(511.5 + 1024 * x) for x in INPUTS]
MODEL_CODES[2] -= 2
MODEL_CODES[6] += 1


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
    monkeypatch.setattr(adc_dc, "model_codes", lambda root, folder: MODEL_CODES)
    monkeypatch.chdir(ROOT)


def test_command_prints_the_fit(tmp_path, monkeypatch, capsys):
    command(tmp_path, monkeypatch)
    adc_dc.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    codes = [round(511.5 + 1024 * x) for x in INPUTS]
    assert [float(printed[f"code{k}"]) for k in range(1, 9)] == codes
    assert float(printed["max_err_lsb"]) == pytest.approx(adc_dc.endpoint_error(INPUTS, codes), abs=1e-5)
    seconds = [2, 4, 6, 8]
    assert float(printed["second_err_lsb"]) == pytest.approx(
        adc_dc.endpoint_error([INPUTS[k - 1] for k in seconds], [codes[k - 1] for k in seconds]), abs=1e-5)
    # The stand-in's common mode grows with the first input's size, most after -0.492 V.
    assert float(printed["cm_dev_mv"]) == pytest.approx(8.92)
    assert float(printed["power_mw"]) == 0.5
    assert "repeat_err_lsb" not in printed
    assert float(printed["agree_lsb"]) == 2
    assert float(printed["model_code3"]) == codes[2] - 2
    assert "input=-0.2087 second_input=0.2081 power=0" in (tmp_path / "runs" / "input3_6" / "run.sp").read_text()
    assert "power=1" in (tmp_path / "runs" / "input1_8" / "run.sp").read_text()
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["input1_8", "input3_6", "input5_2", "input7_4"]


def test_command_names_the_failed_run(tmp_path, monkeypatch):
    command(tmp_path, monkeypatch, broken=INPUTS[5])
    with pytest.raises(adc_dc.RunFailed, match="run input3_6: ngspice printed 'Error: no convergence"):
        adc_dc.main()


def test_command_fails_with_the_model(tmp_path, monkeypatch):
    command(tmp_path, monkeypatch)

    def broken_model(root, folder):
        raise adc_dc.RunFailed("model: run dc: no curve")

    monkeypatch.setattr(adc_dc, "model_codes", broken_model)
    with pytest.raises(adc_dc.RunFailed, match="model: run dc"):
        adc_dc.main()


def test_command_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(adc_dc.RunFailed, match="SIGNOFF_DIR is not set"):
        adc_dc.main()


# Mismatch table

def test_table_lists_every_sample_in_order_and_marks_a_failure():
    text, complete = adc_dc.table(CASES / "mismatch")
    lines = text.strip().split("\n")
    assert lines[2] == "| ss_cold sample 1 | 1 | 1.73 |"
    assert lines[3].startswith("| ss_cold sample 2 | 2 | none: run input7_4: a code bit is off its rail")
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
    with pytest.raises(adc_dc.RunFailed, match="run input7_4: no free core after 3 tries"):
        adc_dc.start("input7_4", tmp_path, [Running()] * own, 2, 8)
    assert not (tmp_path / "run.log").exists()
