import os
import re
import subprocess

import pytest
from spicelib import RawRead

from fern.tech import load_stack

UM = 1e-6
LENGTH = 50 * UM

# drawn width and the kit's nominal res_generic numbers: sheet resistance, width bias, tc1, tc2, tref
POINTS = {
    "met4": (1 * UM, "sky130_fd_pr__res_generic_m4", 0.046, -0.025 * UM, 3.424e-3, -7.739e-7, 30.0),
    "met5": (2 * UM, "sky130_fd_pr__res_generic_m5", 0.0275, -0.09 * UM, 3.5e-3, -7.5e-7, 30.0),
}
CASES = [(layer, temp) for layer in POINTS for temp in (25.0, 100.0)]


def hand_r_dc(layer, temp):
    width, _, sheet, bias, tc1, tc2, t_ref = POINTS[layer]
    delta = temp - t_ref
    return sheet * LENGTH / (width + bias) * (1 + tc1 * delta + tc2 * delta**2)


def ngspice_r_dc(run_folder, layer, temp, options=""):
    width, model, *_ = POINTS[layer]
    continuous = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
    deck = run_folder / "deck.sp"
    deck.write_text(f"""* r_dc of {model}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include {os.path.join(continuous, "parameters_res_nom.spice")}
.include {os.path.join(continuous, "models_resistors.spice")}
V1 a 0 DC 1
R1 a 0 {model} w={width / UM:g}u l={LENGTH / UM:g}u
.temp {temp:g}
.options klu
{options}
.control
set num_threads=1
op
write {run_folder / "deck.raw"} i(v1)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_folder, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    (run_folder / "deck.log").write_text(log)
    assert result.returncode == 0, log
    assert not re.search(r"error", log, re.IGNORECASE), log
    current = RawRead(str(run_folder / "deck.raw")).get_trace("i(v1)").get_wave()
    assert len(current) == 1, log
    return -1.0 / float(current[0]), log


@pytest.mark.parametrize("layer, temp", CASES)
def test_r_dc_hand(layer, temp):
    width = POINTS[layer][0]
    fern = load_stack("tt", temp=temp).r_dc(layer, width, LENGTH)
    hand = hand_r_dc(layer, temp)
    assert fern == pytest.approx(hand, rel=1e-3), f"{layer} at {temp} C: FERN {fern:.6g}, hand {hand:.6g} ohm"


# listed miss: ngspice-45 drops the kit's tref = 30 C ("unrecognized parameter (tref) - ignored")
# and takes tnom = 27 C, so the kit as simulated lies 0.8 to 1.1 % above the kit's model card
@pytest.mark.xfail(strict=True, reason="ngspice ignores tref in the kit's res_generic cards; pending row miss:r_dc_ngspice_tref")
@pytest.mark.parametrize("layer, temp", CASES)
def test_r_dc_ngspice(tmp_path, layer, temp):
    width = POINTS[layer][0]
    fern = load_stack("tt", temp=temp).r_dc(layer, width, LENGTH)
    spice, log = ngspice_r_dc(tmp_path, layer, temp)
    notes = "; ".join(line.strip() for line in log.splitlines() if "tref" in line or "TNOM" in line)
    assert fern == pytest.approx(spice, rel=1e-3), (
        f"{layer} at {temp} C: FERN {fern:.6g}, ngspice {spice:.6g} ohm "
        f"({(fern / spice - 1) * 100:+.3f} %); ngspice log: {notes}")


@pytest.mark.parametrize("layer, temp", CASES)
def test_r_dc_ngspice_at_model_tref(tmp_path, layer, temp):
    # ngspice drops the model's tref and uses tnom, so this run sets tnom to the model's 30 C
    width = POINTS[layer][0]
    fern = load_stack("tt", temp=temp).r_dc(layer, width, LENGTH)
    spice, log = ngspice_r_dc(tmp_path, layer, temp, ".options tnom=30")
    assert "TNOM = 30" in log, log
    assert fern == pytest.approx(spice, rel=1e-3), f"{layer} at {temp} C: FERN {fern:.6g}, ngspice {spice:.6g} ohm"
