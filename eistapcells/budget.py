"""The compute budget of the block's signoff run: every bench and fault as runs x work x cost.

    python3 -m eistapcells.budget              writes docs/budget.md

PLAN holds the benches of *eistapcells: architecture*, section 3, and the faults of section 5, each
as runs and the work of one run; COSTS holds each netlist's measured costs, each naming the run
that measured it. A row's core-minutes:

    runs x (load_s + cold_ops x op_s + warm_ops x warm_op_s + points x ac_point_s
            + tran_us x tran_s_per_us) x scale / 60  +  pex x pex_s / 60

LEVERS are the section's cost levers, each a variant of the plan with its own total. A cost left
as a placeholder (None) stops the table: no budget is printed from a missing cost.
"""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import provenance

COMMAND = "python3 -m eistapcells.budget"
OUT = provenance.ROOT / "docs" / "budget.md"
SOURCES = ("eistapcells/budget.py",)
GOAL_CORE_MINUTES = 200.0          # section 3, Budget: a 2-core machine still lands
NETLISTS = ("array", "array_reduced", "unit", "none")
COST_FIELDS = ("load_s", "op_s", "warm_op_s", "tran_s_per_us", "ac_point_s")
WORK_FIELDS = ("cold_ops", "warm_ops", "points", "tran_us")

# The plan's counts (section 1, section 2, section 3); one name each so a row cites it.
WINDOW_US = 2.0                    # Ti = 32 taps at 16 MHz
PATH_OFFSET_US = 1.0               # path B's windows start 1 us after path A's
CORNERS = 7
MODEL_CORNERS = 3                  # tt, ss_cold, ff_hot
SAMPLES = 40
STATES = 19                        # 15 thermometer segments + 4 binary bits of a half
NOISE_POINTS = 40
BLOCKER_POINTS = 21
BLOCKER_TR_RUNS = 8                # 2 signs x with/without blocker x 2 blocker phases
TONES = 11
TONE_PHASES = 2
OIP3_US = 25.0                     # 1 / 40 kHz
UNIT_TOGGLE_US = 2.5               # bench unit_toggle watches a one-tap pulse's charge this long
ONE_PATH = 0.5


class BudgetError(ValueError):
    """A cost or a row that is missing, garbled, or outside its range."""


class PlaceholderError(BudgetError):
    """A cost is still a placeholder: no table from it."""


_MISSING = object()                # a field the caller did not give


def _given(obj, owner: str) -> None:
    for f in dataclasses.fields(obj):
        if getattr(obj, f.name) is _MISSING:
            raise BudgetError(f"{owner}: field {f.name} is missing")


def _count(value, owner: str, name: str) -> float:
    """A finite, non-negative number (a bool is not one)."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BudgetError(f"{owner}: field {name} is {value!r}, not a number")
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{owner}: field {name} is {value!r}, not a finite non-negative number")
    return float(value)


@dataclass(frozen=True)
class Measured:
    """One measured figure and the run that measured it; value None is a placeholder."""
    value: float | None
    run: str | None


@dataclass(frozen=True)
class NetlistCosts:
    """What ngspice takes on one netlist, in seconds of one core."""
    load_s: Measured = _MISSING          # loading and expanding the netlist, once a run
    op_s: Measured = _MISSING            # a cold .op
    warm_op_s: Measured = _MISSING       # one more state from the last solution (dc point, alter)
    tran_s_per_us: Measured = _MISSING   # per simulated us
    ac_point_s: Measured = _MISSING      # one frequency point of .ac or .noise

    def __post_init__(self):
        _given(self, "netlist costs")
        for name in COST_FIELDS:
            _check_measured(getattr(self, name), f"netlist costs, field {name}")


def _check_measured(m, owner: str) -> None:
    if not isinstance(m, Measured):
        raise BudgetError(f"{owner}: {m!r} is not a Measured(value, run)")
    if m.value is None:
        return
    _count(m.value, owner, "value")
    if not isinstance(m.run, str) or not m.run.strip():
        raise BudgetError(f"{owner}: value {m.value!r} names no run (run = {m.run!r})")


@dataclass(frozen=True)
class Costs:
    """Measured costs of each netlist a row may name, and of one extraction of the array."""
    unit: NetlistCosts = _MISSING           # the extracted gm unit (gmfold)
    array: NetlistCosts = _MISSING          # the extracted gm array: 1,206 units, four halves
    array_reduced: NetlistCosts = _MISSING  # the same array, reduced netlist
    pex_s: Measured = _MISSING              # one Magic extraction of the array

    def __post_init__(self):
        _given(self, "costs")
        for name in ("unit", "array", "array_reduced"):
            if not isinstance(getattr(self, name), NetlistCosts):
                raise BudgetError(f"costs: field {name} is not a NetlistCosts")
        _check_measured(self.pex_s, "costs, field pex_s")

    def placeholders(self) -> list:
        """Names of the costs still None, e.g. 'array.op_s'."""
        left = [f"{n}.{f}" for n in ("unit", "array", "array_reduced") for f in COST_FIELDS
                if getattr(getattr(self, n), f).value is None]
        return left + (["pex_s"] if self.pex_s.value is None else [])


@dataclass(frozen=True)
class Row:
    """One bench or fault of the plan: runs, and the work of each run on one netlist."""
    name: str = _MISSING
    what: str = _MISSING       # what runs, and why these counts
    runs: int = _MISSING       # corners x samples
    cold_ops: float = _MISSING
    warm_ops: float = _MISSING
    points: float = _MISSING   # .ac or .noise frequency points
    tran_us: float = _MISSING  # simulated transient time
    netlist: str = _MISSING    # one of NETLISTS; 'none' runs no simulation
    scale: float = _MISSING    # 0.5 where the row runs on one path of two
    pex: float = _MISSING      # extractions of the array (a fault's rebuild, the block's own)

    def __post_init__(self):
        owner = f"row {self.name!r}" if isinstance(self.name, str) else "row"
        _given(self, owner)
        for name in ("name", "what"):
            v = getattr(self, name)
            if not isinstance(v, str) or not v.strip():
                raise BudgetError(f"{owner}: field {name} is {v!r}, not a text")
        if (isinstance(self.runs, bool) or not isinstance(self.runs, (int, np.integer))
                or self.runs < 1):
            raise BudgetError(f"{owner}: field runs is {self.runs!r}, not a positive integer")
        for name in WORK_FIELDS + ("pex",):
            _count(getattr(self, name), owner, name)
        if self.netlist not in NETLISTS:
            raise BudgetError(f"{owner}: field netlist is {self.netlist!r}, not one of "
                              f"{', '.join(NETLISTS)}")
        if _count(self.scale, owner, "scale") == 0 or self.scale > 1:
            raise BudgetError(f"{owner}: field scale is {self.scale!r}, not in (0, 1]")
        if self.netlist == "none":
            for name in WORK_FIELDS:
                if getattr(self, name) != 0:
                    raise BudgetError(f"{owner}: netlist none simulates nothing, but field "
                                      f"{name} is {getattr(self, name)!r}")


def _value(m: Measured, name: str) -> float:
    if m.value is None:
        raise PlaceholderError(f"cost {name} is a placeholder: filled from the lead's timing runs")
    return m.value


def core_minutes(row: Row, costs: Costs) -> float:
    """Core-minutes of one row: its runs on its netlist, scaled, plus its extractions."""
    run_s = 0.0
    if row.netlist != "none":
        nc = getattr(costs, row.netlist)
        price_s = np.array([_value(getattr(nc, f), f"{row.netlist}.{f}")
                            for f in ("load_s", "op_s", "warm_op_s", "ac_point_s",
                                      "tran_s_per_us")])
        work = np.array([1.0, row.cold_ops, row.warm_ops, row.points, row.tran_us])
        run_s = float(work @ price_s)
    pex_s = _value(costs.pex_s, "pex_s") * row.pex if row.pex else 0.0
    return (row.runs * run_s * row.scale + pex_s) / 60


def total_core_minutes(plan, costs: Costs) -> float:
    return float(np.sum([core_minutes(r, costs) for r in plan]))


def fits(total: float) -> bool:
    """The goal of section 3: at most 200 core-minutes for the block."""
    return total <= GOAL_CORE_MINUTES


TF = Row(
    name="tf", what=f".op at the {STATES} segment and bit states (all four halves at once): the "
    f"first cold, {STATES - 1} warm from the last solution; at each of the {CORNERS} corners",
    runs=CORNERS, cold_ops=1, warm_ops=STATES - 1, points=0, tran_us=0, netlist="array", scale=1,
    pex=0)
TF_TRAN = Row(
    name="tf.tran", what="step (2) at tt only: the whole block from every cap in reset, one window "
    f"per path: path B's ends {PATH_OFFSET_US:g} us after path A's, so {WINDOW_US:g} + "
    f"{PATH_OFFSET_US:g} us; one cold op for its start. The six other corners have no transient "
    "in the plan (not counted)",
    runs=1, cold_ops=1, warm_ops=0, points=0, tran_us=WINDOW_US + PATH_OFFSET_US, netlist="array",
    scale=1, pex=0)
MC = Row(
    name="mc", what=f"step (1) of tf with mismatch at tt: the {STATES} states as alters "
    f"warm-started from one operating point (1 cold + {STATES - 1} warm); one run (one netlist "
    f"load) for each of the {SAMPLES} fixed-seed samples",
    runs=SAMPLES, cold_ops=1, warm_ops=STATES - 1, points=0, tran_us=0, netlist="array", scale=1,
    pex=0)
MC_TOGGLE = Row(
    name="mc.toggle", what="toggle charge from a short transient of the extracted unit in each "
    f"sample: a one-tap (62.5 ns) enable pulse watched {UNIT_TOGGLE_US:g} us, as bench "
    "unit_toggle watches it; one cold op for its start",
    runs=SAMPLES, cold_ops=1, warm_ops=0, points=0, tran_us=UNIT_TOGGLE_US, netlist="unit",
    scale=1, pex=0)


def _fault(fault: str, fails: str, rows) -> list:
    """A fault's rows: its bench again on the patched copy, with one re-extraction of the block."""
    first, *rest = rows
    out = [dataclasses.replace(first, name=f"{fault}/{first.name}", pex=1,
                               what=f"fault: {fails} again, as row {first.name}, on the patched "
                               "copy after `make layout`; one re-extraction of the block")]
    return out + [dataclasses.replace(r, name=f"{fault}/{r.name}",
                                      what=f"fault: as row {r.name}, on the patched copy")
                  for r in rest]


PLAN = [
    TF, TF_TRAN, MC, MC_TOGGLE,
    Row(name="noise", what=f".noise of the static case at each of the {STATES} states (1 cold + "
        f"{STATES - 1} warm op), {NOISE_POINTS} frequency points each "
        f"({STATES * NOISE_POINTS} a run); at each of the {CORNERS} corners",
        runs=CORNERS, cold_ops=1, warm_ops=STATES - 1, points=STATES * NOISE_POINTS, tran_us=0,
        netlist="array", scale=1, pex=0),
    Row(name="blocker", what=".dc of the static all-on transfer over the blocker's swing: a cold "
        f"start, then {BLOCKER_POINTS} warm points; at each of the {CORNERS} corners",
        runs=CORNERS, cold_ops=1, warm_ops=BLOCKER_POINTS, points=0, tran_us=0, netlist="array",
        scale=1, pex=0),
    Row(name="blocker_tr", what=f"at tt, ss_cold, ff_hot: {BLOCKER_TR_RUNS} transients (two "
        "signs, with and without the blocker, two blocker phases), each from its own cold op and "
        f"one {WINDOW_US:g} us window (one window per path, on one path: afir_path)",
        runs=MODEL_CORNERS, cold_ops=BLOCKER_TR_RUNS, warm_ops=0, points=0,
        tran_us=BLOCKER_TR_RUNS * WINDOW_US, netlist="array", scale=ONE_PATH, pex=0),
    Row(name="tones", what=f"at tt, ss_cold, ff_hot: {TONES} tones x {TONE_PHASES} input phases "
        f"+ 1 zero-input run = {TONES * TONE_PHASES + 1} transients, each from its own cold op "
        f"and one {WINDOW_US:g} us window: the two phases give each held sample's complex "
        "response (design review R7); on one path (afir_path)",
        runs=MODEL_CORNERS, cold_ops=TONES * TONE_PHASES + 1, warm_ops=0, points=0,
        tran_us=(TONES * TONE_PHASES + 1) * WINDOW_US, netlist="array", scale=ONE_PATH, pex=0),
    Row(name="oip3", what="at tt: a two-tone (5.01 and 9.98 MHz) transient of the whole block, "
        f"{OIP3_US:g} us, one period of the 40 kHz IM3 product; the first window's "
        f"{WINDOW_US:g} us before the first held sample not added; one cold op",
        runs=1, cold_ops=1, warm_ops=0, points=0, tran_us=OIP3_US, netlist="array", scale=1,
        pex=0),
    *_fault("msb_half_width", "spec:stop_mc", [MC, MC_TOGGLE]),
    *_fault("no_reset", "spec:f3db (bench tf)", [TF, TF_TRAN]),
    *_fault("open_enable", "spec:stop_mc", [MC, MC_TOGGLE]),
    Row(name="no_ring", what="fault: the ring check (`make ring-check`) on the patched copy's "
        "layout; seconds and no simulation, counted as 0", runs=1, cold_ops=0, warm_ops=0,
        points=0, tran_us=0, netlist="none", scale=1, pex=0),
    Row(name="pex afir", what="the block's own extraction, taken at one extraction of the gm "
        "array, which dominates the block", runs=1, cold_ops=0, warm_ops=0, points=0, tran_us=0,
        netlist="none", scale=1, pex=1),
    Row(name="pex afir_path", what="afir_path extracted on its own for tones and blocker_tr "
        "(section 3), taken as half an extraction of the array", runs=1, cold_ops=0, warm_ops=0,
        points=0, tran_us=0, netlist="none", scale=1, pex=ONE_PATH),
]

NOT_COUNTED = [
    "each cap's carry-over, measured on the extracted capbank with its switches and reset path "
    "alone (section 3, Budget: seconds a corner), in tf, mc and the no_reset fault",
    "Ci from a simulation under each corner's models (tf step 1), on the capbank",
    "`make layout` in each fault's copy (signoff/afir.limits.toml, build of each fault): "
    "rebuilding every layout from the generators, not measured",
    "the extraction of the gm unit that mc.toggle simulates, and of the unit of a patched copy",
    "the numpy model fed with the measured figures",
]


def _change(plan, names, lever: str, **fields) -> list:
    """The plan with the named rows changed; a name that is not in the plan stops the lever."""
    have = {r.name for r in plan}
    gone = [n for n in names if n not in have]
    if gone or not names:
        raise BudgetError(f"lever {lever}: no row {', '.join(gone) or '(none named)'} in the plan")
    return [dataclasses.replace(r, **fields) if r.name in names else r for r in plan]


def _static_oip3(plan) -> list:
    return _change(plan, ["oip3"], "static over transient", cold_ops=1, warm_ops=BLOCKER_POINTS,
                   tran_us=0)


def _toggle_once(plan) -> list:
    return _change(plan, [r.name for r in plan if r.name.endswith("mc.toggle")],
                   "toggle charge from the extracted unit", runs=1)


def _one_path(plan) -> list:
    return _change(plan, ["oip3"], "one path instead of two", scale=ONE_PATH)


def _states_from_one_pair(plan) -> list:
    names = [r.name for r in plan if r.name.split("/")[-1] in ("tf", "mc")]
    return _change(plan, names, "the states from one .op pair", cold_ops=2, warm_ops=0)


def _reduced(plan) -> list:
    return _change(plan, [r.name for r in plan if r.netlist == "array"],
                   "reduced array netlist", netlist="array_reduced")


@dataclass(frozen=True)
class Lever:
    name: str
    changes: str
    apply: Callable


LEVERS = (
    Lever("static over transient", "oip3 (a stretch row) from the static transfer over the two "
          f"tones' swing, as the blocker row does: a cold start and {BLOCKER_POINTS} warm .dc "
          "points instead of the transient; the other transients hold static methods to account "
          "(blocker_tr, tones) or feed the unit's check (tf.tran) and stay", _static_oip3),
    Lever("toggle charge from the extracted unit", "mc.toggle, in mc and in the two stop_mc "
          f"faults: the unit's transient once at tt, scaled to each sample, instead of "
          f"{SAMPLES} times; mc already takes it from the unit, so tf.tran stays for the check "
          "that the whole block agrees", _toggle_once),
    Lever("one path instead of two", "oip3 on afir_path; the requirement's rows stay on the "
          "whole block (section 3), and blocker_tr and tones already run on one path",
          _one_path),
    Lever("the states from one .op pair", "tf's and mc's 19 states (and the faults' runs of "
          "them) from two .op with every line on, each unit's gm read from its own out switch's "
          "current and summed by line: the units are always biased and only steered, so a "
          "line's units see the same rails on alone or with the others (the method of bench "
          "gmarray, eistapcells/benches/gmarray_bench.py); not one of section 3's levers",
          _states_from_one_pair),
    Lever("reduced array netlist", "every row on the array netlist at the reduced netlist's "
          "costs (array_reduced, measured by the lead)", _reduced),
)

# Measured on this machine (8 cores, other runs beside), one ngspice thread, corner tt; each
# figure names its run. "op5" and "op9" are scratch decks of this session: the extracted gmarray
# of commit 4700dfe (signoff's pex) with its ports held at the unit's levels and every enable low,
# .op only, KLU and rshunt; op5 on the netlist as extracted, op9 with its capacitors dropped and
# vss joined into its port (the gm bench's netlist). costbench is eistapcells/benches/costbench.py.
# A figure marked "estimate" is not measured: it is the measured seconds an iteration times an
# iteration count, as its text says.
_OP5 = "op5: .op of the extracted array, 130 iterations, 8.2 s a factorisation"
_OP9 = "op9: .op of the array with capacitors dropped and vss joined, 180 iterations"
_UNIT = "costbench on signoff's extracted gmfold (build/scratch/cost/gmfold)"
COSTS = Costs(
    unit=NetlistCosts(  # the extracted gm unit (gmfold)
        load_s=Measured(0.258, _UNIT),
        op_s=Measured(0.00204, _UNIT),
        warm_op_s=Measured(0.000619, _UNIT),
        tran_s_per_us=Measured(0.165, _UNIT + ", 1 us after an enable step"),
        ac_point_s=Measured(8.06e-5, _UNIT),
    ),
    array=NetlistCosts(  # the extracted gm array, 1,206 units, four halves
        load_s=Measured(42.3, _OP5),
        op_s=Measured(1120.0, _OP5),
        warm_op_s=Measured(25.8, "estimate: 3 Newton iterations x op5's 8.6 s an iteration"),
        tran_s_per_us=Measured(17500.0, "estimate: the unit's 2,036 iterations a us after an "
                               "enable step (costbench) x op5's 8.6 s an iteration"),
        ac_point_s=Measured(33.0, "estimate: one complex factorisation at 4 x op5's real one"),
    ),
    array_reduced=NetlistCosts(  # capacitors dropped, vss joined: the gm bench's netlist
        load_s=Measured(38.6, _OP9),
        op_s=Measured(43.2, _OP9),
        warm_op_s=Measured(0.72, "estimate: 3 Newton iterations x op9's 0.24 s an iteration"),
        tran_s_per_us=Measured(17500.0, "none: a netlist without its capacitors has no "
                               "transient; the array's figure"),
        ac_point_s=Measured(33.0, "none: a netlist without its capacitors has no .ac; the "
                            "array's figure"),
    ),
    pex_s=Measured(692.0, "signoff's pex of gmarray alone, scratch run of commit 652f20b's "
                   "tree (docs/review.md, R8)"),
)


def _work(r: Row) -> str:
    parts = [f"{r.cold_ops:g} cold op", f"{r.warm_ops:g} warm", f"{r.points:g} points",
             f"{r.tran_us:g} us"]
    kept = [p for p, v in zip(parts, (r.cold_ops, r.warm_ops, r.points, r.tran_us)) if v]
    return ", ".join(kept) or "none"


def _fit_text(total: float) -> str:
    if fits(total):
        return f"fits ({GOAL_CORE_MINUTES - total:.1f} to spare)"
    return f"does not fit (over by {total - GOAL_CORE_MINUTES:.1f})"


def render(plan, costs: Costs, levers=LEVERS, commit: str | None = None) -> str:
    """Markdown of the budget; raises while any cost is a placeholder, or where git cannot name
    the commit (commit=None asks git)."""
    left = costs.placeholders()
    if left:
        raise PlaceholderError(f"{len(left)} costs are placeholders (PLACEHOLDER: filled from the "
                               f"lead's timing runs): {', '.join(left)}")
    if commit is None:
        commit = provenance.commit(SOURCES)
    total = total_core_minutes(plan, costs)
    out = [f"Generated by `{COMMAND}` on commit {commit}; do not edit. Read with "
           "*eistapcells: architecture*, section 3 (Budget), and *Design review of the plan*, "
           "third round, R13.", "",
           "# Compute budget of the block's benches and faults", "",
           "Each bench of section 3 and fault of section 5 of the plan as runs x the work of one "
           "run x the measured costs of the extracted netlists. The block's netlist is taken at "
           "the extracted gm array's costs, which dominate it. A window is "
           f"{WINDOW_US:g} us (32 taps at 16 MHz). A row's core-minutes:", "",
           "    runs x (load_s + cold x op_s + warm x warm_op_s + points x ac_point_s"
           " + us x tran_s_per_us) x scale / 60  +  pex x pex_s / 60", "",
           "## Measured costs (seconds of one core)", "",
           "| netlist | " + " | ".join(COST_FIELDS) + " |", "|---|" + "---|" * len(COST_FIELDS)]
    for n in ("array", "array_reduced", "unit"):
        nc = getattr(costs, n)
        out.append(f"| {n} | " + " | ".join(f"{getattr(nc, f).value:.4g} ({getattr(nc, f).run})"
                                            for f in COST_FIELDS) + " |")
    out += ["", f"pex_s, one Magic extraction of the gm array: {costs.pex_s.value:.4g} "
            f"({costs.pex_s.run}).", "", "## The plan", "",
            "| row | what, and why these counts | runs | work of one run | netlist x scale | pex "
            "| core-minutes |", "|---|---|---|---|---|---|---|"]
    for r in plan:
        out.append(f"| {r.name} | {r.what} | {r.runs} | {_work(r)} | {r.netlist} x {r.scale:g} "
                   f"| {r.pex:g} | {core_minutes(r, costs):.1f} |")
    out += [f"| **total** | | | | | | **{total:.1f}** |", "",
            f"Goal: {GOAL_CORE_MINUTES:g} core-minutes for the block (section 3, Budget). The "
            f"plan's {total:.1f} core-minutes {_fit_text(total)}.", "", "Not counted:"]
    out += [f"- {t}" for t in NOT_COUNTED]
    if levers:
        out += ["", "## Levers", "",
                ("The plan is over the goal; the levers of section 3 in order, then the reduced "
                 "netlist, each alone and on top of those above it." if not fits(total) else
                 "The plan fits the goal, so no lever is needed; each is shown alone and on top "
                 "of those above it."), "",
                "| lever | what it changes | core-minutes alone | with the levers above | fits |",
                "|---|---|---|---|---|"]
        stacked = list(plan)
        for lv in levers:
            alone = total_core_minutes(lv.apply(list(plan)), costs)
            stacked = lv.apply(stacked)
            both = total_core_minutes(stacked, costs)
            out.append(f"| {lv.name} | {lv.changes} | {alone:.1f} | {both:.1f} | "
                       f"{'yes' if fits(both) else 'no'} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the compute budget of the block's benches.")
    ap.add_argument("--out", type=Path, default=OUT, help="default docs/budget.md")
    args = ap.parse_args(argv)
    try:
        text = render(PLAN, COSTS)
    except (BudgetError, provenance.ProvenanceError) as err:
        print(f"budget: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"budget: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
