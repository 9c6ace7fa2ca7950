"""The code study behind docs/coeffs.md: writes docs/coeffs_figures.md (generated; do not edit).

    python3 scripts/coeffs_study.py [--samples 200] [--seed 2026] [--jobs 8] [--out FILE]

Every figure comes from eistapcells.coeffs (the code), eistapcells.model (the response of
measured-style tables) and eistapcells.toneplan, with the inputs stated in the file's header.
Mismatch samples draw each unit's gm as unit*(1 + sigma*N(0, 1)) from numpy's default generator
seeded with seed + sample number, so a table is the same for any number of jobs.
"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eistapcells import coeffs, dac, model, tffig, toneplan  # noqa: E402

UNIT_S = 0.42e-6          # gmcell's gm at tt (docs/gmcell_figures.md, the run on 6a587af)
CI_F = 10.7e-12           # chosen here: 18 dB at tt with that unit
FP_HZ = 4.5e6             # chosen here: the prefilter's pole at tt
ATTEN_DB = 86.0           # chosen here: f3db nearest 0.43 MHz with that prefilter
MU, R_FIXED = 100.0, 1e6  # the worst unit and CMFB sense that D3 allows
GRID_MC_HZ = 5e3          # the stop search's grid in the Monte Carlo (refined at the peaks)
PREFILTERS = (math.inf, 4e6, 4.5e6, 5e6)
SIGMAS = (0.05, 0.10, 0.15, 0.20)


def the_code() -> np.ndarray:
    return coeffs.design(ATTEN_DB, FP_HZ).code


def line_gm(scale=None) -> np.ndarray:
    line = np.tile(UNIT_S * dac.LINE_UNITS, (2, 2, 1)).astype(float)
    return line if scale is None else line * scale


def tables(code, line=None, **kw) -> model.Tables:
    kw.setdefault("prefilter_hz", FP_HZ)
    return model.tables_from_lines(code, line_gm() if line is None else line, CI_F, **kw)


def fmt(x, nd=2) -> str:
    return "inf" if x == math.inf else f"{x:.{nd}f}"


# --- Sections ------------------------------------------------------------------------------------

def design_row(args):
    atten, fp = args
    code = coeffs.design(atten, fp).code
    r = lambda f: coeffs.ideal_response(code, f, fp)
    return (atten, fp, tffig.f3db_hz(r) / 1e6, tffig.stop_atten_db(r), tffig.alias_db(r, 1),
            tffig.alias_db(r, 2), code.mean())


def mc_sample(args):
    sigma, k, seed, fault = args
    rng = np.random.default_rng(seed + k)
    units = 1 + sigma * rng.standard_normal((2, 2, dac.FULL_SCALE))
    # Units of line l are consecutive: segments of 16, then bits of 1, 2, 4, 8.
    bounds = np.r_[0, np.cumsum(dac.LINE_UNITS)]
    scale = np.stack([units[..., a:b].sum(axis=-1) / (b - a)
                      for a, b in zip(bounds[:-1], bounds[1:])], axis=-1)
    if fault is not None:
        scale[..., fault - 1] *= 0.5
    t = tables(the_code(), line_gm(scale))
    return tffig.stop_atten_db(model.response(t), GRID_MC_HZ), model.spur_dbc(t)


def fault_row(seg):
    out = [seg]
    for where in ("all", "aplus", "dead_a"):
        scale = np.ones((2, 2, dac.LINES))
        if where == "all":
            scale[..., seg - 1] = 0.5
        elif where == "aplus":
            scale[0, 0, seg - 1] = 0.5
        else:
            scale[0, :, seg - 1] = 0.0
        r = model.response(tables(the_code(), line_gm(scale)))
        out += [tffig.stop_atten_db(r, GRID_MC_HZ), tffig.f3db_hz(r) / 1e6]
    return tuple(out)


def impairment_row(args):
    label, kw = args
    r = model.response(tables(the_code(), **kw))
    t = tables(the_code(), **kw)
    hm = model.harmonics(model.slot_responses(t, np.array([100e3])))[0]
    quarter = 20 * np.log10(max(abs(hm[1]), abs(hm[3]), 1e-300) / abs(hm[0]))
    return (label, tffig.f3db_hz(r) / 1e6, tffig.gain_db(r), tffig.stop_atten_db(r, GRID_MC_HZ),
            quarter)


def noise_row(gamma):
    kt = 1.380649e-23 * 300.15
    code = the_code()
    unit = 4 * kt * gamma * UNIT_S
    src = model.line_noise_sources(code, 0.0, unit * dac.LINE_UNITS)
    plain = model.irn_nv(tables(code), src)
    # The CMFB's last transconductor at a tenth of the mean code's units (journal eq. 10).
    src_cm = model.line_noise_sources(code, unit * 0.1 * code.mean(), unit * dac.LINE_UNITS)
    return gamma, plain, model.irn_nv(tables(code), src_cm)


def commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True, timeout=10)
        dirty = subprocess.run(["git", "status", "--porcelain", "eistapcells", "scripts"],
                               cwd=ROOT, capture_output=True, text=True, timeout=10).stdout
        return out.stdout.strip() + (" with uncommitted changes" if dirty.strip() else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=2026)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "coeffs_figures.md")
    args = ap.parse_args(argv)
    if args.samples < 40:
        ap.error("--samples: at least 40 (the stop_mc row's sample count)")
    code = the_code()
    L = []
    w = L.append
    w("# Code study: figures")
    w("")
    w(f"Generated by `python3 scripts/coeffs_study.py --samples {args.samples} --seed "
      f"{args.seed}` on commit {commit()}; do not edit. Read with docs/coeffs.md.")
    w("")
    w(f"Inputs: unit gm {UNIT_S * 1e6:.2f} uS (gmcell at tt, docs/gmcell_figures.md), Ci "
      f"{CI_F * 1e12:.1f} pF, prefilter pole {FP_HZ / 1e6:g} MHz, Chebyshev design attenuation "
      f"{ATTEN_DB:g} dB, 8-bit code with the rounding search of eistapcells/coeffs.py. Model "
      f"tables are ideal except where a row says otherwise (no ro loss, Cpar, load, carry-over "
      f"or toggle charge). Stop figures in sections 3 to 6 search a {GRID_MC_HZ / 1e3:g} kHz grid "
      f"refined at its peaks.")
    w("")
    w("The code, in time order: `" + ",".join(str(int(c)) for c in code) + "`; mean code "
      f"{code.mean():.2f}, so Gavg = {code.mean() * UNIT_S * 1e6:.1f} uS a half.")
    w("")

    with ProcessPoolExecutor(args.jobs) as pool:
        # 1. Design attenuation and prefilter.
        grid = [(a, fp) for fp in PREFILTERS for a in (70, 75, 80, 84, 85, 86, 87, 88, 90, 95)]
        rows = list(pool.map(design_row, grid))
        w("## 1. f3db and stopband against the design attenuation (the code's ideal response)")
        w("")
        w("| prefilter pole | design attenuation (dB) | f3db (MHz) | stop (dB) | alias16 (dB) "
          "| alias32 (dB) | mean code |")
        w("|---|---|---|---|---|---|---|")
        for a, fp, f3, st, a16, a32, mean in rows:
            pole = "none" if fp == math.inf else f"{fp / 1e6:g} MHz"
            w(f"| {pole} | {a:g} | {f3:.4f} | {st:.2f} | {a16:.2f} | {a32:.2f} | {mean:.2f} |")
        w("")

        # 2. Rounding and precorrection.
        wts = coeffs.chebyshev_weights(ATTEN_DB)
        nearest = np.rint(wts * 255)
        stop_near = tffig.stop_atten_db(lambda f: coeffs.ideal_response(nearest, f, FP_HZ))
        stop_best = tffig.stop_atten_db(lambda f: coeffs.ideal_response(code, f, FP_HZ))
        w("## 2. Rounding and precorrection")
        w("")
        w(f"Stop with the prefilter: nearest rounding {stop_near:.2f} dB, the search's rounding "
          f"{stop_best:.2f} dB.")
        w("")
        w("| unit gm*ro | R_fixed | code | f3db (MHz) | gain (dB) | stop (dB) | largest in-band "
          "error re the ideal window (dB) |")
        w("|---|---|---|---|---|---|---|")
        f_in = np.linspace(10e3, 0.43e6, 60)
        ref = np.abs(coeffs.ideal_response(wts, f_in, FP_HZ))
        for mu, rf in ((MU, R_FIXED), (10.0, R_FIXED), (3.0, R_FIXED)):
            loss = coeffs.LossParams(mu, dac.FULL_SCALE * UNIT_S, CI_F, r_fixed_ohm=rf)
            for name, c in (("plain", code), ("precorrected",
                                              coeffs.design(ATTEN_DB, FP_HZ, loss).code)):
                t = tables(c, mu=mu, r_fixed_ohm=rf)
                r = model.response(t)
                h = np.abs(r(f_in))
                err = np.max(np.abs(20 * np.log10((h / h[0]) / (ref / ref[0]))))
                w(f"| {mu:g} | {rf / 1e6:g} MOhm | {name} | {tffig.f3db_hz(r) / 1e6:.4f} | "
                  f"{tffig.gain_db(r):.2f} | {tffig.stop_atten_db(r):.2f} | {err:.3f} |")
        pre = coeffs.design(ATTEN_DB, FP_HZ, coeffs.LossParams(MU, dac.FULL_SCALE * UNIT_S, CI_F,
                                                               r_fixed_ohm=R_FIXED)).code
        w("")
        w(f"The precorrected code at gm*ro {MU:g}, R_fixed {R_FIXED / 1e6:g} MOhm: `"
          + ",".join(str(int(c)) for c in pre) + "`.")
        w("")

        # 3. Mismatch.
        w(f"## 3. Stopband over unit mismatch ({args.samples} samples a sigma, seeds "
          f"{args.seed}..{args.seed + args.samples - 1})")
        w("")
        w("| unit sigma(gm)/gm | P(stop >= 45 dB) | stop_ok mean of samples 0..39 | stop 10th "
          "percentile (dB) | stop median (dB) | spur_dbc median | spur_dbc worst |")
        w("|---|---|---|---|---|---|---|")
        for sigma in SIGMAS:
            res = np.array(list(pool.map(mc_sample, [(sigma, k, args.seed, None)
                                                     for k in range(args.samples)])))
            stop, spur = res[:, 0], res[:, 1]
            w(f"| {sigma * 100:g}% | {np.mean(stop >= 45):.3f} | {np.mean(stop[:40] >= 45):.3f} | "
              f"{np.percentile(stop, 10):.2f} | {np.median(stop):.2f} | {np.median(spur):.1f} | "
              f"{spur.max():.1f} |")
        w("")

        # 4. Faults.
        w("## 4. The stop faults, segment by segment (no mismatch)")
        w("")
        w("Half gm on one segment in all four halves (msb_half_width drawn in every array), in "
          "A+ alone, and a dead segment in path A (open_enable, both halves). Margin = 45 dB less "
          "the stop figure; the plan asks for at least 2 dB on the segment the fault uses.")
        w("")
        w("| segment | stop, half gm in all halves (dB) | f3db (MHz) | stop, half gm in A+ (dB) | "
          "f3db (MHz) | stop, dead in path A (dB) | f3db (MHz) | margin, all halves (dB) |")
        w("|---|---|---|---|---|---|---|---|")
        for seg, s1, f1, s2, f2, s3, f3 in pool.map(fault_row, range(1, 16)):
            w(f"| {seg} | {s1:.2f} | {f1:.4f} | {s2:.2f} | {f2:.4f} | {s3:.2f} | {f3:.4f} | "
              f"{45 - s1:+.2f} |")
        w("")
        res = np.array(list(pool.map(mc_sample, [(0.10, k, args.seed, 8)
                                                 for k in range(args.samples)])))
        w(f"With the fault on segment 8 in all halves and 10% unit mismatch ({args.samples} "
          f"samples, the same seeds): P(stop >= 45 dB) = {np.mean(res[:, 0] >= 45):.3f}, "
          f"stop_ok mean of samples 0..39 = {np.mean(res[:40, 0] >= 45):.3f}, median stop "
          f"{np.median(res[:, 0]):.2f} dB, 90th percentile {np.percentile(res[:, 0], 90):.2f} dB.")
        w("")

        # 5. Impairments.
        one_cap = np.zeros((2, 2, 2))
        one_cap[0, :, 1] = 0.05
        cases = [("ideal", {}),
                 ("Cpar 2% of Ci", dict(cpar_f=np.full((2, 2), 0.02 * CI_F))),
                 ("Cpar 7% of Ci", dict(cpar_f=np.full((2, 2), 0.07 * CI_F))),
                 ("carry-over 1%, every cap", dict(carry=np.full((2, 2, 2), 0.01))),
                 ("carry-over 5%, every cap", dict(carry=np.full((2, 2, 2), 0.05))),
                 ("carry-over 5%, cap A2 only", dict(carry=one_cap)),
                 ("load 1 pF, reset with its cap", dict(cload_f=np.full((2, 2), 1e-12))),
                 ("load 1 pF, never reset", dict(cload_f=np.full((2, 2), 1e-12),
                                                 carry_out=np.ones((2, 2, 2))))]
        for frac in (0.02, 0.05, 0.10, 0.20, 0.53):
            q = 0.5 * frac * UNIT_S * dac.TW_S          # half on the way on, half on the way off
            tog = model.toggle_from_units(code, q, q)
            cases.append((f"toggle charge {frac * 100:g}% of a unit's tap charge",
                          dict(toggle_c_per_v=np.broadcast_to(tog[:, None, :], (2, 2, 32)).copy())))
        w("## 5. Impairments one at a time")
        w("")
        w("| case | f3db (MHz) | gain (dB) | stop (dB) | image at fs/4 +- 100 kHz (dBc) |")
        w("|---|---|---|---|---|")
        for label, f3, g, st, qt in pool.map(impairment_row, cases):
            w(f"| {label} | {f3:.4f} | {g:.2f} | {st:.2f} | {qt:.1f} |")
        on = dac.enables(code).astype(int)
        flips = int((np.abs(on - np.roll(on, 1, axis=0)) @ dac.LINE_UNITS).sum())
        w("")
        w(f"Unit toggles a window (on and off, one half): {flips}.")
        w("")

        # 6. Noise (assumed gamma).
        w("## 6. Input-referred noise with an assumed unit noise (not measured)")
        w("")
        w("White channel noise 4kT*gamma*gm a unit at 27 C, gated with its line, no flicker, no "
          "prefilter or bias resistor: only the gmDAC's share of the noise row, for gamma values "
          "that the unit study replaces with its .noise runs.")
        w("")
        w("| gamma | irn (nV/rtHz) | with a CMFB at a tenth of the mean code's units |")
        w("|---|---|---|")
        for gamma, plain, cm in pool.map(noise_row, (0.7, 1.0, 1.5)):
            w(f"| {gamma:g} | {plain:.1f} | {cm:.1f} |")
        w("")

    # 7. Tones bench conditioning.
    w("## 7. Tones bench: conditioning of each tone's fit")
    w("")
    w("Worst slot's condition number of the least-squares fit of a slot's complex response, "
      "3 samples a slot 4 us apart (eistapcells/toneplan.py), with one input phase and with "
      "two (0 and 90 degrees); and 1/|sin(2*pi*f*1 us)|, the error growth of forming the response "
      "from one sample of each path (design review, R7).")
    w("")
    w("| tone (MHz) | one phase | two phases | one sample a path |")
    w("|---|---|---|---|")
    for f in toneplan.TONES_INBAND_HZ + toneplan.TONES_STOP_HZ + toneplan.TONES_IMAGE_HZ:
        c1 = np.max(toneplan.plan_conditioning(f, toneplan.PHASES_RAD[:1], 3))
        c2 = np.max(toneplan.plan_conditioning(f, toneplan.PHASES_RAD, 3))
        s = abs(math.sin(2 * math.pi * f * 1e-6))
        w(f"| {f / 1e6:g} | {fmt(c1)} | {fmt(c2)} | {fmt(1 / s if s > 1e-9 else math.inf)} |")
    w("")
    args.out.write_text("\n".join(L))
    print(f"coeffs_study: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
