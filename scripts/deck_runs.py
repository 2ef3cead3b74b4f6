"""ngspice runs of the project's decks under a sign-off command bench, after its header and netlist."""

import os
import re
import signal
import subprocess
import time
from pathlib import Path

import measure
import model_figures

ROOT = Path(__file__).resolve().parent.parent


def deck_lines(path, netlist_cells):
    """A deck's lines with the project's includes read in, less the files of cells that the netlist holds."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.splitlines():
        include = re.match(r"""(?i)\s*\.include\s+["']?([^"'\s]+)""", line)
        if include:
            target = (path.parent / include[1]).resolve()
            if not target.exists():
                raise measure.MeasureError(f"{path}: included file {include[1]} is missing")
            defined = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", target.read_text())
            if not any(name.lower() in netlist_cells for name in defined):
                yield from deck_lines(target, netlist_cells)
            continue
        if re.fullmatch(r"(?i)\s*\.end\s*", line):
            continue
        yield line


def write_deck(name, deck, folder, header, netlist, edit=None):
    """The deck as the sign-off would run it, after the corner's header and the netlist, changed by edit(lines)."""
    netlist_cells = {cell.lower() for cell in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    lines = list(deck_lines(ROOT / deck, netlist_cells))[1:]
    if edit:
        lines = edit(lines)
    text = [f"* {name}, {deck}", f'.include "{header}"', f'.include "{netlist}"', *lines, ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")


class Runs:
    """ngspice runs, at most workers at a time, each on one thread in its own folder.

    decks maps each run's name to its deck, relative to the project's root, and an edit of its lines or None.
    """

    def __init__(self, decks, top, header, netlist, workers=1):
        self.decks = dict(decks)
        self.workers = workers
        self.waiting = list(self.decks)
        self.running = {}
        self.finished = {}
        self.top, self.header, self.netlist = top, header, netlist

    def fill(self):
        while self.waiting and len(self.running) < self.workers:
            name = self.waiting.pop(0)
            folder = self.top / name
            folder.mkdir(parents=True, exist_ok=True)
            deck, edit = self.decks[name]
            write_deck(name, deck, folder, self.header, self.netlist, edit)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            log.close()
            self.running[process.pid] = (name, time.time())
            print(f"ngspice: started the {name} deck in {folder.name}/", flush=True)

    def wait_for(self, wanted):
        """Wait until every wanted run has finished; a failed run ends the bench."""
        self.fill()
        while not all(name in self.finished for name in wanted):
            pid, status, usage = os.wait4(-1, 0)
            if pid not in self.running:
                continue
            name, start = self.running.pop(pid)
            code = os.waitstatus_to_exitcode(status)
            log = (self.top / name / "run.log").read_text(errors="replace")
            errors = model_figures.simulation_errors(log)
            if code != 0 or errors:
                raise measure.MeasureError(f"the {name} deck failed (exit {code}): "
                                           f"{errors[0] if errors else 'see its run.log'}")
            self.finished[name] = {"wall": time.time() - start, "cpu": usage.ru_utime + usage.ru_stime, "log": log}
            print(f"ngspice: the {name} deck finished in {self.finished[name]['wall']:.0f} s", flush=True)
            self.fill()

    def stop(self):
        for pid in self.running:
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
