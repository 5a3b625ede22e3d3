import math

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
def rc_delay_ns(tau_ns, ramp_ns=1.0):
    """From the middle of a ramp of ramp_ns to the middle of its response through an RC of tau_ns."""
    def response(t):
        if t <= ramp_ns:
            return (t - tau_ns * (1 - math.exp(-t / tau_ns))) / ramp_ns
        return 1 - tau_ns / ramp_ns * (math.exp(ramp_ns / tau_ns) - 1) * math.exp(-t / tau_ns)
    low, high = 0.0, 20 * tau_ns
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < 0.5 else (low, middle)
    return low - ramp_ns / 2


@pytest.mark.parametrize("out_ns, out_b_ns", [(5, 12), (12, 5)])
def test_delay_is_the_slower_output(root, cases, tmp_path, out_ns, out_b_ns):
    found = run(root, tmp_path, "switching.sp", shifter(cases, out_ns, out_b_ns))
    assert found["polarity_ok"][0] == 1
    # the bench's 5 ns step keeps each crossing within 0.2 ns
    assert found["delay_ns"][0] == pytest.approx(rc_delay_ns(12), abs=0.2)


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


# IOFF AGAINST EACH DEVICE ALONE
# The bench's op gives every node of the buffer in power-down. A second deck holds each device of the
# buffer alone between voltage sources at those nodes. What the supplies and ibias put in leaves by vss,
# through the off devices of each path, so the currents of every device into vss must add up to ioff.
# Summed at the supply nodes instead, a leak through an on device and an off one in series is lost,
# because the node between them is held.
BENCH_NODES = {"vdd": "vdd_dut", "vss": "vss", "inp": "inp", "inn": "vo", "vo": "vo", "vout": "vout",
               "ibias": "ibias", "en_1v8": "en_1v8", "vddl": "vddl_dut"}


def subcircuits(*paths):
    found = {}
    for path in paths:
        name = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                name, found[fields[1]] = fields[1], {"ports": fields[2:], "lines": []}
            elif fields[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["lines"].append(fields)
    return found


def flat_devices(cells, cell, nodes, prefix):
    """Kit devices of cell with every net named as the op prints it."""
    devices = []
    for fields in cells[cell]["lines"]:
        model = next(index for index, field in enumerate(fields) if index and (field.startswith("sky130_fd_pr__") or field in cells))
        local = {port: nodes[port] for port in cells[cell]["ports"]}
        nets = [local.get(net, f"{prefix}{net}") for net in fields[1:model]]
        if fields[model] in cells:
            inner = dict(zip(cells[fields[model]]["ports"], nets))
            devices += flat_devices(cells, fields[model], inner, f"{prefix}{fields[0].lower()}.")
        else:
            devices.append((fields[0], nets, fields[model:]))
    return devices


def test_ioff_against_each_device_alone_at_ff_2v7_hot(root, tmp_path):
    settings = {"corner": "ff", "vdd": 2.7, "temp": 125}
    cells = [root / "cells" / "level_shifter.spice", root / "cells" / "ota_buffer.spice"]
    deck = (root / "benches" / "enable.sp").read_text()
    deck = deck[:deck.index(".control")] + ".param vddl=1.98\n.control\nop\n" \
        "let ioff_na = (i(vsup) + i(vsupl) + i(vref_dut)) * 1e9\nprint ioff_na\nprint all\n.endc\n.end\n"
    voltages = ngspice.run(deck, tmp_path / "bench", includes=cells, **settings)

    devices = flat_devices(subcircuits(*cells), "ota_buffer", BENCH_NODES, "xdut.")
    nets = sorted({net for _, nets, _ in devices for net in nets})
    lines = ["* each device of ota_buffer alone, its nodes held at the bench's power-down op"]
    lines += [f"vn{index} n{index} 0 {voltages[net][0]:.9g}" for index, net in enumerate(nets)]
    number = {net: index for index, net in enumerate(nets)}
    for name, device_nets, rest in devices:
        lines.append(f"x{name}_alone {' '.join(f'n{number[net]}' for net in device_nets)} {' '.join(rest)}")
    lines += [".control", "op", f"let alone_na = i(vn{number['vss']}) * 1e9", "print alone_na", ".endc", ".end"]
    alone = ngspice.run("\n".join(lines) + "\n", tmp_path / "alone", **settings)

    assert len(devices) > 100
    assert 0.5 < alone["alone_na"][0] / voltages["ioff_na"][0] < 2


def test_switching_without_a_crossing_prints_no_delay(root, cases, tmp_path):
    """out_b held at vdd never crosses: polarity_ok reads 0 and the delay is left out, not made up."""
    text = shifter(cases).replace("bout_b out_b vss v = v(vdd) * (1 - v(in_out_b) / 1.8)", "bout_b out_b vss v = v(vdd)")
    # ngspice reports each failed crossing as an error, which the bench lists in may_fail for signoff
    with pytest.raises(ngspice.SimulationError):
        run(root, tmp_path, "switching.sp", text)
    found = ngspice.figures((tmp_path / "run" / "ngspice.log").read_text())
    assert found["polarity_ok"][0] == 0
    assert "delay_ns" not in found
