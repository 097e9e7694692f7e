"""Stage sizing: TPE over sp runs of the stage at every corner over the reachable bias grid."""

import csv
import math
import os
import re
import time
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import inductor, sparam, transformer
from .design import CascodeCore, DesignError, Pair
from .runner import Job, Runner, RunFailed
from .stage import (CMIM_SIDE_UM, INTERSTAGE_KINDS, PLAIN, RPPD_LENGTH_UM, VG2_RANGE, Feedback, Interstage,
                    Stage, subcircuit, to_toml)

BENCH = Path("benches/sparam.sp")
TRANSIENT_BENCH = Path("benches/transient_point.sp")
LIMITS = Path("signoff/driver.limits.toml")
DUT_LINE = "Xdut gp gn vg1 dp dn vg2 vdd 0 pa_driver\n"
DC_ANCHOR = 'echo "idd_ma = $&idd_ma"\n'
DC_FIGURES = ("vd1p_v", "vd1n_v", "idd_ma")
SATURATION_FIGURES = ("vds_cs_v", "vdsat_cs_v")
VIEWS = {"fingers": ("fingers", 1), "plain": ("fingers", 0), "merged": ("merged", 1),
         "prelayout0": ("fingers_pre0", 1), "extracted": ("extracted", 1)}

# CONDITIONS
K_LEAST = 1.2                 # least Rollett k at every corner and bias point (design review L3)
LV_VDS_MAX_V = 1.5            # quiescent common-source drain; its peak is the large-signal check's
SATURATION_MARGIN_V = 0.1     # quiescent V_DS above V_DSsat of the common-source device (L3)
STEP_COST_MAX_S = 15.0        # a 2 ns transient step at 2 ps on one core (L4)
STEP_POINTS = 1000            # time points of that step
# Processor time of one Newton iteration for each RF finger: the median of the twelve whole 2 ns
# steps timed by doc/studies/stage_sizing/step_cost.py on this machine (25 to 39 us). Repeats of one
# run spread by up to 30% on this shared host, so the sizing counts iterations and fingers, which
# do not depend on the load, and reports the measured time beside the count.
SECONDS_PER_FINGER_ITERATION = 30.2e-6
GRID_STEPS = 3                # bias points along VG1 and along VG2
# The drawn core carries less capacitance than the kit's layout allowance adds (design review, W1
# and M1), so every candidate is judged with the allowance and without it, and S21 is the lower.
SEARCH_VIEWS = ("fingers", "prelayout0")
DC_VIEW = "fingers"           # the operating point is the same in both; the records take it here
ENDS = ("g00", f"g{GRID_STEPS - 1}{GRID_STEPS - 1}")   # quiescent and top of the bias grid
OBJECTIVE_CORNER = "ss"
KEPT_SHOWN = 10         # kept candidates printed at the end of a search
BATCH = 8               # trials asked together; fixed, so that a seed gives one result on any machine

# SEARCH SPACE
FINGERS_UM = [1.0, 2.0, 3.0, 4.0]
CS_PAIRS = (2, 16)      # common-source fingers a side, in pairs
RATIO = (1.0, 3.0)
VG1_SEARCH = (0.6, 1.0)
VG2_SEARCH = VG2_RANGE
OUTER_UM = (40.0, 160.0)
FILL_MAX = 0.8          # (outer - inner) / outer; the inner diameter stays at 20% or more
WIDTH_MAX_UM = 25.0
TURNS = {"primary": (1, 3), "secondary": (1, 4)}
SPACING_UM = {"primary": (2.0, 5.0), "secondary": (2.0, 5.0)}
METALS = {"primary": "TopMetal2", "secondary": "TopMetal1"}
GRID = 0.05
# The model's layout rules, in um, with TM1.a taken up to the grid
MIN_WIDTH_UM = {"primary": round(transformer.TM2_A * 1e6, 3),
                "secondary": round(math.ceil(transformer.TM1_A * 1e6 / GRID - 1e-9) * GRID, 3)}
WIDE_TM2_UM = round(transformer.TM2_BR_WIDTH * 1e6, 3)
WIDE_TM2_SPACE_UM = round(transformer.TM2_BR * 1e6, 3)
# Interstage spiral
SPIRAL_OUTER_UM = (30.0, 150.0)
SPIRAL_TURNS = (1, 4)
SPIRAL_SPACING_UM = (2.0, 5.0)
SPIRAL_WIDTH_MAX_UM = 15.0

# Every search starts from this plain cascode. It is far from tuned (S21 at ss is -14 dB), but it is
# drawable and stable at every corner, so that even a short run ends with a feasible stage.
START = {
    "finger_um": 2.0, "cs_pairs": 8, "ratio": 2.0, "feedback": False,
    "vg1_v": 0.8, "vg2_v": 2.3,
    "input_outer_um": 100.0, "input_primary_turns": 1, "input_primary_width": 0.2,
    "input_primary_spacing_um": 2.0, "input_secondary_turns": 2, "input_secondary_width": 0.2,
    "input_secondary_spacing_um": 2.0,
    "output_outer_um": 100.0, "output_primary_turns": 2, "output_primary_width": 0.2,
    "output_primary_spacing_um": 2.0, "output_secondary_turns": 1, "output_secondary_width": 0.2,
    "output_secondary_spacing_um": 2.0,
}
# With a spiral, the start adds a small one (about 260 pH).
START_SPIRAL = {"spiral_outer_um": 50.0, "spiral_turns": 2, "spiral_width": 0.2, "spiral_spacing_um": 2.0,
                "damping": False}
# A stage given with --from is tried second, with this spiral (about 440 pH, near the feasibility
# study's 447 pH) where it has none. The spiral makes the plain stage of attempt 1 unstable at tt and
# ff (k below 0 near 16 GHz), so it also gets RF/CF feedback (about 1.6 kOhm and 150 fF) where it
# has none; that start holds k above 1.2 at the ends of the bias grid.
FROM_SPIRAL = {"spiral_outer_um": 75.0, "spiral_turns": 2, "spiral_width": 0.2, "spiral_spacing_um": 2.0,
               "damping": False}
FROM_FEEDBACK = {"feedback": True, "rf_length_um": 12.0, "cf_side_um": 10.0}


class SizingError(Exception):
    pass


# CORNERS AND DECKS
def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: cannot read the corners ({error})") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = {key: corner[key] for key in ("process", "res", "cap", "vdd", "temp")}
        except (KeyError, TypeError):
            raise SizingError(f"{limits}: a corner lacks one of process, res, cap, vdd, temp") from None
    for name in ("tt", "ss", "ff"):
        if name not in found:
            raise SizingError(f"{limits}: corner {name} is missing")
    return {name: found[name] for name in ("tt", "ss", "ff")}


def sparam_deck(bench, corner, finger=None, where=BENCH):
    """The bench as committed, with the corner, the supply and the stage in place of pa_driver.

    With `finger` (an instance name of a common-source finger of side p), the deck also prints
    that finger's V_DS and V_DSsat after the operating point."""
    title, _, body = bench.partition("\n")
    if body.count(DUT_LINE) != 1:
        raise SizingError(f"{where} no longer holds the line '{DUT_LINE.strip()}' exactly once")
    body = body.replace(DUT_LINE, DUT_LINE.replace("pa_driver", "stage"))
    if finger is not None:
        if body.count(DC_ANCHOR) != 1:
            raise SizingError(f"{where} no longer holds the line '{DC_ANCHOR.strip()}' exactly once")
        device = f"@n.xdut.{finger}.nsg13_lv_nmos"
        body = body.replace(DC_ANCHOR, DC_ANCHOR + f"let vds_cs_v = {device}[vds]\n"
                            f"let vdsat_cs_v = {device}[vdss]\n"
                            'echo "vds_cs_v = $&vds_cs_v"\necho "vdsat_cs_v = $&vdsat_cs_v"\n')
    header = [f".lib cornerMOSlv.lib mos_{corner['process']}",
              f".lib cornerMOShv.lib mos_{corner['process']}",
              f".lib cornerRES.lib res_{corner['res']}",
              f".lib cornerCAP.lib cap_{corner['cap']}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}",
              ".include transformer.spice",
              ".include stage.spice"]
    return "\n".join([title, *header, body])


def read_sparam(folder, figures):
    try:
        freq, s = sparam.read_wrdata(Path(folder) / "sparam.txt")
        found = sparam.figures(freq, s)
    except sparam.SparamError as error:
        raise RunFailed(str(error)) from None
    gain = np.abs(s[:, 1, 0])
    peak = int(np.argmax(gain))
    found["s21_peak_db"] = float(20 * np.log10(gain[peak]))
    found["s21_peak_ghz"] = float(freq[peak] / 1e9)
    return found


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
RUSAGE = {"tran_s": re.compile(rf"^Transient analysis time = {NUMBER}\s*$", re.M),
          "tran_iterations": re.compile(rf"^Transient iterations = {NUMBER}\s*$", re.M)}


def read_step_cost(folder, figures):
    """Processor time and Newton iterations of the timed transient, from rusage."""
    try:
        log = (Path(folder) / "ngspice.log").read_text(errors="replace")
    except OSError as error:
        raise RunFailed(f"no log to time: {error.strerror}") from None
    found = {}
    for name, pattern in RUSAGE.items():
        readings = pattern.findall(log)
        if len(readings) != 1:
            raise RunFailed(f"the log holds {len(readings)} readings of {name}, not 1")
        found[name] = float(readings[0])
    points = figures.get("tran_points", 0)
    if not math.isfinite(points) or points < 10 or found["tran_s"] <= 0 or found["tran_iterations"] < points:
        raise RunFailed(f"the transient took {found['tran_s']:.3g} s and {found['tran_iterations']:g} "
                        f"iterations for {points:g} points; nothing to time")
    found["ms_per_point"] = 1e3 * found["tran_s"] / points
    return found


def rf_fingers(stage):
    return 2 * (stage.core.common_source.fingers + stage.core.cascode.fingers)


def step_cost(stage, figures):
    """The cost of a 2 ns step at 2 ps on one core: STEP_POINTS points at the Newton iterations a
    point of the timed run, each costing SECONDS_PER_FINGER_ITERATION for every RF finger."""
    return (STEP_POINTS * figures["tran_iterations"] / figures["tran_points"] * rf_fingers(stage)
            * SECONDS_PER_FINGER_ITERATION)


def first_cs_finger(stage):
    from .compiler.cascode_core import device_list

    for finger in device_list(stage.core):
        if not finger.dummy and finger.model == stage.core.common_source.device and finger.drain == "d1p":
            return finger.name
    raise SizingError("the core has no common-source finger on side p")


def stage_jobs(stage, label, bench, corner_table, view="fingers", extracted=None, points=None):
    """One sp run for each corner and each named point of the bias grid (all of it by default)."""
    devices, rfmode = VIEWS[view]
    library = transformer.library({"xfmr_in": stage.transformers["input"],
                                   "xfmr_out": stage.transformers["output"]}, "a sizing candidate")
    grid = [point for point in stage.bias_grid(GRID_STEPS) if points is None or point[0] in points]
    finger = None if view == "extracted" else first_cs_finger(stage)
    expect = DC_FIGURES + (SATURATION_FIGURES if finger else ())
    jobs = []
    for corner_name, corner in corner_table.items():
        deck = sparam_deck(bench, corner, finger)
        for point, vg1, vg2 in grid:
            files = {"transformer.spice": library,
                     "stage.spice": subcircuit(stage, vg1, vg2, devices=devices, rfmode=rfmode,
                                               extracted=extracted, temperature=corner["temp"])}
            jobs.append(Job(f"{label}_{view}_{corner_name}_{point}", deck, files, expect, read_sparam))
    return jobs, [(corner_name, point) for corner_name in corner_table for point, _, _ in grid]


def view_jobs(stage, label, bench, corner_table, points):
    """stage_jobs in every view of SEARCH_VIEWS, keyed (view, corner, point)."""
    jobs, keys = [], []
    for view in SEARCH_VIEWS:
        view_list, view_keys = stage_jobs(stage, label, bench, corner_table, view, points=points)
        jobs += view_list
        keys += [(view, *key) for key in view_keys]
    return jobs, keys


def transient_job(stage, label, bench, corner):
    """The timed transient of the stage's per-finger schematic at its quiescent bias."""
    library = transformer.library({"xfmr_in": stage.transformers["input"],
                                   "xfmr_out": stage.transformers["output"]}, "a sizing candidate")
    files = {"transformer.spice": library,
             "stage.spice": subcircuit(stage, stage.vg1_v, stage.vg2_v, temperature=corner["temp"])}
    return Job(f"{label}_transient", sparam_deck(bench, corner, where=TRANSIENT_BENCH), files,
               ("tran_points",), read_step_cost)


def collect(results, keys):
    """Figures by key, or the first failed run."""
    figures = {}
    for key, result in zip(keys, results, strict=True):
        if not result.ok:
            return None, result
        figures[key] = result.figures
    return figures, None


# JUDGEMENT
@dataclass(frozen=True)
class Verdict:
    feasible: bool
    s21_db: float                # at the objective corner, quiescent bias, the lowest of the views
    k_min: float                 # least over every corner and bias point
    mu_min: float
    lv_vds_v: float              # greatest quiescent common-source drain voltage
    saturation_v: float          # least quiescent V_DS - V_DSsat of the common-source device
    step_cost_s: float
    constraints: tuple           # each <= 0 where met
    worst: str                   # where k, mu, the drain or the saturation is worst


def judge(figures, step_cost_s):
    """figures by (corner, point), or by (view, corner, point) for several device views. Point g00
    is the quiescent bias, which every corner of every view must have. k and mu are held over all
    the points given, the drain and the saturation margin at g00. S21 is the least of the views'
    at ss and g00."""
    for key, values in figures.items():
        for name in ("s21_db", "k_min", "mu_min", *DC_FIGURES, *SATURATION_FIGURES):
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise SizingError(f"{' '.join(key)}: figure {name} is missing or not a number")
    if step_cost_s is None or not math.isfinite(step_cost_s) or step_cost_s <= 0:
        raise SizingError(f"the transient step cost is {step_cost_s!r}, not a time")
    if len({len(key) for key in figures}) > 1:
        raise SizingError("the figures mix keys with and without a view")
    quiescent = {key: values for key, values in figures.items() if key[-1] == ENDS[0]}
    views = sorted({key[:-2] for key in figures}) or [()]
    missing = []
    for view in views:
        corners_run = {key[-2] for key in figures if key[:-2] == view} | {OBJECTIVE_CORNER}
        missing += [" ".join((*view, corner)) for corner in sorted(corners_run)
                    if (*view, corner, ENDS[0]) not in quiescent]
    if missing:
        raise SizingError(f"no run at the quiescent bias at {', '.join(missing)}")
    k_key = min(figures, key=lambda key: figures[key]["k_min"])
    mu_key = min(figures, key=lambda key: figures[key]["mu_min"])
    vds_key = max(quiescent, key=lambda key: max(figures[key]["vd1p_v"], figures[key]["vd1n_v"]))
    sat_key = min(quiescent, key=lambda key: figures[key]["vds_cs_v"] - figures[key]["vdsat_cs_v"])
    s21_key = min(((*view, OBJECTIVE_CORNER, ENDS[0]) for view in views),
                  key=lambda key: figures[key]["s21_db"])
    k_min = figures[k_key]["k_min"]
    mu_min = figures[mu_key]["mu_min"]
    vds = max(figures[vds_key]["vd1p_v"], figures[vds_key]["vd1n_v"])
    saturation = figures[sat_key]["vds_cs_v"] - figures[sat_key]["vdsat_cs_v"]
    constraints = (K_LEAST - k_min, 1.0 - mu_min, vds - LV_VDS_MAX_V, SATURATION_MARGIN_V - saturation,
                   step_cost_s / STEP_COST_MAX_S - 1.0)
    feasible = (k_min >= K_LEAST and mu_min > 1.0 and vds <= LV_VDS_MAX_V
                and saturation >= SATURATION_MARGIN_V and step_cost_s <= STEP_COST_MAX_S)
    worst = (f"k {k_min:.3f} at {' '.join(k_key)}, mu {mu_min:.3f} at {' '.join(mu_key)}, "
             f"lv drain {vds:.3f} V at {' '.join(vds_key)}, saturation margin {saturation:.3f} V at "
             f"{' '.join(sat_key)}, 2 ns step {step_cost_s:.2f} s, S21 {figures[s21_key]['s21_db']:.3f} dB "
             f"at {' '.join(s21_key)}")
    return Verdict(feasible, figures[s21_key]["s21_db"], k_min, mu_min, vds, saturation,
                   step_cost_s, constraints, worst)


# CANDIDATES
def _winding(values, prefix, role, outer):
    """The width is sampled as a fraction of what the turns leave room for."""
    turns = values[f"{prefix}_{role}_turns"]
    spacing = values[f"{prefix}_{role}_spacing_um"]
    fraction = values[f"{prefix}_{role}_width"]

    def width_at(spacing):
        widest = min(WIDTH_MAX_UM, (FILL_MAX * outer / 2 - (turns - 1) * spacing) / turns)
        width = MIN_WIDTH_UM[role] + fraction * (widest - MIN_WIDTH_UM[role])
        return round(math.floor(width / GRID + 1e-9) * GRID, 3)

    width = width_at(spacing)
    # Wide TopMetal2 turns need the TM2.bR space; the sampled space is raised to it.
    if role == "primary" and turns > 1 and width > WIDE_TM2_UM:
        spacing = max(spacing, WIDE_TM2_SPACE_UM)
        width = width_at(spacing)
    return {"turns": turns, "width_um": width, "spacing_um": spacing}


def _spiral(values):
    """The width is sampled as a fraction of what the turns leave room for, as for a winding."""
    outer = values["spiral_outer_um"]
    turns = values["spiral_turns"]
    spacing = values["spiral_spacing_um"]
    least = round(inductor.TM2_A_UM, 3)

    def width_at(spacing):
        widest = min(SPIRAL_WIDTH_MAX_UM, (FILL_MAX * outer / 2 - (turns - 1) * spacing) / turns)
        width = least + values["spiral_width"] * (widest - least)
        return round(math.floor(width / GRID + 1e-9) * GRID, 3)

    width = width_at(spacing)
    if turns > 1 and width > WIDE_TM2_UM:
        spacing = max(spacing, WIDE_TM2_SPACE_UM)
        width = width_at(spacing)
    spiral = inductor.Spiral("octagon", outer, turns, width, spacing)
    inductor.model(spiral, "trial [interstage]")
    return spiral


def candidate(values, kind="none"):
    """A stage from one trial's values; DesignError, TransformerError or InductorError where it
    cannot be built."""
    if kind not in INTERSTAGE_KINDS:
        raise SizingError(f"interstage kind {kind!r}; allowed: {', '.join(INTERSTAGE_KINDS)}")
    finger = values["finger_um"]
    cs = 2 * values["cs_pairs"]
    cascode = max(2, 2 * round(values["ratio"] * cs / 2))
    width = round(cs * finger, 6)
    ratio = cascode / cs
    core = CascodeCore("stage", Pair("sg13_lv_nmos", width, finger, 0.13),
                       Pair("sg13_hv_nmos", round(cascode * finger, 6), finger, 0.45), ratio)
    feedback = None
    if values["feedback"]:
        feedback = Feedback(values["rf_length_um"], values["cf_side_um"])

    geometries = {}
    for prefix, tapped in (("input", "secondary"), ("output", "primary")):
        outer = values[f"{prefix}_outer_um"]
        table = {"shape": "octagon", "outer_um": outer, "tapped": tapped,
                 "primary": _winding(values, prefix, "primary", outer),
                 "secondary": _winding(values, prefix, "secondary", outer)}
        geometries[prefix] = transformer.geometry_from_table(table, f"trial [{prefix} transformer]")
        transformer.model(geometries[prefix])
    interstage = PLAIN
    if kind != "none":
        damping = values["damping_length_um"] if kind == "series" and values.get("damping") else None
        interstage = Interstage(kind, _spiral(values), damping)
    return Stage(core, feedback, values["vg1_v"], values["vg2_v"], geometries, interstage)


def values_of(stage):
    """Trial values that rebuild `stage` to the step of each value (a winding's or the spiral's
    width to within one step of its fraction). A stage without a spiral gives no spiral values."""
    values = {"finger_um": stage.core.common_source.finger_um,
              "cs_pairs": stage.core.common_source.fingers // 2,
              "ratio": round(round(stage.core.ratio / 0.05) * 0.05, 2),
              "feedback": stage.feedback is not None,
              "vg1_v": stage.vg1_v, "vg2_v": stage.vg2_v}
    if stage.feedback is not None:
        values["rf_length_um"] = stage.feedback.resistor_length_um
        values["cf_side_um"] = stage.feedback.capacitor_side_um
    for prefix, geometry in stage.transformers.items():
        values[f"{prefix}_outer_um"] = geometry.outer_um
        for role in ("primary", "secondary"):
            winding = geometry.winding(role)
            widest = min(WIDTH_MAX_UM, (FILL_MAX * geometry.outer_um / 2 - (winding.turns - 1)
                                        * winding.spacing_um) / winding.turns)
            fraction = (winding.width_um - MIN_WIDTH_UM[role]) / (widest - MIN_WIDTH_UM[role])
            values[f"{prefix}_{role}_turns"] = winding.turns
            values[f"{prefix}_{role}_width"] = min(1.0, max(0.0, round(fraction + 0.004999, 2)))
            values[f"{prefix}_{role}_spacing_um"] = winding.spacing_um
    spiral = stage.interstage.spiral
    if spiral is not None:
        widest = min(SPIRAL_WIDTH_MAX_UM, (FILL_MAX * spiral.outer_um / 2 - (spiral.turns - 1)
                                           * spiral.spacing_um) / spiral.turns)
        fraction = (spiral.width_um - inductor.TM2_A_UM) / (widest - inductor.TM2_A_UM)
        values.update(spiral_outer_um=spiral.outer_um, spiral_turns=spiral.turns,
                      spiral_width=min(1.0, max(0.0, round(fraction + 0.004999, 2))),
                      spiral_spacing_um=spiral.spacing_um, damping=stage.interstage.damping_um is not None)
        if stage.interstage.damping_um is not None:
            values["damping_length_um"] = stage.interstage.damping_um
    return values


def suggest(trial, kind="none"):
    values = {"finger_um": trial.suggest_categorical("finger_um", FINGERS_UM),
              "cs_pairs": trial.suggest_int("cs_pairs", *CS_PAIRS),
              "ratio": trial.suggest_float("ratio", *RATIO, step=0.05),
              "feedback": trial.suggest_categorical("feedback", [False, True])}
    if values["feedback"]:
        values["rf_length_um"] = trial.suggest_float("rf_length_um", *RPPD_LENGTH_UM, step=0.5)
        values["cf_side_um"] = trial.suggest_float("cf_side_um", *CMIM_SIDE_UM, step=0.5)
    values["vg1_v"] = trial.suggest_float("vg1_v", *VG1_SEARCH, step=0.01)
    values["vg2_v"] = trial.suggest_float("vg2_v", *VG2_SEARCH, step=0.01)
    for prefix in ("input", "output"):
        values[f"{prefix}_outer_um"] = trial.suggest_float(f"{prefix}_outer_um", *OUTER_UM, step=2.0)
        for role in ("primary", "secondary"):
            values[f"{prefix}_{role}_turns"] = trial.suggest_int(f"{prefix}_{role}_turns", *TURNS[role])
            values[f"{prefix}_{role}_width"] = trial.suggest_float(f"{prefix}_{role}_width", 0.0, 1.0, step=0.01)
            values[f"{prefix}_{role}_spacing_um"] = trial.suggest_float(
                f"{prefix}_{role}_spacing_um", *SPACING_UM[role], step=0.5)
    if kind != "none":
        values["spiral_outer_um"] = trial.suggest_float("spiral_outer_um", *SPIRAL_OUTER_UM, step=1.0)
        values["spiral_turns"] = trial.suggest_int("spiral_turns", *SPIRAL_TURNS)
        values["spiral_width"] = trial.suggest_float("spiral_width", 0.0, 1.0, step=0.01)
        values["spiral_spacing_um"] = trial.suggest_float("spiral_spacing_um", *SPIRAL_SPACING_UM, step=0.5)
    if kind == "series":
        values["damping"] = trial.suggest_categorical("damping", [False, True])
        if values["damping"]:
            values["damping_length_um"] = trial.suggest_float("damping_length_um", *RPPD_LENGTH_UM, step=0.5)
    return values


def _constraints(frozen):
    return frozen.user_attrs.get("constraints", (1.0,) * 5)


# SEARCH
def _evaluate_batch(runner, built, bench, transient_bench, corner_table, best_s21):
    """Runs the ends of the bias grid and the timed transient for every candidate, then the rest
    of the grid for each one that holds at the ends and would beat best_s21. Returns, by trial,
    (figures, counted step cost, failure, whole grid run), the measured ms a point by trial, and
    the number of runs made."""
    ends = {}
    jobs = []
    for trial, _, stage, _ in built:
        if stage is None:
            continue
        stage_list, keys = view_jobs(stage, f"trial{trial.number}", bench, corner_table, ENDS)
        ends[trial.number] = (keys, len(jobs), len(stage_list))
        jobs += stage_list + [transient_job(stage, f"trial{trial.number}", transient_bench,
                                            corner_table[OBJECTIVE_CORNER])]
    results = runner.map(jobs)
    runs = len(jobs)

    outcome, measured = {}, {}
    rest_jobs, rest = [], {}
    for trial, _, stage, _ in built:
        if stage is None:
            continue
        keys, first, count = ends[trial.number]
        figures, failure = collect(results[first:first + count], keys)
        timing = results[first + count]
        if failure is None and not timing.ok:
            failure = timing
        if failure is not None:
            outcome[trial.number] = (None, None, failure, False)
            continue
        cost = step_cost(stage, timing.figures)
        outcome[trial.number] = (figures, cost, None, False)
        measured[trial.number] = timing.figures["ms_per_point"]
        verdict = judge(figures, cost)
        if verdict.feasible and (best_s21 is None or verdict.s21_db > best_s21):
            others = [point for point, _, _ in stage.bias_grid(GRID_STEPS) if point not in ENDS]
            stage_list, keys = view_jobs(stage, f"trial{trial.number}", bench, corner_table, others)
            rest[trial.number] = (keys, len(rest_jobs), len(stage_list))
            rest_jobs += stage_list
    if rest_jobs:
        results = runner.map(rest_jobs)
        runs += len(rest_jobs)
        for number, (keys, first, count) in rest.items():
            figures, failure = collect(results[first:first + count], keys)
            old, cost, _, _ = outcome[number]
            outcome[number] = ((None, None, failure, False) if failure is not None
                               else ({**old, **figures}, cost, None, True))
    return outcome, measured, runs


def _judged_record(verdict, figures, cost, measured_ms, whole, corner_table):
    state = "infeasible"
    if verdict.feasible:
        state = "feasible" if whole else "feasible at the grid ends"
    quiescent = {corner: figures[(DC_VIEW, corner, ENDS[0])] for corner in corner_table}
    return dict(state=state, s21_ss_db=f"{verdict.s21_db:.4f}", k_min=f"{verdict.k_min:.4f}",
                mu_min=f"{verdict.mu_min:.4f}", lv_vds_v=f"{verdict.lv_vds_v:.4f}",
                saturation_v=f"{verdict.saturation_v:.4f}", step_cost_s=f"{cost:.3f}",
                measured_ms_per_point=f"{measured_ms:.3f}",
                grid="whole" if whole else "ends", reason=verdict.worst,
                **{f"s21_ss_{view}_db": f"{figures[(view, OBJECTIVE_CORNER, ENDS[0])]['s21_db']:.4f}"
                   for view in SEARCH_VIEWS},
                **{f"vds_cs_{corner}_v": f"{values['vds_cs_v']:.4f}" for corner, values in quiescent.items()},
                **{f"idd_side_{corner}_ma": f"{values['idd_ma'] / 2:.3f}" for corner, values in quiescent.items()})


def _blank_record(number, values, reason):
    return {"trial": number, "state": "", "s21_ss_db": "", "k_min": "", "mu_min": "", "lv_vds_v": "",
            "saturation_v": "", "step_cost_s": "", "measured_ms_per_point": "", "grid": "", "reason": reason,
            **values}


# LOCAL REFINEMENT
# The numeric trial values that the pattern search moves, with the step of the TPE search and the
# range. Choices (finger width, turns, feedback and damping on or off) stay as the start has them.
PATTERN = {"cs_pairs": (1, CS_PAIRS), "ratio": (0.05, RATIO), "rf_length_um": (0.5, RPPD_LENGTH_UM),
           "cf_side_um": (0.5, CMIM_SIDE_UM), "vg1_v": (0.01, VG1_SEARCH), "vg2_v": (0.01, VG2_SEARCH),
           **{f"{prefix}_outer_um": (2.0, OUTER_UM) for prefix in ("input", "output")},
           **{f"{prefix}_{role}_{name}": entry for prefix in ("input", "output") for role in ("primary", "secondary")
              for name, entry in (("width", (0.01, (0.0, 1.0))), ("spacing_um", (0.5, SPACING_UM[role])))},
           "spiral_outer_um": (1.0, SPIRAL_OUTER_UM), "spiral_width": (0.01, (0.0, 1.0)),
           "spiral_spacing_um": (0.5, SPIRAL_SPACING_UM), "damping_length_um": (0.5, RPPD_LENGTH_UM)}
PATTERN_MULTIPLES = (8, 4, 2, 1)    # steps of a move, largest first


def neighbours(values, multiple):
    """Each pattern value moved up and down by `multiple` of its step, within its range."""
    found = []
    for name, (step, (low, high)) in PATTERN.items():
        if name not in values:
            continue
        for sign in (1, -1):
            moved = round(values[name] + sign * multiple * step, 6)
            if isinstance(values[name], int) and not isinstance(values[name], bool):
                moved = int(round(moved))
            if low - 1e-9 <= moved <= high + 1e-9 and moved != values[name]:
                found.append((f"{name} {'+' if sign > 0 else '-'}{multiple * step:g}", {**values, name: moved}))
    return found


def refine(values, kind, best_s21, moves, runner, benches, corner_table, first_number, out, log=print):
    """Pattern search from `values`, a stage that holds every condition at S21 `best_s21`: try
    every neighbour, move to the best that holds and gains, and take smaller steps when none does.
    Ends after `moves` batches of neighbours. Returns (best or None, records, runs)."""
    records, runs, number, best = [], 0, first_number, None
    levels = list(PATTERN_MULTIPLES)
    for move in range(moves):
        if not levels:
            break
        multiple = levels[0]
        built = []
        for label, trial_values in neighbours(values, multiple):
            trial = _Numbered(number)
            number += 1
            try:
                built.append((trial, trial_values, candidate(trial_values, kind), label))
            except (DesignError, transformer.TransformerError, inductor.InductorError) as error:
                built.append((trial, trial_values, None, f"{label}: {error}"))
        outcome, measured, batch_runs = _evaluate_batch(runner, built, benches[BENCH], benches[TRANSIENT_BENCH],
                                                        corner_table, best_s21)
        runs += batch_runs
        gained = None
        for trial, trial_values, stage, label in built:
            record = _blank_record(trial.number, trial_values, label)
            record["phase"] = f"pattern {move + 1}, {_steps(multiple)}"
            if stage is None:
                record["state"] = "refused"
            elif outcome[trial.number][2] is not None:
                failure = outcome[trial.number][2]
                record.update(state="failed", reason=f"{label}: {failure.reason} (log {failure.log})")
            else:
                figures, cost, _, whole = outcome[trial.number]
                verdict = judge(figures, cost)
                record.update(_judged_record(verdict, figures, cost, measured[trial.number], whole, corner_table))
                record["reason"] = f"{label}; {record['reason']}"
                if verdict.feasible and whole and verdict.s21_db > best_s21 and \
                        (gained is None or verdict.s21_db > gained[1].s21_db):
                    gained = (trial.number, verdict, stage, figures, trial_values, label)
            records.append(record)
        if gained is None:
            levels.pop(0)
            log(f"pattern move {move + 1}: no neighbour at {_steps(multiple)} gains; {runs} pattern runs")
        else:
            values, best_s21 = gained[4], gained[1].s21_db
            best = gained[:4]
            log(f"pattern move {move + 1}: {gained[5]} gives S21 at ss {best_s21:.2f} dB (trial {gained[0]}); "
                f"{runs} pattern runs")
        _write_records(out / "pattern.csv", records)
    return best, records, runs


def _steps(multiple):
    return f"{multiple} step" + ("s" if multiple != 1 else "")


def _count(records, state):
    return sum(record["state"] == state for record in records)


@dataclass(frozen=True)
class _Numbered:
    number: int


def search(trials, seed, workers, out, design, command, kind="series", warm=None, moves=0):
    import optuna

    if trials < 1:
        raise SizingError(f"--trials must be at least 1, not {trials}")
    if moves < 0:
        raise SizingError(f"--moves must be 0 or more, not {moves}")
    if kind not in INTERSTAGE_KINDS:
        raise SizingError(f"interstage kind {kind!r}; allowed: {', '.join(INTERSTAGE_KINDS)}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # The seeded search is tied to optuna 5.1.0 (pyproject.toml), whose group and constraints_func
    # options warn of changes to come.
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    warnings.filterwarnings("ignore", category=FutureWarning, module="optuna")
    corner_table = corners()
    benches = {}
    for path in (BENCH, TRANSIENT_BENCH):
        try:
            benches[path] = path.read_text()
        except OSError as error:
            raise SizingError(f"{path}: {error.strerror}") from None
    out = Path(out)
    runner = Runner(out / "runs", workers)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, group=True, constant_liar=True,
                                         constraints_func=_constraints)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    start_values = START if kind == "none" else {**START, **START_SPIRAL}
    if kind == "shunt":
        start_values = {key: value for key, value in start_values.items() if key != "damping"}
    study.enqueue_trial(start_values)
    if warm is not None:
        values = values_of(warm)
        if kind != "none" and warm.interstage.spiral is None:
            values.update(FROM_SPIRAL)
            if warm.feedback is None:
                values.update(FROM_FEEDBACK)
        if kind == "none":
            values = {key: value for key, value in values.items()
                      if not key.startswith(("spiral_", "damping"))}
        elif kind == "shunt":
            values = {key: value for key, value in values.items() if not key.startswith("damping")}
        study.enqueue_trial(values)

    start = time.monotonic()
    records, suggested = [], {}
    simulated = refused = failed = runs = 0
    best = None
    # Refused candidates cost no run, but are bounded as well, so that a search space that is
    # nearly all refused still ends.
    asked_limit = 20 * trials
    batch_index = 0
    while simulated < trials and len(records) < asked_limit:
        batch = [study.ask() for _ in range(min(BATCH, trials - simulated))]
        built = []
        for trial in batch:
            values = suggest(trial, kind)
            suggested[trial.number] = values
            try:
                built.append((trial, values, candidate(values, kind), ""))
            except (DesignError, transformer.TransformerError, inductor.InductorError) as error:
                built.append((trial, values, None, str(error)))
        outcome, measured, batch_runs = _evaluate_batch(runner, built, benches[BENCH],
                                                        benches[TRANSIENT_BENCH], corner_table,
                                                        best[1].s21_db if best else None)
        runs += batch_runs

        for trial, values, stage, reason in built:
            record = _blank_record(trial.number, values, reason)
            if stage is None:
                refused += 1
                record["state"] = "refused"
                trial.set_user_attr("reason", reason)
                # Pruned, not failed: TPE ranks a pruned trial with the worst, so it learns to
                # leave the region, while the trial still carries no value.
                study.tell(trial, state=optuna.trial.TrialState.PRUNED)
                records.append(record)
                continue
            simulated += 1
            figures, cost, failure, whole = outcome[trial.number]
            if failure is not None:
                failed += 1
                record.update(state="failed", reason=f"{failure.reason} (log {failure.log})")
                trial.set_user_attr("reason", record["reason"])
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                records.append(record)
                continue
            verdict = judge(figures, cost)
            trial.set_user_attr("constraints", verdict.constraints)
            study.tell(trial, verdict.s21_db)
            record.update(_judged_record(verdict, figures, cost, measured[trial.number], whole, corner_table))
            records.append(record)
            if verdict.feasible and whole and (best is None or verdict.s21_db > best[1].s21_db):
                best = (trial.number, verdict, stage, figures)

        batch_index += 1
        _write_records(out / "trials.csv", records)
        best_text = (f"best S21 at ss {best[1].s21_db:.2f} dB (trial {best[0]})" if best
                     else "no feasible stage yet")
        print(f"batch {batch_index}: {simulated} simulated, {refused} refused, {failed} failed, "
              f"{sum(r['state'] == 'feasible' for r in records)} feasible, {best_text}, {runs} runs, "
              f"{time.monotonic() - start:.0f} s", flush=True)

    _write_records(out / "trials.csv", records)
    pattern_records = []
    if best is not None and moves:
        found, pattern_records, pattern_runs = refine(
            suggested[best[0]], kind, best[1].s21_db, moves, runner, benches, corner_table,
            len(records), out, log=lambda text: print(f"{text}, {time.monotonic() - start:.0f} s", flush=True))
        runs += pattern_runs
        if found is not None:
            best = found
    wall = time.monotonic() - start
    if best is None:
        raise SizingError(f"no feasible stage in {simulated} simulated trials ({refused} refused, "
                          f"{failed} failed); see {out / 'trials.csv'}")
    number, verdict, stage, figures = best
    header = [f"Written by aitch-bias size; do not edit. Command: {command}",
              f"Trial {number}: {len(records)} TPE trials asked, {simulated} simulated ({refused} refused, "
              f"{failed} failed), seed {seed}; then {len(pattern_records)} pattern neighbours in at most "
              f"{moves} moves ({_count(pattern_records, 'refused')} refused, "
              f"{_count(pattern_records, 'failed')} failed), numbered from {len(records)}; "
              f"{runs} ngspice runs in {wall:.0f} s on {workers} workers.",
              f"S21 at 24 GHz at ss {verdict.s21_db:.2f} dB, the lower of pre_layout=1 and 0; least k "
              f"{verdict.k_min:.3f}, least mu {verdict.mu_min:.3f} over tt, ss and ff on a {GRID_STEPS} by "
              f"{GRID_STEPS} bias grid in both; 2 ns step {verdict.step_cost_s:.2f} s."]
    _write_text(Path(design), to_toml(stage, header))
    print(f"size: wrote {design} from trial {number}: S21 at ss {verdict.s21_db:.2f} dB, {verdict.worst}; "
          f"{simulated} simulated, {runs} runs in {wall:.0f} s on {workers} workers")
    print(kept_table(records + pattern_records, corner_table))
    return best


def kept_table(records, corner_table, count=KEPT_SHOWN):
    """The best candidates that hold every condition, with the quiescent drain of the common-source
    device and the current a side at each corner."""
    kept = sorted((r for r in records if r["state"] in ("feasible", "feasible at the grid ends")),
                  key=lambda r: -float(r["s21_ss_db"]))[:count]
    corners_ = list(corner_table)
    lines = ["kept candidates, best first: trial, grid, S21 at ss (dB), "
             + ", ".join(f"S21 at ss {view} (dB)" for view in SEARCH_VIEWS)
             + ", least k, saturation margin (V), 2 ns step (s), "
             + ", ".join(f"V_DS cs {c} (V)" for c in corners_) + ", "
             + ", ".join(f"I a side {c} (mA)" for c in corners_)]
    for r in kept:
        lines.append(", ".join([str(r["trial"]), r["grid"], r["s21_ss_db"],
                                *(r[f"s21_ss_{view}_db"] for view in SEARCH_VIEWS), r["k_min"], r["saturation_v"],
                                r["step_cost_s"], *(r[f"vds_cs_{c}_v"] for c in corners_),
                                *(r[f"idd_side_{c}_ma"] for c in corners_)]))
    return "\n".join(lines)


def _write_records(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = []
    for record in records:
        names += [name for name in record if name not in names]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(records)


def _write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# EVALUATION OF ONE STAGE
def evaluate(stage, views, workers, out, extracted=None, timed=False):
    """Figures by view and (corner, point) over the whole bias grid, and the step cost if timed."""
    corner_table = corners()
    bench = BENCH.read_text()
    runner = Runner(Path(out) / "runs", workers)
    jobs, keys = [], {}
    for view in views:
        jobs_of_view, keys[view] = stage_jobs(stage, "stage", bench, corner_table, view, extracted)
        jobs += jobs_of_view
    if timed:
        jobs.append(transient_job(stage, "stage", TRANSIENT_BENCH.read_text(), corner_table[OBJECTIVE_CORNER]))
    results = runner.map(jobs)
    table, first = {}, 0
    for view in views:
        count = len(keys[view])
        figures, failure = collect(results[first:first + count], keys[view])
        first += count
        if failure is not None:
            raise SizingError(f"{failure.reason} (log {failure.log})")
        table[view] = figures
    cost = None
    if timed:
        if not results[-1].ok:
            raise SizingError(f"{results[-1].reason} (log {results[-1].log})")
        cost = dict(results[-1].figures, step_cost_s=step_cost(stage, results[-1].figures),
                    fingers=rf_fingers(stage))
    return table, cost
