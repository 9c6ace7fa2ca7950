# eistapcells

Reusable analog primitives for IHP SG13G2, and one block built from them, for receiver designers
who would rather not redraw a gm-C filter at every tapeout.

A Python 3.11 library writes Magic 8.3 Tcl that draws each primitive with the kit's own device
generators; each primitive also has an xschem 3.4 symbol and schematic, a SPICE netlist, a LEF
abstract and a bench. The block they are for is a transconductor-capacitor analog FIR channel
filter for the baseband of a wake-up receiver (32 taps at 16 MHz, two interleaved
pseudo-differential paths, 8-bit gmDACs on cap_cmim, 1 MHz out, 1.2 V).

## What is here now

| primitive | what it is | state |
|---|---|---|
| gmcell | push-pull inverter gm unit with NMOS and PMOS enable switches in its source legs; ports in out en enb vddg vss | drawn, DRC and LVS clean, benched at seven corners (docs/gmcell.md); three more sizes (gmcell_n1, gmcell_n3, gmcell_wide) drawn and matched on every run |

The filter block, the other primitives (gm array, capacitor bank, guard ring, shielded line) and
the filter's benches are not built yet: signoff/pending lists every open item.

A gm unit of another size:

    python3 -m eistapcells.cells.gmcell --out gmcell.tcl --gds gmcell.gds --ln-um 25 --lp-um 8
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gmcell.tcl

The generator refuses sizes outside the kit's range or off the 5 nm grid, and names the
parameter and the limit. The schematic for the same sizes: `python3 -m eistapcells.xschem gmcell
OUT.sch`.

## Set up and run

On a fresh machine with the tools below, from the repository's root:

    python3 -m pip install -e '.[test]' && make        # the main job: every layout and view into build/
    make test                                          # pytest, every signoff run, the kit's LVS

`.ci/run` does both, and installs what they need.

## Tools it needs

- Python 3.11 with numpy and scipy (pytest for the tests);
- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT must be set);
- Magic 8.3, xschem 3.4, ngspice 45 (with the kit's OSDI models), KLayout with its Python module
  (`$PYTHON_EXE`, or python3) for the kit's LVS;
- `signoff`, the project's sign-off: `make test` runs `signoff run signoff/prims.toml` and
  `signoff run signoff/afir.toml`. Only a run whose last line is SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that all that failed is on the pending list.

## Open items

`signoff/pending` is the one list of what is not met or not built yet: every row, cell and fault
of the filter's specification that is not built, and the project's own listed misses (`own:`
rows). `make test` and CI print it last. The specification itself is locked:
`signoff/afir.limits.toml` is an exact copy of the shared one and is never edited.

## Layout of the repository

    eistapcells/        magic.py (Tcl writer), tech.py (layers and rules used), kitgeom.py (the kit's
                        generator geometry), xschem.py (schematic writer), cells/, benches/
    xschem/             symbols, schematics and testbenches
    signoff/            prims.toml, afir.toml, afir.limits.toml (locked copy), pending
    tests/              pytest
    views/lef/          LEF abstracts (kept equal to the built ones by signoff's rebuilt check)
    docs/               the review table, datasheets of the primitives
    Makefile, mk/       make, make layout, make sizes, make netlist, make klvs, make ring-check,
                        make test

Built files (Tcl, .mag, GDS, netlists, logs) go to build/, which git ignores.
