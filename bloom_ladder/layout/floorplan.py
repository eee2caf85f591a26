import dataclasses
import pathlib
import tomllib

FLOORPLANS = pathlib.Path(__file__).parent
SIDES = ("west", "east", "south", "north")
DUMMIES = ("ring", "sides", "none")


class FloorplanError(ValueError):
    pass


@dataclasses.dataclass
class MimArray:
    nets: list  # top-plate nets, at most two; the first is wired from the west, the second from the east
    columns: int  # active units in a row
    dummies: str = "ring"  # ring: a dummy row and column on every edge; sides: a dummy column at each end; none
    offset: tuple = (0.0, 0.0)  # um from the south-west corner of the device rows
    shield: bool = False  # ground met3 under the array's own met4 wiring and a ground met4 fence beside each trunk


@dataclasses.dataclass
class Floorplan:
    rows: list  # south to north; each row lists placement groups, west to east
    pairs: list = dataclasses.field(default_factory=list)  # common-centroid groups inside a guard ring
    mim: list = dataclasses.field(default_factory=list)
    digital_side: str = "west"
    channel_tracks: int = 5  # free routing tracks between facing rows
    resistor_piece: float = 20.0  # um, longest straight piece a resistor is cut into
    quiet_nets: list = dataclasses.field(default_factory=list)  # kept apart from digital nets, with the MIM nets
    probes: list = dataclasses.field(default_factory=list)  # internal nets labelled in the top cell for the benches
    digital_nets: list = dataclasses.field(default_factory=list)  # treated as digital besides the digital ports
    moves: dict = dataclasses.field(default_factory=dict)  # device -> row entry, in place of its group's
    shielded_nets: list = dataclasses.field(default_factory=list)  # no other signal wire beside or across them
    ground: str = "VSS"
    supply: str = "VDD"

    @classmethod
    def from_table(cls, table):
        if not isinstance(table, dict):
            raise FloorplanError("the [layout] table is missing or is not a table")
        known = {field.name for field in dataclasses.fields(cls)}
        if unknown := sorted(set(table) - known):
            raise FloorplanError(f"[layout] has unknown keys {unknown}; allowed: {sorted(known)}")
        if "rows" not in table:
            raise FloorplanError("[layout] needs rows, a list of lists of placement groups")
        values = dict(table)
        values["mim"] = [mim_array(entry, index) for index, entry in enumerate(table.get("mim", []))]
        plan = cls(**values)
        plan.check()
        return plan

    @classmethod
    def load(cls, path, key="layout"):
        path = pathlib.Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FloorplanError(f"{path}: {error}") from error
        if key not in data:
            raise FloorplanError(f"{path} has no [{key}] table")
        return cls.from_table(data[key])

    def check(self):
        if not isinstance(self.rows, list) or not self.rows:
            raise FloorplanError("layout.rows must be a non-empty list of rows")
        for index, row in enumerate(self.rows):
            if not isinstance(row, list) or not row or not all(isinstance(group, str) and group for group in row):
                raise FloorplanError(f"layout.rows[{index}] must be a non-empty list of group names")
        groups = [group for row in self.rows for group in row]
        if repeated := sorted({group for group in groups if groups.count(group) > 1}):
            raise FloorplanError(f"layout.rows names groups {repeated} more than once")
        if not all(isinstance(pair, str) for pair in self.pairs):
            raise FloorplanError("layout.pairs must be a list of group names")
        if missing := [pair for pair in self.pairs if pair not in groups]:
            raise FloorplanError(f"layout.pairs {missing} are not in any row")
        if self.digital_side not in SIDES:
            raise FloorplanError(f"layout.digital_side is {self.digital_side!r}; allowed: {list(SIDES)}")
        if not isinstance(self.channel_tracks, int) or not 3 <= self.channel_tracks <= 40:
            raise FloorplanError("layout.channel_tracks must be a whole number from 3 to 40")
        if not isinstance(self.resistor_piece, (int, float)) or not 2.0 <= self.resistor_piece <= 100.0:
            raise FloorplanError("layout.resistor_piece must be from 2 to 100 um")
        for name in ("quiet_nets", "digital_nets", "probes", "shielded_nets"):
            value = getattr(self, name)
            if not isinstance(value, list) or not all(isinstance(net, str) for net in value):
                raise FloorplanError(f"layout.{name} must be a list of net names")
        if repeated := sorted({net for net in self.probes if self.probes.count(net) > 1}):
            raise FloorplanError(f"layout.probes names {repeated} more than once")
        if repeated := sorted({net for net in self.shielded_nets if self.shielded_nets.count(net) > 1}):
            raise FloorplanError(f"layout.shielded_nets names {repeated} more than once")
        if rails := sorted({self.ground, self.supply} & set(self.shielded_nets)):
            raise FloorplanError(f"layout.shielded_nets names the supplies {rails}, which may pass any net")
        if not isinstance(self.moves, dict) or not all(isinstance(value, str) for value in self.moves.values()):
            raise FloorplanError("layout.moves must be a table of device names and row entries")
        if astray := sorted(device for device, entry in self.moves.items() if entry not in groups):
            raise FloorplanError(f"layout.moves sends {astray} to entries that are in no row")
        nets = [net for array in self.mim for net in array.nets]
        if repeated := sorted({net for net in nets if nets.count(net) > 1}):
            raise FloorplanError(f"MIM nets {repeated} are in more than one array")


def floorplan_path(cell):
    return FLOORPLANS / f"{cell}.toml"


def mim_array(entry, index):
    where = f"layout.mim[{index}]"
    if not isinstance(entry, dict):
        raise FloorplanError(f"{where} must be a table")
    if "unit" in entry:
        raise FloorplanError(f"{where}.unit is not taken: the unit is the size of the array's capacitors "
                             f"in the sizing file")
    known = {field.name for field in dataclasses.fields(MimArray)}
    if unknown := sorted(set(entry) - known):
        raise FloorplanError(f"{where} has unknown keys {unknown}; allowed: {sorted(known)}")
    for key in ("nets", "columns"):
        if key not in entry:
            raise FloorplanError(f"{where} needs {key}")
    nets = entry["nets"]
    if not isinstance(nets, list) or not 1 <= len(nets) <= 2 or not all(isinstance(net, str) for net in nets):
        raise FloorplanError(f"{where}.nets must name one or two top-plate nets")
    columns = entry["columns"]
    if not isinstance(columns, int) or not 1 <= columns <= 32:
        raise FloorplanError(f"{where}.columns must be a whole number from 1 to 32")
    dummies = entry.get("dummies", "ring")
    if dummies not in DUMMIES:
        raise FloorplanError(f"{where}.dummies is {dummies!r}; allowed: {list(DUMMIES)}")
    offset = entry.get("offset", [0.0, 0.0])
    if (not isinstance(offset, list) or len(offset) != 2
            or not all(isinstance(value, (int, float)) for value in offset)):
        raise FloorplanError(f"{where}.offset must be [x, y] in um")
    shield = entry.get("shield", False)
    if not isinstance(shield, bool):
        raise FloorplanError(f"{where}.shield must be true or false")
    return MimArray(list(nets), columns, dummies, (float(offset[0]), float(offset[1])), shield)
