import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bloom_ladder import guard

REPO = Path(__file__).resolve().parents[1]

TAP_WIDTH = 0.5
GAP = 0.3


# LAYOUT BUILDER

class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def cell(self, name):
        return self.layout.create_cell(name)

    def place(self, child, dx, dy):
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(round(dx * 1000), round(dy * 1000)))))

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def frame(self, layer, x0, y0, x1, y1, width, gap=False, cell=None):
        # Four sides drawn as separate boxes, as Magic writes them, so the check has to merge them.
        self.rect(layer, x0, y0, x1, y0 + width, cell)
        self.rect(layer, x0, y1 - width, x1, y1, cell)
        self.rect(layer, x0, y0, x0 + width, y1, cell)
        self.rect(layer, x1 - width, y0, x1, y1, cell)
        if gap:
            self.cut(layer, (x0 + x1 - GAP) / 2, y0, (x0 + x1 + GAP) / 2, y0 + width, cell)

    def cut(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        shapes = (cell or self.top).shapes(index)
        region = db.Region(shapes) - db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        shapes.clear()
        shapes.insert(region)

    def pair(self, kind, x, y, lvt=True, cell=None):
        implant = guard.NSDM if kind == "nfet" else guard.PSDM
        self.rect(guard.DIFF, x, y, x + 3.0, y + 1.0, cell)
        self.rect(guard.POLY, x + 0.8, y - 0.2, x + 0.95, y + 1.2, cell)
        self.rect(guard.POLY, x + 2.05, y - 0.2, x + 2.2, y + 1.2, cell)
        self.rect(implant, x - 0.2, y - 0.4, x + 3.2, y + 1.4, cell)
        if lvt:
            self.rect(guard.LVTN, x - 0.2, y - 0.4, x + 3.2, y + 1.4, cell)

    def ring(self, tap, x0, y0, x1, y1, gap=(), nwell=None, cell=None):
        implant = guard.PSDM if tap == "p" else guard.NSDM
        self.frame(guard.TAP, x0, y0, x1, y1, TAP_WIDTH, "tap" in gap, cell)
        self.frame(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, TAP_WIDTH + 0.25, False, cell)
        self.frame(guard.LI1, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, TAP_WIDTH - 0.16, "li1" in gap, cell)
        self.frame(guard.MET1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, TAP_WIDTH - 0.1, "met1" in gap, cell)
        if nwell == "full":
            self.rect(guard.NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18, cell)
        elif nwell == "ring":
            self.frame(guard.NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18, TAP_WIDTH + 0.36, False, cell)

    def save(self, folder, name="cell.gds"):
        path = folder / name
        self.layout.write(str(path))
        return str(path)


def nfet_in_ring(sketch, x=0.0, y=0.0, **ring):
    sketch.pair("nfet", x + 1.5, y + 1.5)
    sketch.ring("p", x, y, x + 6.0, y + 4.0, **ring)


def pfet_in_ring(sketch, x=0.0, y=0.0, **ring):
    sketch.pair("pfet", x + 1.5, y + 1.5)
    sketch.ring("n", x, y, x + 6.0, y + 4.0, nwell="full", **ring)


def run(path, rings=1, cell="TOP", capsys=None):
    code = guard.main([path, "--cell", cell, "--rings", str(rings)])
    output = capsys.readouterr().out if capsys else ""
    return code, output


def assert_fail(code, output, phrase=None):
    assert code == 1
    assert output.strip().splitlines()[-1] == "GUARD FAIL"
    if phrase:
        assert phrase in output, output
    if phrase != "check could not run":
        assert "check could not run" not in output, output


def assert_pass(code, output, rings):
    assert code == 0, output
    lines = output.strip().splitlines()
    assert lines[-1] == "GUARD PASS"
    assert len(lines) == rings + 1


# SINGLE RING

@pytest.mark.parametrize("build", [nfet_in_ring, pfet_in_ring])
def test_pair_in_ring_passes(tmp_path, capsys, build):
    sketch = Sketch()
    build(sketch)
    assert_pass(*run(sketch.save(tmp_path), capsys=capsys), rings=1)


def test_pair_without_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="no closed guard ring")


@pytest.mark.parametrize("build", [nfet_in_ring, pfet_in_ring])
def test_gap_in_tap_fails(tmp_path, capsys, build):
    sketch = Sketch()
    build(sketch, gap={"tap"})
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="no closed guard ring")


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("build", [nfet_in_ring, pfet_in_ring])
def test_gap_in_metal_only_fails(tmp_path, capsys, build, layer):
    sketch = Sketch()
    build(sketch, gap={layer})
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase=f"no closed {layer} ring")


def test_one_grid_step_gap_fails(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch)
    sketch.cut(guard.TAP, 3.0, 0.0, 3.001, TAP_WIDTH)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="no closed guard ring")


def test_gap_just_closed_passes(tmp_path, capsys):
    # The cut removes the segment and a patch over it restores the side, so the ring is whole again.
    sketch = Sketch()
    nfet_in_ring(sketch, gap={"tap", "li1", "met1"})
    sketch.rect(guard.TAP, 2.8, 0.0, 3.2, TAP_WIDTH)
    sketch.rect(guard.LI1, 2.8, 0.08, 3.2, TAP_WIDTH - 0.08)
    sketch.rect(guard.MET1, 2.8, 0.05, 3.2, TAP_WIDTH - 0.05)
    assert_pass(*run(sketch.save(tmp_path), capsys=capsys), rings=1)


def test_failing_report_places_the_gates_and_the_ring(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch, gap={"met1"})
    sketch.pair("nfet", 11.5, 1.5)
    code, output = run(sketch.save(tmp_path), capsys=capsys)
    assert code == 1
    assert output.splitlines() == [
        "ring 1: p+ substrate tap around 2 lvt gates (2 nfet), hole (0.500, 0.500)-(5.500, 3.500) um",
        "nfet lvt gate at (12.375, 2.000) um has no closed guard ring of tap around it",
        "nfet lvt gate at (13.625, 2.000) um has no closed guard ring of tap around it",
        "ring 1 has no closed met1 ring on its tap",
        "GUARD FAIL"]


def test_metal_beside_tap_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5)
    sketch.frame(guard.TAP, 0, 0, 6, 4, TAP_WIDTH)
    sketch.frame(guard.PSDM, -0.125, -0.125, 6.125, 4.125, TAP_WIDTH + 0.25)
    sketch.frame(guard.LI1, -2, -2, 8, 6, 0.5)
    sketch.frame(guard.MET1, 0, 0, 6, 4, TAP_WIDTH)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="no closed li1 ring")


def test_nfet_pair_in_ntap_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5)
    sketch.ring("n", 0, 0, 6, 4, nwell="ring")
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="holds nfet gates but is n+ n-well tap")


def test_pfet_pair_in_ptap_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("pfet", 1.5, 1.5)
    sketch.rect(guard.NWELL, 1.0, 0.9, 5.0, 3.1)
    sketch.ring("p", 0, 0, 6, 4)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="holds pfet gates but is p+ substrate tap")


def test_ring_without_implant_fails(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch)
    sketch.cut(guard.PSDM, 2.5, -1, 3.5, 1)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="tap is neither")


@pytest.mark.parametrize("kind, tap, nwell", [("pfet", "p", "full"), ("nfet", "n", None)])
def test_tap_on_wrong_side_of_nwell_fails(tmp_path, capsys, kind, tap, nwell):
    sketch = Sketch()
    sketch.pair(kind, 1.5, 1.5)
    sketch.ring(tap, 0, 0, 6, 4, nwell=nwell)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="tap is neither")


def test_mixed_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5)
    sketch.pair("pfet", 1.5, 5.5)
    sketch.rect(guard.NWELL, 1.0, 4.9, 5.0, 7.1)
    sketch.ring("p", 0, 0, 6, 8)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="holds both nfet and pfet")


def test_gate_across_nwell_edge_fails(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch)
    sketch.rect(guard.NWELL, 1.0, 2.0, 2.5, 3.0)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="straddles the nwell edge")


def test_hierarchy_is_flattened(tmp_path, capsys):
    sketch = Sketch()
    devices = sketch.cell("PAIR")
    ring = sketch.cell("RING")
    sketch.pair("nfet", 0, 0, cell=devices)
    sketch.ring("p", 0, 0, 6, 4, cell=ring)
    sketch.place(devices, 11.5, 1.5)
    sketch.place(ring, 10, 0)
    assert_pass(*run(sketch.save(tmp_path), capsys=capsys), rings=1)


# RING COUNT

def two_rings(tmp_path):
    sketch = Sketch()
    nfet_in_ring(sketch)
    pfet_in_ring(sketch, x=10.0)
    return sketch.save(tmp_path)


def test_two_rings_expected_two_passes(tmp_path, capsys):
    code, output = run(two_rings(tmp_path), rings=2, capsys=capsys)
    assert_pass(code, output, rings=2)
    assert "ring 1: p+ substrate tap" in output
    assert "ring 2: n+ n-well tap" in output


@pytest.mark.parametrize("rings", [1, 3])
def test_two_rings_expected_otherwise_fails(tmp_path, capsys, rings):
    code, output = run(two_rings(tmp_path), rings=rings, capsys=capsys)
    assert_fail(code, output, phrase=f"guard rings holding lvt gates: 2 found, {rings} expected")


def test_two_pairs_in_one_ring_count_once(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5)
    sketch.pair("nfet", 1.5, 5.5)
    sketch.ring("p", 0, 0, 6, 8)
    code, output = run(sketch.save(tmp_path), rings=2, capsys=capsys)
    assert_fail(code, output, phrase="guard rings holding lvt gates: 1 found, 2 expected")


def test_shared_side_makes_two_rings(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch)
    nfet_in_ring(sketch, x=6.0 - TAP_WIDTH)
    assert_pass(*run(sketch.save(tmp_path), rings=2, capsys=capsys), rings=2)


def test_metal_round_both_holes_only_fails(tmp_path, capsys):
    sketch = Sketch()
    right = 12.0 - TAP_WIDTH
    sketch.pair("nfet", 1.5, 1.5)
    sketch.pair("nfet", 7.0, 1.5)
    sketch.frame(guard.TAP, 0, 0, right, 4, TAP_WIDTH)
    sketch.rect(guard.TAP, 5.5, 0, 6.0, 4)
    sketch.frame(guard.PSDM, -0.125, -0.125, right + 0.125, 4.125, TAP_WIDTH + 0.25)
    sketch.rect(guard.PSDM, 5.375, 0, 6.125, 4)
    sketch.frame(guard.LI1, 0, 0, right, 4, TAP_WIDTH)
    sketch.frame(guard.MET1, 0, 0, right, 4, TAP_WIDTH)
    sketch.rect(guard.MET1, 5.5, 0, 6.0, 4)
    code, output = run(sketch.save(tmp_path), rings=2, capsys=capsys)
    assert_fail(code, output, phrase="ring 1 has no closed li1 ring")
    assert "ring 2 has no closed li1 ring" in output
    assert "no closed met1 ring" not in output


# NESTED RINGS

def nested(sketch, inner, outer_first):
    def outer():
        sketch.ring("p", -3, -3, 9, 7)

    for draw in (outer, inner) if outer_first else (inner, outer):
        draw()


@pytest.mark.parametrize("outer_first", [True, False])
def test_innermost_right_ring_passes(tmp_path, capsys, outer_first):
    sketch = Sketch()
    nested(sketch, lambda: pfet_in_ring(sketch), outer_first)
    code, output = run(sketch.save(tmp_path), capsys=capsys)
    assert_pass(code, output, rings=1)
    assert "n+ n-well tap around 2 lvt gates (2 pfet)" in output


@pytest.mark.parametrize("outer_first", [True, False])
def test_innermost_wrong_ring_fails(tmp_path, capsys, outer_first):
    sketch = Sketch()

    def inner():
        sketch.pair("nfet", 1.5, 1.5)
        sketch.ring("n", 0, 0, 6, 4, nwell="ring")

    nested(sketch, inner, outer_first)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="holds nfet gates but is n+ n-well tap")


# BAD INPUT

def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fail(*run(str(path), capsys=capsys), phrase="cannot read layout")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fail(*run(str(path), capsys=capsys))


def test_missing_file_fails(tmp_path, capsys):
    assert_fail(*run(str(tmp_path / "absent.gds"), capsys=capsys), phrase="no such file")


def test_missing_top_cell_fails(tmp_path, capsys):
    sketch = Sketch()
    nfet_in_ring(sketch)
    assert_fail(*run(sketch.save(tmp_path), cell="palmo_cell", capsys=capsys), phrase="no cell named palmo_cell")


def test_no_lvt_devices_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.pair("nfet", 1.5, 1.5, lvt=False)
    sketch.ring("p", 0, 0, 6, 4)
    assert_fail(*run(sketch.save(tmp_path), capsys=capsys), phrase="no lvt gates")


@pytest.mark.parametrize("arguments", [
    ["--rings", "1"],
    ["--cell", "TOP"],
    ["--cell", "TOP", "--rings", "0"],
    ["--cell", "TOP", "--rings", "two"],
])
def test_bad_arguments_fail(tmp_path, capsys, arguments):
    sketch = Sketch()
    nfet_in_ring(sketch)
    with pytest.raises(SystemExit) as stop:
        guard.main([sketch.save(tmp_path)] + arguments)
    assert stop.value.code == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == "GUARD FAIL"


def test_missing_klayout_fails(tmp_path, capsys, monkeypatch):
    sketch = Sketch()
    nfet_in_ring(sketch)
    path = sketch.save(tmp_path)
    monkeypatch.setattr(guard, "db", None)
    assert_fail(*run(path, capsys=capsys), phrase="klayout Python module is not installed")


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def broken(*arguments):
        raise ValueError("broken")

    monkeypatch.setattr(guard, "check", broken)
    assert_fail(*run(str(tmp_path / "any.gds"), capsys=capsys), phrase="check could not run")


# COMMAND LINE

@pytest.mark.parametrize("rings, code, verdict", [(2, 0, "GUARD PASS"), (1, 1, "GUARD FAIL")])
def test_module_entry_point(tmp_path, rings, code, verdict):
    result = subprocess.run(
        [sys.executable, "-m", "bloom_ladder.guard", two_rings(tmp_path), "--cell", "TOP", "--rings", str(rings)],
        cwd=REPO, capture_output=True, text=True, check=False)
    assert result.returncode == code, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == verdict
