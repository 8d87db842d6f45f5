#!/usr/bin/env python3
"""Energy balance of rect4, the check of its PCE that does not rest on the PCE bench.

We flatten the rect4 netlist that signoff gives us and put a 0 V ammeter between every
net and the transistor terminals on it. One ngspice run finds the ALL-S point at 0.5 mW
and the four modes at 2 mW with the held steady-state routine. At each of the two
points, ALL-S at 0.5 mW and the best mode at 2 mW, a second run repeats the free
fixture and integrates every power over the last 20 periods. The input power must
equal the output power plus what the transistors and resistors dissipate, and the
figure is the gap as a percentage of the input power.
"""

import math
import os
import re
import resource
import string
import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
FIXTURE = ROOT / "benches" / "lib" / "fixture.sp"
STEADY = ROOT / "benches" / "lib" / "steady.ctl"
SEARCH_DECK = HERE / "search.sp"
WINDOW_DECK = HERE / "window.sp"

TOP = "rect4"
FREQUENCY = 13.56e6
STEPS_PER_PERIOD = 200
RUN_PERIODS = 40
WINDOW_PERIODS = 20

# DN and DP of each mode
MODES = {"alls": (0, 0), "nspd": (0, 1), "ndps": (1, 0), "alld": (1, 1)}

# Search tasks: point, mode, input power (W), first amplitude and VOUT (V). The guesses
# are the steady states of the tt_27 sweep, and the routine moves on from them.
Task = namedtuple("Task", "point mode power amplitude vout")
TASKS = (
    Task("0p5mw", "alls", 0.5e-3, 0.83, 0.59),
    Task("2mw", "alls", 2e-3, 1.30, 1.00),
    Task("2mw", "nspd", 2e-3, 1.80, 1.10),
    Task("2mw", "ndps", 2e-3, 1.88, 1.09),
    Task("2mw", "alld", 2e-3, 1.38, 0.68),
)
POINTS = ("0p5mw", "2mw")

KIT_TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESULT = re.compile(r"^(res_\w+)\[(\d+)\] = (\S+)$")
MEAN = re.compile(r"^balance_(\w+) = (\S+)$")
SEARCH_END = "balance: search finished"
WINDOW_END = "balance: window finished"

# Means that the window deck prints, and the figures made of them
PARTS = ("p_in", "p_mode", "p_devices", "p_resistors", "p_out", "p_stored", "vout")
POWER_FIGURES = ("p_in", "p_out", "p_devices", "p_resistors", "p_mode", "p_stored")

Element = namedtuple("Element", "name nodes model words line")
Subckt = namedtuple("Subckt", "name ports elements line")
Transistor = namedtuple("Transistor", "path model nets params")
Passive = namedtuple("Passive", "path nets words")
Block = namedtuple("Block", "ports transistors resistors capacitors sources")


class BalanceError(Exception):
    pass


class NetlistError(BalanceError):
    pass


class Deck(string.Template):
    # SPICE and the control language both use $ and braces, so our decks mark their fields with %
    delimiter = "%"


# Netlist reader

def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped, with their numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def parse_element(words, where):
    """An element line cut into name, nodes, model and the remaining words."""
    name, kind = words[0], words[0][0]
    if kind == "x":
        # Nodes and subcircuit come before the first parameter
        bare = [word for word in words[1:] if "=" not in word]
        if len(bare) < 2 or any("=" in word for word in words[1 : len(bare) + 1]):
            raise NetlistError(f"{where}: unreadable instance: {' '.join(words)}")
        return Element(name, tuple(bare[:-1]), bare[-1], tuple(words[len(bare) + 1 :]), where)
    if kind in "rc":
        if len(words) < 4:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        return Element(name, tuple(words[1:3]), None, tuple(words[3:]), where)
    if kind in "vi":
        if len(words) < 3:
            raise NetlistError(f"{where}: {name} needs two nodes")
        return Element(name, tuple(words[1:3]), None, tuple(words[3:]), where)
    raise NetlistError(f"{where}: element we do not handle: {' '.join(words)}")


def read_netlist(path):
    """The subcircuits of a netlist by lower-case name. Anything else in the file is an error."""
    subckts = {}
    current = None
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: subcircuit parameters are not handled: {line}")
            if words[1] in subckts:
                raise NetlistError(f"{where}: second .subckt {words[1]}")
            current = Subckt(words[1], tuple(words[2:]), [], where)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            subckts[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            raise NetlistError(f"{where}: control line we do not handle: {line}")
        elif current is None:
            raise NetlistError(f"{where}: element outside a subcircuit: {line}")
        else:
            current.elements.append(parse_element(words, where))
    if current is not None:
        raise NetlistError(f"{current.line}: .subckt {current.name} has no .ends")
    return subckts


def flatten(subckts, top=TOP):
    """Every kit transistor of top with its drain, gate, source and bulk nets as seen from
    top, and every other element with its nets. Inner nets and elements get the instance
    path, as in xmn.ng1."""
    if top not in subckts:
        raise NetlistError(f"the netlist has no .subckt {top}")
    transistors, resistors, capacitors, sources = [], [], [], []

    def expand(subckt, prefix, binding, stack):
        def net(node):
            if node == "0":
                return node
            return binding.get(node, prefix + node)

        for element in subckt.elements:
            path = prefix + element.name
            nets = tuple(net(node) for node in element.nodes)
            kind = element.name[0]
            if kind == "x" and element.model in subckts:
                child = subckts[element.model]
                if child.name in stack:
                    raise NetlistError(f"{element.line}: {child.name} instantiates itself")
                if len(nets) != len(child.ports):
                    raise NetlistError(
                        f"{element.line}: {element.name} has {len(nets)} nodes, {child.name} has {len(child.ports)} ports"
                    )
                if element.words:
                    raise NetlistError(f"{element.line}: parameters of {child.name} are not handled")
                expand(child, path + ".", dict(zip(child.ports, nets)), stack + (child.name,))
            elif kind == "x" and KIT_TRANSISTOR.match(element.model):
                if len(nets) != 4:
                    raise NetlistError(f"{element.line}: {element.name} has {len(nets)} nodes, a transistor has 4")
                transistors.append(Transistor(path, element.model, nets, element.words))
            elif kind == "x":
                raise NetlistError(f"{element.line}: {element.name} names {element.model}, a subckt that does not exist")
            else:
                group = {"r": resistors, "c": capacitors}.get(kind, sources)
                group.append(Passive(path, nets, element.words))

    root = subckts[top]
    expand(root, "", {port: port for port in root.ports}, (top,))
    return Block(root.ports, transistors, resistors, capacitors, sources)


def fixture_binding(path=FIXTURE):
    """The instance name of the block in the fixture and the fixture net on each of its ports."""
    for _, line in logical_lines(path):
        words = line.lower().split()
        if words[0].startswith("x") and words[-1] == TOP:
            return words[0], tuple(words[1:-1])
    raise BalanceError(f"{path} has no instance of {TOP}")


# Instrumented netlist and power sums

def element_name(path):
    """A flat element name that starts with the letter of the element it names."""
    if "." not in path:
        return path
    return path.rsplit(".", 1)[1][0] + path


class Instrument:
    """The flat rect4 with its ammeters, and the control lines that sum the powers."""

    def __init__(self, block, instance, fixture_nets):
        if len(fixture_nets) != len(block.ports):
            raise BalanceError(f"the fixture gives {len(fixture_nets)} nets to a {TOP} of {len(block.ports)} ports")
        self.block = block
        self.instance = instance
        self.outside = dict(zip(block.ports, fixture_nets))

        # Terminals on a grounded net take no power, so they need no ammeter
        self.metered = []
        for transistor in block.transistors:
            for net in transistor.nets:
                if self.voltage(net) is not None and net not in self.metered:
                    self.metered.append(net)
        nets = {net for element in block.resistors + block.capacitors + block.sources for net in element.nets}
        nets.update(net for transistor in block.transistors for net in transistor.nets)
        clashes = sorted(self.device_side(net) for net in self.metered if self.device_side(net) in nets)
        if clashes:
            raise BalanceError(f"nets of the netlist clash with our ammeter nodes: {clashes}")

        names = [element_name(element.path) for element in self.elements()]
        names += [self.meter(index) for index in range(len(self.metered))]
        doubled = sorted(name for name, count in Counter(names).items() if count > 1)
        if doubled:
            raise BalanceError(f"flat element names that are not unique: {doubled[:5]}")

    def elements(self):
        block = self.block
        return block.transistors + block.resistors + block.capacitors + block.sources

    @staticmethod
    def device_side(net):
        return "dev." + net

    @staticmethod
    def meter(index):
        return f"vmeter{index}"

    def voltage(self, net):
        """The vector of a net's voltage in the fixture, or None on ground."""
        if net == "0":
            return None
        if net in self.outside:
            outside = self.outside[net]
            return None if outside == "0" else f"v({outside})"
        return f"v({self.instance}.{net})"

    def current(self, index):
        return f"i(v.{self.instance}.{self.meter(index)})"

    def netlist(self):
        block = self.block
        side = {net: self.device_side(net) for net in self.metered}
        lines = [f"* {TOP} flattened, with an ammeter between each net and its transistor terminals"]
        lines.append(f".subckt {TOP} {' '.join(block.ports)}")
        for index, net in enumerate(self.metered):
            lines.append(f"{self.meter(index)} {net} {side[net]} 0")
        for transistor in block.transistors:
            words = [element_name(transistor.path), *(side.get(net, net) for net in transistor.nets), transistor.model]
            lines.append(" ".join(words + list(transistor.params)))
        for element in block.resistors + block.capacitors + block.sources:
            lines.append(" ".join([element_name(element.path), *element.nets, *element.words]))
        lines.append(f".ends {TOP}")
        return "\n".join(lines) + "\n"

    def saved(self):
        """Vectors that the sums read, besides the fixture's."""
        vectors = []
        for net in self.metered:
            vectors.append(self.voltage(net))
        for resistor in self.block.resistors:
            vectors += [self.voltage(net) for net in resistor.nets]
        vectors += [self.current(index) for index in range(len(self.metered))]
        unique = []
        for vector in vectors:
            if vector is not None and vector not in unique:
                unique.append(vector)
        return unique

    def device_sum(self):
        """Power into every transistor terminal, summed by net: V(net) times the current that
        the net's ammeter passes into the terminals on it."""
        lines = ["let p_devices = 0 * v(vout)"]
        for index, net in enumerate(self.metered):
            lines.append(f"let p_devices = p_devices + {self.voltage(net)} * {self.current(index)}")
        return lines

    def resistor_sum(self):
        """Power in every resistor, from the voltage across it and the resistance that ngspice uses."""
        lines = ["let p_resistors = 0 * v(vout)"]
        for resistor in self.block.resistors:
            first, second = (self.voltage(net) or "0" for net in resistor.nets)
            name = f"@r.{self.instance}.{element_name(resistor.path)}[resistance]"
            lines.append(f"let p_resistors = p_resistors + ({first} - {second})^2 / {name}")
        return lines


def save_lines(vectors, per_line=8):
    return [f"save {' '.join(vectors[start : start + per_line])}" for start in range(0, len(vectors), per_line)]


# Choice of the 2 mW mode and the balance itself

def best_mode(results):
    """The mode of largest PCE among those that reached a steady state, or None.
    results holds (mode, ok, pce) in task order, and a tie keeps the earlier mode."""
    best = None
    for mode, ok, pce in results:
        if ok and (best is None or pce > best[1]):
            best = (mode, pce)
    return None if best is None else best[0]


def balance_error_pct(parts):
    """|dissipation + P_OUT - P_IN| / P_IN in percent, with the mode pins' power on the input side."""
    supplied = parts["p_in"] + parts["p_mode"]
    dissipated = parts["p_devices"] + parts["p_resistors"]
    return abs(dissipated + parts["p_out"] - supplied) / parts["p_in"] * 100


# ngspice runs

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, deck_name, text, end_line):
    """Runs one deck in folder and returns its log. An error line or a missing end line fails."""
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            status = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT
            ).returncode
        except FileNotFoundError:
            raise BalanceError("ngspice is not on PATH")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    errors = [line for line in lines if line.startswith("Error") or "ERROR" in line]
    if status != 0 or errors or end_line not in lines:
        detail = errors[0] if errors else f"exit status {status}" if status else "the deck stopped early"
        raise BalanceError(f"{deck.name} failed ({detail}), see {log}")
    return lines


def fill(template, **fields):
    return Deck(template.read_text()).substitute(fields)


def search(folder, common):
    tasks = []
    count = len(TASKS)
    columns = {
        "task_power": [task.power for task in TASKS],
        "task_dn": [MODES[task.mode][0] for task in TASKS],
        "task_dp": [MODES[task.mode][1] for task in TASKS],
        "task_amp": [task.amplitude for task in TASKS],
        "task_vout": [task.vout for task in TASKS],
    }
    for name, values in columns.items():
        tasks.append(f"let {name} = vector({count}) * 0")
        tasks += [f"let {name}[{index}] = {value!r}" for index, value in enumerate(values) if value]

    # Every task starts from its own guess
    tasks.append(f"let task_from = vector({count}) * 0 - 1")
    text = fill(SEARCH_DECK, tasks="\n".join(tasks), steady=STEADY, **common)
    lines = ngspice(folder, "search.sp", text, SEARCH_END)

    printed = {}
    for line in lines:
        match = RESULT.match(line)
        if match:
            name, index, value = match.groups()
            printed[(name, int(index))] = float(value)
    found = []
    for index, task in enumerate(TASKS):
        names = ("res_ok", "res_pce", "res_amp", "res_vhold")
        missing = [name for name in names if (name, index) not in printed]
        if missing:
            raise BalanceError(f"search.log has no {missing} for task {index}")
        found.append((task, {name: printed[(name, index)] for name in names}))
    return found


def window(folder, common, label, mode, result, instrument):
    dn, dp = MODES[mode]
    period = 1 / FREQUENCY
    step = period / STEPS_PER_PERIOD
    stop = RUN_PERIODS * period
    edge = stop - WINDOW_PERIODS * period
    text = fill(
        WINDOW_DECK,
        label=f"{label} in {mode}",
        amplitude=repr(result["res_amp"]),
        vstart=repr(result["res_vhold"]),
        dn=dn,
        dp=dp,
        step=repr(step),
        stop=repr(stop),
        start=repr(edge - 2 * step),
        edge=repr(edge),
        save="\n".join(save_lines(instrument.saved())),
        devices="\n".join(instrument.device_sum()),
        resistors="\n".join(instrument.resistor_sum()),
        **common,
    )
    lines = ngspice(folder, f"window_{label}.sp", text, WINDOW_END)
    means = {}
    for line in lines:
        match = MEAN.match(line)
        if match:
            if match.group(1) in means:
                raise BalanceError(f"window_{label}.log prints balance_{match.group(1)} twice")
            means[match.group(1)] = float(match.group(2))
    missing = [name for name in PARTS if name not in means]
    if missing:
        raise BalanceError(f"window_{label}.log has no mean for {missing}")
    return means


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"balance: {text}", file=sys.stderr, flush=True)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BalanceError(f"{name} is not set")
    return Path(value)


def main():
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    for path in (header, FIXTURE, STEADY):
        if not path.is_file():
            raise BalanceError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = children_cpu()

    block = flatten(read_netlist(netlist))
    instance, fixture_nets = fixture_binding()
    instrument = Instrument(block, instance, fixture_nets)
    flat = folder / f"{TOP}_balance.spice"
    flat.write_text(instrument.netlist())
    note(
        f"{len(block.transistors)} transistors on {len(instrument.metered)} metered nets, "
        f"{len(block.resistors)} resistors, {len(block.capacitors)} capacitors"
    )
    if block.sources:
        note(f"{len(block.sources)} sources inside {TOP}, whose power is not counted: {[s.path for s in block.sources]}")

    common = dict(header=header, netlist=flat, fixture=FIXTURE, frequency=repr(FREQUENCY))
    found = search(folder, common)

    # The points: ALL-S at 0.5 mW, and the best mode that reached 2 mW
    chosen, failed = {}, False
    for task, result in found:
        if not result["res_ok"]:
            note(f"no steady state for {task.mode} at {task.point}")
    low = [(task, result) for task, result in found if task.point == "0p5mw"]
    if low[0][1]["res_ok"]:
        chosen["0p5mw"] = low[0]
    else:
        failed = True
    high = [(task, result) for task, result in found if task.point == "2mw"]
    mode = best_mode([(task.mode, result["res_ok"], result["res_pce"]) for task, result in high])
    if mode is None:
        failed = True
    else:
        chosen["2mw"] = next((task, result) for task, result in high if task.mode == mode)
        note(f"best mode at 2 mW is {mode}")

    for label in POINTS:
        if label not in chosen:
            continue
        task, result = chosen[label]
        try:
            parts = window(folder, common, label, task.mode, result, instrument)
        except BalanceError as error:
            note(str(error))
            failed = True
            continue
        if not all(math.isfinite(value) for value in parts.values()) or parts["p_in"] <= 0:
            note(f"window at {label} gave {parts}")
            failed = True
            continue
        show(f"err_{label}_pct", balance_error_pct(parts))
        for name in POWER_FIGURES:
            show(f"{name}_{label}_uw", parts[name] * 1e6)
        show(f"pce_{label}_pct", parts["p_out"] / parts["p_in"] * 100)
        show(f"amp_{label}", result["res_amp"])
        show(f"vout_{label}", parts["vout"])
        if label == "2mw":
            show("dn_2mw", MODES[task.mode][0])
            show("dp_2mw", MODES[task.mode][1])
    show("balance_cpu_s", children_cpu() - cpu_start)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BalanceError as error:
        note(str(error))
        sys.exit(1)
