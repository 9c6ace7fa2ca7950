# gmcell_steer: the steered gm unit

The unit the filter's gmDACs use (*eistapcells: architecture*, D2; the choice is in
docs/unit-study.md): the inverter of gmcell, always biased, with its output current steered by
two NMOS switches either into the integration node or into a dump node. Its channels never form
or drain when the code changes, which is what made gmcell's gated unit move up to 1.65 times a
tap's charge in a one-tap pulse.

    vddg -[XMP, gate in]- o -[XMN1]- nm1 -[XMN2]- vss        the inverter, always on
    o -[XMSI, gate en]- out                                 into the integration node
    o -[XMSD, gate enb]- dump                               into the dump node

Ports `in out dump en enb vddg vss`. en high (and enb low) steers the unit into out. The block
holds dump at the units' trip point (vref) and shares it between the + and - halves of a path, so
the signal currents of the dumped units cancel there and only their common mode reaches vref's
driver.

## Size

| device | model | W/L (um) | role |
|---|---|---|---|
| XMN1, XMN2 | sg13_lv_nmos | 0.15/29 each, in series | inverter NMOS (gmcell's) |
| XMP | sg13_lv_pmos | 0.15/6 | inverter PMOS (gmcell's) |
| XMSI, XMSD | sg13_lv_nmos | 0.15/0.13 | steering switches |

The inverter's size is the one the unit study chose at every corner (docs/unit-study.md): the
shorter 2 x 0.15/25 and 2 x 0.15/20 NMOS put gm/I over 35 /V at the cold corners.

## Layout

![gmcell_steer](gmcell_steer.png)

![gmcell_steer, right end: o, the two switches, out and dump](gmcell_steer_right.png)

62.50 x 3.25 um (signoff's area figure 205.2 um^2), drawn by eistapcells/cells/gmcell_steer.py
from gmcell's pieces: gmcell's two rows without the source switches, right-aligned on o, the
substrate tap strip under the NMOS row and the n-well with its 1 um n-tap around the PMOS; o joins
the rows' output contacts on Metal1 and runs to a column of the two switches, XMSI in the NMOS row
(en below it) and XMSD at the PMOS row's height outside the well (enb above it); out and dump are
Metal2 pads on vias at the switches' outer contacts. The pictures are made by `make png` (the
right end with `-rd window=50,0,62.5,3.25`). Folding it to the array's pitch is the gm array
issue's.

## Benches and rows

On the extracted unit (R and C) at the seven corners of the specification, by `signoff run
signoff/prims.toml`:
- steer_op: `python3 -m eistapcells.benches.gmcell_op --cell gmcell_steer`, the bench of
  tb_gmcell on xschem/tb_gmcell_steer.sch (every unit's dump held at the trip point);
- steer_toggle: `python3 -m eistapcells.benches.unit_toggle --cell gmcell_steer`, the unit study's
  one-tap enable pulse and enable step, and the pulse again with the outputs 150 mV above the
  dump;
- steer_mm: `python3 -m eistapcells.benches.unit_mm --cell gmcell_steer`, 40 seeded samples at tt,
  each unit's gm against a bank of 16 units, each measured against itself (gmcell has the same
  row, which closes its open mismatch item).

| row | limit | from |
|---|---|---|
| steer_gm | 0.35 .. 0.5 uS | D3, as gmcell |
| steer_gm_over_i | <= 35 /V | D2 and D3: blocker linearity |
| steer_gm_ro | >= 100 | D3 |
| steer_iq | <= 35 nA | the arrays' 60% of the 60 uA row over 1020 units, every one biased all the time (gmcell's 86 nA counted the 416 units on at the mean code) |
| steer_i_off, steer_gm_off | <= 1.0 nA, <= 1e-3 | gmcell's budgets (docs/gmcell.md): a unit steered to dump must not leak into out |
| steer_toggle | <= 5 % | D2: the toggle charge under 5% of a tap's charge |
| steer_mismatch | sigma <= 0.15 | D3 |
| steer_settle, steer_c_share, steer_vddg, steer_vtrip | measured | the model's share_f and the rail's design |

The figures of the last run are in docs/gmcell_steer_figures.md (`make datasheets` writes it from
build/signoff/prims). Read off that table: toggle charge 9e-5 .. 9e-4 % of a tap with ideal
complementary 1 ns enable edges, settling 0.50 .. 0.93 ns, sigma(gm)/gm 2.6% over 40 samples, and
1.08 .. 1.32 fF of output capacitance joining the integration node at each steering on the
extracted unit, against 0.67 .. 0.87 fF on the schematic (docs/unit-study_figures.md): the drawn o
node and its switches add about half.

## What the block must carry

- Its gm falls with frequency because of its long series NMOS (2 x 0.15/29 um, the unit the
  plan measures in *eistapcells: architecture*, D4), so it is not flat over the filter's band
  and stopband.
- Its enable edges. At the drawn array they are slower than the bench's and ENB leads EN, so
  the one-tap charge exceeds D2's 5 % at ss_cold and ss_hot (docs/enbuf.md, Known limits).
- Its current: 1020 x 17.6 nA = 18.0 uA at tt, 26.6 uA at ff_hot. The 60 uA row holds with room;
  D3's 25 uA target at tt leaves 7 uA for the CMFB, the rail and the enable buffers (pending:
  own:afir:supply_tt_target).
- The output node's charge: about 334 units join a window in each half with the design code, each
  bringing 1.1..1.3 fF that sat at the dump's voltage: about 0.4 pF against the 10.7 pF cap over a
  window. It is a loss proportional to the node's voltage, like the ro loss, and the model carries
  it (share_f); the precorrection can take it in.
- The switches are NMOS only. At ss_cold, with the node at the trip point, the on switch has about
  85 mV of overdrive (the unit study's sw_vgt_v); it carries only the unit's signal current, nA,
  which it does in weak inversion, but at the integration node's highest voltage it may not: the
  block's benches must show the unit's gm with the node at its largest swing at ss_cold.
- dump must be a node that can take the dumped units' common-mode current (up to 255 units a half)
  and stay at the trip point: vref's driver is sized with the regulator (the gm rail issue).
