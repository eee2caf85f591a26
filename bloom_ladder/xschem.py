import contextlib
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from bloom_ladder.circuit import TERMINALS

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NET = re.compile(r"[A-Za-z0-9_]+")

# Placement grid of a cell schematic
COLUMN_PITCH = 320
ROW_PITCH = 140
ROWS_PER_COLUMN = 6
COLUMNS_PER_BAND = 8
PORT_X = -400
PORT_PITCH = 40

# Exit status of xschem 3.4 after "Error: undriven node" and unconnected-pin reports
ERC_STATUS = 10

# Cell symbol geometry
SYMBOL_HALF_WIDTH = 100
PIN_LENGTH = 20
PIN_PITCH = 20


class XschemError(RuntimeError):
    pass


class NetlistMismatch(ValueError):
    pass


@dataclasses.dataclass
class Pin:
    name: str
    x: float
    y: float
    direction: str = "inout"


@dataclasses.dataclass
class Element:
    symbol: str  # devices-library reference, such as "devices/vsource.sym"
    name: str
    nets: dict  # symbol pin -> net
    attributes: dict = dataclasses.field(default_factory=dict)


def source(name, plus, minus, value):
    return Element("devices/vsource.sym", name, {"p": plus, "m": minus}, {"value": value})


def resistor(name, plus, minus, value):
    return Element("devices/res.sym", name, {"P": plus, "M": minus}, {"value": value})


def switch(name, plus, minus, control_plus, control_minus, model):
    nets = {"P": plus, "M": minus, "CP": control_plus, "CM": control_minus}
    return Element("devices/switch_ngspice.sym", name, nets, {"model": model})


# LIBRARIES

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set")
    library = pathlib.Path(root) / "sky130A" / "libs.tech" / "xschem"
    if not (library / "xschemrc").is_file():
        raise XschemError(f"no xschemrc under {library}")
    return library


def devices_library():
    candidates = []
    if os.environ.get("XSCHEM_SHAREDIR"):
        candidates.append(pathlib.Path(os.environ["XSCHEM_SHAREDIR"]))
    if executable := shutil.which("xschem"):
        candidates.append(pathlib.Path(executable).resolve().parent.parent / "share" / "xschem")
    for share in candidates:
        if (share / "xschem_library" / "devices" / "vsource.sym").is_file():
            return share / "xschem_library"
    raise XschemError("xschem's devices library was not found (is xschem on PATH?)")


# FILE SYNTAX

def _escape_file(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _quote(value):
    text = str(value)
    if text and re.fullmatch(r"[^\s\"'\\{}=]+", text):
        return text
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _properties(pairs):
    return "{" + _escape_file(" ".join(f"{key}={_quote(value)}" for key, value in pairs)) + "}"


def _number(value):
    return f"{value:.10g}"


def _records(text):
    """Split an xschem file into (tag, fields, blocks) records."""
    records = []
    position = 0
    size = len(text)
    while position < size:
        while position < size and text[position] in " \t\r\n":
            position += 1
        if position >= size:
            break
        tag = text[position]
        position += 1
        fields, blocks = [], []
        while position < size and text[position] != "\n":
            character = text[position]
            if character == "{":
                block = []
                position += 1
                while position < size and text[position] != "}":
                    if text[position] == "\\" and position + 1 < size:
                        block.append(text[position + 1])
                        position += 2
                        continue
                    block.append(text[position])
                    position += 1
                if position >= size:
                    raise ValueError(f"unclosed block in record {tag}")
                position += 1
                blocks.append("".join(block))
            elif character in " \t\r":
                position += 1
            else:
                start = position
                while position < size and text[position] not in " \t\r\n{":
                    position += 1
                fields.append(text[start:position])
        records.append((tag, fields, blocks))
    return records


def _attributes(text):
    found = {}
    position = 0
    size = len(text)
    while position < size:
        while position < size and text[position] in " \t\r\n":
            position += 1
        start = position
        while position < size and text[position] not in "= \t\r\n":
            position += 1
        key = text[start:position]
        if position >= size or text[position] != "=":
            continue
        position += 1
        value = []
        if position < size and text[position] == '"':
            position += 1
            while position < size and text[position] != '"':
                if text[position] == "\\" and position + 1 < size:
                    value.append(text[position + 1])
                    position += 2
                    continue
                value.append(text[position])
                position += 1
            position += 1
        else:
            while position < size and text[position] not in " \t\r\n":
                value.append(text[position])
                position += 1
        if key:
            found.setdefault(key, "".join(value))
    return found


def read_pins(symbol):
    """Pins of an xschem symbol in netlist order, each at the centre of its box."""
    path = pathlib.Path(symbol)
    if not path.is_file():
        raise FileNotFoundError(f"symbol {path} does not exist")
    pins = []
    numbers = []
    for tag, fields, blocks in _records(path.read_text()):
        if tag != "B" or not fields or fields[0] != "5":
            continue
        if len(fields) != 5 or not blocks:
            raise ValueError(f"{path}: unreadable pin record {fields}")
        attributes = _attributes(blocks[0])
        if "name" not in attributes:
            raise ValueError(f"{path}: pin without a name")
        x1, y1, x2, y2 = (float(field) for field in fields[1:])
        pins.append(Pin(attributes["name"], (x1 + x2) / 2, (y1 + y2) / 2, attributes.get("dir", "inout")))
        numbers.append(attributes.get("sim_pinnumber"))
    if not pins:
        raise ValueError(f"{path}: no pins")

    # xschem orders pins by sim_pinnumber only when every pin has one
    if all(number is not None for number in numbers):
        order = sorted(range(len(pins)), key=lambda index: int(numbers[index]))
        pins = [pins[index] for index in order]
    return pins


def transform(x, y, rotation, flip):
    """Symbol coordinates to instance offsets, as xschem rotates (clockwise on screen) after flipping."""
    if flip:
        x = -x
    return {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[rotation % 4]


class _Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net, dx):
        if not NET.fullmatch(net):
            raise ValueError(f"net name {net!r} is not a plain identifier")
        self.labels += 1
        flip = 1 if dx > 0 else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {_number(x)} {_number(y)} 0 {flip} "
                          + _properties([("name", f"l{self.labels}"), ("lab", net)]))

    def place(self, reference, pins, x, y, rotation, flip, pairs, nets):
        """An instance with a net label on every pin; nets maps each pin name to its net."""
        self.lines.append(f"C {{{_escape_file(reference)}}} {_number(x)} {_number(y)} {rotation} {flip} "
                          + _properties(pairs))
        for pin in pins:
            dx, dy = transform(pin.x, pin.y, rotation, flip)
            self.label(x + dx, y + dy, nets[pin.name], dx)

    def text(self, body, x, y, size=0.4):
        self.lines.append(f"T {{{_escape_file(body)}}} {_number(x)} {_number(y)} 0 0 {size} {size} {{}}")

    def write(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(HEADER + "\n".join(self.lines) + "\n")


# SYMBOL

def write_symbol(circuit, path):
    names = [port.name for port in circuit.ports]
    if duplicated := sorted({name for name in names if names.count(name) > 1}):
        raise ValueError(f"{circuit.name}: ports {duplicated} are listed twice")
    left = [port for port in circuit.ports if port.direction == "in"]
    right = [port for port in circuit.ports if port.direction != "in"]
    for port in circuit.ports:
        if port.direction not in ("in", "out", "inout"):
            raise ValueError(f"{circuit.name}: port {port.name} has direction {port.direction!r}")
        if not NET.fullmatch(port.name):
            raise ValueError(f"{circuit.name}: port name {port.name!r} is not a plain identifier")

    rows = max(len(left), len(right), 1)
    top = -PIN_PITCH * ((rows - 1) // 2) - PIN_PITCH
    bottom = top + PIN_PITCH * (rows + 1)
    edge = SYMBOL_HALF_WIDTH
    place = {}
    for side, ports in ((-1, left), (1, right)):
        for row, port in enumerate(ports):
            place[port.name] = (side * (edge + PIN_LENGTH), top + PIN_PITCH * (row + 1))

    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"L 4 {-edge} {top} {edge} {top} {{}}",
        f"L 4 {-edge} {bottom} {edge} {bottom} {{}}",
        f"L 4 {-edge} {top} {-edge} {bottom} {{}}",
        f"L 4 {edge} {top} {edge} {bottom} {{}}",
    ]
    for number, port in enumerate(circuit.ports, 1):
        x, y = place[port.name]
        inner = x - PIN_LENGTH if x > 0 else x + PIN_LENGTH
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port.name} dir={port.direction} sim_pinnumber={number}}}")
        anchor, justify = (inner - 5, 1) if x > 0 else (inner + 5, 0)
        lines.append(f"T {{{port.name}}} {anchor} {y - 5} 0 {justify} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 25} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {-edge} {bottom + 5} 0 0 0.2 0.2 {{}}")

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# SCHEMATIC

def _sizes(device):
    if device.family == "mos":
        return [("L", _number(device.l)), ("W", _number(device.w)), ("nf", device.nf), ("mult", device.mult)]
    if device.family == "res":
        return [("L", _number(device.l)), ("mult", device.mult)]
    return [("W", _number(device.w)), ("L", _number(device.l)), ("MF", device.mult)]


def _kit_pins(device, library, cache):
    if device.model not in cache:
        cache[device.model] = read_pins(library / "sky130_fd_pr" / f"{device.model}.sym")
    pins = cache[device.model]
    names = sorted(pin.name.lower() for pin in pins)
    if names != sorted(TERMINALS[device.family]):
        raise ValueError(f"symbol of {device.model} has pins {names}, the circuit model "
                         f"{sorted(TERMINALS[device.family])}")
    return pins


def write_schematic(circuit, path, library=None, orientation=None):
    """orientation maps a device family to (rotation, flip); every family is upright by default."""
    library = pathlib.Path(library) if library else kit_library()
    orientation = orientation or {}
    sheet = _Sheet()
    cache = {}

    # PORTS
    for number, port in enumerate(circuit.ports, 1):
        if not NET.fullmatch(port.name):
            raise ValueError(f"{circuit.name}: port name {port.name!r} is not a plain identifier")
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}.get(port.direction)
        if kind is None:
            raise ValueError(f"{circuit.name}: port {port.name} has direction {port.direction!r}")
        sheet.lines.append(f"C {{devices/{kind}.sym}} {PORT_X} {PORT_PITCH * number} 0 0 "
                           + _properties([("name", f"p{number}"), ("lab", port.name), ("sim_pinnumber", number)]))

    # DEVICES BY GROUP
    groups = {}
    for device in circuit.devices:
        groups.setdefault(device.group, []).append(device)
    band_height = ROWS_PER_COLUMN * ROW_PITCH + 2 * ROW_PITCH
    column = 0
    for group, members in groups.items():
        for index, device in enumerate(members):
            offset, row = divmod(index, ROWS_PER_COLUMN)
            band, slot = divmod(column + offset, COLUMNS_PER_BAND)
            x, y = slot * COLUMN_PITCH, band * band_height + row * ROW_PITCH
            if index == 0 and group:
                sheet.text(group, x - 60, y - 80)
            pins = _kit_pins(device, library, cache)
            rotation, flip = orientation.get(device.family, (0, 0))
            pairs = [("name", device.prefix + device.name)] + _sizes(device)
            pairs += [("model", device.model), ("spiceprefix", "X")]
            nets = {pin.name: device.nets[pin.name.lower()] for pin in pins}
            sheet.place(f"sky130_fd_pr/{device.model}.sym", pins, x, y, rotation, flip, pairs, nets)
        column += -(-len(members) // ROWS_PER_COLUMN)

    sheet.write(path)


# TESTBENCH

def write_testbench(path, symbol, nets, elements=(), code="", instance="xdut"):
    """nets is a dict port -> net or a list in the symbol's port order. An element given as a tuple
    (name, plus, minus, value) is a voltage source."""
    symbol = pathlib.Path(symbol).resolve()
    pins = read_pins(symbol)
    if not isinstance(nets, dict):
        nets = list(nets)
        if len(nets) != len(pins):
            raise ValueError(f"{len(nets)} nets for the {len(pins)} ports of {symbol.name}")
        nets = {pin.name: net for pin, net in zip(pins, nets)}
    names = [pin.name for pin in pins]
    if unknown := sorted(set(nets) - set(names)):
        raise ValueError(f"{symbol.name} has no ports {unknown}")
    if missing := [name for name in names if name not in nets]:
        raise ValueError(f"ports {missing} of {symbol.name} are not wired")

    sheet = _Sheet()
    sheet.place(str(symbol), pins, 0, 0, 0, 0, [("name", instance)], nets)

    # SOURCES AND LOADS
    library = devices_library()
    row = max(pin.y for pin in pins) + 200
    for index, element in enumerate(elements):
        if isinstance(element, tuple):
            element = source(*element)
        element_pins = read_pins(library / element.symbol)
        names = {pin.name for pin in element_pins}
        if set(element.nets) != names:
            raise ValueError(f"{element.name}: {element.symbol} has pins {sorted(names)}, "
                             f"given {sorted(element.nets)}")
        pairs = [("name", element.name)] + list(element.attributes.items())
        sheet.place(element.symbol, element_pins, index * 200, row, 0, 0, pairs, element.nets)

    # CONTROL
    if code:
        pairs = [("name", "control"), ("only_toplevel", "false"), ("value", code)]
        sheet.lines.append(f"C {{devices/code_shown.sym}} 0 {_number(row + 200)} 0 0 " + _properties(pairs))

    sheet.write(path)


def code_blocks(schematic):
    """Text of every code block placed in a schematic."""
    found = []
    for tag, fields, blocks in _records(pathlib.Path(schematic).read_text()):
        if tag == "C" and blocks and re.search(r"(^|/)code(_shown)?\.sym$", blocks[0]) and len(blocks) > 1:
            found.append(_attributes(blocks[1]).get("value", ""))
    return found


# NETLIST

@contextlib.contextmanager
def _environment():
    environment = dict(os.environ)
    home = environment.get("HOME", "")
    if home and os.path.isdir(home) and os.access(home, os.W_OK):
        # xschem has been seen to exit 1 without a netlist when HOME has no .xschem
        os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
        yield environment
        return
    with tempfile.TemporaryDirectory(prefix="xschem_home_") as scratch:
        os.makedirs(os.path.join(scratch, ".xschem"))
        environment["HOME"] = scratch
        yield environment


def _strip_definitions(text):
    kept = []
    inside = False
    for line in text.splitlines():
        if line.startswith("* expanding"):
            inside = True
        if not inside:
            kept.append(line)
        elif line.lower().startswith(".ends"):
            inside = False
    return "\n".join(kept) + "\n"


def netlist(schematic, out_path, subckt=True, cells=True, check_code=True, erc=True):
    """Netlist a schematic with xschem in batch.

    subckt wraps the top level in .subckt (a cell), otherwise the result is a plain deck. cells=False
    leaves out the definitions of the subcircuits that the deck instantiates. erc=False accepts the
    exit status with which xschem reports unconnected pins and undriven nets."""
    schematic = pathlib.Path(schematic).resolve()
    if not schematic.is_file():
        raise FileNotFoundError(f"schematic {schematic} does not exist")
    # xschem netlists a garbled file as an empty circuit, so the header and records are read first
    source_text = schematic.read_text()
    if not source_text.startswith("v {xschem"):
        raise XschemError(f"{schematic.name} does not start with an xschem header")
    _records(source_text)
    out_path = pathlib.Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)

    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    tcl = "set undo_type memory"
    if subckt:
        tcl += "; set top_is_subckt 1"
    with _environment() as environment, tempfile.TemporaryDirectory(prefix="xschem_log_") as scratch:
        log_path = pathlib.Path(scratch) / "xschem.log"
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit_library() / "xschemrc"),
                   "--tcl", tcl, "-l", str(log_path), "-o", str(out_path.parent), "-N", out_path.name,
                   str(schematic)]
        result = subprocess.run(command, env=environment, cwd=schematic.parent, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        log = "\n".join(part for part in (result.stdout, result.stderr,
                                           log_path.read_text() if log_path.is_file() else "") if part)

    try:
        _check_output(schematic, out_path, result.returncode, log, subckt, check_code, erc)
    except Exception:
        out_path.unlink(missing_ok=True)
        raise
    if not subckt and not cells:
        out_path.write_text(_strip_definitions(out_path.read_text()))
    return out_path


def _check_output(schematic, out_path, status, log, subckt, check_code, erc):
    errors = "\n".join(line for line in log.splitlines() if line.startswith("Error")) or log.strip()
    if status == ERC_STATUS and erc:
        raise XschemError(f"xschem found connection errors in {schematic.name}:\n{errors}")
    if status not in (0, ERC_STATUS):
        raise XschemError(f"xschem exited {status} on {schematic.name}:\n{log.strip()}")
    if not out_path.is_file() or not out_path.read_text().strip():
        raise XschemError(f"xschem wrote no netlist for {schematic.name}:\n{log.strip()}")
    text = out_path.read_text()
    if missing := re.findall(r"^\*\s*(.*IS MISSING.*)$", text, re.MULTILINE):
        raise XschemError(f"{schematic.name}: symbols missing: " + "; ".join(missing))
    elements = [line for line in text.splitlines() if line.strip() and line.lstrip()[0] not in "*.+"]
    if not elements:
        raise XschemError(f"{out_path.name} holds no device or source")
    if subckt and not re.search(rf"^\.subckt {re.escape(schematic.stem)}\b", text, re.MULTILINE | re.IGNORECASE):
        raise XschemError(f"{out_path.name} has no .subckt {schematic.stem}")
    if not subckt:
        if check_code:
            for block in code_blocks(schematic):
                if block not in text:
                    raise XschemError(f"{out_path.name}: a code block was not copied verbatim "
                                      "(xschem expands @name and %name tokens in it)")


# COMPARISON

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def _tokens(line):
    return re.findall(r"(?:[^\s'\"]+|'[^']*'|\"[^\"]*\")+", line)


def read_netlist(text, name):
    """Ports and device lines (name, nets, model, parameters) of .subckt name."""
    ports = None
    devices = []
    for line in _logical_lines(text):
        tokens = _tokens(line)
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports = []
            for token in tokens[2:]:
                if "=" in token:
                    break
                ports.append(token)
            continue
        if ports is None:
            continue
        if head.startswith(".ends"):
            return ports, devices
        if head.startswith("*") or head.startswith("."):
            continue
        model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            devices.append((tokens[0], tokens[1:], None, {}))
            continue
        parameters = {}
        for token in tokens[model + 1:]:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value
        devices.append((tokens[0], tokens[1:model], tokens[model][len("sky130_fd_pr__"):], parameters))
    if ports is None:
        raise NetlistMismatch(f"no .subckt {name} in the netlist")
    raise NetlistMismatch(f".subckt {name} has no .ends")


def _expected(device):
    if device.family == "mos":
        return {"l": device.l, "w": device.w, "nf": device.nf, "mult": device.mult, "m": device.mult}
    if device.family == "res":
        return {"l": device.l, "mult": device.mult, "m": device.mult}
    return {"w": device.w, "l": device.l, "mf": device.mult, "m": device.mult}


def _same(found, wanted):
    try:
        value = float(found)
    except ValueError:
        return False
    return abs(value - wanted) <= 1e-9 * max(1.0, abs(wanted))


def compare(circuit, netlist_path, library=None):
    """Raise NetlistMismatch unless the cell netlist holds exactly the circuit's ports and devices."""
    library = pathlib.Path(library) if library else kit_library()
    path = pathlib.Path(netlist_path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} does not exist")
    ports, lines = read_netlist(path.read_text(), circuit.name)
    problems = []
    wanted_ports = [port.name for port in circuit.ports]
    if ports != wanted_ports:
        problems.append(f"ports {ports}, expected {wanted_ports}")

    expected = {device.prefix.upper() + device.name: device for device in circuit.devices}
    seen = set()
    cache = {}
    for name, nets, model, parameters in lines:
        key = name[1:] if name[:1].upper() == "X" else name
        device = expected.get(key)
        if device is None:
            problems.append(f"{name}: not in the circuit")
            continue
        if key in seen:
            problems.append(f"{name}: appears twice")
            continue
        seen.add(key)
        if model != device.model:
            problems.append(f"{name}: model {model}, expected {device.model}")
            continue
        pins = _kit_pins(device, library, cache)
        if len(nets) != len(pins):
            problems.append(f"{name}: {len(nets)} nets, expected {len(pins)}")
            continue
        for pin, net in zip(pins, nets):
            terminal = pin.name.lower()
            if net != device.nets[terminal]:
                problems.append(f"{name}: {terminal} on {net}, expected {device.nets[terminal]}")
        for size, value in _expected(device).items():
            if size not in parameters:
                problems.append(f"{name}: no {size}")
            elif not _same(parameters[size], value):
                problems.append(f"{name}: {size}={parameters[size]}, expected {value:g}")
    for key in expected:
        if key not in seen:
            problems.append(f"{key}: missing from the netlist")
    if problems:
        raise NetlistMismatch(f"{circuit.name}: schematic netlist differs from the circuit:\n  "
                              + "\n  ".join(problems))


def build_cell(circuit, folder, library=None):
    """Symbol, schematic and checked .subckt netlist of a cell; returns the netlist path."""
    folder = pathlib.Path(folder)
    write_symbol(circuit, folder / f"{circuit.name}.sym")
    write_schematic(circuit, folder / f"{circuit.name}.sch", library=library)
    out = netlist(folder / f"{circuit.name}.sch", folder / f"{circuit.name}.spice", subckt=True)
    compare(circuit, out, library=library)
    return out

