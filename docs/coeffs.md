# The code study: the filter's design point

What the filter is designed to, fixed by numbers before any array is drawn: the code, the
prefilter's pole, the integration capacitance, and where the planted stop faults stand. Every
figure below is from docs/coeffs_figures.md, which `python3 scripts/coeffs_study.py --samples 200
--seed 2026` writes (its header names the commit); section numbers below are that file's.

The pieces: `eistapcells/coeffs.py` makes the code (a Chebyshev window, its rounding, and the
output-resistance precorrection of *Low-Power Highly Selective Channel Filtering Using a
Transconductor-Capacitor Analog FIR*, Sec. IV-A); `eistapcells/model.py` is the independent model
that the benches will feed with measured tables (the harmonic transfer function of that article's
eq. 6 and 7 with the sinc, the images, the prefilter, the Cpar term of eq. 14, each cap's carry-over,
the readout load, charge loss through ro per tap by eq. 11, toggle charge at the code's edges, two
paths with their own tables, and the cyclostationary noise); `eistapcells/tffig.py` reads the
specification's figures from a response. The model's tests check it against a direct DFT of the
code times the sinc (1e-9), the gain Gavg*Ti/Ci, the sinc null at 16 MHz, eq. 11 and eq. 14 at two
points each, the load's memory of the second review's case 2, the carry-over's closed form, and the
white noise of an integrator, each by hand.

## Design point

| choice | value | why (section of docs/coeffs_figures.md) |
|---|---|---|
| window | Chebyshev, 86 dB design attenuation | f3db 0.4279 MHz with the 4.5 MHz prefilter, nearest the middle (0.43 MHz) of the 0.39..0.47 MHz row (1) |
| code | `1,2,4,9,16,27,42,62,87,115,145,176,204,228,246,255,255,246,228,204,176,145,115,87,62,42,27,16,9,4,2,1`, mean 101.19 | 8 bits, full scale used (2) |
| rounding | nearest, then a greedy search of floor or ceiling per mirror pair for the most stopband | 64.12 dB against 59.96 dB for nearest rounding, every tap within one step of the window (2) |
| prefilter pole | 4.5 MHz at tt | alias16 44.96 dB and alias32 57.03 dB against their 40 dB rows; the 4 MHz pole gives 0.95 dB more at 16 MHz, the 5 MHz pole 0.83 dB less; 4.5 MHz leaves room for the R and C corners either way (1) |
| Ci | 10.7 pF | gain 18.00 dB at tt with gmcell's 0.42 uS unit (the middle of 14..22 dB); a 1 pF load reset with its cap costs 0.78 dB (5) |

Stopband without the prefilter is 43.65 dB for this code, under the 45 dB row at 47.5 MHz, as the
design review's finding R1 says; the prefilter takes it to 64.12 dB, where the code's rounding,
not the images, sets the least attenuation (1).

## Precorrection

At the limits that D3 sets (unit gm*ro 100, CMFB sense 1 MOhm), the charge loss costs 1.15 dB of
gain and moves the in-band shape by 0.014 dB without precorrection; the precorrected code moves it
by 0.042 dB, about its rounding. The precorrection matters for a lossier unit: at gm*ro 10 it takes
the stopband from 57.55 to 64.05 dB, and at gm*ro 3 from 39.36 to 61.31 dB and f3db from 0.486 back
to 0.4295 MHz (2). The block's code is set from its measured ro once the arrays are extracted; the
design code above is the plain one.

## Mismatch (model)

With unit gm drawn independently at sigma/gm of 5 to 20%, every one of 200 seeded samples meets
the 45 dB stop row at each sigma; the 10th percentile of the stopband is 58.60 dB at 10% and 54.64
dB at 20% (3). The stretch spur row (interleaving image of a 100 kHz tone, at most -45 dBc in every
sample) is not met in every sample at 10%: median -52.5 dBc, worst -39.8 dBc; at 5% the worst is
-45.8 dBc (3). These samples hold random mismatch only, which the common-centroid placer cannot
cancel (it cancels gradients); the unit's measured sigma decides whether the spur row can be met.

## The planted stop faults (design review R5 and R12)

The plan asks that each fault's effect be computed here first with at least 2 dB of margin on the
nominal row. With this code it is not: segment 8 at half gm in every half gives a stop of 44.23 dB,
0.77 dB past the row, and segment 8 dead in one path (open_enable) gives the same 44.23 dB, since
the mean of the two paths sees the same loss (4). No segment reaches 2 dB: the edge segments give
44.80 and 44.69 dB, the central segments 8 and 9 the most. In A+ alone the half-width segment 8
costs little (54.99 dB). With 10% unit mismatch the faulted design passes the stop row in 22 of 200
samples (0.110) and in 5 of the first 40 (0.125), so stop_mc (at least 0.9 of 40 samples) would
fail by a wide margin; but the nominal margin is 0.77 dB, not 2. Both rows stay open in
signoff/pending with these figures, and no patch is written for them yet; the design is not made
weaker to widen the margin.

## Impairments (model, one at a time)

| impairment | f3db (MHz) | against |
|---|---|---|
| none | 0.4279 | |
| Cpar 2% of Ci | 0.4226 | D3's 2% budget: inside the row |
| Cpar 7% of Ci | 0.3936 | the design review's R10 (0.32..0.38 for its code): just above 0.39 here |
| carry-over 1% on every cap | 0.4192 | R11's 1% limit for the cap bank |
| carry-over 5% on every cap | 0.3640 | R11: past the row |
| load 1 pF never reset | 0.3440 | the second review's case 2: past the row, so the readout node resets with its cap |
| toggle charge 5% of a unit's tap charge | 0.4264, stop 62.05 dB | D2's 5% limit |
| toggle charge 53% | 0.4126, stop 43.51 dB | R6's long unit: past the stop row |

A single cap with 5% carry-over (A2) puts an image at fs/4 +- 100 kHz of -38.3 dBc (5): each cap's
carry-over is measured on its own, as the plan says (R4). This code toggles 668 units a window in
a half (5).

## Noise (model, with an assumed unit noise)

Not measured: with white channel noise of 4kT*gamma*gm a unit, gated with its enable line, the
gmDAC alone gives 18.8, 22.5 and 27.5 nV/rtHz for gamma 0.7, 1 and 1.5, and 19.7 to 28.9 with a
CMFB transconductor at a tenth of the mean code's units (6). The 30 nV/rtHz row leaves little room
for the prefilter's resistor and flicker noise if gamma is near 1.5; the unit study measures gamma
and the flicker corner, and the noise bench replaces these numbers.

## The tones bench's sampling plan (design review R7)

Forming a tone's response from one sample of each path, 1 us apart, grows errors by
1/|sin(2*pi*f*1 us)|: singular at 2.0 and 47.5 MHz, 15.9 at 5.01 MHz, 8.0 at 9.98 MHz and 5.3 at
0.47 MHz (7). The plan: each tone at input phases 0 and 90 degrees, a zero-input run subtracted,
each slot (A1, B1, A2, B2) fitted by least squares from its own held samples (eistapcells/toneplan.py).
With two phases the fit's condition number is 1 for every tone and any number of samples; with
one phase it is singular at 2.0 and 47.5 MHz, where f times 4 us is a whole number (7). The fit's
test recovers a known synthetic response of four unequal slots at all eleven tones to 1e-9.
Left for the tones bench: the model error is a magnitude in dB, as the rows define it, so the
bench should also print the phase error it sees, which the rows do not bound.
