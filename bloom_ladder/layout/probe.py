import dataclasses
import pathlib
import re
import tempfile

from .geometry import Box, bounding, merge_components
from .magic import DONE, MagicError, run_magic

CONDUCTORS = {
    "m1": ("metal1", "viali", "via1"),
    "li": ("locali", "viali", "polycont", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "xpolycontact"),
    "m3": ("metal3", "via2", "via3"),
    "m4": ("metal4", "via3", "mimcapcontact"),
}


@dataclasses.dataclass(frozen=True, order=True)
class Variant:
    """One parameter set of a kit device generator; every instance of it shares one cell."""
    model: str
    params: tuple  # (name, value) pairs in the order the generator takes them

    @property
    def generator(self):
        return f"sky130::sky130_fd_pr__{self.model}"

    def arguments(self):
        return " ".join(f"{name} {value}" for name, value in self.params)


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def mos_variant(model, w, l, gate_side):
    top = 1 if gate_side == "top" else 0
    params = (("w", number(w)), ("l", number(l)), ("nf", 1), ("m", 1), ("guard", 0),
              ("topc", top), ("botc", 1 - top))
    return Variant(model, params)


def resistor_variant(model, l):
    return Variant(model, (("l", number(l)), ("m", 1), ("nx", 1), ("guard", 0)))


def mim_variant(model, w, l):
    return Variant(model, (("w", number(w)), ("l", number(l)), ("nx", 1), ("ny", 1)))


@dataclasses.dataclass
class CellShape:
    """Geometry of a generated device cell in its own coordinates."""
    layers: dict  # Magic layer name -> list of Box
    bbox: Box

    def boxes(self, *layers):
        return [box for layer in layers for box in self.layers.get(layer, [])]

    def pieces(self, conductor):
        """Connected pieces of one conductor, each as its bounding box."""
        return [bounding(group) for group in merge_components(self.boxes(*CONDUCTORS[conductor]))]


def parse_mag(text):
    layers = {}
    current = None
    for line in text.splitlines():
        heading = re.fullmatch(r"<< (\S+) >>", line.strip())
        if heading:
            current = heading.group(1)
            continue
        if line.startswith("rect ") and current not in (None, "checkpaint"):
            x1, y1, x2, y2 = (int(field) for field in line.split()[1:5])
            layers.setdefault(current, []).append(Box(x1, y1, x2, y2))
    return layers


def probe_script(variants):
    lines = ["drc off", "snap internal", "load bloom_probe", "box values 0 0 0 0"]
    for index, variant in enumerate(variants):
        lines.append(f"magic::gencell {variant.generator} probe{index} {variant.arguments()}")
        lines.append(f'puts "probe{index} [instance list celldef probe{index}]"')
    lines += ["writeall force", f'puts "{DONE}"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def probe(variants, workdir=None):
    """Draws each variant once in Magic and reads back its geometry."""
    variants = sorted(set(variants))
    if not variants:
        return {}
    with tempfile.TemporaryDirectory(dir=workdir) as scratch:
        scratch = pathlib.Path(scratch)
        script = scratch / "probe.tcl"
        script.write_text(probe_script(variants))
        output = run_magic(script)
        cells = dict(re.findall(r"^(probe\d+) (\S+)$", output, flags=re.M))
        shapes = {}
        for index, variant in enumerate(variants):
            name = cells.get(f"probe{index}")
            path = scratch / f"{name}.mag"
            if name is None or not path.is_file():
                raise MagicError(f"the kit generator drew nothing for {variant.model} {variant.arguments()}")
            layers = parse_mag(path.read_text())
            drawn = [box for layer, boxes in layers.items() if layer != "properties" for box in boxes]
            if not drawn:
                raise MagicError(f"the kit generator drew an empty cell for {variant.model} {variant.arguments()}")
            shapes[variant] = CellShape(layers, bounding(drawn))
        return shapes
