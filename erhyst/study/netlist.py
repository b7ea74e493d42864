# Flat netlist lines of an extracted cell

import dataclasses
import re

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Line:
    text: str
    kind: str
    fields: list

    @property
    def name(self):
        return self.fields[0]

    def render(self):
        return " ".join(self.fields) if self.fields and self.kind != "other" else self.text


def same(first, second):
    return first.lower() == second.lower()


def model_kind(model):
    for kind in ("nmos", "pmos"):
        if kind in model.lower():
            return kind
    return None


def parse(text):
    """Every line of a flat extracted netlist, with the fields of its transistors, capacitors and sources.

    A line that reads as none of these, or a continuation line, stops the edit.
    """
    lines, subcircuits = [], 0
    for number, text_line in enumerate(text.splitlines(), 1):
        fields = text_line.split()
        head = fields[0].lower() if fields else "*"
        where = f"line {number}: {text_line.strip()!r}"
        if head.startswith("*"):
            lines.append(Line(text_line, "other", []))
            continue
        if head in (".subckt", ".ends"):
            subcircuits += head == ".subckt"
            lines.append(Line(text_line, "other", []))
            continue
        if head.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read, join them first")
        if head[0] in "xm":
            parameters = fields[6:]
            if len(fields) < 6 or any("=" in field for field in fields[:6]) or not all("=" in field for field in parameters):
                raise NetlistError(f"{where}: a transistor needs drain, gate, source, bulk, model and key=value parameters")
            if model_kind(fields[5]) is None:
                raise NetlistError(f"{where}: model {fields[5]} is neither an NMOS nor a PMOS")
            kind = "device"
        elif head[0] in "cv":
            if len(fields) != 4 or not VALUE.match(fields[3]):
                raise NetlistError(f"{where}: a capacitor or source needs two nets and one value")
            kind = "capacitor" if head[0] == "c" else "source"
        else:
            raise NetlistError(f"{where}: not a transistor, capacitor, source or subcircuit line")
        lines.append(Line(text_line, kind, fields))
    if subcircuits != 1:
        raise NetlistError(f"the netlist holds {subcircuits} subcircuits, expected one")
    return lines


def render(lines):
    return "\n".join(line.render() for line in lines) + "\n"
