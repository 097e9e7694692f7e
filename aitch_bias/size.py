"""Stage sizing: TPE over sp runs of the stage at every corner and at both ends of the bias range."""

import csv
import math
import os
import time
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sparam, transformer
from .design import CascodeCore, DesignError, Pair
from .runner import Job, Runner, RunFailed
from .stage import (CMIM_SIDE_UM, RPPD_LENGTH_UM, VG2_RANGE, Feedback, Stage, subcircuit, to_toml)

BENCH = Path("benches/sparam.sp")
LIMITS = Path("signoff/driver.limits.toml")
DUT_LINE = "Xdut gp gn vg1 dp dn vg2 vdd 0 pa_driver\n"
BIASES = ("quiescent", "top")
DC_FIGURES = ("vd1p_v", "vd1n_v", "idd_ma")
VIEWS = {"fingers": ("fingers", 1), "plain": ("fingers", 0), "merged": ("merged", 1),
         "prelayout0": ("fingers_pre0", 1), "extracted": ("extracted", 1)}

LV_VDS_MAX_V = 1.5
OBJECTIVE_CORNER = "ss"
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


def sparam_deck(bench, corner):
    """The bench as committed, with the corner, the supply and the stage in place of pa_driver."""
    title, _, body = bench.partition("\n")
    if body.count(DUT_LINE) != 1:
        raise SizingError(f"{BENCH} no longer holds the line '{DUT_LINE.strip()}' exactly once")
    body = body.replace(DUT_LINE, DUT_LINE.replace("pa_driver", "stage"))
    header = [f".lib cornerMOSlv.lib mos_{corner['process']}",
              f".lib cornerMOShv.lib mos_{corner['process']}",
              f".lib cornerRES.lib res_{corner['res']}",
              f".lib cornerCAP.lib cap_{corner['cap']}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}",
              ".include transformer.lib",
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


def stage_jobs(stage, label, bench, corner_table, view="fingers", extracted=None):
    devices, rfmode = VIEWS[view]
    library = transformer.library({"xfmr_in": stage.transformers["input"],
                                   "xfmr_out": stage.transformers["output"]}, "a sizing candidate")
    bias = {"quiescent": (stage.vg1_v, stage.vg2_v), "top": stage.top_bias}
    jobs = []
    for corner_name, corner in corner_table.items():
        deck = sparam_deck(bench, corner)
        for bias_name in BIASES:
            vg1, vg2 = bias[bias_name]
            files = {"transformer.lib": library,
                     "stage.spice": subcircuit(stage, vg1, vg2, devices=devices, rfmode=rfmode,
                                               extracted=extracted)}
            jobs.append(Job(f"{label}_{view}_{corner_name}_{bias_name}", deck, files, DC_FIGURES,
                            read_sparam))
    return jobs


def collect(stage_results, corner_table):
    """Figures by (corner, bias), or the reason of the first failed run."""
    figures = {}
    names = [(corner, bias) for corner in corner_table for bias in BIASES]
    for key, result in zip(names, stage_results):
        if not result.ok:
            return None, result
        figures[key] = result.figures
    return figures, None


# JUDGEMENT
@dataclass(frozen=True)
class Verdict:
    feasible: bool
    s21_db: float                # at the objective corner, quiescent bias
    k_min: float                 # least over every corner and bias
    mu_min: float
    lv_vds_v: float              # greatest quiescent common-source drain voltage
    constraints: tuple           # each <= 0 where met
    worst: str                   # where k, mu or the drain limit is worst


def judge(figures):
    for key, values in figures.items():
        for name in ("s21_db", "k_min", "mu_min", *DC_FIGURES):
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise SizingError(f"{key[0]} {key[1]}: figure {name} is missing or not a number")
    k_key = min(figures, key=lambda key: figures[key]["k_min"])
    mu_key = min(figures, key=lambda key: figures[key]["mu_min"])
    vds_key = max(figures, key=lambda key: max(figures[key]["vd1p_v"], figures[key]["vd1n_v"]))
    k_min = figures[k_key]["k_min"]
    mu_min = figures[mu_key]["mu_min"]
    vds = max(figures[vds_key]["vd1p_v"], figures[vds_key]["vd1n_v"])
    constraints = (1.0 - k_min, 1.0 - mu_min, vds - LV_VDS_MAX_V)
    feasible = k_min > 1.0 and mu_min > 1.0 and vds <= LV_VDS_MAX_V
    worst = (f"k {k_min:.3f} at {' '.join(k_key)}, mu {mu_min:.3f} at {' '.join(mu_key)}, "
             f"lv drain {vds:.3f} V at {' '.join(vds_key)}")
    return Verdict(feasible, figures[(OBJECTIVE_CORNER, "quiescent")]["s21_db"], k_min, mu_min, vds,
                   constraints, worst)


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


def candidate(values):
    """A stage from one trial's values; DesignError or TransformerError where it cannot be built."""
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
    return Stage(core, feedback, values["vg1_v"], values["vg2_v"], geometries)


def suggest(trial):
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
    return values


def _constraints(frozen):
    return frozen.user_attrs.get("constraints", (1.0, 1.0, 1.0))


# SEARCH
def search(trials, seed, workers, out, design, command):
    import optuna

    if trials < 1:
        raise SizingError(f"--trials must be at least 1, not {trials}")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # The seeded search is tied to optuna 5.1.0 (pyproject.toml), whose group and constraints_func
    # options warn of changes to come.
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    warnings.filterwarnings("ignore", category=FutureWarning, module="optuna")
    corner_table = corners()
    try:
        bench = BENCH.read_text()
    except OSError as error:
        raise SizingError(f"{BENCH}: {error.strerror}") from None
    out = Path(out)
    runner = Runner(out / "runs", workers)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, group=True, constant_liar=True,
                                         constraints_func=_constraints)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    study.enqueue_trial(START)

    start = time.monotonic()
    records = []
    simulated = refused = failed = 0
    best = None
    # Refused candidates cost no run, but are bounded as well, so that a search space that is
    # nearly all refused still ends.
    asked_limit = 20 * trials
    batch_index = 0
    while simulated < trials and len(records) < asked_limit:
        batch = [study.ask() for _ in range(min(BATCH, trials - simulated))]
        built = []
        for trial in batch:
            values = suggest(trial)
            try:
                built.append((trial, values, candidate(values), ""))
            except (DesignError, transformer.TransformerError) as error:
                built.append((trial, values, None, str(error)))
        jobs = [job for trial, _, stage, _ in built if stage is not None
                for job in stage_jobs(stage, f"trial{trial.number}", bench, corner_table)]
        results = iter(runner.map(jobs))

        for trial, values, stage, reason in built:
            record = {"trial": trial.number, "state": "", "s21_ss_db": "", "k_min": "", "mu_min": "",
                      "lv_vds_v": "", "reason": reason, **values}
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
            stage_results = [next(results) for _ in range(len(corner_table) * len(BIASES))]
            figures, failure = collect(stage_results, corner_table)
            if failure is not None:
                failed += 1
                record.update(state="failed", reason=f"{failure.reason} (log {failure.log})")
                trial.set_user_attr("reason", record["reason"])
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                records.append(record)
                continue
            verdict = judge(figures)
            trial.set_user_attr("constraints", verdict.constraints)
            study.tell(trial, verdict.s21_db)
            record.update(state="feasible" if verdict.feasible else "infeasible",
                          s21_ss_db=f"{verdict.s21_db:.4f}", k_min=f"{verdict.k_min:.4f}",
                          mu_min=f"{verdict.mu_min:.4f}", lv_vds_v=f"{verdict.lv_vds_v:.4f}",
                          reason=verdict.worst)
            records.append(record)
            if verdict.feasible and (best is None or verdict.s21_db > best[1].s21_db):
                best = (trial.number, verdict, stage, figures)

        batch_index += 1
        best_text = (f"best S21 at ss {best[1].s21_db:.2f} dB (trial {best[0]})" if best
                     else "no feasible stage yet")
        print(f"batch {batch_index}: {simulated} simulated, {refused} refused, {failed} failed, "
              f"{sum(r['state'] == 'feasible' for r in records)} feasible, {best_text}, "
              f"{time.monotonic() - start:.0f} s", flush=True)

    wall = time.monotonic() - start
    _write_records(out / "trials.csv", records)
    if best is None:
        raise SizingError(f"no feasible stage in {simulated} simulated trials ({refused} refused, "
                          f"{failed} failed); see {out / 'trials.csv'}")
    number, verdict, stage, figures = best
    header = [f"Written by aitch-bias size; do not edit. Command: {command}",
              f"Trial {number} of {len(records)} asked, {simulated} simulated ({refused} refused, "
              f"{failed} failed), seed {seed}, {wall:.0f} s on {workers} workers.",
              f"S21 at 24 GHz at ss {verdict.s21_db:.2f} dB; least k {verdict.k_min:.3f}, "
              f"least mu {verdict.mu_min:.3f} over tt, ss and ff at both ends of the bias range."]
    _write_text(Path(design), to_toml(stage, header))
    print(f"size: wrote {design} from trial {number}: S21 at ss {verdict.s21_db:.2f} dB, {verdict.worst}; "
          f"{simulated} simulated in {wall:.0f} s")
    return best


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
def evaluate(stage, views, workers, out, extracted=None):
    corner_table = corners()
    bench = BENCH.read_text()
    runner = Runner(Path(out) / "runs", workers)
    jobs = [job for view in views for job in stage_jobs(stage, "stage", bench, corner_table, view, extracted)]
    results = iter(runner.map(jobs))
    table = {}
    for view in views:
        view_results = [next(results) for _ in range(len(corner_table) * len(BIASES))]
        figures, failure = collect(view_results, corner_table)
        if failure is not None:
            raise SizingError(f"{failure.reason} (log {failure.log})")
        table[view] = figures
    return table
