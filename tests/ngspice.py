# ngspice runner for tests
import os
import pathlib
import re
import subprocess


# The kit's models are read in ngspice's HSPICE compatibility mode, as signoff reads them
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def kit_library():
    """The kit's combined model library, which loads faster than libs.tech/ngspice."""
    root = os.environ.get("PDK_ROOT", "")
    library = pathlib.Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not root or not library.is_file():
        raise SimulationError(f"no sky130 model library under PDK_ROOT '{root}'")
    return library


def run(deck, folder):
    """Run a deck in batch in folder and return its output, refusing any failed run."""
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(log)

    # refuse an exit code or any error line
    errors = [line for line in log.splitlines() if re.search(r"(?i)\berror\b", line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice exit {done.returncode} on {deck.name}: {errors[:3]}")
    return done.stdout


def run_with_cells(text, folder, cells, extra=()):
    """Run a bench deck at tt, with the kit's models, any extra lines, the cells' netlists and vdd after its title."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError("the deck is empty")
    header = [f".lib {kit_library()} tt", *extra, *(f".include {path}" for path in cells), ".param vdd=1.8"]
    deck = folder / "run.spice"
    deck.write_text("\n".join([lines[0], *header, *lines[1:]]) + "\n")
    return run(deck, folder)


def resistance(folder, element, temperature, current=1e-6):
    """Resistance from node top to ground of one resistor line, driven by a current at a temperature."""
    deck = folder / "unit.spice"
    deck.write_text(
        f"resistor at {temperature:g} C\n"
        f".lib {kit_library()} tt\n"
        f".temp {temperature:g}\n"
        f"{element}\n"
        f"idrive 0 top {current:g}\n"
        ".control\n"
        "op\n"
        f"let unit_resistance = v(top) / {current:g}\n"
        "print unit_resistance\n"
        ".endc\n"
        ".end\n"
    )
    output = run(deck, folder)
    match = re.search(r"^unit_resistance\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if match is None:
        raise SimulationError(f"no unit_resistance line at {temperature:g} C, see {folder}")
    return float(match.group(1))
