# The project's review table

Each finding of the plan's first design review (*eistapcells: design review of the plan*, first
round, findings R1 to R8; third round, findings R9 to R13) and each case of the second review of
the plan (issue 6, cases 1 to 4), with the test or run that answers it and its state. "Step" is the step of the plan's order of work
(*eistapcells: architecture*, section 8) that builds the answer. Nothing here is answered yet
unless its state says so.

## First round (R1 to R8)

| # | finding, in short | test or run that answers it | state |
|---|---|---|---|
| R1 | the stop band reached into the 48 MHz image, which only the sinc suppresses | model test: stop_atten_db over 2..64 MHz with and without the input prefilter; tones at 47.5, 16.1 and 32.1 MHz | partly: the model's stop over 2..64 MHz less the image bands is 43.65 dB without the prefilter and 64.12 dB with the 4.5 MHz pole for the design code (docs/coeffs.md; docs/coeffs_figures.md section 1, from scripts/coeffs_study.py seed 2026); tests/test_tffig.py holds the band's edges (2 MHz, the image bands, 47.5 MHz inside); the prefilter is drawn (prefilter: 4.486 MHz at tt into the first array's input, 4.07..4.94 MHz over the corners, row cb_pole_tt in `signoff run signoff/prims.toml` on commit 269af61; docs/capbank.md); the tones are open: step 7 |
| R2 | a constant-gm loop referenced to rhigh spreads the gain past its window; Ci read from netlist text hides the cap corner | corner run of a replica's unit gm held to 1/R of rppd against rhigh, with the spread of Ti/(R*Ci); a tf test that Ci moves with the cap corner | partly: `python3 -m eistapcells.benches.r2_study` (docs/r2_figures.md): with Ci simulated at each corner's cap section, Ti/(R*Ci) spreads by 3.67 dB with rppd and 8.66 dB with rhigh over the seven corners, against the 8 dB window; the rail stays on rppd. The tf test that Ci moves with the cap corner is open: step 6 |
| R3 | a unit in weak inversion makes the gain rise under the blocker, which a signed drop figure would pass | D2 corner study (gm/I and the describing-function gain change); blocker and blocker_tr rows as magnitudes | partly: the unit study (docs/unit-study.md; `python3 -m eistapcells.benches.unit_study`) measures the describing-function gain change at every corner: the chosen unit rises 0.02..0.29 dB at 58 mV (0.04..0.49 dB at 75 mV), units in weak inversion 0.85..5.9 dB; gm/I at most 33.4 /V, held by signoff rows gm_over_i and steer_gm_over_i. The blocker and blocker_tr rows of the block: step 7 |
| R4 | the carry-over transient saw only path A's first cap pair, from an operating point | the no_reset fault naming its cap; a tf test that flags a cap with carry-over | partly: the bench capbank starts with every cap in reset and reads each of the eight caps after its own 0.25 us reset on the extracted bank and switch cells, at seven corners: at most 0.024 % (`signoff run signoff/prims.toml` on commit 269af61, row cb_carry; docs/capbank.md); a switch cell without cap 1's reset (tests/cases/capswitch_noreset.spice) keeps 91.0 % of each cap 1's sample and passes cap 2 (tests/test_capbank_bench.py). The no_reset fault and tf: steps 6 and 7 |
| R5 | cutting one enable line leaves the other leg conducting | open_enable fault cut before a local enable buffer with a weak pull-down; the model's prediction of its effect with margin | partly: the buffer exists: enbuf (docs/enbuf.md) makes EN and ENB from each line, and its pull-down (a diode chain with a keeper) holds a cut input low: its bench gives the open state, pull-down current and edges at seven corners on the extracted cell (rows enbuf_open, enbuf_ipd, enbuf_rise, enbuf_fall in `signoff run signoff/prims.toml`; figures in docs/enbuf_figures.md). gmarray puts one buffer on each of the 38 lines, so a line cut before its buffer turns its segment off in both halves of the path (docs/gmarray.md). The model predicts 44.23 dB of stop with segment 8 dead in one path, a margin of 0.77 dB on the 45 dB row where the plan asks for 2 dB; with 10% unit mismatch 5 of the first 40 samples pass (docs/coeffs.md, docs/coeffs_figures.md section 4). The margin is short: the fault's row stays open in signoff/pending. The fault itself: step 7 |
| R6 | the static .op per tap state cannot see the charge a long unit moves when it toggles | D2 study of toggle charge and settling; tf step (2); tones at 9.98, 16.1, 32.1 MHz | partly: the unit study measures the signal charge of a one-tap enable pulse against gm*Tw at every corner: the gated unit moves 1.42..1.65 times a tap's charge more at its provisional size and still 7% at 0.15/4 um, where it fails gm/I and gm*ro, so the steered variant of D2 was drawn (gmcell_steer): with ideal complementary 1 ns enable edges its excess is under 0.001 % of a tap on the extracted cell (signoff row steer_toggle, at most 5%), but at the drawn array's slower, skewed edges it exceeds 5 % at ss_cold and ss_hot (own:gmarray:enable_edges); the model places toggle charge and the steered unit's output-node sharing at the code's edges. tf step (2) and the tones: steps 6 and 7 |
| R7 | forming a tone's response from one sample of each path is ill-conditioned | tones at input phases 0 and 90 degrees after a zero-input run; a test with a known synthetic response | partly: the sampling plan and its fit (eistapcells/toneplan.py): condition number 1 at every tone with two phases, singular at 2.0 and 47.5 MHz with one (docs/coeffs_figures.md section 7); tests/test_toneplan.py recovers a known synthetic response of four unequal slots at all eleven tones to 1e-9 and refuses the singular fit. The bench itself: step 7 |
| R8 | the transient benches did not fit the CI budget | docs/budget.md before the block is simulated; CI time of each landing | open: step 6; CI holds the primitives only: `.ci/run` on a clean clone of commit e843a8b took 79 s on this 8-core machine; on 400c44e (gmcell and gmcell_steer with their toggle and 2 x 40 mismatch samples; 340 tests) 2 min 54 s wall, 9.4 core-minutes of user time; on b5a399e (with gmrail and its bench) 12 min 5 s; on 652f20b (with gmfold, enbuf and the gm arrays at 8 and 3 bits; 617 tests) 15 min 38 s wall, 71.8 core-minutes of user time; signoff's extraction check took 656 s of the primitives' run, about all of it the 8-bit array's (692 s for that cell alone in a scratch run of the same tree) |

## Second review of the plan (issue 6)

Cases found by reading the plan; each held for the plan. Where the part is not built, the rule is
written here and the case stands in signoff/pending as an `own:` row until its check exists.

| case | what can go wrong | rule for the part | state |
|---|---|---|---|
| 1. start-up of the gm rail | the constant-gm loop has a second stable state at VDDG = 0 (no replica current, no drop across R, vref at 0), and every bench starts from a solved operating point, so no bench would see a chip that powers up with no gm | the VDDG regulator carries a start-up circuit that releases itself; an own check ramps VDD from 0 V with every node discharged, slowly and fast, at ss_cold and ff_hot, and requires VDDG to reach its .op value | answered: gmrail carries a start-up circuit on its own pin (vdd_su) that kicks VDDG from vdd while VDDG is low, starts the amplifier's constant-gm bias, and releases itself; its bench ramps VDD from 0 V in 1 us and in 100 us with every node discharged (uic) at all seven corners: VDDG within 0.009% (fast) and 0.0011% (slow) of its .op value 20 us after the ramp, rows rail_startup_fast and rail_startup_slow at most 1%; the released start-up draws at most 25.7 nA (rail_istart, at most 50 nA), in `signoff run signoff/prims.toml` on commit c1d14eb (docs/gmrail_figures.md). The bench compares the start-up run's end with the .op, which on this circuit also catches an .op that lands on an unstable solution (docs/gmrail.md, section The bench) |
| 2. the shared readout node | outA keeps the last sample on its load between two caps' readouts, so a load CL makes each sample a mix with the one before: with Ci = 10 pF and CL = 1 pF, y[n] = 0.91 x[n] + 0.09 y[n-1], 1.6 dB down at 0.25 MHz (hand calculation: 0.909 / (1 + 0.091) at z = -1), which takes f3db below its 0.39 MHz limit | the readout switch stays closed while its cap resets, so outA is reset with it; the datasheet states the largest load capacitance, and every bench of the block drives that load; the numpy model carries the output load's memory | partly: capswitch keeps a cap's readout switch closed through its reset, so out is reset with it; the bench capbank drives 1 pF on each out and reads out within 0.0005 % of the held pair 250 ns into the readout (row cb_read, `signoff run signoff/prims.toml` on commit 269af61; docs/capbank.md). The datasheet's stated load and the block's benches that drive it: own:afir:readout_load (step 6). The model carries the load's memory (carry_out); tests/test_model.py reproduces the 1.6 dB at 0.25 MHz by hand, and the design code's f3db falls to 0.3440 MHz with a 1 pF load never reset (docs/coeffs_figures.md section 5) |
| 3. switching current of the enable buffers | the supply row is the mean current with the code running, but a static .op mean leaves out the buffers' switching charge: about 2,760 toggles each 2 us at about 5 fF and 1.32 V is about 9 uA (hand calculation), enough to carry a 55 uA static figure past the 60 uA limit | tf takes idd_ua from the charge drawn from VDD over one full periodic window of a whole-block transient with both paths' codes running (or adds that measured switching charge to the static mean) | not built yet: pending own:afir:supply_switching (steps 4 and 6) |
| 4. the blocker's real swing at the gm inputs | 300 mVpp differential is 75 mV peak a side; the prefilter passes 0.62..0.71 of it at 5.01 MHz, and 0.77 with R and C both 10% low, so 47..58 mV reaches the gm inputs, not 40 mV; the gain change grows about with the square of the swing | the D2 study averages the unit's gm over a sine of 75 mV times the prefilter's gain at 5.01 MHz at each corner (up to 58 mV) and applies the 1 dB limit there | answered: the unit study averages gm over 40, 58 and 75 mV at every corner and applies the 1 dB limit at 58 mV: the chosen unit changes by 0.29 dB at worst (ss_cold) (docs/unit-study.md) |

## Third round (R9 to R13)

Findings of the third round of the design review (steps 3 to 5, after the first landing). Each
state names the run that answers it; where the model already gives a figure, it is named.

| # | finding, in short | test or run that answers it | state |
|---|---|---|---|
| R9 | the code-dependent load ripples VDDG at 1 MHz | the regulator's bench: ripple_mv at every corner with the two paths' real code load | answered: gmrail's bench (signoff row rail_ripple, at most 2 mV) runs both paths' enable lines with the design code into the block's 1020 extracted steered units on the extracted rail: 0.20..0.26 mV at the seven corners in `signoff run signoff/prims.toml` on commit c1d14eb (docs/gmrail_figures.md). The choice, by measured ripple, current and area (docs/gmrail.md, section The ripple choice; `python3 -m eistapcells.benches.gmrail_study` on 91a26a6, schematics): the steered unit is the ballast (0.044..0.052 mV, nothing added); the gated unit leaves 24.5..31.1 mV, and 1.9..2.6 mV with the plan's 180 pF of MOS decoupling, which adds 0.0147 mm^2 and 1.2..2.8 uA of gate leakage. Loop stability over the load range: rail_pm 105..117 degrees at one 0 dB crossing (Middlebrook), rail_ring at most 0.28% |
| R10 | the first unit's footprint and long output line break the area and Cpar budgets | gmarray rows: area a unit, extracted Cout | partly: gmfold folds the unit (the series NMOS side by side, ties and wells shared with its neighbours) into a 30.87 x 2.255 um tile (69.6 um^2 against 204), and gmarray tiles 1,206 of them with the dummy ring, the buffers and one output spine a half on one edge: 95.9 um^2 a unit with its guard ring (94.6 before the ring), over D3's 90 (docs/gmarray.md, Area; signoff/pending own:gmarray:area). `make centroid-check` reads every segment at the array's centre from the GDS. The extracted output capacitance, measured by bench gmarray in `signoff run signoff/prims.toml` on commit 100e2d8: 745..805 fF a half at the seven corners with every line on (7.0..7.5 % of Ci), missing D3's 2 % (214 fF): the output net's wiring is 194..236 fF and each on unit adds 2.0 fF (signoff/pending own:gmarray:cout; docs/gmarray.md, Measured). The model gives f3db 0.4226 MHz at Cpar 2% of Ci and 0.3936 MHz at 7% for the design code (docs/coeffs_figures.md section 5) |
| R11 | resetting 10 pF to vref from a self-biased inverter takes microseconds | capbank bench: residual after reset at most 1% at ss_cold and ff_hot | answered: capswitch resets a cap across its +/- pair (two NMOS in series) with a weak NMOS to vref for the common mode; the residual of each cap after its 0.25 us reset is at most 0.024 % at every corner on the extracted cells, row cb_carry at most 1 % (`signoff run signoff/prims.toml` on commit 269af61; docs/capbank.md). The model gives f3db 0.4192 MHz at 1% carry-over on every cap and 0.3640 MHz at 5% (docs/coeffs_figures.md section 5) |
| R12 | msb_half_width cannot be drawn at the kit's minimum width | the fault itself, at half W/L by doubled lengths, and the model's figure for the drawn change | open: step 4, step 7. The model's figure for segment 8 at half gm in every half is 44.23 dB, a 0.77 dB margin, short of the plan's 2 dB (docs/coeffs.md) |
| R13 | the benches exceed the compute budget | docs/budget.md; CI time of each landing | partly: docs/budget.md (generated by `python3 -m eistapcells.budget`) tabulates every bench and fault of the plan at the extracted array's costs: one .op of the extracted gmarray takes 1,120 s of one core (a scratch run of this session on commit 4700dfe's extraction; 8.2 s a factorisation), 43 s with its capacitors dropped and vss joined; a transient is estimated at 17,500 s a simulated us. The plan comes to about 44,000 core-minutes against the 200 goal, the transients (tones, oip3, blocker_tr) most of it; section 3's levers and a reduced netlist leave it above 32,000: it does not fit, and no lever of section 3 brings it in. Bench gmarray shows one that works for the static states: the 19 states from one .op pair, each unit's gm from its own switch (docs/gmarray.md, Measured) |

