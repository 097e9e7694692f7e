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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aitch-bias")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="schematic, GDS and LEF of a cell from its design file")
    build_parser.add_argument("design")
    build_parser.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments)
    except DesignError as error:
        print(f"aitch-bias: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
