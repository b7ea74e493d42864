# Adder stage

The adder stage is a 4-bit dual-rail NCL ripple-carry adder between an input register and an output register. It is the block in which the Erhyst cells are placed and routed with the kit's own cells, and every drawn cell has a role in it. adder_stage.v is structural Verilog written by generate.py (`python3 blocks/adder_stage/generate.py`), and is the synthesis result of the flow.

## Ports

Every data signal is dual-rail: a bit is DATA 1 when its true rail (_t) is high, DATA 0 when its false rail (_f) is high, and NULL when both are low.

| Port | Direction | Meaning |
|---|---|---|
| a_t[3:0], a_f[3:0] | input | operand a |
| b_t[3:0], b_f[3:0] | input | operand b |
| cin_t, cin_f | input | carry in |
| s_t[3:0], s_f[3:0] | output | sum |
| cout_t, cout_f | output | carry out |
| ko | output | acknowledge to the producer: high requests DATA, low requests NULL |
| ki | input | acknowledge from the consumer, in the same sense |
| rst | input | high resets both registers to NULL |

## Handshake

You drive the inputs with the four-phase NCL protocol. After reset, ko is high. Put a DATA word on the inputs, and wait for ko to fall, which tells you that the input register holds it. Then return every input to NULL and wait for ko to rise before the next word. The consumer side works the same way: once every output bit is DATA, pull ki low, and once every output bit is NULL again, raise ki.

Each register is one TH22n per rail, with the data on A, the acknowledge of the next stage on B and rst on RST. A rail passes DATA while B requests DATA and passes NULL while B requests NULL, and holds otherwise. The completion tree of a register ORs the two rails of each bit with sg13g2_or2_1, joins the bits with TH22 gates and inverts the result, so the acknowledge falls once every bit is DATA and rises once every bit is NULL. The output register acknowledges the input register through ack_out.

## Full adder

Each bit first forms the four minterms of a and b with TH22 gates: generate g = a_t b_t, kill k = a_f b_f, and the two halves of propagate, a_t b_f and a_f b_t. Two sg13g2_or2_1 join them into the propagate rails p_t (the halves) and p_f (g or k). A second level of four TH22 minterms and two sg13g2_or2_1 forms the sum as p XOR carry in. Exactly one minterm of each level fires in a DATA wave, so the OR gates need no hysteresis (they are TH1n gates), and each sum rail waits for a, b and the carry in of its bit.

The carry of bits 0 to 2 is TH23 on each rail, the majority of a, b and the carry in of that rail.

The carry of bit 3 is TH23w2 on each rail, with cout_t = TH23w2(A = g, B = p_t, C = cin_t) and cout_f = TH23w2(A = k, B = p_t, C = cin_f). In every DATA wave exactly one of g, k and p_t is high, so the set function A + BC gives cout_t = g + p_t cin_t and cout_f = k + p_t cin_f, which is the carry: generated, killed or propagated from the carry in. At most one rail sets, because g and k exclude each other and only one carry-in rail is high. The rail may set from g or k before the carry in arrives. This early carry is safe, because the sum of the bit still waits for the carry in through its TH22 minterms, so the output register never sees a complete word before the carry chain has settled. hold1 (A + B + C) keeps the rail high until g or k, p_t and the carry in have all returned to NULL, so the NULL wave is complete too. The minterm gates g and k serve both the sum and this carry.

## Cells

Both styles of each gate take roles of equal weight: the true rails of the input register and the false rails of the output register are separate, the other rails composite, and the adder's two minterm levels and the two rails of each carry alternate between the styles from bit to bit. The section Routed block of the project README gives the cells by role.

The netlist holds 120 instances. The reset tree and the acknowledge tree keep every kit driver within the kit Liberty's default_max_fanout of 8. Without them the resizer of timing-driven placement tried to buffer ack_out, whose 18 loads are dont_touch, and stopped the flow with RSZ-3006.

## Flow

config.mk runs OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the library's LEF, GDS and Liberty added through ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS (the platform never reads ADDITIONAL_LIBS). post_synth.tcl connects VDD and VSS of every instance and then sets dont_touch on every instance, in that order, because global_connect skips an instance that is already dont_touch (ODB-0383) and its rails would stay off the supply nets. The resizer sees both styles of a gate as one class, and each Liberty cell carries cell_footprint with its gate and style so that a resize could only change the drive. constraint.sdc has no clock and bounds the paths from inputs to outputs with set_max_delay. The die is 150 um square with a 110 um core, since the kit's power ring wants a core of about 100 um (PDN-0185 below that). Only fill cells fill the rows, because the kit's decap cells break rule M1.b.
