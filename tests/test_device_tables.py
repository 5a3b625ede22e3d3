import pytest

from orogen_analog import tables
from orogen_analog.tables import TableError, sweep


@pytest.fixture(scope="module")
def saturation():
    return tables.load("saturation")


@pytest.fixture(scope="module")
def triode():
    return tables.load("triode")


def test_every_combination_has_its_rows(saturation, triode):
    for device in sweep.MODELS:
        for process in sweep.PROCESSES:
            for temp in sweep.TEMPS:
                for w, l in sweep.GEOMETRIES:
                    vgs = [row["vgs"] for row in triode.groups[(device, process, temp, w, l)]]
                    assert vgs == sweep.TRIODE_VGS
                    for vds in sweep.VDS:
                        currents = [row["id_ua"] for row in saturation.groups[(device, process, temp, w, l, vds)]]
                        # fingers of 2 um and less cannot reach the top currents at every corner with vgs <= 3.3 V
                        least = 8 if w <= 2 else len(sweep.CURRENTS_UA)
                        assert len(currents) >= least
                        assert currents == sweep.CURRENTS_UA[:len(currents)]


def test_nfet_gm_over_id(saturation):
    rows = saturation.groups[("nfet", "tt", 27, 5, 1, 1.5)]
    efficiency = {row["id_ua"]: row["gm_us"] / row["id_ua"] for row in rows}
    assert 10 < efficiency[0.3125] < 35
    # The model's gm/Id rises slightly from 0.02 to 0.3 uA before it falls, so the check starts there.
    falling = [efficiency[current] for current in sweep.CURRENTS_UA if current >= 0.3125]
    assert falling == sorted(falling, reverse=True)


def test_gds_positive(saturation, triode):
    assert all(row["gds_us"] > 0 for row in saturation.rows + triode.rows)


def test_slow_corner_has_higher_threshold(saturation, triode):
    for table in (saturation, triode):
        for key, rows in table.groups.items():
            if key[1] == "ss":
                fast = table.groups[(key[0], "ff") + key[2:]]
                assert rows[0]["vth"] > fast[0]["vth"]


def test_lookup(saturation, triode):
    exact = saturation.at("nfet", "tt", 27, 5, 1, 1.5, 1.25)
    assert exact == next(row for row in saturation.groups[("nfet", "tt", 27, 5, 1, 1.5)] if row["id_ua"] == 1.25)
    low, high = saturation.at("nfet", "tt", 27, 5, 1, 1.5, 1), exact
    middle = saturation.at("nfet", "tt", 27, 5, 1, 1.5, (1 * 1.25) ** 0.5)
    assert middle["vgs"] == pytest.approx((low["vgs"] + high["vgs"]) / 2)
    assert triode.at("pfet", "tt", 27, 1, 8, 1.5)["gds_us"] > triode.at("pfet", "tt", 27, 1, 8, 1.0)["gds_us"]
    with pytest.raises(TableError, match="outside"):
        saturation.at("nfet", "tt", 27, 5, 1, 1.5, 20)
    with pytest.raises(TableError, match="no rows"):
        saturation.at("nfet", "tt", 27, 5, 1, 2.0, 1)


GARBLED = [
    ("nfet,tt,27,5,1,1.5,1,0.8x,0.8,17,0.03,12,1.6", "not a number"),
    ("nfet,tt,27,5,1,1.5,1,0.8,0.8,17,0.03,12", "12 fields"),
    ("nmos,tt,27,5,1,1.5,1,0.8,0.8,17,0.03,12,1.6", "names device"),
]


@pytest.mark.parametrize("row, message", GARBLED)
def test_garbled_table_fails(tmp_path, row, message):
    path = tmp_path / "garbled.csv"
    path.write_text(f"{tables.GENERATED}\n{','.join(tables.COLUMNS['saturation'])}\n{row}\n")
    with pytest.raises(TableError, match=message):
        tables.load("saturation", path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text(f"{','.join(tables.COLUMNS['triode'][:-1])}\nnfet,tt,27,5,1,1.0,0.8,13.6\n")
    with pytest.raises(TableError, match="columns"):
        tables.load("triode", path)


# LOGIC DRIVE
@pytest.fixture(scope="module")
def drive():
    return tables.load("drive")


def test_drive_has_every_point(drive):
    for device in sweep.MODELS:
        for process in sweep.PROCESSES:
            for temp in sweep.TEMPS:
                for w, l in sweep.GEOMETRIES:
                    for vds in sweep.DRIVE_VDS:
                        vgs = [row["vgs"] for row in drive.groups[(device, process, temp, w, l, vds)]]
                        assert vgs == sweep.DRIVE_VGS


def test_drive_rises_with_gate_and_width(drive):
    for rows in drive.groups.values():
        currents = [row["id_ua"] for row in rows]
        assert currents == sorted(currents)
    assert drive.at("nfet", "tt", 27, 5, 1, 1.65, 3.3)["id_ua"] > drive.at("nfet", "tt", 27, 2.5, 1, 1.65, 3.3)["id_ua"]


def test_drive_against_square_law(drive):
    """A 5/1 um nfet at vgs = 3.3 V sits far above threshold, so its current is near k W/L (vgs - vth)^2 / 2,
    with k of some 100 uA/V2 for 11.6 nm of oxide (mobility of a few hundred cm2/Vs), within a factor of 2."""
    current = drive.at("nfet", "tt", 27, 5, 1, 1.65, 3.3)["id_ua"]
    hand = 100 * 5 / 1 * (3.3 - 0.8) ** 2 / 2
    assert 0.5 < current / hand < 2


def test_drive_refuses_an_untabulated_gate_voltage(drive):
    with pytest.raises(TableError, match="not a tabulated point"):
        drive.at("nfet", "tt", 27, 5, 1, 1.65, 2.0)
    with pytest.raises(TableError, match="outside"):
        drive.at("nfet", "tt", 27, 5, 1, 1.65, 1.5)
    with pytest.raises(TableError, match="no rows"):
        drive.at("nfet", "tt", 27, 5, 1, 1.5, 3.3)


def test_kit_sf_corner_has_a_fast_nfet_and_a_slow_pfet(drive):
    """The kit's sf parameters move vth0 of nfet_g5v0d10v5 by -45 mV and of pfet_g5v0d10v5 by -80 mV,
    the opposite of what the name says, so sf and fs have tables of their own."""
    nfet = {process: drive.at("nfet", process, -40, 2.5, 1, 1.8, 1.62)["id_ua"] for process in sweep.PROCESSES}
    pfet = {process: drive.at("pfet", process, -40, 0.5, 2, 1.8, 3.6)["id_ua"] for process in sweep.PROCESSES}
    assert nfet["sf"] > nfet["ff"] > nfet["tt"] > nfet["ss"] > nfet["fs"]
    assert pfet["ff"] > pfet["fs"] > pfet["tt"] > pfet["sf"] > pfet["ss"]
