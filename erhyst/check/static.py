# Switch-level static check

import argparse
import dataclasses
import itertools
import pathlib
import sys

from erhyst import catalog

RAILS = {"VDD": 1, "VSS": 0}
OUTPUT = "Z"
RESET = catalog.RESET_PIN
REPORT_LIMIT = 20


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Element:
    kind: str
    name: str
    line: int
    nets: list
    target: str = ""


@dataclasses.dataclass
class Transistor:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    path: str
    line: int
    ports: list
    elements: list = dataclasses.field(default_factory=list)
    transistors: list = dataclasses.field(default_factory=list)
    display: dict = dataclasses.field(default_factory=dict)
    instantiated: bool = False

    def net(self, key):
        return self.display.get(key, key)


@dataclasses.dataclass
class Failure:
    vector: tuple
    z: int
    node: str
    kind: str
    detail: str = ""

    def text(self):
        bits = [f"{name}={value}" for name, value in self.vector]
        bits.append(f"{OUTPUT}={self.z}")
        message = f"{' '.join(bits)}: {self.node} {self.kind}"
        if self.detail:
            message += f" ({self.detail})"
        return message


@dataclasses.dataclass
class CellResult:
    name: str
    path: str
    inputs: list
    state_nodes: list
    vectors: int
    states: int
    failures: list
    reset_rail: str = ""

    @property
    def passed(self):
        return not self.failures

    def report(self, limit=REPORT_LIMIT):
        verdict = "PASS" if self.passed else "FAIL"
        lines = [
            f"{self.path}: {self.name}: {self.vectors} vectors, {self.states} states, "
            f"state node {', '.join(self.state_nodes)}"
            + (f", {RESET}=1 needs {self.reset_rail}" if self.reset_rail else "")
            + f": {verdict}"
        ]
        lines += ["  " + failure.text() for failure in self.failures[:limit]]
        if len(self.failures) > limit:
            lines.append(f"  ... and {len(self.failures) - limit} more failing cases")
        return lines


# read netlists

def _strip_comment(text):
    tokens = []
    for token in text.split():
        if token.startswith("$"):
            break
        tokens.append(token)
    return tokens


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1].extend(_strip_comment(stripped[1:]))
            continue
        tokens = _strip_comment(stripped)
        if tokens:
            lines.append((number, tokens))
    return lines


def _polarity(model, where):
    lowered = model.lower()
    if "nmos" in lowered and "pmos" not in lowered:
        return "nmos"
    if "pmos" in lowered and "nmos" not in lowered:
        return "pmos"
    raise NetlistError(f"{where}: unknown model {model}")


def _is_parameter(token):
    return "=" in token


def _element(path, number, tokens):
    where = f"{path}:{number}"
    name = tokens[0]
    letter = name[0].upper()

    if letter == "M":
        if len(tokens) < 6:
            raise NetlistError(f"{where}: MOS line {name} needs drain, gate, source, bulk and model")
        extra = [token for token in tokens[6:] if not _is_parameter(token)]
        if extra:
            raise NetlistError(f"{where}: unexpected field {extra[0]} on MOS line {name}")
        return Element("mos", name, number, tokens[1:5], _polarity(tokens[5], where))

    if letter == "X":
        positional = list(itertools.takewhile(lambda token: not _is_parameter(token), tokens))
        if any(not _is_parameter(token) for token in tokens[len(positional):]):
            raise NetlistError(f"{where}: parameters before the model or subcircuit name on {name}")
        positional = [token for token in positional if token != "/"]
        if len(positional) < 3:
            raise NetlistError(f"{where}: instance {name} has too few fields")
        return Element("call", name, number, positional[1:-1], positional[-1])

    if letter in "RC":
        if len(tokens) < 3:
            raise NetlistError(f"{where}: {name} needs two nets")
        return Element("short" if letter == "R" else "cap", name, number, tokens[1:3])

    raise NetlistError(f"{where}: unknown element {name}")


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read netlist ({error})") from error

    subcircuits = {}
    current = None
    for number, tokens in _logical_lines(path, text):
        keyword = tokens[0].upper()
        where = f"{path}:{number}"

        # open and close subcircuits
        if keyword == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            ports = [token for token in tokens[2:] if not _is_parameter(token) and token.upper() != "PARAMS:"]
            folded = [port.upper() for port in ports]
            if len(set(folded)) != len(folded):
                raise NetlistError(f"{where}: repeated port on {tokens[1]}")
            if tokens[1].upper() in subcircuits:
                raise NetlistError(f"{where}: subcircuit {tokens[1]} defined twice")
            current = Subcircuit(tokens[1], str(path), number, ports)
            subcircuits[tokens[1].upper()] = current
            continue
        if keyword == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            if len(tokens) > 1 and tokens[1].upper() != current.name.upper():
                raise NetlistError(f"{where}: .ENDS {tokens[1]} closes {current.name}")
            current = None
            continue

        # keep other dot lines only outside subcircuits
        if keyword.startswith("."):
            if current is not None:
                raise NetlistError(f"{where}: unexpected {tokens[0]} inside {current.name}")
            continue
        if current is None:
            raise NetlistError(f"{where}: element {tokens[0]} outside a subcircuit")
        current.elements.append(_element(path, number, tokens))

    if current is not None:
        raise NetlistError(f"{path}:{current.line}: {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError(f"{path}: no .SUBCKT found")
    return subcircuits


# flatten the hierarchy

class _Nets:
    def __init__(self, ports):
        self.parent = {}
        self.display = {}
        self.ports = {port.upper() for port in ports}
        for port in ports:
            self.add(port.upper(), port)

    def add(self, key, name):
        self.parent.setdefault(key, key)
        self.display.setdefault(key, name)

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def rank(self, key):
        return (key not in self.ports, len(key), key)

    def join(self, first, second, where, name):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise NetlistError(
                f"{where}: {name} joins ports {self.display[first]} and {self.display[second]}"
            )
        keep, drop = sorted((first, second), key=self.rank)
        self.parent[drop] = keep


def _expand(library, subcircuit, mapping, prefix, nets, transistors, shorts, stack):
    def local(name):
        key = name.upper()
        if key in mapping:
            return mapping[key]
        nets.add(prefix.upper() + key, prefix + name)
        return prefix.upper() + key

    for element in subcircuit.elements:
        where = f"{subcircuit.path}:{element.line}"
        terminals = [local(net) for net in element.nets]

        if element.kind == "mos":
            transistors.append((prefix + element.name, element.target, terminals))
        elif element.kind == "short":
            shorts.append((terminals, where, prefix + element.name))
        elif element.kind == "call":
            child = library.get(element.target.upper())
            if child is None:
                try:
                    polarity = _polarity(element.target, where)
                except NetlistError:
                    raise NetlistError(f"{where}: unknown subcircuit or model {element.target}") from None
                if len(terminals) != 4:
                    raise NetlistError(f"{where}: MOS instance {element.name} needs four nets")
                transistors.append((prefix + element.name, polarity, terminals))
                continue
            if child.name.upper() in stack:
                raise NetlistError(f"{where}: {element.name} calls {child.name} recursively")
            if len(terminals) != len(child.ports):
                raise NetlistError(
                    f"{where}: {element.name} has {len(terminals)} nets, {child.name} has {len(child.ports)} ports"
                )
            child.instantiated = True
            child_mapping = dict(zip((port.upper() for port in child.ports), terminals))
            _expand(
                library, child, child_mapping, f"{prefix}{element.name}/",
                nets, transistors, shorts, stack | {child.name.upper()},
            )


def _flatten(library, subcircuit):
    nets = _Nets(subcircuit.ports)
    mapping = {port.upper(): port.upper() for port in subcircuit.ports}
    transistors, shorts = [], []
    _expand(library, subcircuit, mapping, "", nets, transistors, shorts, {subcircuit.name.upper()})

    # merge resistor pieces
    for (first, second), where, name in shorts:
        nets.join(first, second, where, name)

    subcircuit.transistors = [
        Transistor(name, polarity, *(nets.find(key) for key in (drain, gate, source)))
        for name, polarity, (drain, gate, source, _bulk) in transistors
    ]
    subcircuit.display = nets.display


def parse_netlist(path):
    library = _read(path)
    for subcircuit in library.values():
        _flatten(library, subcircuit)
    return {subcircuit.name: subcircuit for subcircuit in library.values()}


# prove every state

def _conducts(transistor, values):
    gate = values.get(transistor.gate)
    if gate is None:
        return None
    return gate == (1 if transistor.polarity == "nmos" else 0)


def _reach(start, adjacency, states, fixed, maybe):
    seen, found, stack = {start}, set(), [start]
    while stack:
        net = stack.pop()
        for index, other in adjacency.get(net, ()):
            state = states[index]
            if not (state or (maybe and state is None)):
                continue
            if other in fixed:
                found.add(other)
            elif other not in seen:
                seen.add(other)
                stack.append(other)
    return found, seen


def _roles(subcircuit):
    where = f"{subcircuit.path}:{subcircuit.line}: {subcircuit.name}"
    keys = [port.upper() for port in subcircuit.ports]
    for required in (*RAILS, OUTPUT):
        if required not in keys:
            raise NetlistError(f"{where}: no {required} port")
    inputs = [key for key in keys if key not in RAILS and key != OUTPUT]

    states = []
    for transistor in subcircuit.transistors:
        gate = transistor.gate
        on_output = OUTPUT in (transistor.drain, transistor.source)
        if on_output and gate not in keys and gate not in states:
            states.append(gate)
    if not states:
        raise NetlistError(f"{where}: no state node gates a transistor on {OUTPUT}")
    return inputs, states


def _reset_rail(subcircuit):
    """Rail that RST = 1 must hold the state node at, or None for a cell without RST."""
    if RESET not in (port.upper() for port in subcircuit.ports):
        return None
    where = f"{subcircuit.path}:{subcircuit.line}: {subcircuit.name}"
    try:
        cell = catalog.cell(subcircuit.name.lower())
    except catalog.CatalogError:
        raise NetlistError(f"{where}: has a {RESET} port but is no cell of the catalog, so its reset value is unknown") from None
    if not cell.gate.reset:
        raise NetlistError(f"{where}: has a {RESET} port but {cell.gate.name} has no reset")

    # Z low needs the inverter input high
    return "VDD" if cell.gate.reset == "n" else "VSS"


def check_cell(subcircuit):
    inputs, state_nodes = _roles(subcircuit)
    reset_rail = _reset_rail(subcircuit)
    transistors = subcircuit.transistors

    # build the channel graph
    adjacency = {}
    for index, transistor in enumerate(transistors):
        if transistor.drain == transistor.source:
            continue
        adjacency.setdefault(transistor.drain, []).append((index, transistor.source))
        adjacency.setdefault(transistor.source, []).append((index, transistor.drain))
    internal = sorted(
        {net for transistor in transistors for net in (transistor.drain, transistor.gate, transistor.source)}
        - set(inputs) - set(RAILS) - {OUTPUT}
    )

    failures = []
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    for vector in vectors:
        for z in (0, 1):
            fixed = dict(RAILS, **dict(zip(inputs, vector)), **{OUTPUT: z})
            values = dict(fixed)
            label = tuple((subcircuit.net(key), value) for key, value in zip(inputs, vector))

            # resolve internal gates to a fixed point
            changed = True
            while changed:
                changed = False
                states = [_conducts(transistor, values) for transistor in transistors]
                for net in internal:
                    if net in values:
                        continue
                    sure, _ = _reach(net, adjacency, states, fixed, maybe=False)
                    maybe, _ = _reach(net, adjacency, states, fixed, maybe=True)
                    if len(sure) == 1 and sure <= set(RAILS) and sure == maybe:
                        values[net] = RAILS[sure.pop()]
                        changed = True
            states = [_conducts(transistor, values) for transistor in transistors]

            # classify each state node
            named = set()
            for node in state_nodes:
                sure, _ = _reach(node, adjacency, states, fixed, maybe=False)
                maybe, region = _reach(node, adjacency, states, fixed, maybe=True)
                name = subcircuit.net(node)
                if set(RAILS) <= sure:
                    failures.append(Failure(label, z, name, "short", "reaches VDD and VSS"))
                elif sure != maybe:
                    gates = {
                        transistor.gate for index, transistor in enumerate(transistors)
                        if states[index] is None and {transistor.drain, transistor.source} & region
                    }
                    named |= gates
                    listed = ", ".join(sorted(subcircuit.net(gate) for gate in gates))
                    failures.append(Failure(label, z, name, "undecided", f"gate {listed} unresolved"))
                elif sure - set(RAILS):
                    ports = ", ".join(sorted(subcircuit.net(key) for key in sure - set(RAILS)))
                    failures.append(Failure(label, z, name, "driven by port", ports))
                elif not sure:
                    failures.append(Failure(label, z, name, "floating", "reaches neither rail"))
                elif reset_rail and fixed[RESET] and sure != {reset_rail}:
                    failures.append(Failure(label, z, name, "not reset", f"reaches {sure.pop()}, {RESET} needs {reset_rail}"))

            # report gates left open elsewhere
            for net in internal:
                if net in values or net in state_nodes or net in named:
                    continue
                if any(transistor.gate == net for transistor in transistors):
                    failures.append(Failure(label, z, subcircuit.net(net), "undecided", "gate unresolved"))

    return CellResult(
        subcircuit.name, subcircuit.path, [subcircuit.net(key) for key in inputs],
        [subcircuit.net(key) for key in state_nodes], len(vectors), 2 * len(vectors), failures,
        reset_rail or "",
    )


# run from the command line

def _cells(path, cell):
    library = parse_netlist(path)
    if cell is None:
        return [subcircuit for subcircuit in library.values() if not subcircuit.instantiated]
    for name, subcircuit in library.items():
        if name.upper() == cell.upper():
            return [subcircuit]
    raise NetlistError(f"{path}: no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.check.static",
        description="Prove at switch level that every state node is driven to exactly one rail.",
    )
    parser.add_argument("netlists", nargs="+", metavar="NETLIST")
    parser.add_argument("--cell", metavar="NAME", help="check this subcircuit only")
    arguments = parser.parse_args(argv)

    errors = failed = 0
    for path in arguments.netlists:
        try:
            results = [check_cell(subcircuit) for subcircuit in _cells(path, arguments.cell)]
        except NetlistError as error:
            print(f"static: error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        for result in results:
            print("\n".join(result.report()), flush=True)
            failed += not result.passed

    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
