import math

import pytest

from vga24 import gmid


def rows(device, length):
    return sorted((row for row in gmid.load(device) if row["l_um"] == length), key=lambda row: row["vgs"])


def test_tables_match_generator(tmp_path):
    gmid.spice.run(gmid.deck("nmos"), tmp_path, "nmos")
    fresh = tmp_path / "nmos.csv"
    gmid.write(gmid.read(tmp_path / "nmos.txt", "nmos"), fresh)
    assert fresh.read_text() == (gmid.TABLES / "nmos.csv").read_text()


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_shape(device):
    path = gmid.TABLES / f"{device}.csv"
    assert path.read_text().splitlines()[0] == gmid.TITLE
    table = gmid.load(device)
    assert len(table) == len(gmid.LENGTHS_UM) * 51
    assert all(math.isfinite(value) for row in table for value in row.values())
    assert max(row["gm_id"] for row in table) < 1 / 0.02585


def test_lookup_at_a_row():
    row = rows("nmos", 0.13)[25]
    found = gmid.lookup("nmos", 0.13, row["gm_id"])
    for name, value in found.items():
        assert value == pytest.approx(row[name], rel=1e-9), name


def test_lookup_between_rows():
    first, second = rows("pmos", 1.0)[20:22]
    found = gmid.lookup("pmos", 1.0, (first["gm_id"] + second["gm_id"]) / 2)
    assert found["id_w"] == pytest.approx((first["id_w"] + second["id_w"]) / 2, rel=1e-9)
    assert found["vgs"] == pytest.approx((first["vgs"] + second["vgs"]) / 2, rel=1e-9)


def test_device_physics():
    nmos_short = gmid.lookup("nmos", 0.13, 10)
    nmos_long = gmid.lookup("nmos", 1.0, 10)
    pmos_short = gmid.lookup("pmos", 0.13, 10)
    assert nmos_short["ft_ghz"] > 4 * nmos_long["ft_ghz"]
    assert nmos_short["id_w"] > 1.5 * pmos_short["id_w"]
    assert gmid.lookup("nmos", 0.13, 8)["id_w"] > 2 * gmid.lookup("nmos", 0.13, 15)["id_w"]
    assert nmos_long["cgs_w"] > 3 * nmos_short["cgs_w"]


@pytest.mark.parametrize("length, ratio", [(0.13, 40.0), (0.13, 1.0), (0.13, math.nan), (0.3, 10.0)])
def test_lookup_refuses(length, ratio):
    with pytest.raises(ValueError):
        gmid.lookup("nmos", length, ratio)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("nmos", 0.13, 10, folder=tmp_path)
    text = (gmid.TABLES / "nmos.csv").read_text()
    (tmp_path / "nmos.csv").write_text(text.replace("gm_id", "gmid", 1))
    with pytest.raises(ValueError):
        gmid.load("nmos", tmp_path)
    lines = text.splitlines()
    lines[10] = lines[10].replace(",", ",x", 1)
    (tmp_path / "nmos.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        gmid.load("nmos", tmp_path)
