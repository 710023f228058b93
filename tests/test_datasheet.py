import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
trim_error,tt sample 1,0.8,mV,configured
trim_error,tt sample 2,0.2,mV,configured
trim_error,tt sample 3,0.5,mV,configured
trim_error,slow sample 1,1.4,mV,configured
trim_error,fast sample 1,0.1,mV,configured
psrr_1meg,tt iload=0.01,52.7,dB,configured
psrr_1meg,slow iload=0.01,49.4,dB,configured
"""

ROWS = [
    {"name": "trim_error", "figure": "trim.error_mV", "max": 5, "unit": "mV", "about": "error"},
    {"name": "psrr_1meg", "figure": "psrr.psrr_1meg_dB", "min": 40, "unit": "dB", "about": "rejection"},
]


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_summary_over_corners_and_samples(tmp_path):
    table = {entry["name"]: entry for entry in datasheet.summary(ROWS, datasheet.read_values(write(tmp_path, VALUES)))}
    assert (table["trim_error"]["min"], table["trim_error"]["typ"], table["trim_error"]["max"]) == (0.1, 0.5, 1.4)
    assert table["trim_error"]["samples"] == 3
    assert table["trim_error"]["limit"] == "at most 5"
    assert (table["psrr_1meg"]["min"], table["psrr_1meg"]["max"]) == (49.4, 52.7)
    assert table["psrr_1meg"]["corners"] == "tt, slow"
    assert table["psrr_1meg"]["source"] == "run mode, every block extracted"


def test_summary_in_either_order(tmp_path):
    lines = VALUES.strip().split("\n")
    turned = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    table = {entry["name"]: entry for entry in datasheet.summary(ROWS, datasheet.read_values(write(tmp_path, turned)))}
    assert (table["trim_error"]["min"], table["trim_error"]["typ"], table["trim_error"]["max"]) == (0.1, 0.5, 1.4)
    assert (table["psrr_1meg"]["min"], table["psrr_1meg"]["max"]) == (49.4, 52.7)


def test_corner_names():
    assert datasheet.corner_of("slow iload=0.01") == "slow"
    assert datasheet.corner_of("fast_sample_3") == "fast"
    with pytest.raises(ValueError):
        datasheet.corner_of("slowest iload=0.01")
    with pytest.raises(ValueError):
        datasheet.corner_of("nokit iload=0.01")


def test_missing_or_garbled_values(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\ntrim_error,tt,lots,mV,configured\n"))


def test_columns(tmp_path):
    curve = datasheet.read_columns(write(tmp_path, " frequency  rejection\n 1e3  68.5\n 1e4  66.0\n", "psrr.txt"))
    assert curve == {"frequency": [1e3, 1e4], "rejection": [68.5, 66.0]}
    with pytest.raises(ValueError):
        datasheet.read_columns(write(tmp_path, " frequency  rejection\n 1e3\n", "short.txt"))
    with pytest.raises(ValueError):
        datasheet.read_columns(write(tmp_path, " frequency  rejection\n", "empty.txt"))


def test_unwrapped_phase():
    assert datasheet.unwrapped([170.0, 179.0, -172.0, -150.0]) == [170.0, 179.0, 188.0, 210.0]
    assert datasheet.unwrapped([-170.0, 175.0]) == [-170.0, -185.0]


def run_log(spec, bench, folder, text):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_row_missing_from_values_is_read_from_its_runs(tmp_path):
    # signoff leaves a row out of values.csv when one of its runs gave no value
    run_log(tmp_path, "trim", "tt_sample_1", "trim_code = 31\nerror_mV = 0.8\n")
    run_log(tmp_path, "trim", "slow_sample_1", "error_mV = 1.4\n")
    run_log(tmp_path, "trim", "slow_sample_2", "doAnalyses: TRAN:  Timestep too small\n")
    values = datasheet.read_values(write(tmp_path, VALUES.replace("trim_error", "other_row")))
    table = {entry["name"]: entry for entry in datasheet.summary(ROWS, values, tmp_path)}
    entry = table["trim_error"]
    assert (entry["min"], entry["typ"], entry["max"]) == (0.8, 0.8, 1.4)
    assert entry["silent"] == ["slow sample 2"]
    assert "no value from slow sample 2" in datasheet.corners_text(entry)


def test_row_without_any_value_is_listed_not_skipped(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES.replace("psrr_1meg", "other_row")))
    table = {entry["name"]: entry for entry in datasheet.summary(ROWS, values, tmp_path)}
    assert table["psrr_1meg"]["samples"] == 0
    assert datasheet.corners_text(table["psrr_1meg"]) == "no run gave a value"


def test_runs_outside_the_rows_points_are_left_out(tmp_path):
    run_log(tmp_path, "psrr", "tt_iload_0.01", "psrr_1meg_dB = 52.7\n")
    run_log(tmp_path, "psrr", "tt_iload_0.001", "psrr_1meg_dB = 60.0\n")
    row = dict(ROWS[1], at={"iload": 0.01})
    found, silent = datasheet.from_run_logs(tmp_path, row)
    assert dict(found) == {"tt": [52.7]} and silent == []


@pytest.fixture
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    yield pyplot
    pyplot.close("all")


def step_wave(stop_us, edges_us, low, high):
    """Rows of time and a level that toggles between low and high at each edge."""
    rows = []
    for time_us in range(0, stop_us + 1, 5):
        level = low if sum(time_us >= edge for edge in edges_us) % 2 == 0 else high
        rows.append((time_us * 1e-6, level))
    return rows


def transient_runs(spec, corners=datasheet.CORNERS):
    for corner in corners:
        load = spec / "load_step" / corner
        load.mkdir(parents=True)
        rows = [f"{time:.6e} {1.2 - volts:.6e}" for time, volts in step_wave(420, (20, 220), 0.0, 0.004)]
        (load / "load_step.txt").write_text(" time v(vout)\n" + "\n".join(rows) + "\n")
        line = spec / "line_step" / corner
        line.mkdir(parents=True)
        rows = [f"{time:.6e} {1.2 + (vin - 2.5) * 1e-3:.6e} {vin:.6e}"
                for time, vin in step_wave(240, (25, 135), 2.5, 3.6)]
        (line / "line_step.txt").write_text(" time v(vout) v(vin)\n" + "\n".join(rows) + "\n")


def test_transients_plot(tmp_path, pyplot):
    transient_runs(tmp_path / "spec")
    datasheet.plot_transients(tmp_path / "spec", tmp_path, pyplot)
    assert (tmp_path / "transients.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_transients_need_every_corner(tmp_path, pyplot):
    transient_runs(tmp_path / "spec", ("tt", "slow"))
    with pytest.raises(FileNotFoundError):
        datasheet.plot_transients(tmp_path / "spec", tmp_path, pyplot)
    assert not (tmp_path / "transients.png").exists()


def test_transients_refuse_a_short_row(tmp_path, pyplot):
    transient_runs(tmp_path / "spec")
    path = tmp_path / "spec" / "line_step" / "fast" / "line_step.txt"
    path.write_text(path.read_text() + "2.400000e-04 1.200000e+00\n")
    with pytest.raises(ValueError):
        datasheet.plot_transients(tmp_path / "spec", tmp_path, pyplot)
    assert not (tmp_path / "transients.png").exists()


def noise_runs(spec, corners=datasheet.CORNERS):
    for corner in corners:
        folder = spec / "noise" / corner
        folder.mkdir(parents=True)
        for name, level in (("full", 300.0), ("light", 250.0)):
            rows = [f"{10 ** (1 + step / 20):.6e} {level / (1 + step / 20):.6e}" for step in range(81)]
            (folder / f"noise_{name}.txt").write_text(f" frequency {name}_spectrum\n" + "\n".join(rows) + "\n")


def test_noise_plot(tmp_path, pyplot):
    noise_runs(tmp_path / "spec")
    datasheet.plot_noise(tmp_path / "spec", tmp_path, pyplot)
    assert (tmp_path / "noise.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_noise_needs_both_loads(tmp_path, pyplot):
    noise_runs(tmp_path / "spec")
    (tmp_path / "spec" / "noise" / "slow" / "noise_light.txt").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet.plot_noise(tmp_path / "spec", tmp_path, pyplot)
    assert not (tmp_path / "noise.png").exists()
