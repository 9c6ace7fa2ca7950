# eistapcells

Reusable analog primitives for IHP SG13G2, and one block built from them, for receiver designers
who would rather not redraw a gm-C filter at every tapeout.

A Python 3.11 library writes Magic 8.3 Tcl that draws each primitive with the kit's own device
generators; each primitive also has an xschem 3.4 symbol and schematic, a SPICE netlist, a LEF
abstract and a bench. The block they are for is a transconductor-capacitor analog FIR channel
filter for the baseband of a wake-up receiver (32 taps at 16 MHz, two interleaved
pseudo-differential paths, 8-bit gmDACs on cap_cmim, 1 MHz out, 1.2 V).

## What is here now

Every primitive of the plan, and where it stands. A primitive that is not built has rows in
`signoff/pending` (`own:NAME:cell` for the layout, `own:NAME:xschem` for its symbol and netlist).

| primitive | what it is | state |
|---|---|---|
| gmcell | push-pull inverter gm unit with NMOS and PMOS enable switches in its source legs; ports in out en enb vddg vss | drawn and signed off (SIGNOFF PASS in `signoff run signoff/prims.toml`), benched at seven corners (docs/gmcell.md); three more sizes (gmcell_n1, gmcell_n3, gmcell_wide) drawn and matched on every run; the plan's required cell, which the unit study found too slow to switch at 16 MHz (docs/unit-study.md) |
| gmcell_steer | the always-biased gm unit that steers its current between the integration node (out) and a dump node (architecture D2's fallback); ports in out dump en enb vddg vss; the unit the block uses (docs/unit-study.md) | drawn and signed off in `signoff run signoff/prims.toml`: op figures, toggle charge and mismatch at seven corners (docs/gmcell_steer.md) |
| gmrail | the gm rail: constant-gm replica regulator that makes VDDG (architecture D1): a two-stage replica of gmcell_steer units loaded by rppd, an error amplifier, a PMOS pass device, a start-up circuit on its own pin (vdd_su), and vref; ports vdd vss vddg vsen vref vdd_su | drawn and benched in `signoff run signoff/prims.toml` with the block's 1020 steered units as its load: gm on the real rail, ripple, loop phase margin, ringing, start-up and current at seven corners (docs/gmrail.md) |
| gmfold | gmcell_steer folded for the array: the same devices, the series NMOS side by side; the tile gmarray abuts (30.87 x 2.255 um) | drawn, matched and extracted in `signoff run signoff/prims.toml` (docs/gmarray.md) |
| gmarray | the gmDACs: the four halves' 1,020 gmfold units in rows with a dummy row and column on every side, segments placed common-centroid (eistapcells/placer.py), an enbuf a line and path, one output spine a half; ports in_ap .. in_bn, out_ap .. out_bn, dump_a, dump_b, en_a[18:0], en_b[18:0], vdd, vddg, vss | drawn, matched and extracted in `signoff run signoff/prims.toml`, with a 3-bit size (gmarray_3b); `make centroid-check` reads each segment's centroid back from the GDS (eistapcells/checks/centroid.py); 95.9 um^2 a unit against D3's 90 (own:gmarray:area), in a closed guard ring (guardring); benched on the extracted array at seven corners and over mismatch at tt (eistapcells/benches/gmarray_bench.py): segment and bit gm against its own unit, off leakage, input and output capacitance; a half's output capacitance misses D3's 2 % of Ci (own:gmarray:cout) (docs/gmarray.md) |
| enbuf | local enable buffer with a weak pull-down at its input (EN and ENB at the array) | drawn and benched in `signoff run signoff/prims.toml`: pull-down current, the state of a cut input, edges at seven corners (docs/enbuf.md) |
| guardring | closed p+ substrate ring round a box (vss), with an n-well ring (vdd) inside for PMOS rows; ports vss (vdd) | drawn at two sizes (guardring, guardring_nw) and round gmarray's tiles; DRC, extraction and LEF pass in `signoff run signoff/prims.toml`, and its LVS stands in signoff/pending as a tool row (a cell without a device); `make ring-check` finds every gm array in the built layouts and fails on one without a closed ring tied to vss (eistapcells/checks/ring.py); the fault no_ring (docs/guardring.md) |
| shieldline | digital line between grounded shields beside it and a plate below, for a given length and layer; ports a vss | drawn with two coupling structures (shieldline_vic, shieldline_bare); DRC, extraction and LEF pass in `signoff run signoff/prims.toml`, LVS stands in signoff/pending as a tool row; the bench shield gives the extracted coupling to a victim beside the shield per um, against the same line without shields (docs/shieldline.md) |
| capbank | the eight integration caps (10.69 pF each at cap_typ, eight 29.8 um cap_cmim units), each half's ping-pong pair interleaved common-centroid, a ring of dummy units, one Metal5 plate under all; ports top[7:0] bot | drawn at two sizes (capbank, capbank_4u) and signed off in `signoff run signoff/prims.toml`, with capswitch and prefilter on the bench capbank at seven corners: Ci, the pair's ratio, the top plate's wiring, each cap's residual after its reset, charge injection, drift while held (docs/capbank.md) |
| capswitch | a half's switches: integrate select, readout, reset across the +/- pair and a weak switch to vref; ports g c1 c2 out m1 m2 vref int1 int1b int2 int2b rd1 rd1b rd2 rd2b rst1 rst2 vdd vss | drawn at two sizes (capswitch, capswitch_wide) and signed off in `signoff run signoff/prims.toml`, benched with capbank (docs/capbank.md) |
| prefilter | one side's first-order input prefilter, rppd into cap_cmim, pole 4..5 MHz at tt; ports in out vss | drawn at two sizes (prefilter, prefilter_small) and signed off in `signoff run signoff/prims.toml`; its pole into the first array's input capacitance and its noise at seven corners on the bench capbank (docs/capbank.md) |
| cmfb | continuous-time common-mode feedback, rhigh sense, inverter transconductors | not built: own:cmfb:cell, own:cmfb:xschem |

The filter block and its benches are not built yet; its numbers are: the 8-bit code and its
precorrection (`eistapcells/coeffs.py`), the numpy model that the benches will feed with measured
tables (`eistapcells/model.py`), the PWL sources of the enable lines and cap phases
(`eistapcells/pwl.py`), and the study that fixes the design point (docs/coeffs.md).

The filter's code, and the model's figures for a table of measured gm:

    python3 -m eistapcells.coeffs --atten-db 86 --prefilter-mhz 4.5
    python3 -m eistapcells.model TABLES.json       # JSON keys: see eistapcells.model.Tables
    python3 -m eistapcells.pwl --code 1,2,4,... --windows 3 --out pwl.spice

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
  (`$PYTHON_EXE`, or python3) for the kit's LVS, and the `klayout` module in python3 itself for
  the centroid check (`make centroid-check`) and the tests;
- `signoff`, the project's sign-off: `make test` runs `signoff run signoff/prims.toml` and
  `signoff run signoff/afir.toml`. Only a run whose last line is SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that all that failed is on the pending list.

## Open items

`signoff/pending` is the one list of what is not met or not built yet: every row, cell, fault and
view of the filter's specification that is not built, its stretch rows (which signoff only notes,
so they stand as `own:afir:` rows), the later releases that the plan names, and the project's own
listed misses (`own:` rows). It is empty only when all are built; `tests/test_pending.py` fails
if a stretch row or a primitive of the table above has neither a built item nor a row. `make test`
and CI print it last. The specification itself is locked:
`signoff/afir.limits.toml` is an exact copy of the shared one and is never edited.

## Layout of the repository

    eistapcells/        magic.py (Tcl writer), tech.py (layers and rules used), kitgeom.py (the kit's
                        generator geometry), xschem.py (schematic writer), cells/ (gmcell,
                        gmcell_steer, gmrail, gmfold, enbuf, gmarray, guardring, shieldline),
                        placer.py (the arrays' common-centroid placement), checks/ (centroid:
                        the placement read back from a GDS; ring: the guard ring of every gm
                        array), benches/ (signoff's command benches gmcell_op,
                        unit_toggle, unit_mm, gmrail_bench, enbuf_bench, gmarray_bench,
                        shield_bench, and command, their shared command line; costbench, the cost of simulating an
                        extracted cell; the unit study
                        unit_study, the R2 run r2_study and the rail's ripple study gmrail_study);
                        dac.py (the code's decode and timing), coeffs.py (the code), model.py (the
                        numpy model), tffig.py (the transfer-function figures), pwl.py (PWL
                        sources), toneplan.py (the tones bench's fit), budget.py (the compute
                        budget, docs/budget.md)
    xschem/             symbols, schematics and testbenches
    signoff/            prims.toml, afir.toml, afir.limits.toml (locked copy), pending
    tests/              pytest; tests/cases/ holds test inputs that the project writes itself,
                        tests/fixtures/ files taken from elsewhere (none yet)
    views/lef/          LEF abstracts (kept equal to the built ones by signoff's rebuilt check)
    docs/               the review table, datasheets of the primitives, the code study, the unit
                        study (docs/unit-study.md) and the R2 run
    scripts/            layout pictures, the code study (writes docs/coeffs_figures.md)
    Makefile, mk/       make, make layout, make layout-CELL, make sizes, make netlist, make klvs,
                        make centroid-check, make ring-check, make test

Built files (Tcl, .mag, GDS, netlists, logs) go to build/, which git ignores.
