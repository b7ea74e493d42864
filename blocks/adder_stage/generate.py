# Adder stage netlist generator

import argparse
import collections
import pathlib
import sys

BITS = 4
TOP = "adder_stage"
HERE = pathlib.Path(__file__).resolve().parent
GENERATOR = "python3 blocks/adder_stage/generate.py"

OR2 = "sg13g2_or2_1"
INV = "sg13g2_inv_1"
ACK_INV = "sg13g2_inv_2"
ROOT_BUF = "sg13g2_buf_4"
LEAF_BUF = "sg13g2_buf_2"

# default_max_fanout of the kit's Liberty, which binds every kit cell that drives a net
MAX_FANOUT = 8


def erhyst(gate, style):
    return f"erhyst_{gate}_{style}_1"


def other(style):
    return "composite" if style == "separate" else "separate"


class Netlist:
    def __init__(self):
        self.instances = []
        self.wires = []
        self.roles = collections.Counter()

    def add(self, master, name, role, **pins):
        self.instances.append((master, name, pins))
        self.roles[(role, master)] += 1

    def wire(self, *names):
        self.wires.extend(names)
        return names[0] if len(names) == 1 else names


def completion(net, prefix, bits, style, ack, ack_master, role):
    """OR2 across the rails of each bit, a TH22 tree over the bits, and an inverter to the acknowledge."""
    level = []
    for name, (true, false) in bits:
        done = net.wire(f"{prefix}_done_{name}")
        net.add(OR2, f"{prefix}_or_{name}", f"{role}: rails of a bit", A=true, B=false, X=done)
        level.append(done)
    count, tree_style = 0, style
    while len(level) > 1:
        joined = []
        for first, second in zip(level[0::2], level[1::2]):
            out = net.wire(f"{prefix}_tree{count}")
            net.add(erhyst("th22", tree_style), f"{prefix}_th22_{count}", f"{role}: completion tree",
                    A=first, B=second, Z=out)
            joined.append(out)
            count += 1
            tree_style = other(tree_style)
        if len(level) % 2:
            joined.append(level[-1])
        level = joined
    net.add(ack_master, f"{prefix}_ack", f"{role}: acknowledge", A=level[0], Y=ack)


def fan_out(net, source, loads, prefix, role):
    """Leaf buffers from source, so that no kit cell drives more than MAX_FANOUT loads; one net per load."""
    leaves = -(-loads // MAX_FANOUT)
    nets = []
    for leaf in range(leaves):
        out = net.wire(f"{prefix}{leaf}")
        net.add(LEAF_BUF, f"{prefix}_buf{leaf}", role, A=source, X=out)
        share = loads // leaves + (leaf < loads % leaves)
        nets += [out] * share
    return nets


def register(net, prefix, rails, ki, rst, true_style, role):
    """One TH22n per rail: DATA passes while ki requests DATA, NULL while it requests NULL."""
    for index, (name, data, out) in enumerate(rails):
        pairs = (("t", data[0], out[0], true_style), ("f", data[1], out[1], other(true_style)))
        for offset, (rail, value, wire, style) in enumerate(pairs):
            net.add(erhyst("th22n", style), f"{prefix}_{name}_{rail}", f"{role}: register rail",
                    A=value, B=ki[2 * index + offset], RST=next(rst), Z=wire)


def full_adder(net, bit, a, b, carry, out_sum, out_carry, weighted):
    """Dual-rail full adder: a XOR b from TH22 minterms, the sum from a second XOR with the carry."""
    a_t, a_f = a
    b_t, b_f = b
    c_t, c_f = carry
    first = "separate" if bit % 2 == 0 else "composite"
    second = other(first)

    # minterms of a and b: generate, kill, and the two halves of propagate
    g, k, m_tf, m_ft = net.wire(f"g{bit}", f"k{bit}", f"m{bit}_tf", f"m{bit}_ft")
    for name, x, y, out in (("g", a_t, b_t, g), ("k", a_f, b_f, k), ("mtf", a_t, b_f, m_tf), ("mft", a_f, b_t, m_ft)):
        net.add(erhyst("th22", first), f"fa{bit}_{name}", "adder: minterm of a and b", A=x, B=y, Z=out)
    p_t, p_f = net.wire(f"p{bit}_t", f"p{bit}_f")
    net.add(OR2, f"fa{bit}_pt", "adder: minterms joined (TH1n)", A=m_tf, B=m_ft, X=p_t)
    net.add(OR2, f"fa{bit}_pf", "adder: minterms joined (TH1n)", A=g, B=k, X=p_f)

    # sum = p XOR carry
    n = net.wire(*(f"n{bit}_{index}" for index in range(4)))
    for index, (x, y) in enumerate(((p_t, c_f), (p_f, c_t), (p_t, c_t), (p_f, c_f))):
        net.add(erhyst("th22", second), f"fa{bit}_s{index}", "adder: minterm of propagate and carry",
                A=x, B=y, Z=n[index])
    net.add(OR2, f"fa{bit}_st", "adder: minterms joined (TH1n)", A=n[0], B=n[1], X=out_sum[0])
    net.add(OR2, f"fa{bit}_sf", "adder: minterms joined (TH1n)", A=n[2], B=n[3], X=out_sum[1])

    # carry: majority of a, b and carry in, or generate + propagate * carry in on the weighted bit
    if weighted:
        net.add(erhyst("th23w2", "separate"), f"fa{bit}_ct", "adder: carry from generate, propagate, kill",
                A=g, B=p_t, C=c_t, Z=out_carry[0])
        net.add(erhyst("th23w2", "composite"), f"fa{bit}_cf", "adder: carry from generate, propagate, kill",
                A=k, B=p_t, C=c_f, Z=out_carry[1])
    else:
        net.add(erhyst("th23", first), f"fa{bit}_ct", "adder: carry, majority", A=a_t, B=b_t, C=c_t, Z=out_carry[0])
        net.add(erhyst("th23", second), f"fa{bit}_cf", "adder: carry, majority", A=a_f, B=b_f, C=c_f,
                Z=out_carry[1])


def build():
    net = Netlist()
    inputs = ([(f"a{bit}", (f"a_t[{bit}]", f"a_f[{bit}]")) for bit in range(BITS)]
              + [(f"b{bit}", (f"b_t[{bit}]", f"b_f[{bit}]")) for bit in range(BITS)]
              + [("cin", ("cin_t", "cin_f"))])
    outputs = ([(f"s{bit}", (f"s_t[{bit}]", f"s_f[{bit}]")) for bit in range(BITS)] + [("cout", ("cout_t", "cout_f"))])

    # reset tree to every register rail, and the acknowledge tree of the output register
    rails = 2 * (len(inputs) + len(outputs))
    root = net.wire("rst_root")
    net.add(ROOT_BUF, "rst_root_buf", "reset tree", A="rst", X=root)
    rst = iter(fan_out(net, root, rails, "rst_leaf", "reset tree"))
    ack_out = net.wire("ack_out")
    acks = fan_out(net, ack_out, 2 * len(inputs), "ack_leaf", "output register: acknowledge tree")

    # input register and its completion, acknowledged by the output register
    held = {name: net.wire(f"q_{name}_t", f"q_{name}_f") for name, _ in inputs}
    register(net, "r1", [(name, data, held[name]) for name, data in inputs], acks, rst, "separate",
             "input register")
    completion(net, "c1", list(held.items()), "separate", "ko", INV, "input register")

    # ripple-carry adder; the last bit's carry uses generate, propagate and kill
    carry = held["cin"]
    results = []
    for bit in range(BITS):
        out_sum = net.wire(f"sum{bit}_t", f"sum{bit}_f")
        out_carry = net.wire(f"carry{bit}_t", f"carry{bit}_f")
        full_adder(net, bit, held[f"a{bit}"], held[f"b{bit}"], carry, out_sum, out_carry, weighted=bit == BITS - 1)
        results.append(out_sum)
        carry = out_carry
    results.append(carry)

    # output register to the ports, and its completion to the input register
    register(net, "r2", [(name, data, port) for (name, port), data in zip(outputs, results)],
             ["ki"] * (2 * len(outputs)), rst, "composite", "output register")
    completion(net, "c2", outputs, "composite", ack_out, ACK_INV, "output register")
    return net


def verilog(net):
    lines = [
        "// Adder stage: 4-bit dual-rail NCL ripple-carry adder between two registers",
        f"// Generated by {GENERATOR}; do not edit.",
        "",
        f"module {TOP} (",
        "  input rst,",
        "  input [3:0] a_t, a_f, b_t, b_f,",
        "  input cin_t, cin_f,",
        "  output ko,",
        "  input ki,",
        "  output [3:0] s_t, s_f,",
        "  output cout_t, cout_f",
        ");",
        "",
    ]
    for index in range(0, len(net.wires), 8):
        lines.append(f"  wire {', '.join(net.wires[index:index + 8])};")
    lines.append("")
    for master, name, pins in net.instances:
        ports = ", ".join(f".{pin}({value})" for pin, value in pins.items())
        lines.append(f"  {master} {name} ({ports});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def role_table(net):
    lines = ["| Role | Cell | Instances |", "|---|---|---|"]
    for (role, master), count in net.roles.items():
        lines.append(f"| {role} | {master} | {count} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the structural Verilog of the adder stage.")
    parser.add_argument("--out", default=str(HERE / f"{TOP}.v"))
    parser.add_argument("--roles", action="store_true", help="print the cells by role as a Markdown table")
    arguments = parser.parse_args(argv)
    net = build()
    if arguments.roles:
        print(role_table(net))
        return 0
    pathlib.Path(arguments.out).write_text(verilog(net))
    print(f"adder_stage: wrote {arguments.out} ({len(net.instances)} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
