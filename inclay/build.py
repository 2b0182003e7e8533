# Layout build: Tcl, Magic, GDS, netlists and declarations
import argparse
import json
import os
import pathlib
import subprocess
import sys

from . import klayout_writer, magic
from .blocks.bandgap import CELLS

ERROR_WORDS = ("Error", "error:", "couldn't", "invalid command", "No such")
WRITERS = ("magic", "klayout")


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("build: PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise SystemExit(f"build: {path} is missing")
    return path


def build(name, out, writer="magic"):
    if writer not in WRITERS:
        raise ValueError(f"build: writer {writer!r} is not one of {', '.join(WRITERS)}")
    if writer == "klayout":
        build_klayout(name, out)
        return
    cell = CELLS[name]()
    folders = {kind: out / kind for kind in ("tcl", "mag", "gds", "lef", "netlist", "geometry")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    gds = (folders["gds"] / f"{name}.gds").resolve()
    lef = (folders["lef"] / f"{name}.lef").resolve()
    for path in (gds, lef):
        if path.exists():
            path.unlink()

    # write the script and the netlist
    tcl = folders["tcl"] / f"{name}.tcl"
    tcl.write_text(magic.cell_script(cell, gds, lef))
    (folders["netlist"] / f"{name}.spice").write_text(cell.netlist)
    (folders["geometry"] / f"{name}.json").write_text(json.dumps(cell.declaration(gds), indent=2) + "\n")

    # run Magic in the folder of the .mag files
    print(f"build: magic {tcl}", flush=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl.resolve())],
        cwd=folders["mag"], capture_output=True, text=True, timeout=1200, stdin=subprocess.DEVNULL,
    )
    log = folders["mag"] / f"{name}.magic.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if any(word in line for word in ERROR_WORDS)]
    if result.returncode != 0 or errors or not gds.is_file() or not lef.is_file():
        print("\n".join(errors[:20]), file=sys.stderr)
        raise SystemExit(f"build: {name} failed, see {log}")
    print(f"build: {name} {cell.width:.2f} x {cell.height:.2f} um -> {gds}, {lef}", flush=True)


def build_klayout(name, out):
    """Write the cell's GDS with klayout.db, with no Magic run."""
    cell = CELLS[name]()
    try:
        layout, _ = klayout_writer.draw(cell)
    except klayout_writer.WriterError as error:
        raise SystemExit(f"build: {error}") from None
    folders = {kind: out / kind for kind in ("gds", "netlist", "geometry")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    gds = (folders["gds"] / f"{name}.gds").resolve()

    # write the netlist, the declaration and the GDS
    print(f"build: klayout {name}", flush=True)
    (folders["netlist"] / f"{name}.spice").write_text(cell.netlist)
    (folders["geometry"] / f"{name}.json").write_text(json.dumps(cell.declaration(gds), indent=2) + "\n")
    klayout_writer.save(layout, gds)
    print(f"build: {name} {cell.width:.2f} x {cell.height:.2f} um -> {gds}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the library's cells")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("--writer", choices=WRITERS, default="magic",
                        help="tool that writes the GDS (default: magic)")
    args = parser.parse_args(argv)
    for name in args.cells or CELLS:
        if name not in CELLS:
            raise SystemExit(f"build: no cell named {name}")
        build(name, args.out, args.writer)


if __name__ == "__main__":
    main()
