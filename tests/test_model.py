# Reference model against weights and sums of products

import itertools

import pytest

from erhyst import catalog, model

# Sums of products of the two gates without weights, written apart from the catalog
PRODUCTS = {
    "THand0": lambda v: (v["A"] and v["B"]) or (v["B"] and v["C"]) or (v["A"] and v["D"]),
    "THxor0": lambda v: (v["A"] and v["B"]) or (v["C"] and v["D"]),
}


def vectors(gate):
    for bits in itertools.product((0, 1), repeat=len(gate.pins)):
        yield dict(zip(gate.pins, bits))


def expected(gate, values, z):
    if gate.reset and values["RST"]:
        return 0 if gate.reset == "n" else 1
    if gate.is_threshold:
        fired = sum(weight * values[pin] for weight, pin in zip(gate.weights, gate.inputs)) >= gate.threshold
    else:
        fired = PRODUCTS[gate.name](values)
    held = z and any(values[pin] for pin in gate.inputs)
    return int(bool(fired or held))


@pytest.mark.parametrize("name", list(catalog.GATES))
def test_every_vector_and_state(name):
    gate = catalog.GATES[name]
    count = 0
    for values in vectors(gate):
        for z in (0, 1):
            assert model.next_z(gate, values, z) == expected(gate, values, z), f"{gate.name} {values} Z={z}"
            count += 1
    rows = 2 ** len(gate.pins)
    assert count == 2 * rows
    basis = "weights" if gate.is_threshold else "sum of products"
    print(f"model: {gate.name}: {rows} vectors x 2 states against the {basis}")


def test_weights_cannot_give_thxor0():
    # A and B fire, C and D fire, so any weights that do so also fire on A and C
    gate = catalog.gate("THxor0")
    values = {"A": 1, "B": 0, "C": 1, "D": 0}
    assert model.next_z(gate, values, 0) == 0
    assert model.next_z(gate, values, 1) == 1


def test_hysteresis_of_th23():
    gate = catalog.gate("TH23")
    one = {"A": 1, "B": 0, "C": 0}
    assert model.next_z(gate, one, 0) == 0
    assert model.next_z(gate, one, 1) == 1
    assert model.next_z(gate, {"A": 0, "B": 0, "C": 0}, 1) == 0


@pytest.mark.parametrize("name,forced", [("TH22n", 0), ("TH22d", 1)])
def test_reset_dominates(name, forced):
    gate = catalog.gate(name)
    for values in vectors(gate):
        if values["RST"]:
            for z in (0, 1):
                assert model.next_z(gate, values, z) == forced


def test_gate_by_name():
    assert model.next_z("th22", {"A": 1, "B": 1}, 0) == 1


@pytest.mark.parametrize(
    "values,z,message",
    [
        ({"A": 1}, 0, "input B"),
        ({"A": 1, "B": 2}, 0, "input B"),
        ({"A": 1, "B": "x"}, 0, "input B"),
        ({"A": 1, "B": 0}, None, "present Z"),
        ({"A": 1, "B": 0}, 2, "present Z"),
    ],
)
def test_garbled_input_fails(values, z, message):
    with pytest.raises(ValueError, match=message):
        model.next_z("TH22", values, z)


def test_unknown_gate_fails():
    with pytest.raises(catalog.CatalogError, match="nokit"):
        model.next_z("nokit", {"A": 0}, 0)
