"""Block simulations on transistors that give the model its parameters at one corner and sample."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"


class SimulationError(RuntimeError):
    pass


class Runner:
    """Writes each block deck into the run folder around signoff's header and netlist, and runs it."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise SimulationError(f"{path}: no such file")
        self.header = str(Path(self.header).resolve())
        self.netlist = str(Path(self.netlist).resolve())
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, template, name, csparams=None, params=None):
        """Runs benches/TEMPLATE as NAME.sp and returns its log. Any ngspice error fails it."""
        return self.start(template, name, csparams, params).wait()

    def start(self, template, name, csparams=None, params=None):
        """Starts benches/TEMPLATE as NAME.sp in the background; wait() on the result gives its log."""
        body = (DECKS / template).read_text().replace("$ROOT", str(ROOT))
        title, _, rest = body.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        for key, value in (params or {}).items():
            lines.append(f".param {key}={value}")
        for key, value in (csparams or {}).items():
            lines.append(f".csparam {key}={value}")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + rest)
        return Run(deck, self.folder / f"{name}.log")

    def path(self, name):
        return self.folder / name


class Run:
    """One ngspice run of a deck in its folder."""

    def __init__(self, deck, log):
        self.deck = deck
        self.log = log
        self.out = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                        stdout=self.out, stderr=subprocess.STDOUT)

    def wait(self):
        code = self.process.wait()
        self.out.close()
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise SimulationError(f"{self.deck}: ngspice exit {code}, see {self.log}")
        for line in text.splitlines():
            if re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line:
                raise SimulationError(f"{self.deck}: {line.strip()}")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.out.close()


def figures(log, *names):
    """Values printed as 'name = number'; every name must be there."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise SimulationError(f"not a number among {names}")
    return values
