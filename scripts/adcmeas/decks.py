"""Running the decks that command benches write, and the kit cells that they need."""

import re
import resource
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


def start_deck(folder, name, text):
    """Write a deck into `folder` and start ngspice on it; finish_deck waits for it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # The log is a file, so a deck that prints much never waits on a pipe while another runs.
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, name, process


def finish_deck(job):
    folder, name, process = job
    process.wait()
    log = folder / f"{name}.log"
    output = log.read_text()
    # A cell that sign-off's netlist holds twice is read once, with a warning that voids nothing.
    checked = re.sub(r"(?im)^warning: redefinition of \.subckt \S+, ignored\s*$", "", output)
    trouble = re.search(r"(?im)^.*(error|failed|timestep too small|aborted|warning|not available).*$", checked)
    if process.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {process.returncode}"
        raise RuntimeError(f"{name}: {reason} (see {log})")
    return output


def stop_decks(jobs):
    for _, _, process in jobs:
        if process.poll() is None:
            process.kill()
            process.wait()


def run_decks(jobs):
    """Outputs of decks started with start_deck, in order; every other deck is stopped if one fails."""
    try:
        return [finish_deck(job) for job in jobs]
    except RuntimeError:
        stop_decks(jobs)
        raise


def run_deck(folder, name, text):
    return finish_deck(start_deck(folder, name, text))


def printed(output, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", output)
    if not match:
        raise RuntimeError(f"{name} was not printed")
    value = float(match[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


def child_cpu_minutes():
    """User and system time of every simulation and tool that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
