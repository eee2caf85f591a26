# bloom-ladder

bloom-ladder sizes pulse-width-modulated switched-charge (Palmo) low-pass filters on SKY130 for the least
silicon area. Each integrator of a leapfrog ladder is one Palmo cell. The tool writes the cell's xschem
schematic and netlist, its bench decks and its Magic layout from one sizing file.

The first cell, palmo_cell, is the integrator with K programmed to 9/11 (0.818), next to K1 = 0.821 of the
worked example. Its design note is doc/palmo_cell.rst.

## Use

Two commands do the whole set-up on a machine with the tools below:

    make cell     # the main job: schematic, netlist, bench decks and layout of palmo_cell under build/
    make test     # the unit tests

Whichever runs first makes a virtual environment in .venv, once, with the packages pinned in pyproject.toml
(numpy, klayout and pytest) and nothing else. The project itself is not installed, so every command runs from the
repository root, and no other Python installation is changed. Every make target puts .venv/bin first on PATH, so
the post scripts that `make signoff` starts find the same packages.

`make cell` reads bloom_ladder/cells/palmo_cell.toml, the only place where unit counts and device sizes are
set. Generated files stay under build/ and are never committed.

## Tools

The project needs these on PATH, with the sky130A PDK in $PDK_ROOT:

| tool | used for |
|---|---|
| make | the commands above |
| Python 3.11 or newer, with venv (python3-venv on Debian) | the tool itself and the environment in .venv |
| xschem | schematic and testbench netlists |
| ngspice | bench simulation |
| Magic, Netgen | layout, extraction and LVS |
| KLayout (Python module, in .venv) | the guard-ring check, `make check-guard` |
| signoff | sign-off of every figure, DRC and LVS |

`signoff run signoff/palmo_cell.toml` is the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending with their figures and
reasons, and such a run ends SIGNOFF OPEN.

Some runs are too long for CI. They are run separately, and their results are recorded in doc/:

    make step-cap                                            # kgain widths against a run with a 1 ns step cap
    make inject                                              # pwm near VREF with +-3.6 mV at CMP_ZERO, by signoff sim
    make crossings BENCH=pwm CORNERS="ss_cold ss_rc_low"     # any bench at crossings, SCHEMATIC=1 for the schematic

A run of signoff started by hand must have .venv/bin first on PATH, because its post scripts call
`python3 -m bloom_ladder.measure` from the repository root.

CI runs .ci/run, which installs make and venv where they are missing, makes .venv, runs the tests, builds the cell
from source and runs signoff on it.
