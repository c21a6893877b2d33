import math
import os
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

KIT = {"area": 1.5e-15, "edge": 40e-18, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0, "sigma": 0.01}
HALF = 1.5e-15 * 12.9 * 12.9 + 40e-18 * 4 * 12.9
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# Op-amp DC transfer

def curve_text(gain=300.0, offset=2e-3, bend=0.0, rows=None):
    """wrdata's columns for an op-amp of a given gain, offset and cubic bend over the sweep."""
    lines = [" v-sweep           output            input            "]
    for index in range(221):
        target = -0.55 + 0.005 * index
        output = target * (1 - 1 / gain)
        lines.append(f"{target:.10e} {output:.10e} {output / gain + bend * output ** 3 + offset:.10e} ")
    if rows is not None:
        lines = lines[:rows + 1]
    return "\n".join(lines) + "\n"


def test_curve_gives_its_gain_with_the_offset_removed():
    curve = blocks.read_curve("opamp_mid.txt", curve_text())
    assert len(curve["output"]) == len(curve["input"]) == 221
    assert blocks.gain_db(curve, 0.0) == pytest.approx(20 * math.log10(300), abs=1e-6)
    assert min(abs(value) for value in curve["input"]) == pytest.approx(0, abs=1e-12)
    middle = curve["output"].index(min(curve["output"], key=abs))
    assert curve["input"][middle] == pytest.approx(curve["output"][middle] / 300, abs=1e-12)


def test_curve_bend_lowers_the_gain_at_the_edge():
    # d(input)/d(output) at 0.5 V is 1/300 + 3 * 0.05 * 0.25, so the gain there is 38.6 dB.
    curve = blocks.read_curve("opamp_mid.txt", curve_text(bend=0.05))
    assert blocks.gain_db(curve, 0.5) == pytest.approx(-20 * math.log10(1 / 300 + 0.0375), abs=0.01)
    # the slope is taken over +-10 mV, where the bend adds 0.013 dB
    assert blocks.gain_db(curve, 0.0) == pytest.approx(20 * math.log10(300), abs=0.02)


def test_curve_of_the_extracted_op_amp_reads():
    # ss_cold, ota extracted, bias a schematic
    curve = blocks.read_curve("opamp_mid.txt", (CASES / "blocks_opamp_mid.txt").read_text())
    assert 50 < blocks.gain_db(curve, 0.0) < 60
    assert curve["output"][0] == pytest.approx(-0.549, abs=0.001)


def test_curve_of_inverting_sign_fails():
    with pytest.raises(blocks.RunFailed, match="gain"):
        blocks.read_curve("opamp_mid.txt", curve_text(gain=-300.0))


@pytest.mark.parametrize("text, reason", [
    (curve_text(rows=200), "200 points"),
    (curve_text().replace(" v-sweep ", " sweep "), "no header"),
    (curve_text().replace("-5.5000000000e-01 ", "-5.5000000000e-01 nan ", 1), "three columns"),
    (curve_text().replace("-5.5000000000e-01", "-5.5OOOOOOOOOe-01", 1), "not numeric"),
    (curve_text().replace("-5.5000000000e-01", "inf", 1), "not finite"),
    ("", "no header"),
])
def test_garbled_curve_fails(text, reason):
    with pytest.raises(blocks.RunFailed, match=reason):
        blocks.read_curve("opamp_mid.txt", text)


# Figures of the logs

def test_ac_log_gives_both_capacitances():
    figures = blocks.read_log("ac", CASES / "blocks_ac.log", ("input_capacitance_f", "coupling_f"))
    assert figures == {"input_capacitance_f": 3.00912e-13, "coupling_f": 4.98371e-16}


def test_noise_log_gives_its_network():
    figures = blocks.read_log("noise_pass", CASES / "blocks_noise.log", blocks.NOISE_FIGURES)
    assert figures["network_gain"] == pytest.approx(1.98221)
    assert figures["network_output_v"] == pytest.approx(0.000328307)


def test_stepping_warnings_pass_when_the_sweeps_finish():
    assert blocks.read_log("dc", CASES / "blocks_dc.log", ("sweeps_written",)) == {"sweeps_written": 3}


@pytest.mark.parametrize("change, reason", [
    (("coupling_f = 4.98371E-16", "coupling_f = nan"), "not a number"),
    (("coupling_f = 4.98371E-16\n", ""), "no coupling_f"),
    (("No. of Data Rows : 2", "Error: no such vector i(vcon)"), "ngspice printed"),
    (("Note: Starting dynamic gmin stepping", "Error: The operating point could not be simulated successfully."),
     "ngspice printed"),
])
def test_garbled_log_fails(change, reason):
    text = (CASES / "blocks_ac.log").read_text()
    assert change[0] in text
    with pytest.raises(blocks.RunFailed, match=reason):
        blocks.read_figures("ac", text.replace(*change), ("input_capacitance_f", "coupling_f"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(blocks.RunFailed, match="no log"):
        blocks.read_log("ac", tmp_path / "run.log", ("coupling_f",))


# Noise and offset

def noise_runs(temperature=27.0, gains=(1.0, 2.0, 1.0), density_scale=1.0):
    kelvin = temperature + 273.15
    density = density_scale * math.sqrt(4 * blocks.BOLTZMANN * kelvin * 6000)
    return {network: {"check_resistance_ohm": 6000, "check_density": density, "network_gain": gain,
                      "network_output_v": 200e-6} for network, gain in zip(blocks.NETWORK_GAINS, gains)}


def test_noise_is_referred_through_each_network_gain():
    estimates = blocks.noise_estimates(noise_runs(gains=(0.99, 1.98, 0.98)), 0.5e-12, 27.0)
    assert estimates["first"] == pytest.approx(200e-6 / 0.99)
    assert estimates["pass"] == pytest.approx(200e-6 / 1.98)
    assert estimates["reference"] == pytest.approx(200e-6 / 0.98)
    # 2kT/C on 0.5 pF at 300 K, the plan's 129 uV
    assert estimates["sampling"] == pytest.approx(128.7e-6, rel=1e-3)


def test_noise_of_a_network_at_twice_its_gain_fails():
    with pytest.raises(blocks.RunFailed, match="pass network"):
        blocks.noise_estimates(noise_runs(gains=(1.0, 4.0, 1.0)), 0.5e-12, 27.0)


def test_silent_poly_resistor_fails():
    with pytest.raises(blocks.RunFailed, match="rppd"):
        blocks.noise_estimates(noise_runs(density_scale=0.1), 0.5e-12, 27.0)


def test_offset_takes_the_nominal_run_and_the_samples_sigma():
    samples = [-11.7, 33.3, 39.4, -2.1, -76.7, -108.4, -81.6, 16.6]
    found = blocks.offset_statistics(-0.23, samples)
    assert found["mean"] == pytest.approx(-0.23e-6)
    assert found["sigma"] == pytest.approx(statistics.stdev(samples) * 1e-6)
    assert found["samples"] == 8
    with pytest.raises(blocks.RunFailed):
        blocks.offset_statistics(-0.23, samples[:1])


# Capacitors

def test_capacitors_per_set_and_side():
    capacitors, size = blocks.read_capacitors((CASES / "blocks_sccore.spice").read_text(), KIT, 27.0)
    assert size == pytest.approx((12.9e-6, 12.9e-6))
    a, b = capacitors["A"], capacitors["B"]
    assert a["ca_p"] == pytest.approx(4 * HALF) and a["ca_n"] == pytest.approx(2 * HALF)
    assert a["cf"] == pytest.approx(3 * HALF)
    assert b["cb"] == pytest.approx(2 * HALF)
    assert 2 * HALF == pytest.approx(503.4e-15, abs=0.1e-15)
    # VSS 10, the other top plate 1 twice, VCMI 2, the other summing node 0.5 twice
    assert a["top_p"] == pytest.approx(15e-15)
    assert a["top_n"] == pytest.approx(7e-15)
    assert a["top"] == pytest.approx(11e-15)
    # set A's top plate is a fixed node for set B, and the two summing nodes are shared
    assert b["top_p"] == pytest.approx(3.3e-15)
    assert b["top_n"] == pytest.approx(5e-15)
    assert a["ca_wiring"] == pytest.approx(1.5e-15)
    assert a["cb_wiring"] == 0


def test_capacitor_temperature_and_corner():
    kit = KIT | {"area": 1.1 * 1.5e-15, "tc1": 3.6e-6, "tc2": 2e-9}
    capacitors, _ = blocks.read_capacitors((CASES / "blocks_sccore.spice").read_text(), kit, -40.0)
    half = (1.1 * 1.5e-15 * 12.9 * 12.9 + 40e-18 * 4 * 12.9) * (1 - 67 * 3.6e-6 + 67 * 67 * 2e-9)
    assert capacitors["B"]["cf"] == pytest.approx(2 * half)


def test_missing_capacitor_fails():
    text = "\n".join(line for line in (CASES / "blocks_sccore.spice").read_text().split("\n")
                     if "bn_f" not in line)
    with pytest.raises(blocks.RunFailed, match="bn_f"):
        blocks.read_capacitors(text, KIT, 27.0)


def test_capacitor_across_sides_fails():
    text = (CASES / "blocks_sccore.spice").read_text().replace("X0 ap_top ap_a", "X0 ap_top an_a")
    with pytest.raises(blocks.RunFailed, match="not between"):
        blocks.read_capacitors(text, KIT, 27.0)


@pytest.mark.skipif(not MODELS.is_dir(), reason="the kit's models are not here")
def test_kit_capacitor_of_the_worst_corner():
    kit = blocks.kit_capacitor(f".lib {MODELS}/cornerCAP.lib cap_wcs\n")
    assert kit["area"] == pytest.approx(1.65e-15)
    assert kit["edge"] == pytest.approx(40e-18)
    assert kit["sigma"] == pytest.approx(0.01)
    with pytest.raises(blocks.RunFailed):
        blocks.kit_capacitor(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n")


# Run decks

@pytest.mark.skipif(not MODELS.is_dir(), reason="the kit's models are not here")
def test_mismatch_header_takes_the_twin_sections_and_a_seed():
    header = "\n".join(["* ss_cold",
                        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
                        f".lib {MODELS}/cornerCAP.lib cap_wcs",
                        f".lib {MODELS}/cornerDIO.lib dio_ss",
                        ".option seed=1 reltol=1e-4 method=gear rshunt=1e12",
                        ".temp -40"])
    lines = blocks.mismatch_header(header, 5).split("\n")
    assert lines[1].endswith(" mos_ss_mismatch")
    assert lines[2].endswith(" cap_wcs_mismatch")
    assert lines[3].endswith(" dio_ss")
    assert lines[4] == ".option seed=5 reltol=1e-4 method=gear rshunt=1e12"
    with pytest.raises(blocks.RunFailed):
        blocks.mismatch_header("* nothing\n.temp 27", 5)


def test_parameters_are_written_over_the_decks_own():
    body = "* deck\n.param network=1\nvdd vdd 0 {vdd}\n"
    assert ".param network=3" in blocks.set_parameters("deck", body, {"network": 3})
    with pytest.raises(blocks.RunFailed, match="network"):
        blocks.set_parameters("deck", "vdd vdd 0 1.2\n", {"network": 3})


def test_includes_lose_the_cells_that_the_netlist_defines(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt core_side a b\nr1 a b 1k\n.ends core_side\n"
                                      ".subckt core a b\nxside a b core_side\n.ends core\n")
    text = blocks.inline_includes("* deck\n.include core.sp\nx1 1 0 core\n", tmp_path, ["core", "ota"])
    assert ".subckt core_side" in text
    assert ".subckt core " not in text and "xside" not in text
