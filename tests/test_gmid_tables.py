import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gmid_tables  # noqa: E402

THERMAL = 0.025852


def wrdata_text(vgs, ids, gm, gds, cgg, vth):
    rows = []
    for values in zip(vgs, ids, gm, gds, cgg, vth):
        fields = []
        for value in values:
            fields += [f"{0.0:.6e}", f"{value:.9e}"]
        rows.append(" ".join(fields))
    return "\n".join(rows) + "\n"


def test_weak_inversion_gives_one_over_n_ut():
    vgs = np.linspace(0.1, 0.3, 21)
    n = 1.4
    ids = 1e-12 * np.exp(vgs / (n * THERMAL))
    gm = ids / (n * THERMAL)
    table = gmid_tables.figures(gmid_tables.parse_wrdata(
        wrdata_text(vgs, ids, gm, gm / 100, np.full_like(vgs, 1e-14), np.full_like(vgs, 0.6))), 10.0)
    assert np.allclose(table[:, gmid_tables.COLUMNS.index("gm_id")], 1 / (n * THERMAL), rtol=1e-6)
    assert np.allclose(table[:, gmid_tables.COLUMNS.index("gm_gds")], 100, rtol=1e-6)
    assert np.allclose(table[:, gmid_tables.COLUMNS.index("id_per_w")], ids / 10.0, rtol=1e-6)


def test_square_law_and_transit_frequency():
    vth = 0.5
    vgs = np.linspace(0.6, 1.5, 10)
    ids = 1e-4 * (vgs - vth) ** 2
    gm = 2e-4 * (vgs - vth)
    cgg = np.full_like(vgs, 2e-14)
    table = gmid_tables.figures(gmid_tables.parse_wrdata(
        wrdata_text(vgs, ids, gm, gm / 50, cgg, np.full_like(vgs, vth))), 1.0)
    assert np.allclose(table[:, gmid_tables.COLUMNS.index("gm_id")], 2 / (vgs - vth), rtol=1e-6)
    assert np.allclose(table[:, gmid_tables.COLUMNS.index("ft_hz")], gm / (2 * math.pi * 2e-14), rtol=1e-6)


def test_lookup_on_the_falling_branch_in_either_order():
    vth = 0.5
    vgs = np.linspace(0.6, 1.5, 91)
    gm_id = 2 / (vgs - vth)
    table = np.column_stack([vgs, vgs, gm_id, gm_id, gm_id, gm_id])
    assert gmid_tables.lookup(table, 4.0, "vgs") == pytest.approx(1.0, abs=1e-3)
    assert gmid_tables.lookup(table[::-1], 4.0, "vgs") == pytest.approx(1.0, abs=1e-3)
    assert gmid_tables.lookup(table, 10.0, "vgs") == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(ValueError):
        gmid_tables.lookup(table, 40.0, "vgs")


def test_garbled_sweep_output_fails():
    with pytest.raises(ValueError):
        gmid_tables.parse_wrdata("0 1 2 3\n")
    with pytest.raises(ValueError):
        gmid_tables.parse_wrdata("0 1 0 nan? 0 3 0 4 0 5 0 6\n")
    with pytest.raises(ValueError):
        gmid_tables.parse_wrdata("")


def test_missing_or_wrong_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vgs,id\n0.5,1e-6\n")
    with pytest.raises(ValueError):
        gmid_tables.read_table(path)
    with pytest.raises(FileNotFoundError):
        gmid_tables.read_table(tmp_path / "absent.csv")


def test_no_usable_point_fails():
    zeros = np.zeros(5)
    with pytest.raises(ValueError):
        gmid_tables.figures(gmid_tables.parse_wrdata(
            wrdata_text(np.linspace(0, 1, 5), zeros, zeros, zeros, zeros, zeros)), 10.0)


def test_sweep_of_the_kit_device(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be installed"
    table = gmid_tables.sweep("nmos", 1.0, "tt", tmp_path)
    peak = table[:, gmid_tables.COLUMNS.index("gm_id")].max()
    assert 20 < peak < 40
    assert gmid_tables.lookup(table, 10.0, "vgs") == pytest.approx(0.78, abs=0.05)
