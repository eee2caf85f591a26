import itertools
import os
import re
import shutil
import subprocess

import pytest

from bloom_ladder import xschem
from bloom_ladder.circuit import MODELS, RESISTOR_WIDTH, Circuit, Port


@pytest.fixture(autouse=True)
def empty_home(tmp_path_factory, monkeypatch):
    home = tmp_path_factory.mktemp("home")
    monkeypatch.setenv("HOME", str(home))
    return home


def small_cell(name="mixed_cell"):
    cell = Circuit(name, [
        Port("VDD", "inout", "supply"),
        Port("VSS", "inout", "supply"),
        Port("IN", "in", "analog"),
        Port("OUT", "out", "digital"),
        Port("VC", "inout", "analog"),
    ])
    cell.add("n1", "nfet_01v8", ["OUT", "IN", "VSS", "VSS"], w=2, l=0.15, nf=2, group="stage.n")
    cell.add("p1", "pfet_01v8", ["OUT", "IN", "VDD", "VDD"], w=4.2, l=0.15, nf=2, mult=2, group="stage.p")
    cell.add("n2", "nfet_01v8_lvt", ["mid", "OUT", "VSS", "VSS"], w=1.5, l=0.5, group="pair")
    cell.add("p2", "pfet_01v8_lvt", ["mid", "OUT", "VDD", "VDD"], w=3.25, l=0.35, group="pair")
    cell.add("r1", "res_xhigh_po_0p35", ["VC", "mid", "VSS"], l=7.5, group="bias")
    cell.add("r2", "res_xhigh_po_0p69", ["VC", "IN", "VSS"], l=4.14, mult=2, group="bias")
    cell.add("r3", "res_xhigh_po_1p41", ["VDD", "VC", "VSS"], l=2.82, group="bias")
    cell.add("c1", "cap_mim_m3_1", ["VC", "VSS"], w=5, l=5.5, mult=3, group="caps")
    cell.check()
    return cell


def built(tmp_path, cell, erc=True, **options):
    xschem.write_symbol(cell, tmp_path / f"{cell.name}.sym")
    xschem.write_schematic(cell, tmp_path / f"{cell.name}.sch", **options)
    return xschem.netlist(tmp_path / f"{cell.name}.sch", tmp_path / f"{cell.name}.spice", erc=erc)


# ROUND TRIP

def test_round_trip_matches_circuit(tmp_path):
    cell = small_cell()
    out = xschem.build_cell(cell, tmp_path)
    text = out.read_text()
    assert re.search(r"^\.subckt mixed_cell VDD VSS IN OUT VC$", text, re.MULTILINE)
    ports, devices = xschem.read_netlist(text, "mixed_cell")
    assert len(devices) == len(cell.devices)


@pytest.mark.parametrize("model", sorted(model for model, family in MODELS.items() if family == "res"))
def test_every_resistor_model_round_trips(tmp_path, model):
    cell = Circuit("resistor_cell", [Port("VDD", "inout", "supply"), Port("VSS", "inout", "supply")])
    cell.add("r1", model, ["VDD", "mid", "VSS"], w=RESISTOR_WIDTH[model], l=20.5, group="chain")
    cell.add("r2", model, ["mid", "VSS", "VSS"], l=12, mult=2, group="chain")
    out = xschem.build_cell(cell, tmp_path)
    assert f"C {{sky130_fd_pr/{model}.sym}}" in (tmp_path / "resistor_cell.sch").read_text()
    assert re.search(rf"^XRr1 (\S+ ){{3}}sky130_fd_pr__{model} L=20.5 mult=1 m=1$", out.read_text(), re.MULTILINE)
    cell.device("r2").model = "res_xhigh_po_0p35" if model.startswith("res_high") else "res_high_po_0p35"
    with pytest.raises(xschem.NetlistMismatch, match=f"model {model}"):
        xschem.compare(cell, out)


@pytest.mark.parametrize("rotation,flip", list(itertools.product(range(4), range(2))))
def test_round_trip_in_every_orientation(tmp_path, rotation, flip):
    cell = small_cell()
    orientation = {family: (rotation, flip) for family in ("mos", "res", "cap")}
    out = built(tmp_path, cell, orientation=orientation)
    xschem.compare(cell, out)


def test_rotation_error_in_geometry_is_caught(tmp_path, monkeypatch):
    right = xschem.transform

    def mirrored(x, y, rotation, flip):
        return right(x, y, (rotation + 2) % 4 if rotation % 2 else rotation, flip)

    monkeypatch.setattr(xschem, "transform", mirrored)
    cell = small_cell()
    orientation = {"mos": (1, 0), "res": (3, 0), "cap": (0, 0)}
    with pytest.raises(xschem.XschemError, match="undriven"):
        built(tmp_path, cell, orientation=orientation)
    out = built(tmp_path, cell, erc=False, orientation=orientation)
    with pytest.raises(xschem.NetlistMismatch, match="Mn1: d on net"):
        xschem.compare(cell, out)


def test_label_off_its_pin_is_caught(tmp_path):
    cell = small_cell()
    xschem.write_symbol(cell, tmp_path / "mixed_cell.sym")
    xschem.write_schematic(cell, tmp_path / "mixed_cell.sch")
    sheet = tmp_path / "mixed_cell.sch"
    lines = sheet.read_text().splitlines()
    gate = next(index for index, line in enumerate(lines)
                if line.startswith("C {devices/lab_pin.sym}") and "lab=IN}" in line)
    fields = lines[gate].split()
    fields[2] = str(float(fields[2]) - 10)
    lines[gate] = " ".join(fields)
    sheet.write_text("\n".join(lines) + "\n")
    with pytest.raises(xschem.XschemError, match="undriven"):
        xschem.netlist(sheet, tmp_path / "mixed_cell.spice")
    out = xschem.netlist(sheet, tmp_path / "mixed_cell.spice", erc=False)
    with pytest.raises(xschem.NetlistMismatch, match="g on net"):
        xschem.compare(cell, out)


def test_wrong_net_is_caught(tmp_path):
    cell = small_cell()
    out = built(tmp_path, cell)
    cell.device("r1").nets["m"] = "VDD"
    with pytest.raises(xschem.NetlistMismatch, match="Rr1: m on mid, expected VDD"):
        xschem.compare(cell, out)


def test_extra_and_missing_devices_are_caught(tmp_path):
    cell = small_cell()
    out = built(tmp_path, cell)
    cell.add("n9", "nfet_01v8", ["OUT", "IN", "VSS", "VSS"])
    with pytest.raises(xschem.NetlistMismatch, match="Mn9: missing"):
        xschem.compare(cell, out)
    fewer = small_cell()
    fewer.devices = [device for device in fewer.devices if device.name != "c1"]
    with pytest.raises(xschem.NetlistMismatch, match="XCc1: not in the circuit"):
        xschem.compare(fewer, out)


def test_model_and_port_order_are_compared(tmp_path):
    cell = small_cell()
    out = built(tmp_path, cell)
    cell.device("n2").model = "nfet_01v8"
    with pytest.raises(xschem.NetlistMismatch, match="model nfet_01v8_lvt"):
        xschem.compare(cell, out)
    swapped = small_cell()
    swapped.ports[0], swapped.ports[1] = swapped.ports[1], swapped.ports[0]
    with pytest.raises(xschem.NetlistMismatch, match="ports"):
        xschem.compare(swapped, out)


@pytest.mark.parametrize("written,passes", [("4.200000004", True), ("4.199999996", True),
                                             ("4.200000005", False), ("4.199999995", False)])
def test_size_tolerance_edge(tmp_path, written, passes):
    cell = small_cell()
    out = built(tmp_path, cell)
    text = out.read_text()
    assert "L=0.15 W=4.2 " in text
    out.write_text(text.replace("L=0.15 W=4.2 ", f"L=0.15 W={written} "))
    if passes:
        xschem.compare(cell, out)
    else:
        with pytest.raises(xschem.NetlistMismatch, match="w=" + re.escape(written)):
            xschem.compare(cell, out)


@pytest.mark.parametrize("size,edit", [("mult", ("mult=2 m=2", "mult=3 m=2")), ("m", ("mult=2 m=2", "mult=2 m=1")),
                                       ("mf", ("MF=3", "MF=2")), ("nf", ("nf=2", "nf=1"))])
def test_each_size_is_compared(tmp_path, size, edit):
    cell = small_cell()
    out = built(tmp_path, cell)
    text = out.read_text()
    assert edit[0] in text
    out.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(xschem.NetlistMismatch, match=f" {size}="):
        xschem.compare(cell, out)


def test_size_that_is_not_a_number_fails(tmp_path):
    cell = small_cell()
    out = built(tmp_path, cell)
    out.write_text(out.read_text().replace("W=5 L=5.5", "W=five L=5.5"))
    with pytest.raises(xschem.NetlistMismatch, match="w=five"):
        xschem.compare(cell, out)


def test_large_cell_wraps_without_overlap(tmp_path):
    ports = [Port("VDD", "inout", "supply"), Port("VSS", "inout", "supply")]
    cell = Circuit("wide_cell", ports)
    sizes = [xschem.ROWS_PER_COLUMN, xschem.ROWS_PER_COLUMN + 1] + [1] * xschem.COLUMNS_PER_BAND
    count = 0
    for group, size in enumerate(sizes):
        for _ in range(size):
            count += 1
            cell.add(f"n{count}", "nfet_01v8", [f"d{count}", "VDD", "VSS", "VSS"], group=f"g{group}")
            cell.add(f"r{count}", "res_xhigh_po_0p35", [f"d{count}", "VDD", "VSS"], l=2, group=f"g{group}")
    out = built(tmp_path, cell)
    xschem.compare(cell, out)
    places = [tuple(line.split()[2:4]) for line in (tmp_path / "wide_cell.sch").read_text().splitlines()
              if line.startswith("C {sky130_fd_pr/")]
    assert len(places) == len(set(places)) == len(cell.devices)
    assert max(float(y) for x, y in places) > xschem.ROWS_PER_COLUMN * xschem.ROW_PITCH
    assert max(float(x) for x, y in places) == (xschem.COLUMNS_PER_BAND - 1) * xschem.COLUMN_PITCH


def test_duplicated_port_fails(tmp_path):
    cell = Circuit("twice", [Port("A", "in"), Port("A", "out")])
    with pytest.raises(ValueError, match="listed twice"):
        xschem.write_symbol(cell, tmp_path / "twice.sym")


# MISSING AND GARBLED INPUTS

def test_missing_kit_symbol_fails(tmp_path):
    library = tmp_path / "library"
    (library / "sky130_fd_pr").mkdir(parents=True)
    kit = xschem.kit_library() / "sky130_fd_pr"
    for model in ("nfet_01v8", "pfet_01v8"):
        shutil.copy(kit / f"{model}.sym", library / "sky130_fd_pr")
    with pytest.raises(FileNotFoundError, match="nfet_01v8_lvt.sym"):
        xschem.write_schematic(small_cell(), tmp_path / "mixed_cell.sch", library=library)


def test_netlist_with_unknown_symbol_fails(tmp_path):
    cell = small_cell()
    xschem.write_schematic(cell, tmp_path / "mixed_cell.sch")
    sheet = tmp_path / "mixed_cell.sch"
    sheet.write_text(sheet.read_text().replace("sky130_fd_pr/cap_mim_m3_1.sym", "sky130_fd_pr/cap_mim_m9_1.sym"))
    with pytest.raises(xschem.XschemError, match="IS MISSING"):
        xschem.netlist(sheet, tmp_path / "mixed_cell.spice")
    assert not (tmp_path / "mixed_cell.spice").exists()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        xschem.netlist(tmp_path / "absent.sch", tmp_path / "absent.spice")


@pytest.mark.parametrize("content", ["this is not\n{ a schematic\n", "v {xschem version=3.4.5\nC {devices/res.sym 0 0"])
def test_garbled_schematic_fails(tmp_path, content):
    sheet = tmp_path / "garbled.sch"
    sheet.write_text(content)
    with pytest.raises((xschem.XschemError, ValueError)):
        xschem.netlist(sheet, tmp_path / "garbled.spice")


def test_schematic_without_devices_fails(tmp_path):
    sheet = tmp_path / "hollow.sch"
    sheet.write_text(xschem.HEADER)
    with pytest.raises(xschem.XschemError, match="no device"):
        xschem.netlist(sheet, tmp_path / "hollow.spice")


def test_stale_netlist_is_not_reused(tmp_path):
    cell = small_cell()
    out = built(tmp_path, cell)
    sheet = tmp_path / "mixed_cell.sch"
    sheet.write_text(sheet.read_text().replace("sky130_fd_pr/cap_mim_m3_1.sym", "sky130_fd_pr/none.sym"))
    with pytest.raises(xschem.XschemError):
        xschem.netlist(sheet, out)
    assert not out.exists()


@pytest.mark.parametrize("text,message", [
    ("* nothing\n", "no .subckt mixed_cell"),
    (".subckt mixed_cell VDD VSS IN OUT VC\nXMn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15\n", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(xschem.NetlistMismatch, match=message):
        xschem.compare(small_cell(), path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        xschem.compare(small_cell(), tmp_path / "absent.spice")


@pytest.mark.parametrize("content,message", [
    ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit}\n", "no pins"),
    ("v {xschem version=3.4.5}\nB 5 0 0 1 1 {name=A\n", "unclosed"),
    ("v {xschem version=3.4.5}\nB 5 0 0 1 {name=A}\n", "unreadable"),
    ("v {xschem version=3.4.5}\nB 5 0 0 1 1 {dir=in}\n", "without a name"),
])
def test_garbled_symbol_fails(tmp_path, content, message):
    path = tmp_path / "bad.sym"
    path.write_text(content)
    with pytest.raises(ValueError, match=message):
        xschem.read_pins(path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    cell = small_cell()
    xschem.write_schematic(cell, tmp_path / "mixed_cell.sch")
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    with pytest.raises(xschem.XschemError, match="not on PATH"):
        xschem.netlist(tmp_path / "mixed_cell.sch", tmp_path / "mixed_cell.spice")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(xschem.XschemError, match="PDK_ROOT"):
        xschem.write_schematic(small_cell(), tmp_path / "mixed_cell.sch")


def test_net_name_that_xschem_would_read_as_a_bus_fails(tmp_path):
    cell = small_cell()
    cell.device("r1").nets["m"] = "tap[3]"
    with pytest.raises(ValueError, match="tap"):
        xschem.write_schematic(cell, tmp_path / "mixed_cell.sch")


# HOME

@pytest.mark.parametrize("home", ["unset", "empty string", "absent folder"])
def test_netlist_without_a_usable_home(tmp_path, monkeypatch, home):
    if home == "unset":
        monkeypatch.delenv("HOME")
    elif home == "empty string":
        monkeypatch.setenv("HOME", "")
    else:
        monkeypatch.setenv("HOME", str(tmp_path / "nowhere"))
    cell = small_cell()
    xschem.compare(cell, built(tmp_path, cell))
    assert not (tmp_path / "nowhere").exists()


def test_empty_home_gets_its_xschem_folder(tmp_path, empty_home):
    assert not any(empty_home.iterdir())
    cell = small_cell()
    xschem.compare(cell, built(tmp_path, cell))
    assert (empty_home / ".xschem").is_dir()


# SYMBOL

@pytest.mark.parametrize("inputs,outputs", [(3, 1), (1, 3)])
def test_symbol_pins_sit_outside_the_box_in_port_order(tmp_path, inputs, outputs):
    ports = [Port(f"I{index}", "in") for index in range(inputs)]
    ports += [Port(f"O{index}", "out") for index in range(outputs)]
    ports.insert(1, ports.pop())
    cell = Circuit("sided", ports)
    xschem.write_symbol(cell, tmp_path / "sided.sym")
    pins = xschem.read_pins(tmp_path / "sided.sym")
    assert [pin.name for pin in pins] == [port.name for port in ports]
    edges = [line.split() for line in (tmp_path / "sided.sym").read_text().splitlines() if line.startswith("L 4")]
    heights = [float(y) for fields in edges if fields[2] == fields[4] for y in (fields[3], fields[5])]
    top, bottom = min(heights), max(heights)
    for pin in pins:
        assert top < pin.y < bottom
        assert abs(pin.x) == xschem.SYMBOL_HALF_WIDTH + xschem.PIN_LENGTH
        assert (pin.x < 0) == pin.name.startswith("I")
    assert len({(pin.x, pin.y) for pin in pins}) == len(pins)


def test_bad_port_direction_fails(tmp_path):
    cell = Circuit("odd", [Port("A", "bidirectional")])
    with pytest.raises(ValueError, match="direction"):
        xschem.write_symbol(cell, tmp_path / "odd.sym")


@pytest.mark.parametrize("numbers,order", [
    (("2", "1"), ["B", "A"]),
    (("1", "2"), ["A", "B"]),
    ((None, "0"), ["A", "B"]),
])
def test_pin_order_follows_sim_pinnumber_only_when_complete(tmp_path, numbers, order):
    records = []
    for name, number in zip("AB", numbers):
        extra = f" sim_pinnumber={number}" if number else ""
        records.append(f"B 5 -2.5 -2.5 2.5 2.5 {{name={name} dir=in{extra}}}")
    path = tmp_path / "two.sym"
    path.write_text("v {xschem version=3.4.5}\nG {}\nK {type=subcircuit}\n" + "\n".join(records) + "\n")
    assert [pin.name for pin in xschem.read_pins(path)] == order


# TESTBENCH

def two_port_cell():
    cell = Circuit("rc_toy", [Port("A", "in", "analog"), Port("VSS", "inout", "supply")])
    cell.add("r1", "res_xhigh_po_0p35", ["A", "mid", "VSS"], l=3.5)
    cell.add("c1", "cap_mim_m3_1", ["mid", "VSS"], w=10, l=10)
    cell.add("n1", "nfet_01v8", ["mid", "mid", "VSS", "VSS"], w=1, l=0.15)
    cell.check()
    return cell


BENCH_CODE = """.lib {models} tt
.param vdd=1.8
.control
tran 0.05n 20n
meas tran vmid find v(xdut.mid) at=19n
echo "vmid = $&vmid"
.endc"""


def bench(tmp_path):
    cell = two_port_cell()
    xschem.build_cell(cell, tmp_path / "cells")
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    path = tmp_path / "benches" / "tb_rc_toy.sch"
    sources = [("Vin", "a", "0", "pwl(0 0 1n 0 1.1n {vdd})")]
    xschem.write_testbench(path, tmp_path / "cells" / "rc_toy.sym", {"A": "a", "VSS": "0"}, sources,
                           BENCH_CODE.format(models=models))
    return path


def test_bench_deck_runs_in_ngspice(tmp_path):
    deck = xschem.netlist(bench(tmp_path), tmp_path / "benches" / "tb_rc_toy.spice", subckt=False)
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("**")
    assert "xdut a 0 rc_toy" in lines
    assert any(line.startswith(".subckt rc_toy A VSS") for line in lines)
    (deck.parent / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset rndseed=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^vmid = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    assert 0.3 < float(found.group(1)) < 1.8


def test_bench_deck_without_cell_definition(tmp_path):
    deck = xschem.netlist(bench(tmp_path), tmp_path / "benches" / "tb_rc_toy.spice", subckt=False, cells=False)
    text = deck.read_text()
    assert text.startswith("**")
    assert "\nxdut a 0 rc_toy\n" in text
    assert ".subckt" not in text.lower().replace("**.subckt", "")
    assert "XRr1" not in text
    assert 'echo "vmid = $&vmid"' in text
    assert text.rstrip().endswith(".end")


def test_bench_code_is_copied_verbatim(tmp_path):
    cell = two_port_cell()
    xschem.build_cell(cell, tmp_path)
    code = '.param t={2*vdd}\n.control\nlet g = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm]\necho "a \\\\ b"\n.endc'
    path = tmp_path / "tb_code.sch"
    xschem.write_testbench(path, tmp_path / "rc_toy.sym", ["a", "0"], [xschem.source("V1", "a", "0", "0")], code)
    assert code in xschem.netlist(path, tmp_path / "tb_code.spice", subckt=False).read_text()


def test_bench_code_that_xschem_would_rewrite_fails(tmp_path):
    cell = two_port_cell()
    xschem.build_cell(cell, tmp_path)
    path = tmp_path / "tb_token.sch"
    xschem.write_testbench(path, tmp_path / "rc_toy.sym", ["a", "0"], [xschem.source("V1", "a", "0", "0")],
                           ".control\necho @name\n.endc")
    with pytest.raises(xschem.XschemError, match="verbatim"):
        xschem.netlist(path, tmp_path / "tb_token.spice", subckt=False)


def test_bench_places_resistors_and_switches(tmp_path):
    cell = two_port_cell()
    xschem.build_cell(cell, tmp_path)
    path = tmp_path / "tb_parts.sch"
    parts = [xschem.source("V1", "a", "0", "pulse(0 {vdd} 1n 1n 1n 5n 10n)"),
             xschem.resistor("Rs", "a", "b", "10k"),
             xschem.switch("S1", "b", "0", "a", "0", "sw_ideal")]
    xschem.write_testbench(path, tmp_path / "rc_toy.sym", {"VSS": "0", "A": "b"}, parts, ".param vdd=1.8")
    lines = xschem.netlist(path, tmp_path / "tb_parts.spice", subckt=False, cells=False).read_text().splitlines()
    assert "xdut b 0 rc_toy" in lines
    assert "V1 a 0 pulse(0 {vdd} 1n 1n 1n 5n 10n)" in lines
    assert "Rs a b 10k m=1" in lines
    assert "S1 b 0 a 0 sw_ideal" in lines


@pytest.mark.parametrize("nets,message", [
    ({"A": "a"}, "not wired"),
    ({"A": "a", "VSS": "0", "B": "b"}, "no ports"),
    (["a"], "1 nets for the 2 ports"),
    (["a", "0", "b"], "3 nets for the 2 ports"),
])
def test_bench_wiring_errors(tmp_path, nets, message):
    xschem.write_symbol(two_port_cell(), tmp_path / "rc_toy.sym")
    with pytest.raises(ValueError, match=message):
        xschem.write_testbench(tmp_path / "tb.sch", tmp_path / "rc_toy.sym", nets)


def test_bench_element_with_wrong_pins_fails(tmp_path):
    xschem.write_symbol(two_port_cell(), tmp_path / "rc_toy.sym")
    wrong = xschem.Element("devices/vsource.sym", "V1", {"plus": "a", "minus": "0"}, {"value": 1})
    with pytest.raises(ValueError, match="has pins"):
        xschem.write_testbench(tmp_path / "tb.sch", tmp_path / "rc_toy.sym", ["a", "0"], [wrong])


def test_bench_with_missing_cell_symbol_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        xschem.write_testbench(tmp_path / "tb.sch", tmp_path / "absent.sym", ["a", "0"])
