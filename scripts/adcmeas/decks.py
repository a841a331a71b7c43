"""Running the decks that command benches write, and the kit cells that they need."""

import re
import subprocess

import numpy as np

KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


KIT_CELLS = ("sg13g2_buf_1",)


def kit_cells(library_text, netlist_text, names=KIT_CELLS):
    """Subcircuits of the kit cells that the decks use and the cell netlist does not define."""
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text))
    blocks = []
    for name in names:
        if name.lower() in {cell.lower() for cell in defined}:
            continue
        match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", library_text)
        if not match:
            raise ValueError(f"{name} is not in the kit's cell library")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    # A cell that sign-off's netlist holds twice is read once, with a warning that voids nothing.
    checked = re.sub(r"(?im)^warning: redefinition of \.subckt \S+, ignored\s*$", "", output)
    trouble = re.search(r"(?im)^.*(error|failed|timestep too small|aborted|warning|not available).*$", checked)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {done.returncode}"
        raise RuntimeError(f"{name}: {reason} (see {log})")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", output)
    if not match:
        raise RuntimeError(f"{name} was not printed")
    value = float(match[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value
