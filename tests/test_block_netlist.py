# Adder stage netlist against its generator

import collections
import importlib.util
import pathlib
import re

from erhyst.pcells.build import cell_names

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "adder_stage"
INSTANCE = re.compile(r"^\s*(\w+) (\w+) \((.*)\);$")


def generator():
    spec = importlib.util.spec_from_file_location("adder_stage_generate", BLOCK / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(text):
    found = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(3)))
            found.append((match.group(1), match.group(2), pins))
    return found


def test_committed_netlist_is_the_generators():
    module = generator()
    assert (BLOCK / "adder_stage.v").read_text() == module.verilog(module.build())


def test_every_drawn_cell_in_both_styles_is_used():
    masters = collections.Counter(master for master, _, _ in instances((BLOCK / "adder_stage.v").read_text()))
    for name in cell_names():
        assert masters[name] > 0, name
    for gate in ("th22", "th22n", "th23", "th23w2"):
        assert masters[f"erhyst_{gate}_separate_1"] == masters[f"erhyst_{gate}_composite_1"], gate


def test_no_kit_cell_drives_more_than_the_kit_fanout():
    module = generator()
    found = instances((BLOCK / "adder_stage.v").read_text())
    loads = collections.Counter()
    drivers = {}
    for master, name, pins in found:
        for pin, net in pins.items():
            if pin in ("X", "Y", "Z"):
                drivers[net] = master
            else:
                loads[net] += 1
    kit_nets = [net for net, master in drivers.items() if master.startswith("sg13g2_")]
    assert kit_nets
    for net in kit_nets:
        assert loads[net] <= module.MAX_FANOUT, (net, loads[net])


def test_fan_out_splits_loads_evenly():
    module = generator()
    net = module.Netlist()
    nets = module.fan_out(net, "source", 17, "leaf", "test")
    assert len(nets) == 17
    assert sorted(collections.Counter(nets).values()) == [5, 6, 6]
    assert len(module.fan_out(module.Netlist(), "source", 8, "leaf", "test")) == 8
    assert len(set(module.fan_out(module.Netlist(), "source", 9, "leaf", "test"))) == 2
