# enbuf: the arrays' local enable buffer

One buffer a path's enable line (19 a path, 38 in gmarray): it makes EN and ENB at the array
from the line that comes into the block, and a weak pull-down at its input keeps an undriven or
cut line off (*eistapcells: architecture*, section 1, enable lines; design review R5: cutting EN
alone left the PMOS leg conducting, so the cut is before the buffer and the buffer holds the
segment off).

    in -[inverter 1]- enb -[inverter 2]- en            in high: en high, the units steered to out
    in -[XMD1 .. XMD3, PMOS diodes]-[XMD4, NMOS diode]- vss     the always-connected pull-down
    in -[XMK, gate enb]- vss                                     the keeper

Ports `in en enb vdd vss`; it runs on vdd. EN drives the gates of the steering switches XMSI of
the line's 32 units (16 in each half of the path), ENB those of XMSD.

## Sizes and why

| device | W/L (um) | role |
|---|---|---|
| XMN1_1..3, XMN2_1..3 | 3 x 0.4/0.13 | inverters' NMOS, three single-finger devices each |
| XMP1_1..3, XMP2_1..3 | 3 x 0.8/0.13 | inverters' PMOS |
| XMD1..XMD3 | 0.15/3.0 | diode-connected PMOS of the pull-down chain (bodies at vdd) |
| XMD4 | 0.15/9.0 | diode-connected NMOS, the chain's last |
| XMK | 0.15/2.0 | keeper, gate on enb |

- **Pull-down:** a long NMOS with its gate at vdd carries about 1.4 uA at ff_cold for 0.15/29
  um (a sizing simulation, not kept), so 50 nA would take some 800 um of gate in series. Four
  thresholds in series (three PMOS diodes and an NMOS diode) carry at most 37.5 nA with in at
  VDD (ff_hot, enbuf_ipd below) in 14 um of row, but almost nothing once in is low; the keeper,
  on while enb is high, then holds a cut line at vss. It is off while the line is driven high,
  so the driver feeds only the chain; a driver that raises the line must overcome the keeper
  (some 15 uA while it does at ff_cold, in the same sizing simulations).
- **Inverters:** sized for edges under 2 ns into 300 fF at every corner (1.56 ns at worst,
  ss_hot, enbuf_fall below); three fingers keep the cell under 4 um tall.

## Layout

![enbuf](enbuf.png)

21.56 x 3.60 um: a vss rail on a substrate tap strip along the bottom edge, a vdd rail on an
n-tap strip along the top, the n-well from the middle up; the pull-down on the left, the inverters
on the right; `in` on a Metal2 pad at the left edge, `en` and `enb` on Metal2 pads at the right.
Cells stack in a column mirrored in turns (rails and wells shared): a column of four was DRC clean
in a trial; gmarray places its buffers apart, unmirrored on the left and mirrored left to right on
the right.

## Bench and rows

`python3 -m eistapcells.benches.enbuf_bench` (signoff command bench on the extracted cell, seven
corners): ipd_na with in held at VDD, open_err_mv with in left open (the worse of |en| and
|VDD - enb| at the .op), t_rise_ns and t_fall_ns (10-90 %, the slower of en and enb, 300 fF on
each, 0.2 ns input edges), t_release_us (a line cut while high: the time until in falls below
the first inverter's trip point vtrip_v).

| row | limit | from |
|---|---|---|
| enbuf_ipd | <= 50 nA | 38 lines: at most 1.9 uA from the drivers with every line high |
| enbuf_open | <= 50 mV | a cut line leaves its segment off (R5) |
| enbuf_rise, enbuf_fall | <= 2 ns | 3% of a 62.5 ns tap into the lumped 300 fF (Known limits) |
| enbuf_release, enbuf_vtrip | measured | the open_enable fault's transient and the datasheet |

The figures are in docs/enbuf_figures.md, from `signoff run signoff/prims.toml` in the CI run
on a clean clone of commit 652f20b (`make datasheets`).

## Known limits

- **A line cut while high releases slowly:** the chain's four thresholds leave it little
  current, so in falls to the trip point in 0.38 us at ff_hot, 17 to 35 us at the other corners
  and 21.6 ms at ss_cold (enbuf_release, the extracted cell, in that run; a cut stub on the line
  adds capacitance and time). The open_enable fault is judged on static states (stop_mc), where the .op has the line
  low; a transient that cuts a high line would see the segment on for that long.
- **Hysteresis:** the keeper holds the line low until the driver overcomes it.
- **Coupling:** a spike on a cut line past the trip point would turn the segment on for the
  release time.
- **The edges' load is lumped:** the 2 ns rows hold into 300 fF without the line's resistance.
  The drawn array's lines, with their wiring and 32 units each, load the buffer more, so its
  edges there are slower than 2 ns, and ENB falls before EN rises because EN comes one inverter
  later. While both switches of a steered unit are off, its signal current collects on o and
  joins out when EN rises, which lengthens the tap. Its one-tap charge then exceeds D2's 5 %
  budget at ss_cold and ss_hot (issue 28; pending own:gmarray:enable_edges).
- **ipd's margin is 25% at ff_hot,** over corners only; mismatch is not run on the cell.
- The bench cuts a driven line with an ideal switch rather than starting from uic, which put the
  chain's inner nodes at 0 V and released about 20 times too fast; its release time depends on
  the time step, checked at tt only on the schematic while the bench was written (20.91 against
  20.96 us with steps five times finer; not kept).
