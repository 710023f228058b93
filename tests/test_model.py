import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import model_bench  # noqa: E402
from extract import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCIES = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7])


def table_text(frequencies, columns):
    names = ["frequency"]
    rows = [[f"{value:.12e}" for value in frequencies]]
    for name, values in columns.items():
        values = np.asarray(values, dtype=complex)
        names += [name, name]
        rows += [[f"{value.real:.12e}" for value in values], [f"{value.imag:.12e}" for value in values]]
    lines = [" ".join(names)] + [" ".join(row[index] for row in rows) for index in range(len(frequencies))]
    return "\n".join(lines) + "\n"


def single_pole_pair(frequencies, dc_gain, first, second):
    s = 1j * np.asarray(frequencies) / 1.0
    return dc_gain / ((1 + s / first) * (1 + s / second))


# ngspice tables

def test_table_reads_complex_pairs_and_scale():
    table = extract.read_table((CASES / "model_wrdata.txt").read_text())
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert table["v(vout)"][1] == pytest.approx(2e-3 - 4e-4j)
    assert table["i(vo1)"][0] == pytest.approx(-5.6e-5 + 1e-12j)


def test_table_with_a_short_row_fails():
    with pytest.raises(MeasurementError):
        extract.read_table((CASES / "model_wrdata_garbled.txt").read_text())


@pytest.mark.parametrize("text", ["", "frequency v(a) v(a)\n", "frequency v(a) v(a)\n1e3 nan 0\n", "frequency v(a) v(a)\n1e3 x 0\n"])
def test_table_without_numbers_fails(text):
    with pytest.raises(MeasurementError):
        extract.read_table(text)


def test_value_at_a_frequency_not_swept_fails():
    table = extract.read_table(table_text([1e3, 1e4], {"v(a)": [1, 2]}))
    assert extract.at_frequency(table, "v(a)", 1e4) == 2
    with pytest.raises(MeasurementError):
        extract.at_frequency(table, "v(a)", 1e5)
    with pytest.raises(MeasurementError):
        extract.at_frequency(table, "v(b)", 1e3)


# supply rejection

def test_rejection_reads_60_dB_and_interpolates_in_log_frequency():
    frequencies = [1e4, 1e5, 1e6]
    table = extract.read_table(table_text(frequencies, {"v(vin)": [1, 1, 1], "v(vout)": [1e-4, 1e-3, 1e-2j]}))
    assert extract.rejection_db(table, "v(vin)", "v(vout)", 1e5) == pytest.approx(60, abs=1e-9)
    assert extract.rejection_db(table, "v(vin)", "v(vout)", 1e4) == pytest.approx(80, abs=1e-9)
    # halfway in log frequency between 60 dB and 40 dB
    assert extract.rejection_db(table, "v(vin)", "v(vout)", 10 ** 5.5) == pytest.approx(50, abs=1e-9)


def test_rejection_outside_the_sweep_or_with_a_dead_output_fails():
    table = extract.read_table(table_text([1e4, 1e5], {"v(vin)": [1, 1], "v(vout)": [1e-3, 0]}))
    with pytest.raises(MeasurementError):
        extract.rejection_db(table, "v(vin)", "v(vout)", 1e5)
    table = extract.read_table(table_text([1e4, 1e5], {"v(vin)": [1, 1], "v(vout)": [1e-3, 1e-3]}))
    with pytest.raises(MeasurementError):
        extract.rejection_db(table, "v(vin)", "v(vout)", 1e6)


# loop gain

def test_loop_from_closed_loop_gain_recovers_the_loop():
    frequencies = np.logspace(1, 8, 50)
    loop = single_pole_pair(2 * np.pi * frequencies, 1e4, 2 * np.pi * 100, 2 * np.pi * 5e6)
    feedback = 0.5
    forward = loop / feedback
    closed = forward / (1 + forward * feedback)
    assert np.allclose(extract.loop_from_closed(closed, feedback), loop, rtol=1e-9)


def test_two_pole_loop_margin_and_crossover():
    # T = A / ((1 + s/p1)(1 + s/p2)): fu = A p1 / 2 pi below p2, and the margin is 90 - atan(fu/p2)
    frequencies = np.logspace(1, 9, 801)
    p1, p2, gain = 100.0, 1e6, 1e4
    loop = single_pole_pair(frequencies, gain, p1, p2)
    magnitude = lambda f: abs(single_pole_pair(np.array([f]), gain, p1, p2)[0])  # noqa: E731
    low, high = 1e4, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    expected_margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    margin, found = extract.phase_margin(frequencies, loop)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 50 < margin < 60


def test_margin_past_minus_180_is_negative_not_wrapped():
    frequencies = np.logspace(1, 9, 801)
    s = 1j * frequencies
    loop = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    margin, crossover = extract.phase_margin(frequencies, loop)
    assert margin < -20
    assert 1e5 < crossover < 1e7


@pytest.mark.parametrize("early, late", [(-90.0, -150.0), (-150.0, -90.0)])
def test_margin_is_read_at_the_first_fall_in_either_order(early, late):
    # 40 dB falling through 0 dB at 1 kHz, back up to 10 dB at 100 kHz, through 0 dB again at 1 MHz
    frequencies = np.logspace(0, 8, 801)
    magnitude_db = np.interp(np.log10(frequencies), [0, 3, 5, 6, 8], [40, 0, 10, 0, -20])
    phase = np.where(frequencies < 10, 0.0, np.where(frequencies < 1e4, early, late))
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = extract.phase_margin(frequencies, loop)
    assert crossover == pytest.approx(1e3, rel=0.01)
    assert margin == pytest.approx(180 + early, abs=1e-6)


def test_loop_with_the_wrong_sign_or_no_crossing_fails():
    frequencies = np.logspace(1, 9, 200)
    loop = single_pole_pair(frequencies, 1e4, 100, 1e6)
    with pytest.raises(MeasurementError):
        extract.phase_margin(frequencies, -loop)
    with pytest.raises(MeasurementError):
        extract.phase_margin(frequencies, loop * 1e-6)
    with pytest.raises(MeasurementError):
        extract.phase_margin(frequencies, np.full(len(frequencies), 10 + 0j))
    with pytest.raises(MeasurementError):
        extract.phase_margin(frequencies[::-1], loop)


# supply coupling fit

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_supply_coupling_recovers_a_known_admittance_in_either_order(order):
    g, c, k, tau = 4e-9, 4e-14, 6e-21, 1e-7
    points = np.array([1e3, 1e4, 1e5, 1e6])
    s = 2j * np.pi * points
    admittance = g + s * c + s * s * k / (1 + s * tau)
    weights = 1 / np.abs(admittance)
    found = extract.supply_coupling(points[order], admittance[order], weights[order])
    assert found[0] == pytest.approx(g, rel=0.02)
    assert found[1] == pytest.approx(c, rel=0.02)
    assert found[2] == pytest.approx(k, rel=0.05)


def test_supply_coupling_needs_three_points():
    with pytest.raises(MeasurementError):
        extract.supply_coupling([1e3, 1e4], [1e-9, 1e-9], [1, 1])


# parameter extraction from block tables

TRUE = {
    "gm1": 50e-6, "g_out1": 4e-9, "c_ota": 60e-15, "g_rest": 4e-8, "c_rest": 80e-15, "rz": 1.6e6, "cz": 70e-12,
    "cs_gm": 420e-6, "load_g": 480e-6, "cs_gds": 3e-6, "c_gv": 2.1e-12, "c_gg": 0.2e-12, "cgd": 0.25e-12,
    "pass_gm": 0.049, "pass_gds": 370e-6, "cgs_pass": 2e-12, "r_top": 15e3, "r_bot": 15e3,
    "g_inj": 4e-9, "c_inj": 39e-15, "g_fb": -2e-9, "c_fb": 25e-15, "r_vrep": 18e3,
}


def block_tables(true):
    s = 2j * np.pi * FREQUENCIES
    conductance = true["load_g"] + true["cs_gds"]
    c_total = true["c_gv"] + true["c_gg"] + true["cgd"]
    gate_node = conductance + s * c_total
    g_divider = 1 / (true["r_top"] + true["r_bot"])
    zero = np.zeros(len(s))
    common = {"i(vo1)": zero, "i(vo2)": zero, "v(gate)": zero, "i(vstage)": zero, "i(vob)": zero,
              "i(vgb)": zero, "i(voc)": zero, "v(vrep)": zero, "i(vfba)": zero}
    gate_from_out1 = -true["cs_gm"] / gate_node
    tables = {
        "vfba": {**common, "i(vo1)": -true["gm1"] + zero, "i(vob)": -true["pass_gm"] + zero,
                 "i(vgb)": -(true["load_g"] + s * (true["cgs_pass"] + true["cgd"])), "i(voc)": -g_divider + zero,
                 "v(vrep)": true["r_vrep"] + zero},
        "vo1": {**common, "i(vo1)": -(true["g_out1"] + s * true["c_ota"]),
                "i(vob)": -(true["pass_gds"] + g_divider) + zero, "i(vgb)": s * true["cgd"]},
        "vo2": {**common, "i(vo2)": -(true["g_rest"] + s * true["c_rest"] + 1 / (true["rz"] + 1 / (s * true["cz"]))),
                "v(gate)": gate_from_out1},
        "vin": {**common, "i(vo1)": true["g_inj"] + s * true["c_inj"], "v(gate)": (true["load_g"] + s * true["c_gv"]) / gate_node,
                "i(vfba)": true["g_fb"] + s * true["c_fb"]},
    }
    read = {name: extract.read_table(table_text(FREQUENCIES, columns)) for name, columns in tables.items()}
    return {"vfba": read["vfba"], "irep": read["vfba"], "vgb": read["vfba"], "voc": read["vfba"],
            "vo1": read["vo1"], "vob": read["vo1"], "vo2": read["vo2"], "vin": read["vin"]}


def block_op(true):
    vout, divider_current = 1.2, 1.2 / (true["r_top"] + true["r_bot"])
    return {
        # stage2 draws 10 uA of bias and the 6 uA floor; the held pass copy draws 10 mA
        # and 100 uA through the diode load
        "i_vo1": 2e-9, "i_vo2": -2e-9, "i_vmain": -26e-6, "gate_vin_i_vstage": -10e-6,
        "floor_i_vstage": -16e-6, "i_vpb": -0.0101, "i_vob": 0.01 - divider_current,
        "i_voc": -divider_current, "v_fbdc": vout * true["r_bot"] / (true["r_top"] + true["r_bot"]), "v_gate": 2.0,
        "v_vrep": 0.76, "code33_i_vo1": 2e-9 + 0.75e-3 * true["gm1"], "high_fba_i_vo1": -5e-6, "low_fba_i_vo1": 5e-6,
    }


TRANSISTOR = {"out1": 1.09, "gate": 2.0, "vout": 1.2, "fba": 0.6012, "ref": 0.6}


def test_parameters_from_known_block_tables():
    parameters, extras = extract.model_parameters(block_op(TRUE), block_tables(TRUE), 3.0, TRANSISTOR)
    assert parameters["gm1"] == pytest.approx(TRUE["gm1"], rel=1e-6)
    assert parameters["ro1"] == pytest.approx(1 / TRUE["g_out1"], rel=1e-6)
    assert parameters["rz"] == pytest.approx(TRUE["rz"], rel=1e-3)
    assert parameters["cz"] == pytest.approx(TRUE["cz"], rel=1e-3)
    assert parameters["c_out1"] == pytest.approx(TRUE["c_ota"] + TRUE["c_rest"], rel=1e-2)
    assert parameters["leak_g"] == pytest.approx(TRUE["g_rest"], rel=1e-3)
    assert parameters["cs_gm"] == pytest.approx(TRUE["cs_gm"], rel=1e-6)
    assert parameters["load_g"] == pytest.approx(TRUE["load_g"], rel=1e-6)
    assert parameters["cs_gds"] == pytest.approx(TRUE["cs_gds"], rel=1e-4)
    assert parameters["cgs"] == pytest.approx(TRUE["c_gv"], rel=1e-3)
    assert parameters["cgd"] == pytest.approx(TRUE["cgd"], rel=1e-6)
    assert parameters["c_gate"] == pytest.approx(TRUE["c_gg"], rel=1e-2)
    assert parameters["pass_gm"] == pytest.approx(TRUE["pass_gm"], rel=1e-6)
    assert parameters["pass_gds"] == pytest.approx(TRUE["pass_gds"], rel=1e-6)
    assert parameters["r_top"] == pytest.approx(TRUE["r_top"], rel=1e-6)
    assert parameters["r_bot"] == pytest.approx(TRUE["r_bot"], rel=1e-6)
    assert parameters["g1_vin"] == pytest.approx(TRUE["g_inj"], rel=1e-2)
    assert parameters["c1_vin"] == pytest.approx(TRUE["c_inj"], rel=1e-2)
    assert parameters["g_fb_vin"] == pytest.approx(TRUE["g_fb"], rel=1e-2)
    assert parameters["c_fb_vin"] == pytest.approx(TRUE["c_fb"], rel=1e-2)
    assert parameters["lsb"] == pytest.approx(0.75e-3, rel=1e-6)
    assert parameters["cs_id"] == pytest.approx(106e-6, rel=1e-6)
    assert parameters["load_id"] == pytest.approx(100e-6, rel=1e-6)
    assert parameters["i_floor"] == pytest.approx(6e-6, rel=1e-6)
    assert parameters["pass_id"] == pytest.approx(0.01, rel=1e-9)
    assert parameters["i_bias"] == pytest.approx(26e-6, rel=1e-9)
    assert extras["mirror_ratio"] == pytest.approx(100, rel=1e-6)
    assert extras["c_pass_gs"] == pytest.approx(TRUE["cgs_pass"], rel=1e-6)
    # 1.2 mV held at fba, 0.5625 mV of it from the trim at mid code, 0.33 mV from out1 above vrep
    # over the gain, 0.04 mV from the leakage current
    expected = 1.2e-3 - 0.75e-3 * 0.75 + (0.33 * TRUE["g_out1"] + 2e-9) / TRUE["gm1"]
    assert parameters["vos"] == pytest.approx(expected, rel=1e-6)


def test_parameters_with_a_missing_excitation_fail():
    tables = block_tables(TRUE)
    del tables["vin"]
    with pytest.raises(MeasurementError):
        extract.model_parameters(block_op(TRUE), tables, 3.0, TRANSISTOR)


@pytest.mark.parametrize("key, value", [("floor_i_vstage", -4e-6), ("i_vpb", -0.0099)], ids=["floor", "diode"])
def test_parameters_with_a_reversed_stage2_current_fail(key, value):
    op = dict(block_op(TRUE), **{key: value})
    with pytest.raises(MeasurementError):
        extract.model_parameters(op, block_tables(TRUE), 3.0, TRANSISTOR)


def test_parameters_without_the_held_gate_runs_fail():
    op = block_op(TRUE)
    del op["floor_i_vstage"]
    with pytest.raises(MeasurementError):
        extract.model_parameters(op, block_tables(TRUE), 3.0, TRANSISTOR)


def test_parameters_with_a_reversed_gain_fail():
    true = dict(TRUE, gm1=-TRUE["gm1"])
    with pytest.raises(MeasurementError):
        extract.model_parameters(block_op(true), block_tables(true), 3.0, TRANSISTOR)
    true = dict(TRUE, cs_gm=-TRUE["cs_gm"])
    with pytest.raises(MeasurementError):
        extract.model_parameters(block_op(true), block_tables(true), 3.0, TRANSISTOR)


# bench plumbing

def test_header_supply_is_moved_once(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* slow\n.temp -40\n.param vdd=2.5\n.param vddl=1.08\n")
    text = Path(model_bench.header_at(header, 3.6, tmp_path / "point")).read_text()
    assert ".param vdd=3.6\n" in text and ".param vddl=1.08" in text and "2.5" not in text
    header.write_text("* slow\n.param vddl=1.08\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.header_at(header, 3.6, tmp_path / "point")


def test_transistor_deck_is_the_psrr_bench_at_the_load_asked(tmp_path):
    deck = model_bench.transistor_deck("HEADER", "NETLIST", tmp_path, 1e-4, {"vout": 1.2})
    assert deck.splitlines()[1:3] == [".include HEADER", ".include NETLIST"]
    assert ".param iload=0.0001" in deck and ".param iload=1e-2" not in deck
    assert "xcore vin vddl 0 ibias ref clk cal half" in deck
    assert "meas ac psrr_100k_dB" in deck


def test_printed_figures_must_all_be_there():
    text = "psrr_100k_db        =  6.126624e+01\nnoise\n"
    assert model_bench.printed(text, ["psrr_100k_db"]) == {"psrr_100k_db": 61.26624}
    with pytest.raises(model_bench.SimulationError):
        model_bench.printed(text, ["psrr_100k_db", "psrr_1meg_db"])


def test_records_count_failed_points_and_refuse_other_columns(tmp_path):
    for corner, status in [("tt", "measured"), ("slow", "failed: timestep too small")]:
        folder = tmp_path / corner
        folder.mkdir()
        row = {name: "1" for name in model_bench.SWEEP_COLUMNS}
        row.update(corner=corner, status=status)
        (folder / "sweep.csv").write_text(",".join(model_bench.SWEEP_COLUMNS) + "\n" + ",".join(row[name] for name in model_bench.SWEEP_COLUMNS) + "\n")
    out = tmp_path / "record.csv"
    assert model_bench.collect([tmp_path / "tt", tmp_path / "slow"], out, "make model_records") == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("#") and "make model_records" in lines[0]
    assert len(lines) == 4
    assert model_bench.collect([tmp_path / "tt", tmp_path / "fast"], out, "make model_records") == 1
    assert out.read_text().splitlines()[-1].startswith("fast,") and "failed: no" in out.read_text()
    (tmp_path / "tt" / "sweep.csv").write_text("corner,pm\ntt,60\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.collect([tmp_path / "tt"], out, "")


# the model itself

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed to check the model")
    target = tmp_path_factory.mktemp("model") / "ldo.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(target)], check=True, capture_output=True)
    return target


def run_deck(folder, osdi, body, control):
    deck = folder / "check.sp"
    deck.write_text("model check\n" + body + "\n.options reltol=1e-6 vntol=1e-9" + f"\n.control\npre_osdi {osdi}\nset num_threads=1\n" + control + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in text, text
    matches = (model_bench.FIGURE.match(line) for line in text.splitlines())
    return {match.group(1): float(match.group(2)) for match in matches if match}


def instance(cal, trims, model):
    levels = " ".join("high" if bit else "low" for bit in trims)
    return (f"vin vin 0 3.0\nvl vddl 0 1.2\nvref ref 0 0.6\nvlow low 0 0\nvhigh high 0 1.2\n"
            f"iload vout 0 10m\nnldo vin vddl 0 ref vout {'high' if cal else 'low'} low low {levels} out1 vrep dout ldo\n"
            f".model ldo ldo_model {model}\n.nodeset v(vout)=1.2 v(out1)=0.8\n")


def test_model_regulates_to_twice_the_offset_corrected_reference(osdi, tmp_path):
    # mid code with half low leaves 0.75 lsb of trim, so the output sits at 2 (0.6 + 1 mV + 0.75 x 0.8 mV);
    # out1 sits 0.33 V over vrep, 6 uV at the input for a first-stage gain of 56000
    values = run_deck(tmp_path, osdi, instance(False, [1, 0, 0, 0, 0, 0], "vos=1e-3 lsb=0.8e-3 ro1=1e9 leak_g=0"),
                      "op\nlet out = v(vout)\necho \"vout = $&out\"")
    assert values["vout"] == pytest.approx(2 * (0.6 + 1e-3 + 0.75 * 0.8e-3), abs=50e-6)


@pytest.mark.parametrize("vos, high", [(2e-3, True), (-2e-3, False)])
def test_calibration_decision_follows_the_offset_sign(osdi, tmp_path, vos, high):
    # code 32 with half low is 0.75 lsb above balance, far below the 2 mV offset either way
    body = instance(True, [1, 0, 0, 0, 0, 0], f"vos={vos} lsb=0.8e-3") + ".ic v(out1)=0.76\n"
    values = run_deck(tmp_path, osdi, body, "tran 2n 200n\nmeas tran decision find v(dout) at=200n")
    assert (values["decision"] > 0.9) == high
    assert values["decision"] == pytest.approx(1.2 if high else 0, abs=0.05)
