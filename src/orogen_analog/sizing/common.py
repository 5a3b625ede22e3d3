from dataclasses import dataclass

from .. import record, tables

KIT = "sky130"

# NMOS and PMOS process of each corner
PROCESS = {"tt": ("tt", "tt"), "ss": ("ss", "ss"), "ff": ("ff", "ff"), "sf": ("sf", "sf"), "fs": ("fs", "fs")}
TABLE_KIND = {"nmos": "nfet", "pmos": "pfet"}
DRAINS = (0.5, 1.5, 3.0)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddl: float = None


def _read_toml(path):
    return record.read_toml(path, what="limits file", error=SizingError)


def corners(limits):
    found = []
    for entry in _read_toml(limits).get("corner", []):
        try:
            vddl = entry.get("params", {}).get("vddl")
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            None if vddl is None else float(vddl))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise SizingError(f"{limits}: garbled corner {entry!r}") from None
        if corner.process not in PROCESS:
            raise SizingError(f"{limits}: corner {corner.name} has unknown process {corner.process!r}")
        found.append(corner)
    if not found:
        raise SizingError(f"{limits}: no corners")
    return found


def limit(limits, row, bound):
    for spec in _read_toml(limits).get("spec", []):
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise SizingError(f"{limits}: no {bound} for row {row}")


# DEVICE TABLES
class Devices:
    """Operating points of drawn devices, scaled from the tabulated fingers at equal current density."""

    def __init__(self):
        self.saturation = tables.load("saturation")
        self.triode = tables.load("triode")
        self.logic = tables.load("drive")
        self.geometries = {key[3:5] for key in self.saturation.groups}

    def _table_w(self, device):
        if (device.finger_w, device.l) not in self.geometries:
            raise SizingError(f"{device.name}: no tabulated finger of W = {device.finger_w:g} um, L = {device.l:g} um")
        return device.finger_w

    @staticmethod
    def _process(device, corner):
        return PROCESS[corner.process][0 if device.kind == "nmos" else 1]

    def point(self, device, corner, vds, id_ua):
        """gm, gds (S), Cgg, Cdd (F) and vgs of a whole device at id_ua, linear in vds between tabulated drains."""
        if not id_ua > 0:
            raise SizingError(f"{device.name}: current {id_ua:g} uA is not positive")
        table_w = self._table_w(device)
        scale = device.w / table_w
        vds = min(max(vds, DRAINS[0]), DRAINS[-1])
        low = max(d for d in DRAINS if d <= vds)
        high = min(d for d in DRAINS if d >= vds)
        try:
            rows = [self.saturation.at(TABLE_KIND[device.kind], self._process(device, corner), corner.temp,
                                       table_w, device.l, drain, id_ua / scale) for drain in (low, high)]
        except tables.TableError as error:
            raise SizingError(f"{device.name} at {corner.name}: {error}") from None
        fraction = 0.0 if high == low else (vds - low) / (high - low)

        def mix(name):
            return rows[0][name] + fraction * (rows[1][name] - rows[0][name])

        return {
            "vgs": mix("vgs"),
            "gm": mix("gm_us") * 1e-6 * scale, "gds": mix("gds_us") * 1e-6 * scale,
            "cgg": mix("cgg_ff") * 1e-15 * scale, "cdd": mix("cdd_ff") * 1e-15 * scale,
        }

    def settled(self, device, corner, id_ua):
        """A diode: its drain sits at its own gate voltage."""
        first = self.point(device, corner, 1.0, id_ua)
        return self.point(device, corner, first["vgs"], id_ua)

    def _triode(self, device, corner, vgs):
        table_w = self._table_w(device)
        try:
            return self.triode.at(TABLE_KIND[device.kind], self._process(device, corner), corner.temp,
                                  table_w, device.l, vgs), device.w / table_w
        except tables.TableError as error:
            raise SizingError(f"{device.name} at {corner.name}: {error}") from None

    def diode_vgs(self, device, corner, id_ua):
        low, high = 0.3, 3.0
        current = lambda vgs: self._triode(device, corner, vgs)[0]["id_diode_ua"] * self._triode(device, corner, vgs)[1]
        if not current(low) <= id_ua <= current(high):
            raise SizingError(f"{device.name}: {id_ua:g} uA is outside its diode table at {corner.name}")
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if current(middle) < id_ua else (low, middle)
        return (low + high) / 2

    def drive(self, device, corner, vds, vgs):
        """Drain current (uA) of a whole device at a tabulated gate and drain voltage."""
        table_w = self._table_w(device)
        try:
            row = self.logic.at(TABLE_KIND[device.kind], self._process(device, corner), corner.temp,
                                table_w, device.l, vds, vgs)
        except tables.TableError as error:
            raise SizingError(f"{device.name} at {corner.name}: {error}") from None
        return row["id_ua"] * device.w / table_w

    def channel_conductance(self, device, corner, vgs):
        point, scale = self._triode(device, corner, vgs)
        return point["gds_us"] * 1e-6 * scale
