"""Transistor-level circuit description shared by the schematic, layout and bench writers."""

import dataclasses
import re

# Terminal order of each device family, as the kit's SPICE models and xschem symbols take them
TERMINALS = {
    "mos": ("d", "g", "s", "b"),
    "res": ("p", "m", "b"),
    "cap": ("c0", "c1"),
}

MODELS = {
    "nfet_01v8": "mos",
    "pfet_01v8": "mos",
    "nfet_01v8_lvt": "mos",
    "pfet_01v8_lvt": "mos",
    "res_high_po_0p35": "res",
    "res_high_po_0p69": "res",
    "res_high_po_1p41": "res",
    "res_xhigh_po_0p35": "res",
    "res_xhigh_po_0p69": "res",
    "res_xhigh_po_1p41": "res",
    "cap_mim_m3_1": "cap",
}

# um; the kit draws each of these models at one fixed width
RESISTOR_WIDTH = {
    "res_high_po_0p35": 0.35,
    "res_high_po_0p69": 0.69,
    "res_high_po_1p41": 1.41,
    "res_xhigh_po_0p35": 0.35,
    "res_xhigh_po_0p69": 0.69,
    "res_xhigh_po_1p41": 1.41,
}


@dataclasses.dataclass
class Device:
    name: str  # instance name without the SPICE prefix
    model: str  # kit model without the sky130_fd_pr__ prefix
    nets: dict  # terminal -> net
    w: float = 1.0  # um; total width for a MOS, plate width for a MIM
    l: float = 1.0  # um
    nf: int = 1
    mult: int = 1
    group: str = ""  # placement group, dotted path such as "cmp_main.pair_n"

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"device {self.name}: unknown model {self.model}")
        wanted = TERMINALS[self.family]
        if tuple(self.nets) != wanted:
            raise ValueError(f"device {self.name}: terminals {tuple(self.nets)} should be {wanted}")
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", self.name):
            raise ValueError(f"device name {self.name!r} is not a plain identifier")

    @property
    def family(self):
        return MODELS[self.model]

    @property
    def prefix(self):
        return {"mos": "M", "res": "R", "cap": "C"}[self.family]

    def spice(self):
        nets = " ".join(self.nets.values())
        if self.family == "mos":
            size = f"L={self.l:g} W={self.w:g} nf={self.nf} m={self.mult}"
        elif self.family == "res":
            size = f"L={self.l:g} mult={self.mult} m={self.mult}"
        else:
            size = f"W={self.w:g} L={self.l:g} MF={self.mult} m={self.mult}"
        return f"X{self.prefix}{self.name} {nets} sky130_fd_pr__{self.model} {size}"


@dataclasses.dataclass
class Port:
    name: str
    direction: str  # in, out, inout
    kind: str = "digital"  # supply, analog, digital


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)
    notes: dict = dataclasses.field(default_factory=dict)  # figures the generators and benches carry, such as k_programmed

    def add(self, name, model, nets, **size):
        family = MODELS[model]
        device = Device(name, model, dict(zip(TERMINALS[family], nets)), **size)
        if any(other.name == name for other in self.devices):
            raise ValueError(f"device {name} is defined twice")
        self.devices.append(device)
        return device

    def nets(self):
        found = {}
        for device in self.devices:
            for net in device.nets.values():
                found.setdefault(net, []).append(device.name)
        return found

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def check(self):
        """Every port is used, and no internal net has a single terminal."""
        nets = self.nets()
        names = [port.name for port in self.ports]
        if missing := [name for name in names if name not in nets]:
            raise ValueError(f"{self.name}: ports {missing} reach no device")
        lonely = [net for net, users in nets.items() if len(users) == 1 and net not in names]
        if lonely:
            raise ValueError(f"{self.name}: nets {lonely} reach only one terminal")

    def spice(self):
        lines = [f".subckt {self.name} " + " ".join(port.name for port in self.ports)]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
