"""The aitch-bias command."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .design import DesignError, load_cascode_core

DIRECTIONS = {"gp": "INPUT", "gn": "INPUT", "vg2": "INPUT", "dp": "OUTPUT", "dn": "OUTPUT",
              "vss": "INOUT"}


def _write(path, text=None, gds=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=path.name)
    os.close(handle)
    try:
        if gds is not None:
            gds.write(temporary)
        else:
            Path(temporary).write_text(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def build(arguments):
    from .compiler import cascode_core
    from .compiler.lef import lef
    from .compiler.netlist import spice

    design = load_cascode_core(arguments.design)
    try:
        built = cascode_core.build(design)
    except ValueError as error:
        raise DesignError(f"{arguments.design}: cannot draw {design.cell}: {error}") from None
    netlist = spice(design.cell, cascode_core.PORTS, built.fingers, Path(arguments.design).name)
    abstract = lef(built, DIRECTIONS)

    out = Path(arguments.out)
    _write(out / "gds" / f"{design.cell}.gds", gds=built.layout)
    _write(out / "cells" / f"{design.cell}.spice", netlist)
    _write(out / "lef" / f"{design.cell}.lef", abstract)
    print(f"built {design.cell}: {sum(not f.dummy for f in built.fingers)} fingers, "
          f"{sum(f.dummy for f in built.fingers)} dummies, into {out}")
    print("sides' gate centroids apart: " + ", ".join(f"{pair} {distance / 1000:.2f} um"
                                                      for pair, distance in built.separations.items()))


def transformers(arguments):
    from . import transformer

    geometries = transformer.load(arguments.design)
    names = {"input": "xfmr_in", "output": "xfmr_out"}
    if set(geometries) != set(names):
        raise DesignError(f"{arguments.design}: [transformer.input] and [transformer.output] are needed")
    text = transformer.library({names[name]: geometries[name] for name in ("input", "output")},
                               arguments.design)
    _write(Path(arguments.out), text)
    print(f"wrote {arguments.out}")
    for name, geometry in geometries.items():
        model = transformer.model(geometry)
        print(f"{names[name]}: Lp {model.lp_h * 1e12:.1f} pH, Ls {model.ls_h * 1e12:.1f} pH, "
              f"k {model.k:.3f} (raw {model.k_raw:.3f}), Qp {model.qp:.2f} (metal {model.qp_metal:.2f}), "
              f"Qs {model.qs:.2f} (metal {model.qs_metal:.2f}) at 24 GHz, "
              f"interwinding {model.c_interwinding_f * 1e15:.1f} fF")
    ladder = transformer.ladder()
    print(f"skin ladder: within {ladder.deviation:.1%} of max(1, sqrt(f / 5 GHz)) outside 3 to 8 GHz, "
          f"{ladder.knee_deviation:.1%} inside; R(20 GHz)/R(5 GHz) "
          f"{float(transformer.ladder_real(20e9)[0] / transformer.ladder_real(5e9)[0]):.3f}")
    if arguments.loss:
        from .runner import Runner
        from .transformer_loss import LEAST_LOSS_DB, insertion_loss

        runner = Runner(Path("build/transformer_loss"), 2)
        for name, figures in insertion_loss(text, list(names.values()), runner).items():
            print(f"{name}: insertion loss at a conjugate match {figures['loss_24ghz_db']:.3f} dB at 24 GHz, "
                  f"least up to 30 GHz {figures['least_loss_db']:.3f} dB at {figures['least_loss_ghz']:.2f} GHz "
                  f"(no model may claim less than {LEAST_LOSS_DB} dB), least to 50 GHz "
                  f"{figures['sweep_least_loss_db']:.3f} dB at {figures['sweep_least_loss_ghz']:.2f} GHz")


def size(arguments):
    from . import size as sizing

    command = f"aitch-bias size --trials {arguments.trials} --seed {arguments.seed}"
    sizing.search(arguments.trials, arguments.seed, arguments.jobs, arguments.out, arguments.design, command)


def evaluate(arguments):
    from . import size as sizing
    from .stage import load_stage

    stage = load_stage(arguments.design)
    views = arguments.views.split(",")
    if unknown := [view for view in views if view not in sizing.VIEWS]:
        raise DesignError(f"unknown view {', '.join(unknown)}; the views are {', '.join(sizing.VIEWS)}")
    table = sizing.evaluate(stage, views, arguments.jobs, arguments.out, arguments.extracted)
    print("view, corner, bias, s21_db, s21_peak_db, s21_peak_ghz, k_min, k_min_ghz, mu_min, mu_min_ghz, "
          "idd_ma_a_side, vd1p_v, vd1n_v")
    for view, figures in table.items():
        for (corner, bias), values in figures.items():
            print(f"{view}, {corner}, {bias}, {values['s21_db']:.2f}, {values['s21_peak_db']:.2f}, "
                  f"{values['s21_peak_ghz']:.2f}, {values['k_min']:.3f}, "
                  f"{values['k_min_ghz']:.2f}, {values['mu_min']:.3f}, {values['mu_min_ghz']:.2f}, "
                  f"{values['idd_ma'] / 2:.2f}, {values['vd1p_v']:.3f}, {values['vd1n_v']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aitch-bias")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="schematic, GDS and LEF of a cell from its design file")
    build_parser.add_argument("design")
    build_parser.add_argument("--out", default="build")

    transformer_parser = commands.add_parser("transformer", help="the lumped transformer models of a stage")
    transformer_parser.add_argument("design")
    transformer_parser.add_argument("--out", default="models/transformer.lib")
    transformer_parser.add_argument("--loss", action="store_true", help="also simulate each one's least loss")

    cores = len(os.sched_getaffinity(0))
    size_parser = commands.add_parser("size", help="choose the stage by TPE over sp runs at every corner")
    size_parser.add_argument("--trials", type=int, default=480, help="simulated trials")
    size_parser.add_argument("--seed", type=int, default=1)
    size_parser.add_argument("--jobs", type=int, default=cores, help="ngspice runs at once")
    size_parser.add_argument("--out", default="build/size")
    size_parser.add_argument("--design", default="designs/stage.toml", help="design file to write")

    evaluate_parser = commands.add_parser("evaluate", help="sp figures of a stage at every corner and bias")
    evaluate_parser.add_argument("design")
    evaluate_parser.add_argument("--views", default="fingers",
                                 help="fingers, plain (rfmode=0), merged, prelayout0, extracted")
    evaluate_parser.add_argument("--extracted", default="build/extracted/stage_core.spice",
                                 help="extracted core netlist for the extracted view")
    evaluate_parser.add_argument("--jobs", type=int, default=cores)
    evaluate_parser.add_argument("--out", default="build/evaluate")

    arguments = parser.parse_args(argv)
    from .runner import RunFailed
    from .size import SizingError
    from .sparam import SparamError
    from .transformer import TransformerError
    try:
        {"build": build, "transformer": transformers, "size": size, "evaluate": evaluate}[arguments.command](arguments)
    except (DesignError, SizingError, RunFailed, SparamError, TransformerError) as error:
        print(f"aitch-bias: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
