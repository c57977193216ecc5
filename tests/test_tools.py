import subprocess
import sys

import pytest

from jalrectune import gmid, search, spice, sweep


def test_values_keep_numbers_and_drop_failed_measures():
    log = "\n".join([
        "i_store             =  6.117190e-06 from=  3.5e-07 to=  5e-07",
        "const.c_low = 1.5e-13",
        "ac2.q = 3.3e+03",
        "rise = failed",
        "meas tran gone avg i(vs) from=1 to=2 failed!",
        "gone = 3.0",
    ])
    found = spice.values(log)
    assert found["i_store"] == pytest.approx(6.11719e-6)
    assert found["c_low"] == pytest.approx(1.5e-13)
    assert found["q"] == pytest.approx(3.3e3)
    assert "rise" not in found
    assert "gone" not in found
    with pytest.raises(spice.SpiceError):
        spice.need(found, "i_store", "rise")


def test_errors_are_found_in_a_log():
    assert spice.errors("Error: measure  vpp  pp(TRIG) : no such vector as 'v(x)'")
    assert spice.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not spice.errors("i_store = 1e-6\nNote: Simulation executed from .control section")


def test_gmid_refuses_unknown_devices_and_lengths():
    with pytest.raises(gmid.UsageError, match="unknown device"):
        gmid.check_size("nokit_nfet", 0.15, 1)
    with pytest.raises(gmid.UsageError, match="no model bin for L"):
        gmid.check_size("nfet_01v8_lvt", 0.1, 1)
    gmid.check_size("nfet_01v8_lvt", 0.15, 1)
    gmid.check_size("pfet_01v8", 0.5, 3)


@pytest.mark.parametrize("arguments, words", [
    (["--dev", "nokit_fet", "--L", "0.15"], "unknown device"),
    (["--dev", "nfet_01v8_lvt", "--L", "0.1"], "no model bin"),
])
def test_gmid_command_exits_with_a_message(arguments, words):
    done = subprocess.run([sys.executable, "-m", "jalrectune.gmid", *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert words in done.stderr


@pytest.mark.parametrize("arguments", [
    ["--corner", "nokit"], ["--pav", "minus ten"], ["--start", "+70"], ["--start", "five"], ["--speed", "slow"],
    ["--error-mv", "quarter"], ["--error-mv", "25"], ["--error-mv", "nan"],
])
def test_search_refuses_bad_arguments_before_simulating(arguments, tmp_path):
    with pytest.raises(SystemExit) as stop:
        search.main([*arguments, "--folder", str(tmp_path)])
    assert stop.value.code == 2
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("arguments", [
    ["--corner", "nokit"], ["--corner", "tt", "--pav", "x"], ["--corner", "tt", "--codes", "60:70"], ["--corner", "tt", "--temp", "500"],
])
def test_sweep_refuses_bad_arguments_before_simulating(arguments, tmp_path):
    with pytest.raises(SystemExit) as stop:
        sweep.main([*arguments, "--folder", str(tmp_path)])
    assert stop.value.code == 2
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("process, parameters, rescap", [
    ("ss", ("parameters_res_high", "parameters_cap_high"), "res_high__cap_high"),
    ("ff", ("parameters_res_low", "parameters_cap_low"), "res_low__cap_low"),
    ("tt", ("parameters_res_nom", "parameters_cap_nom"), "res_typical__cap_typical"),
    ("sf", ("parameters_res_nom", "parameters_cap_nom"), "res_typical__cap_typical"),
])
def test_runs_outside_signoff_take_the_signoff_corners_passives(process, parameters, rescap):
    text = "\n".join(spice.model_header(process))
    for name in parameters:
        assert f"{name}.spice" in text
    assert f"rescap/{rescap}.spice" in text and f"rescap/{rescap}__lin.spice" in text
    assert f"parameters_fet_{process}.spice" in text and f"corners/{process}.spice" in text
    for line in spice.model_header(process)[1:]:
        path = line.split('"')[1]
        assert spice.Path(path).exists(), path


def test_error_injection_follows_each_rising_edge_and_lands_on_the_named_node():
    lines = search.error_injection("xdut.xdet.pos", "xdut.xdet.neg", 0.0668, 1e-6, 500e-9)
    source = next(line for line in lines.split("\n") if line.startswith("vinject"))
    words = source.split("pulse(")[1].rstrip(")").split()
    # up 20 ns after the rising edge, over 20 ns, every period, with the voltage and sign given
    assert float(words[1]) == pytest.approx(0.0668) and float(words[2]) == pytest.approx(1.02e-6)
    assert words[-1] == "5e-07"
    assert "inject_source xdut.xdet.pos sky130_fd_pr__cap_mim_m3_1" in lines
    # the twin loads neg alike, from vss
    assert "xdut.xdet.neg 0 sky130_fd_pr__cap_mim_m3_1" in lines
    negative = search.error_injection("xdut.xdet.pos", "xdut.xdet.neg", -0.0668, 1e-6, 500e-9)
    assert "pulse(0 -0.0668 " in negative
