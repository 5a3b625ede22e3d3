import pytest

from orogen_analog import ngspice

SETTINGS = {"corner": "tt", "vdd": 3.3, "temp": 27}


def run(root, tmp_path, bench, standin):
    deck = (root / "benches" / bench).read_text().replace(".control", ".param vddl=1.8\n.control", 1)
    (tmp_path / "standin.spice").write_text(standin)
    return ngspice.run(deck, tmp_path / "run", includes=[tmp_path / "standin.spice"], **SETTINGS)


def shifter(cases, out_ns=5, out_b_ns=5, offset=0.0):
    return (cases / "shifter_standin.spice").read_text().format(out_ns=out_ns, out_b_ns=out_b_ns, offset=offset)


# SWITCHING
@pytest.mark.parametrize("out_ns, out_b_ns", [(5, 12), (12, 5)])
def test_delay_is_the_slower_output(root, cases, tmp_path, out_ns, out_b_ns):
    found = run(root, tmp_path, "switching.sp", shifter(cases, out_ns, out_b_ns))
    assert found["polarity_ok"][0] == 1
    assert found["delay_ns"][0] == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("offset, expected", [(0.09, 1), (0.11, 0)])
def test_polarity_just_either_side_of_the_rail_band(root, cases, tmp_path, offset, expected):
    found = run(root, tmp_path, "switching.sp", shifter(cases, offset=offset))
    assert found["powerup_off"][0] == expected
    assert found["polarity_ok"][0] == expected


def test_switching_without_out_b_fails(root, cases, tmp_path):
    text = shifter(cases).replace(".subckt level_shifter in out out_b", ".subckt level_shifter in out")
    with pytest.raises(ngspice.SimulationError):
        run(root, tmp_path, "switching.sp", text)


# ENABLE
def buffer(cases, vdd_na=30, vddl_na=20, r_kohm=200):
    return (cases / "buffer_standin.spice").read_text().format(vdd_na=vdd_na, vddl_na=vddl_na, r_kohm=r_kohm)


def test_ioff_sums_both_supplies_and_ibias(root, cases, tmp_path):
    """30 nA from vdd, 20 nA from vddl, and the IREF copy pushing ibias towards vdd into 1 Gohm."""
    found = run(root, tmp_path, "enable.sp", buffer(cases))
    assert 50 + 3.0 < found["ioff_na"][0] < 50 + 3.3


@pytest.mark.parametrize("r_kohm", [100, 400])
def test_settle_against_ln_100_rc(root, cases, tmp_path, r_kohm):
    found = run(root, tmp_path, "enable.sp", buffer(cases, r_kohm=r_kohm))
    hand = 4.6052 * r_kohm * 1e3 * 2e-12 * 1e6
    assert found["settle_us"][0] == pytest.approx(hand, rel=0.03)


def test_enable_without_vddl_fails(root, cases, tmp_path):
    text = buffer(cases).replace(" en_1v8 vddl\n", " en_1v8\n", 1)
    with pytest.raises(ngspice.SimulationError):
        run(root, tmp_path, "enable.sp", text)
