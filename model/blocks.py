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


# one die in every deck of a sample

DIE_PARTS = ("dac1_unit", "comparator")


def _subcircuits(netlist):
    """Body lines of each subcircuit, continuation lines joined, names in lower case."""
    bodies = {}
    current = None
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("*"):
            current.append(words)
    return bodies


def _instance(words):
    """(name, nodes, subcircuit) of an X line."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def die_devices(netlist):
    """Device parameters, as ngspice names them, that show which die a seed drew: the first
    res_high_po segment of DAC1 unit 4 (on dp4 in rc1) and the device of comparator 4 whose gate
    is its input. Both are read in model_cells and dac1_cells, instantiated as xcells."""
    bodies = _subcircuits(netlist)
    devices = {}
    for words in bodies.get("rc1", []):
        if words[0].startswith("x"):
            name, nodes, model = _instance(words)
            if "dp4" in nodes and model.startswith("sky130_fd_pr__res_high_po"):
                # the kit's fixed-width resistors wrap the plain one as x0
                inner = "" if model == "sky130_fd_pr__res_high_po" else ".x0"
                devices["dac1_unit"] = f"@r.xcells.xint1.xrc.{name}{inner}.rbody[resistance]"
                break
    for words in bodies.get("comparator", []):
        if words[0].startswith("x"):
            name, nodes, model = _instance(words)
            if len(nodes) == 4 and nodes[1] == "inp" and "fet" in model:
                devices["comparator"] = f"@m.xcells.xcmp4.{name}.m{model}[delvto]"
                break
    missing = [part for part in DIE_PARTS if part not in devices]
    if missing:
        raise SimulationError(f"netlist: no device found for {', '.join(missing)}")
    return devices


def instance_order(netlist, subckt):
    """Subcircuit names that SUBCKT instantiates, in its order. The kit draws mismatch in this
    order, so two netlists that instantiate the same cells in the same order draw the same die."""
    bodies = _subcircuits(netlist)
    if subckt.lower() not in bodies:
        raise SimulationError(f"netlist: no subcircuit {subckt}")
    return [_instance(words)[2] for words in bodies[subckt.lower()] if words[0].startswith("x")]


def die_values(log):
    """Device parameters that a deck printed as '@device[parameter] = value'."""
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(@\S+\[\w+\])\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


def same_die(decks):
    """Checks that every deck printed its die parameters and that each parameter has one value
    in every deck that printed it. decks maps a deck's name to its die_values. Returns the
    parameters with their values."""
    if not decks:
        raise SimulationError("no deck printed its die")
    seen = {}
    for deck, values in decks.items():
        if not values:
            raise SimulationError(f"{deck}: printed no die parameter")
        for name, value in values.items():
            seen.setdefault(name, {})[deck] = value
    for name, values in seen.items():
        if len(set(values.values())) > 1:
            listed = ", ".join(f"{deck} {value!r}" for deck, value in values.items())
            raise SimulationError(f"the decks drew different dies: {name} is {listed}")
    return {name: next(iter(values.values())) for name, values in seen.items()}


def inline_includes(deck):
    """The deck with each `.include $ROOT/...` line replaced by that file's text. ngspice reads
    $ROOT from the environment in an include's path but not in a string inside the included file,
    such as the co-simulation's sim_args."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = ROOT / words[1][len("$ROOT/"):]
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
            lines.append(path.read_text().rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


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
        self.die = die_devices(Path(self.netlist).read_text())
        self.dies = {}

    def run(self, template, name, csparams=None, params=None, die=DIE_PARTS, nominal=False):
        """Runs benches/TEMPLATE as NAME.sp and returns its log. Any ngspice error fails it."""
        return self.start(template, name, csparams, params, die, nominal).wait()

    def start(self, template, name, csparams=None, params=None, die=DIE_PARTS, nominal=False):
        """Starts benches/TEMPLATE as NAME.sp in the background; wait() on the result gives its log.
        The deck first prints the die parts that it holds (see die_devices). A nominal deck runs
        at the corner without mismatch and without ngspice's compatibility mode, and prints no die.

        The compatibility mode changes the order of the mismatch draws, so a deck without it can't
        share the others' die."""
        body = self.link_modules(inline_includes((DECKS / template).read_text())).replace("$ROOT", str(ROOT))
        title, _, rest = body.partition("\n")
        header = self.nominal_header() if nominal else self.header
        lines = [title, f".include {header}", f".include {self.netlist}"]
        for key, value in (params or {}).items():
            lines.append(f".param {key}={value}")
        for key, value in (csparams or {}).items():
            lines.append(f".csparam {key}={value}")
        if ".control\n" not in rest:
            raise SimulationError(f"{template}: no control section")
        if die and not nominal:
            probes = " ".join(self.die[part] for part in die)
            rest = rest.replace(".control\n", f".control\nset numdgt=12\nprint {probes}\nunset numdgt\n", 1)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + rest)
        run = Run(deck, self.folder / f"{name}.log", self.plain_settings() if nominal else None)
        if die and not nominal:
            run.on_log = lambda log: self.dies.__setitem__(name, die_values(log))
        return run

    def path(self, name):
        return self.folder / name

    def link_modules(self, deck):
        """The deck with each co-simulation module under $ROOT named by a link in the run folder.
        ngspice lowercases a path inside a string, so a project path with capitals would not be
        found, and the co-simulation then hangs instead of failing."""
        def link(found):
            target = ROOT / found[1]
            if not target.is_file():
                raise SimulationError(f"{target}: no such file")
            name = Path(found[1]).name.lower()
            path = self.folder / name
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target)
            return f"./{name}"
        return re.sub(r"\$ROOT/([^\"\s]+\.vvp)", link, deck)

    def nominal_header(self):
        """The run's header with the mismatch switched off."""
        text = Path(self.header).read_text()
        path = self.folder / "header_nominal.spice"
        text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", text)
        if count == 0 and os.environ.get("SIGNOFF_SEED"):
            raise SimulationError(f"{self.header}: no mismatch switch to turn off")
        path.write_text(text)
        return path

    def plain_settings(self):
        """A folder with the run's .spiceinit less its ngbehavior line."""
        source = Path(os.environ.get("SPICE_USERINIT_DIR") or self.folder) / ".spiceinit"
        lines = source.read_text().splitlines() if source.is_file() else ["set num_threads=1"]
        folder = self.folder / "plain_settings"
        folder.mkdir(exist_ok=True)
        kept = [line for line in lines if "ngbehavior" not in line]
        (folder / ".spiceinit").write_text("\n".join(kept) + "\n")
        return folder


class Run:
    """One ngspice run of a deck in its folder."""

    def __init__(self, deck, log, settings=None):
        self.deck = deck
        self.log = log
        self.on_log = None
        self.out = open(log, "w")
        # ngspice reads $ROOT in the includes of an included file from the environment
        environment = dict(os.environ, ROOT=str(ROOT))
        if settings:
            environment["SPICE_USERINIT_DIR"] = str(settings)
        self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                        stdout=self.out, stderr=subprocess.STDOUT)

    def wait(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.out.close()
        self.cpu_s = usage.ru_utime + usage.ru_stime
        print(f"info: {self.deck.stem} {self.cpu_s:.1f} s of CPU")
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise SimulationError(f"{self.deck}: ngspice exit {code}, see {self.log}")
        for line in text.splitlines():
            if re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line:
                raise SimulationError(f"{self.deck}: {line.strip()}")
        if self.on_log:
            self.on_log(text)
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
