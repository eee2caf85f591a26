from .magic import DONE

PAINT_ORDER = ("nwell", "psd", "nsd", "psc", "nsc", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4")


def box_text(box):
    return f"{box.x1} {box.y1} {box.x2} {box.y2}"


def paint_lines(items):
    """Paint commands for (layer, box) pairs, grouped by layer in a fixed order."""
    lines = []
    for layer in PAINT_ORDER:
        boxes = sorted({box for item_layer, box in items if item_layer == layer})
        lines += [f"p {layer} {box_text(box)}" for box in boxes]
    unknown = sorted({layer for layer, _ in items} - set(PAINT_ORDER))
    if unknown:
        raise ValueError(f"no paint order for layers {unknown}")
    return lines


def script(layout, gds_path):
    variants = sorted({unit.variant for unit in layout.units})
    lines = ["drc off", "snap internal", "load bloom_devices", "box values 0 0 0 0", "", "# DEVICE CELLS"]
    for index, variant in enumerate(variants):
        lines.append(f"magic::gencell {variant.generator} proto{index} {variant.arguments()}")
        lines.append(f"set cell({index}) [instance list celldef proto{index}]")
    lines += [
        "",
        f"load {layout.name}",
        "proc p {layer x1 y1 x2 y2} {",
        "    box values $x1 $y1 $x2 $y2",
        "    paint $layer",
        "}",
        "proc place {cell name x y} {",
        "    getcell $cell child 0 0 parent $x $y",
        "    identify $name",
        "}",
        "",
        "# DEVICES",
    ]
    number = {variant: index for index, variant in enumerate(variants)}
    for unit in sorted(layout.units, key=lambda unit: unit.name):
        lines.append(f"place $cell({number[unit.variant]}) {unit.name} {unit.x} {unit.y}")

    lines += ["", "# WELLS, TAPS, RINGS, ARRAYS AND ACCESS"]
    lines += paint_lines([(layer, box) for layer, box, _ in layout.shapes])
    lines += ["", "# ROUTING"]
    for net in sorted(layout.wiring):
        if layout.wiring[net]:
            lines.append(f"# {net}")
            lines += paint_lines(layout.wiring[net])

    lines += ["", "# PORTS"]
    for text, layer, box in layout.labels:
        lines += [f"box values {box_text(box)}", f"label {text} c {layer}", "port make"]
    lines += ["", "# PROBED NETS"]
    for text, layer, box in layout.probes:
        lines += [f"box values {box_text(box)}", f"label {text} c {layer}"]
    lines += [
        "",
        "# OUTPUT",
        "select top cell",
        f"gds write {gds_path}",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
