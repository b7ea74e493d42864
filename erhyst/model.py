# Reference model of the gates

from erhyst.catalog import RESET_PIN, gate as find_gate


def set_value(gate, values):
    return int(any(all(values[pin] for pin in term) for term in gate.set_terms))


def hold1_value(gate, values):
    return int(any(values[pin] for pin in gate.hold1))


def next_z(gate, values, z):
    """Next output of gate for input values (a dict of 0 and 1) and present output z."""
    if isinstance(gate, str):
        gate = find_gate(gate)
    for pin in gate.pins:
        if values.get(pin) not in (0, 1):
            raise ValueError(f"{gate.name}: input {pin} must be 0 or 1, not {values.get(pin)!r}")
    if z not in (0, 1):
        raise ValueError(f"{gate.name}: present Z must be 0 or 1, not {z!r}")

    # reset dominates every input and state
    if gate.reset and values[RESET_PIN]:
        return 0 if gate.reset == "n" else 1
    return set_value(gate, values) | (z & hold1_value(gate, values))
