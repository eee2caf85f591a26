import os
import subprocess
import sys
import tempfile
from pathlib import Path

from .palmo import build_circuit, load_sizing

# the CI corners and the crossings run outside CI; R and C do not bear on a MOS size
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss", 1.62, 85),
    "ff_cold": ("ff", 1.98, -40),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot_low": ("ff", 1.62, 85),
}


class SizeError(RuntimeError):
    pass


def mos_sizes(circuit):
    return sorted({(device.model, device.w, device.l) for device in circuit.devices if device.family == "mos"})


def probe_deck(sizes, process, vdd, temp, models):
    lines = [f"* size probe at {process}, {vdd} V, {temp} C", f".lib {models} {process}", f".temp {temp}"]
    for index, (model, w, l) in enumerate(sizes):
        # each device on its own supply at half the rail, drain at the rail, as a mirror sits
        polarity = -1 if model.startswith("p") else 1
        lines += [
            f"V{index}d d{index} 0 {polarity * vdd}",
            f"V{index}g g{index} 0 {polarity * vdd / 2}",
            f"X{index} d{index} g{index} 0 0 sky130_fd_pr__{model} W={w:g} L={l:g} nf=1 m=1",
        ]
    lines += [".control", "op"]
    lines += [f"print i(V{index}d)" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(sizes, corner, folder):
    process, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "probe.sp").write_text(probe_deck(sizes, process, vdd, temp, models))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    currents = {}
    for line in log.splitlines():
        if line.startswith("i(v") and " = " in line:
            name, value = line.split(" = ")
            currents[int(name[3:].split("d")[0])] = float(value)
    bad = [sizes[index] for index in range(len(sizes)) if index not in currents or currents[index] == 0]
    if result.returncode != 0 or "error" in log.lower() or bad:
        raise SizeError(f"{corner}: ngspice stopped or a size carries no current {bad[:4]}\n{log[-2000:]}")
    return currents


def main(argv=None):
    sizes = mos_sizes(build_circuit(load_sizing()))
    failed = []
    for corner in CORNERS:
        with tempfile.TemporaryDirectory(prefix="sizes_") as folder:
            try:
                probe(sizes, corner, folder)
                print(f"{corner}: {len(sizes)} sizes simulate")
            except SizeError as error:
                failed.append(corner)
                print(f"error: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
