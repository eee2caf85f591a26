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

`make cell` reads bloom_ladder/cells/palmo_cell.toml, the only place where unit counts and device sizes are
set. Generated files stay under build/ and are never committed.

## Tools

The project needs these on PATH, with the sky130A PDK in $PDK_ROOT:

| tool | used for |
|---|---|
| xschem | schematic and testbench netlists |
| ngspice | bench simulation |
| Magic, Netgen | layout, extraction and LVS |
| KLayout (Python module) | the guard-ring check, `make check-guard` |
| signoff | sign-off of every figure, DRC and LVS |

`signoff run signoff/palmo_cell.toml` is the project's sign-off. Only a run whose last line reads
SIGNOFF PASS is signed off. Items that are not met yet are listed in signoff/pending with their figures and
reasons, and such a run ends SIGNOFF OPEN.

Some runs are too long for CI. They are run separately, and their results are recorded in doc/:

    make step-cap                                  # kgain widths against a run with a 1 ns step cap
    make inject                                    # pwm near VREF with +-3.6 mV at the CMP_ZERO input
    python3 -m bloom_ladder.crossings pwm ss_cold  # any bench at a corner or crossing

CI runs .ci/run, which installs the Python packages, runs the tests, builds the cell from source and runs
signoff on it.
