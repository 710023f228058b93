import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/logic"))

import cosim  # noqa: E402
import logic_bench  # noqa: E402
import search_check  # noqa: E402
import trim_sweep  # noqa: E402
from search_check import MeasureError  # noqa: E402

LSB = 1e-3
ZERO = 31.25
VDDL = 1.2


# rounding rule

def test_trim_offset_known_answer():
    assert search_check.trim_offset(32, 0, LSB, ZERO) == pytest.approx(0.75e-3)
    assert search_check.trim_offset(32, 1, LSB, ZERO) == pytest.approx(0.25e-3)
    assert search_check.trim_offset(0, 0, LSB, ZERO) == pytest.approx(-31.25e-3)


def test_nearest_code_follows_the_offset_sign():
    assert search_check.nearest_codes(0.0, LSB, ZERO) == [31]
    assert search_check.nearest_codes(5e-3, LSB, ZERO) == [26]
    assert search_check.nearest_codes(-5e-3, LSB, ZERO) == [36]


def test_nearest_code_rounds_at_half_an_lsb():
    assert search_check.nearest_codes(0.3e-3, LSB, ZERO) == [31]
    assert search_check.nearest_codes(-0.3e-3, LSB, ZERO) == [32]
    assert search_check.nearest_codes(0.74e-3, LSB, ZERO) == [31]
    assert search_check.nearest_codes(0.76e-3, LSB, ZERO) == [30]
    assert search_check.nearest_codes(0.75e-3, LSB, ZERO) == [30, 31]


def test_rounding_misses_by_one_code():
    assert not search_check.misses_rounding(26, 5e-3, LSB, ZERO)
    assert search_check.misses_rounding(25, 5e-3, LSB, ZERO)
    assert search_check.misses_rounding(27, 5e-3, LSB, ZERO)
    assert search_check.misses_rounding(36, 5e-3, LSB, ZERO)


def test_clipped_codes_past_the_range():
    assert not search_check.misses_rounding(0, 40e-3, LSB, ZERO)
    assert search_check.misses_rounding(1, 40e-3, LSB, ZERO)
    assert not search_check.misses_rounding(63, -40e-3, LSB, ZERO)
    assert search_check.misses_rounding(62, -40e-3, LSB, ZERO)


def test_code_outside_the_dac_fails():
    with pytest.raises(MeasureError):
        search_check.misses_rounding(64, 0.0, LSB, ZERO)
    with pytest.raises(MeasureError):
        search_check.misses_rounding(-1, 0.0, LSB, ZERO)


def test_residual_known_answer():
    assert search_check.residual_lsb(26, 5e-3, LSB, ZERO) == pytest.approx(-0.25)
    assert search_check.residual_lsb(27, 5e-3, LSB, ZERO) == pytest.approx(0.75)


def test_worst_residual_in_both_orders():
    assert search_check.worst_residual([0.1, -0.4, 0.3]) == -0.4
    assert search_check.worst_residual([0.3, -0.4, 0.1]) == -0.4
    assert search_check.worst_residual([0.45, -0.2]) == 0.45
    assert search_check.worst_residual([-0.2, 0.45]) == 0.45
    with pytest.raises(MeasureError):
        search_check.worst_residual([])


# cycle count

def square(time, first_rise, period, width, edge=5e-9):
    phase = np.mod(time - first_rise, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)
    return VDDL * np.where(time >= first_rise, wave, 0.0)


def step(time, at, edge=5e-9):
    return VDDL * np.clip((time - at) / edge, 0, 1)


def waveforms(ready_at, code=27, enable_at=2.6e-6, stop=16e-6, enables=1):
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    signals = {name: np.zeros_like(time) for name in search_check.SIGNALS}
    signals["clk"] = square(time, 0.25e-6, 1e-6, 0.5e-6)
    signals["en"] = step(time, enable_at)
    if enables == 2:
        signals["en"] = step(time, enable_at) - step(time, enable_at + 1e-6) + step(time, enable_at + 2e-6)
    if ready_at is not None:
        signals["ready"] = step(time, ready_at)
        signals["cal"] = VDDL - step(time, ready_at)
    else:
        signals["cal"] = np.full_like(time, VDDL)
        signals["half"] = np.full_like(time, VDDL)
    for bit in range(6):
        signals[f"trim{bit}"] = np.full_like(time, VDDL if code >> bit & 1 else 0.0)
    return time, signals


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(search_check.crossings(time, values, 0.25, rising=True)) == pytest.approx([0.25, 2.25])
    assert list(search_check.crossings(time, values, 0.25, rising=False)) == pytest.approx([1.75, 3.75])


def test_count_cycles_edges_at_the_limits():
    rises = np.array([0.25, 1.25, 2.25, 3.25])
    assert search_check.count_cycles(rises, 1.25, 3.25) == 2
    assert search_check.count_cycles(rises, 1.2, 3.2) == 2
    assert search_check.count_cycles(rises, 0.0, 3.3) == 4


def test_search_of_eight_cycles():
    result = search_check.search_result(*waveforms(10.7555e-6), VDDL)
    assert result["ready"] and result["cycles"] == 8 and result["code"] == 27
    assert result["ready_us"] == pytest.approx(10.758, abs=1e-3)
    assert result["settled"]


def test_search_one_cycle_shorter_or_longer():
    assert search_check.search_result(*waveforms(9.7555e-6), VDDL)["cycles"] == 7
    assert search_check.search_result(*waveforms(11.7555e-6), VDDL)["cycles"] == 9


def test_code_read_bit_by_bit():
    assert search_check.search_result(*waveforms(10.7555e-6, code=40), VDDL)["code"] == 40
    assert search_check.search_result(*waveforms(10.7555e-6, code=1), VDDL)["code"] == 1


def test_ready_that_never_rises():
    result = search_check.search_result(*waveforms(None), VDDL)
    assert not result["ready"]
    kinds = search_check.judge(result, 0.0, LSB, ZERO)
    assert kinds == {"no_ready": 1, "long_search": 0, "code_miss": 0}


def test_ready_falling_again_is_not_settled():
    time, signals = waveforms(10.7555e-6)
    signals["ready"] = step(time, 10.7555e-6) - step(time, 12.5e-6)
    result = search_check.search_result(time, signals, VDDL)
    assert not result["settled"]
    assert search_check.judge(result, 4.25e-3, LSB, ZERO)["code_miss"] == 1


def test_enable_rising_twice_fails():
    with pytest.raises(MeasureError):
        search_check.search_result(*waveforms(10.7555e-6, enables=2), VDDL)


def test_run_ending_at_ready_fails():
    with pytest.raises(MeasureError):
        search_check.search_result(*waveforms(10.7555e-6, stop=11e-6), VDDL)


def test_judge_limits():
    found = {"ready": True, "code": 26, "cycles": 10, "settled": True}
    assert search_check.judge(found, 5e-3, LSB, ZERO) == {"no_ready": 0, "long_search": 0, "code_miss": 0}
    assert search_check.judge({**found, "cycles": 11}, 5e-3, LSB, ZERO)["long_search"] == 1
    assert search_check.judge({**found, "code": 27}, 5e-3, LSB, ZERO)["code_miss"] == 1
    assert search_check.judge({**found, "settled": False}, 5e-3, LSB, ZERO)["code_miss"] == 1


def test_tally_counts_each_kind():
    trim = logic_bench.Trim(LSB, ZERO)
    found = {"ready": True, "cycles": 8, "settled": True}
    offsets = [5e-3, 5e-3, -5e-3, 0.0, 40e-3]
    results = [
        {**found, "code": 26},
        {**found, "code": 27},
        {**found, "code": 36, "cycles": 12},
        {"ready": False, "code": None, "cycles": None},
        {**found, "code": 0},
    ]
    figures = logic_bench.tally(offsets, results, trim)
    assert figures["code_misses"] == 1
    assert figures["long_searches"] == 1
    assert figures["no_ready"] == 1
    assert figures["search_failures"] == 3
    assert figures["max_search_cycles"] == 12
    # the clipped code's 8.75 LSB is past the range and not a residual
    assert figures["worst_residual_lsb"] == pytest.approx(0.75)


def test_sweep_covers_both_ends_off_the_boundaries():
    trim = logic_bench.Trim(0.7e-3, ZERO)
    offsets = logic_bench.sweep_offsets(trim, 240)
    assert len(offsets) == 240
    codes = {search_check.nearest_codes(vos, trim.lsb, trim.zero)[0] for vos in offsets}
    assert codes == set(range(64))
    assert min(offsets) / trim.lsb < ZERO - 63.5 and max(offsets) / trim.lsb > ZERO + 0.5
    assert min(offsets) < 0 < max(offsets)
    for vos in offsets:
        assert len(search_check.nearest_codes(vos, trim.lsb, trim.zero)) == 1


# output parsing

def test_parse_figures():
    text = "PASS a check\nchecks = 152\nunknown_outputs = 0\nnoise line = here\n"
    assert search_check.parse_figures(text, ["checks", "unknown_outputs"]) == {"checks": 152, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "checks = 152\n",
    "checks = 152\nunknown_outputs = x\n",
    "checks = 152\nunknown_outputs = nan\n",
    "checks = 152\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "",
])
def test_parse_figures_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        search_check.parse_figures(text, ["checks", "unknown_outputs"])


def test_model_parameters():
    text = "parameter real vos = 0;\nparameter real lsb = 0.7e-3 from (0:inf);\nparameter real trim_zero = 31.25;\n"
    assert search_check.model_parameters(text, ["lsb", "trim_zero"]) == {"lsb": 0.7e-3, "trim_zero": 31.25}
    with pytest.raises(MeasureError):
        search_check.model_parameters(text, ["lsb", "vcmp"])
    with pytest.raises(MeasureError):
        search_check.model_parameters("parameter real lsb = 0.7m;\n", ["lsb"])


def test_read_wrdata(tmp_path):
    names = ["a", "b"]
    path = tmp_path / "waves.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, signals = search_check.read_wrdata(path, names)
    assert list(time) == [0, 1e-9]
    assert list(signals["a"]) == [1, 3] and list(signals["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " 0 1 0\n 1 2 1\n", " 0 1 0 2\n 1 x 1 4\n", " 1 1 1 2\n 0 3 0 4\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        search_check.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        search_check.read_wrdata(tmp_path / "none.txt", ["a"])


# the benches themselves

def test_reset_test_passes_on_the_rtl(tmp_path):
    figures = logic_bench.reset_test(tmp_path)
    assert figures["unknown_outputs"] == 0 and figures["reset_value_errors"] == 0
    assert figures["checks"] > 100


def test_reset_test_sees_an_unreset_output(tmp_path):
    source = (ROOT / "rtl/trim_sar.sv").read_text()
    broken = source.replace("      ready    <= 1'b0;\n", "", 1)
    assert broken != source
    rtl = tmp_path / "trim_sar.sv"
    rtl.write_text(broken)
    figures = logic_bench.reset_test(tmp_path, rtl)
    assert figures["unknown_outputs"] > 0


def test_reset_test_without_summary_fails(tmp_path):
    rtl = tmp_path / "trim_sar.sv"
    rtl.write_text((ROOT / "rtl/trim_sar.sv").read_text().replace("endmodule", "initial #5 $finish;\nendmodule"))
    with pytest.raises(MeasureError):
        logic_bench.reset_test(tmp_path, rtl)


def test_one_search_with_the_model(tmp_path):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "ngspice and openvaf must be installed"
    trim = logic_bench.model_trim()
    image = cosim.compile_rtl(tmp_path)
    osdi = cosim.compile_model(tmp_path)
    vos = 4.3 * trim.lsb
    result = cosim.run_search(tmp_path / "search", vos, trim, image, osdi)
    assert result["ready"] and result["cycles"] == 8
    assert result["code"] == search_check.nearest_codes(vos, trim.lsb, trim.zero)[0]


# trim sweep record

def test_model_states_the_trim_equation_of_the_bench():
    source = (ROOT / "model/ldo.va").read_text()
    assert re.search(r"vtrim\s*=\s*lsb\s*\*\s*\(\s*code\s*-\s*trim_zero\s*-\s*0\.5\s*\*\s*halfstep\s*\)", source)
    assert re.search(r"vdiff\s*=.*\+\s*vos\s*\+\s*vtrim", source)


def test_corner_supplies():
    assert trim_sweep.corner_supplies("tt") == (3.0, 1.2)
    assert trim_sweep.corner_supplies("slow") == (2.5, 1.08)
    with pytest.raises(cosim.RunError):
        trim_sweep.corner_supplies("nokit")


def test_parameter_set_from_a_file(tmp_path):
    path = tmp_path / "set.json"
    path.write_text('{"lsb": 8e-4, "trim_zero": 31.25, "vos": 1e-3, "gm1": 4e-5, "clamp_g": 1e-7}')
    name, trim, others, vdd, vddl, source = trim_sweep.parameter_set(f"fast={path}", "unused", tmp_path)
    assert (name, trim.lsb, trim.zero, vdd, vddl) == ("fast", 8e-4, 31.25, 3.6, 1.32)
    assert others == {"gm1": 4e-5}
    assert "clamp_g" in source
    # with the model bench's supply given, the search runs there and not at the corner's vdd
    path.write_text('{"lsb": 8e-4, "trim_zero": 31.25, "vin_dc": 3.594}')
    name, trim, others, vdd, vddl, source = trim_sweep.parameter_set(f"fast={path}", "unused", tmp_path)
    assert (vdd, vddl, others) == (3.594, 1.32, {"vin_dc": 3.594})


@pytest.mark.parametrize("text", ['{"trim_zero": 31.25}', '{"lsb": "0.8m", "trim_zero": 31.25}', "{lsb: 1}", ""])
def test_parameter_set_garbled(tmp_path, text):
    path = tmp_path / "set.json"
    path.write_text(text)
    with pytest.raises(cosim.RunError):
        trim_sweep.parameter_set(f"tt={path}", "unused", tmp_path)


def test_parameter_set_missing_file(tmp_path):
    with pytest.raises(cosim.RunError):
        trim_sweep.parameter_set(f"tt={tmp_path / 'none.json'}", "unused", tmp_path)


def test_sweep_rows():
    trim = logic_bench.Trim(LSB, ZERO)
    found = {"ready": True, "cycles": 9, "settled": True}
    results = [{**found, "code": 26}, {**found, "code": 27}, {"ready": False}, cosim.RunError("stopped here")]
    rows = trim_sweep.rows_of("tt", [5e-3] * 4, results, trim)
    assert [row["status"] for row in rows] == ["ok", "code_miss", "no_ready", "stopped: stopped here"]
    assert rows[0]["residual_lsb"] == "-0.25000" and rows[1]["residual_lsb"] == "0.75000"
    assert rows[0]["nearest_code"] == "26" and rows[0]["search_cycles"] == 9
