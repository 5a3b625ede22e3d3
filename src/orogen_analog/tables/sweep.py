import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import benches, ngspice
from . import COLUMNS, FILES, GENERATED

TEMPLATE = "device_sweep.sp.j2"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
GEOMETRIES = [(5, 1), (2.5, 1), (1, 0.5), (0.5, 1), (5, 2), (0.5, 2), (1, 4), (10, 8), (2, 8), (1, 8), (0.5, 8)]
VDS = [0.5, 1.5, 3.0]
CURRENTS_UA = [0.02, 0.05, 0.1, 0.2, 0.3125, 0.5, 1, 1.25, 2.5, 5, 10]
VDD = 3.3
VGS_STEP = 0.001
TRIODE_VGS = [round(0.3 + 0.05 * step, 2) for step in range(55)]
CHECK_VDS = 0.001
CHECK_SPREAD = 0.1
PROBES = ["id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd"]
# logic drive: vddl of the level shifter's corners and every vdd on the gate, half of each vdd on the drain
DRIVE_VGS = [1.62, 1.8, 1.98, 2.7, 3.3, 3.6]
DRIVE_VDS = [1.35, 1.65, 1.8]
DRIVE_SWEEP = (1.62, 3.6, 0.02)
PARALLEL = 2
TRIODE_FILE = "triode.txt"
CHECK_FILE = "triode_check.txt"
DIODE_FILE = "diode.txt"


def saturation_file(vds):
    return f"saturation_{vds:g}.txt"


def drive_file(vds):
    return f"drive_{vds:g}.txt"


def outputs():
    return ([saturation_file(vds) for vds in VDS] + [TRIODE_FILE, CHECK_FILE, DIODE_FILE]
            + [drive_file(vds) for vds in DRIVE_VDS])


def devices():
    found = []
    for kind, model in MODELS.items():
        for index, (w, l) in enumerate(GEOMETRIES, start=1):
            found.append({"name": f"x{kind[0]}{index}", "kind": kind, "model": model, "w": w, "l": l})
    return found


def context():
    return {
        "devices": devices(),
        "parameters": PROBES,
        "vdd": VDD,
        "vgs_step": VGS_STEP,
        "saturation": [{"vds": vds, "file": saturation_file(vds)} for vds in VDS],
        "triode": {
            "sweep": f"{TRIODE_VGS[0]:g} {TRIODE_VGS[-1]:g} 0.05",
            "file": TRIODE_FILE,
            "check_vds": CHECK_VDS,
            "check_file": CHECK_FILE,
            "diode_file": DIODE_FILE,
        },
        "drive": {
            "top": max(DRIVE_VGS),
            "sweep": " ".join(f"{value:g}" for value in DRIVE_SWEEP),
            "runs": [{"vds": vds, "file": drive_file(vds)} for vds in DRIVE_VDS],
        },
    }


def read_columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ngspice.SimulationError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def device_columns(columns, device):
    prefix = f"@m.{device['name']}.m{device['model']}"
    found = {"vgs": columns["v-sweep"]}
    for parameter in PROBES:
        found[parameter] = columns[f"{prefix}[{parameter}]"]
    return found


def node_capacitances(data):
    # The BSIM4 cgg and cdd are intrinsic only. Overlap and the gate-edge junction are added so that each
    # matches the small-signal capacitance of its node with the other terminals grounded, as an AC run gives.
    data["cgg_node"] = [sum(parts) for parts in zip(data["cgg"], data["cgso"], data["cgdo"], data["cgbo"])]
    data["cdd_node"] = [sum(parts) for parts in zip(data["cdd"], data["cgdo"], data["capbd"])]
    return data


def bias_point(data, target, where):
    """Figures where the drain current reaches target, interpolated in log current; None beyond vgs = vdd."""
    current = data["id"]
    if current[0] >= target:
        raise ngspice.SimulationError(f"{where}: {target * 1e6:g} uA is below the current at vgs = 0")
    if current[-1] < target:
        return None
    index = max(index for index, value in enumerate(current) if value < target)
    low, high = current[index], current[index + 1]
    if low <= 0:
        raise ngspice.SimulationError(f"{where}: drain current {low:g} A next to {target * 1e6:g} uA")
    fraction = math.log(target / low) / math.log(high / low)
    names = ["vgs", "vth", "gm", "gds", "cgg_node", "cdd_node"]
    return {name: data[name][index] + fraction * (data[name][index + 1] - data[name][index]) for name in names}


def figure(value):
    return f"{value:.4g}"


def simulate(process, temp, build):
    folder = build / f"{process}_{temp}C"
    # stale output of an earlier run must not pass for this one
    for name in outputs():
        (folder / name).unlink(missing_ok=True)
    deck = benches.render(TEMPLATE, context())
    ngspice.run(deck, folder, corner=process, vdd=VDD, temp=temp)
    return {name: read_columns(folder / name) for name in outputs()}


def saturation_rows(process, temp, results):
    rows = []
    for device in devices():
        for vds in VDS:
            data = node_capacitances(device_columns(results[saturation_file(vds)], device))
            where = f"{device['kind']} W={device['w']} L={device['l']} {process} {temp} C vds={vds:g}"
            for current in CURRENTS_UA:
                point = bias_point(data, current * 1e-6, where)
                # Currents beyond the reach of vgs = vdd get no row, which leaves fingers of 1 um and
                # less without their top currents at some corners.
                if point is None:
                    break
                if point["gm"] <= 0 or point["gds"] <= 0:
                    raise ngspice.SimulationError(f"{where}: gm or gds not positive at {current:g} uA")
                rows.append([
                    device["kind"], process, str(temp), f"{device['w']:g}", f"{device['l']:g}", f"{vds:g}",
                    f"{current:g}", figure(point["vgs"]), figure(point["vth"]), figure(point["gm"] * 1e6),
                    figure(point["gds"] * 1e6), figure(point["cgg_node"] * 1e15), figure(point["cdd_node"] * 1e15),
                ])
    return rows


def triode_rows(process, temp, results):
    rows = []
    for device in devices():
        triode = device_columns(results[TRIODE_FILE], device)
        check = device_columns(results[CHECK_FILE], device)
        diode = device_columns(results[DIODE_FILE], device)
        where = f"{device['kind']} W={device['w']} L={device['l']} {process} {temp} C"
        for sweep in (triode, check, diode):
            found = [round(vgs, 6) for vgs in sweep["vgs"]]
            if found != TRIODE_VGS:
                raise ngspice.SimulationError(f"{where}: triode sweep points {found[:3]}... differ from the table's")
        for index, vgs in enumerate(TRIODE_VGS):
            # The table takes the probe's gds at vds = 0, the channel alone. The ratio id/vds at 1 mV differs by
            # the drain and source diffusion resistance, a few percent at L=1, and reads low below threshold,
            # where id is not yet linear at 1 mV; it only guards the probe against gross error.
            gds = triode["gds"][index]
            if gds <= 0 or abs(check["id"][index] / CHECK_VDS / gds - 1) > CHECK_SPREAD:
                raise ngspice.SimulationError(
                    f"{where}: gds {gds:g} S at vgs = {vgs:g} V, id {check['id'][index]:g} A at {CHECK_VDS:g} V")
            rows.append([
                device["kind"], process, str(temp), f"{device['w']:g}", f"{device['l']:g}", f"{vgs:g}",
                figure(triode["vth"][index]), figure(gds * 1e6), figure(diode["id"][index] * 1e6),
            ])
    return rows


def drive_rows(process, temp, results):
    rows = []
    for device in devices():
        where = f"{device['kind']} W={device['w']} L={device['l']} {process} {temp} C"
        for vds in DRIVE_VDS:
            data = device_columns(results[drive_file(vds)], device)
            points = {round(vgs, 6): index for index, vgs in enumerate(data["vgs"])}
            for vgs in DRIVE_VGS:
                if vgs not in points:
                    raise ngspice.SimulationError(f"{where}: the drive sweep has no point at vgs = {vgs:g} V")
                current = abs(data["id"][points[vgs]])
                if not current > 0:
                    raise ngspice.SimulationError(f"{where}: no drain current at vgs = {vgs:g} V, vds = {vds:g} V")
                rows.append([device["kind"], process, str(temp), f"{device['w']:g}", f"{device['l']:g}",
                             f"{vds:g}", f"{vgs:g}", figure(current * 1e6)])
    return rows


def condition_rows(process, temp, build):
    results = simulate(process, temp, build)
    return saturation_rows(process, temp, results), triode_rows(process, temp, results), drive_rows(process, temp, results)


def write(path, kind, rows):
    lines = [GENERATED, ",".join(COLUMNS[kind])] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orogen_analog.tables.sweep")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent)
    parser.add_argument("--build", type=Path, default=Path("build") / "tables")
    args = parser.parse_args(argv)
    build = args.build.resolve()
    conditions = [(process, temp) for process in PROCESSES for temp in TEMPS]
    try:
        # runs, two at a time
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            found = list(pool.map(lambda condition: condition_rows(*condition, build), conditions))

        # rows, device by device
        saturation = [row for rows, _, _ in found for row in rows]
        triode = [row for _, rows, _ in found for row in rows]
        drive = [row for _, _, rows in found for row in rows]
        for rows in (saturation, triode, drive):
            rows.sort(key=lambda row: list(MODELS).index(row[0]))
    except ngspice.SimulationError as error:
        print(f"orogen_analog.tables.sweep: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for kind, rows in (("saturation", saturation), ("triode", triode), ("drive", drive)):
        path = args.out / FILES[kind]
        write(path, kind, rows)
        print(f"{path} {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
