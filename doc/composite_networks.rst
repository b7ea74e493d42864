Composite networks
==================

The composite style merges the set and hold1 networks into one pull-down and the reset and hold0 networks into one pull-up. The reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach, Section IV) gives the idea. The networks below are derived here from each gate's equations, ZB+ = not(set + Z * hold1).

A device that conducts only while ZB already sits at the rail it connects to never carries switching current. In the pull-down that is every device in a branch that also holds a Z-gated NMOS, and in the pull-up every device in a branch that holds a Z-gated PMOS. These hold-only devices are 0.30 um wide, the rest keep the set and reset widths (0.64 um NMOS, 1.06 um PMOS).

Second fingers
--------------

The row leaves no room for a set or reset transistor wider than 0.64 um (NMOS) or 1.06 um (PMOS), so where an edge was too slow the transistor gets a second finger of the same width in a column of its own. Such a column holds a transistor in one row only, and the other row's diffusion stops 0.07 um short of its poly. The fingers were chosen from netlist what-ifs: the extracted netlists of the layouts before the redesign (commit 877f8f0), with each chosen transistor's line repeated, ran through the style study's bench (``python3 -m erhyst.study.styles --extracted``) at typ_1p20V_25C with 10 fF on Z. The edited netlists were not kept.

.. list-table::
   :header-rows: 1

   * - Cell
     - Second fingers
     - What-if, worst set and reset
     - Rejected
   * - erhyst_th22_composite_1
     - A and B of the set path (NMOS)
     - 99.7 ps, 142.4 ps
     - the PMOS too, which put the input capacitance above the kit composition's
   * - erhyst_th23_composite_1
     - B' and A' at the VDD end of the reset stack
     - 177.3 ps, 182.1 ps
     - B' alone (reset 209.8 ps), all three (set 189.2 ps)
   * - erhyst_th23w2_composite_1
     - B' and C' (the 1.06 um C' at VDD)
     - 141.7 ps, 151.7 ps
     - B' alone (reset 180.2 ps)

The separate cells got fingers in the same way, which the README lists in its section Circuits. In the tables below a second finger shares both nodes of the first where the diffusion order allows it, and otherwise forms a parallel chain with a middle node of its own.

TH22
----

Pull-down
~~~~~~~~~

ZB must be pulled low whenever the next Z is 1::

    Z+ = set + Z * hold1 = AB + Z(A + B) = AB + AZ + BZ

This is the majority of A, B and Z. Factoring out A shares one input transistor between two terms::

    AB + AZ + BZ = A(B + Z) + BZ

So the pull-down is an NMOS gated by A in series with a parallel pair gated by B and Z, and, in parallel with that, a series pair gated by B and Z. It has five transistors, the same count as the separate style, but Z gates two of them and the set path AB runs through the shared pair.

Pull-up
~~~~~~~

The pull-up is the exact dual, so that ZB conducts to exactly one rail for every input vector and both values of Z. Series and parallel are exchanged and every gate is inverted by the PMOS::

    (A' + B'Z')(B' + Z')

It expands to A'B' + A'Z' + B'Z', the majority of the complements, which is the complement of the pull-down function.

Netlist
~~~~~~~

cells/th22_composite.cdl holds the transistors in the diffusion order of the layout. Internal nets m1 and m2 are the NMOS nodes (m1 joins A to the B-Z pair at VSS, m2 lies inside the B-Z series pair), and q1 and q2 are the PMOS nodes. MN3 and MN7 are the second fingers of B and A.

=======  =====  =========  =========  ===========
Device   Gate   Drain      Source     Width (um)
=======  =====  =========  =========  ===========
MN1      Z      m1         VSS        0.30
MN2      B      VSS        m1         0.64
MN3      B      m1         VSS        0.64
MN4      Z      VSS        m2         0.30
MN5      B      m2         ZB         0.30
MN6      A      ZB         m1         0.64
MN7      A      m1         ZB         0.64
MP1      Z      q1         VDD        0.30
MP2      B      VDD        q1         1.06
MP3      Z      q1         q2         0.30
MP4      B      q2         ZB         0.30
MP5      A      ZB         q1         1.06
=======  =====  =========  =========  ===========

The NMOS order Z, B, B, Z, B, A, A is an Euler path of the pull-down with both fingers, and the PMOS row takes Z, B, then breaks at the B finger and goes on Z, B, A, with q1 on both sides of the break. The output inverter stands in its own diffusion at the left. ZB runs from the inverter gate along the inner PMOS level to its drains, away from the Z feedback wire in the band.

TH23
----

Pull-down
~~~~~~~~~

The next Z of TH23 is 1 when at least two of A, B, C and Z are high::

    Z+ = AB + AC + BC + Z(A + B + C) = AB + AC + AZ + BC + BZ + CZ

Split the four variables into the pairs (A, B) and (C, Z). Two of the four are high when one pair is high as a whole, or when one variable of each pair is high. The sum of all six pairs therefore factors into a product of two blocks::

    (C + Z + AB)(A + B + CZ)

Expanding it gives every pair once, plus ABCZ, which the pair AB already covers. Each block is a parallel of two single NMOS and one series pair, so the pull-down has eight transistors. A set path runs through at most three of them (A and B in series in the first block, then A or B in the second), and no single transistor is shared between the blocks.

Pull-up
~~~~~~~

The exact dual exchanges series and parallel::

    A'B'(C' + Z') + C'Z'(A' + B')

It conducts when at least three of the complements are high, which is the complement of the pull-down. With Z high it reduces to the reset network A'B'C', three PMOS in series. Every transistor of the branch C'Z'(A' + B') is in series with Z' and so only holds, as are the Z-gated devices of the pull-down (the pair CZ and the Z of the first block).

Netlist
~~~~~~~

cells/th23_composite.cdl draws the block C + Z + AB next to ZB and A + B + CZ next to VSS, and the first pull-up branch as B' from VDD, then A', then C' + Z'. Its chain B'A' has a second copy in parallel (MP9, MP10), from VDD to q4 through a middle node q3b of its own. Internal nets m1 to m3 are NMOS nodes (m1 joins the two blocks), q1 to q4 and q3b are PMOS nodes.

=======  =====  =========  =========  ===========
Device   Gate   Drain      Source     Width (um)
=======  =====  =========  =========  ===========
MN1      A      ZB         m2         0.64
MN2      B      m2         m1         0.64
MN3      Z      m1         ZB         0.30
MN4      C      ZB         m1         0.64
MN5      B      m1         VSS        0.64
MN6      A      VSS        m1         0.64
MN7      C      m1         m3         0.30
MN8      Z      m3         VSS        0.30
MP1      A      q2         ZB         0.30
MP2      B      ZB         q2         0.30
MP3      Z      q2         q1         0.30
MP4      C      q1         VDD        0.30
MP5      B      VDD        q3         1.06
MP6      A      q3         q4         1.06
MP7      C      q4         ZB         1.06
MP8      Z      ZB         q4         0.30
MP9      A      q4         q3b        1.06
MP10     B      q3b        VDD        1.06
=======  =====  =========  =========  ===========

The diffusion order A, B, Z, C, B, A, C, Z serves both rows, and the PMOS row goes on past Z' with the second chain A', B' in two PMOS-only columns, so the cell needs one break only, before the output inverter.

TH23w2
------

Pull-down
~~~~~~~~~

A carries weight 2, so A alone reaches the threshold, and otherwise two of B, C and Z must be high::

    Z+ = A + BC + Z(A + B + C) = A + BC + BZ + CZ = A + B(C + Z) + CZ

The pull-down is a single NMOS gated by A in parallel with the majority of B, C and Z, factored as in TH22: B in series with the pair C, Z in parallel, and the pair C, Z in series. It has six transistors, and the set path BC runs through two of them.

Pull-up
~~~~~~~

The exact dual puts A' in series with the dual of the majority::

    A'(B' + C'Z')(C' + Z')

With Z high it reduces to A'B'C', the reset network, and with Z low to A'(B' + C'), the complement of the set function. The branch C'Z' and the Z' beside C' only hold, as do the pair CZ and the Z beside C in the pull-down.

Netlist
~~~~~~~

cells/th23w2_composite.cdl runs the pull-up from C' + Z' at VDD, through B' + C'Z', to A' at ZB, and draws the pull-down pair CZ with Z at ZB. MP8 and MP9 are the second fingers of B' and of the wide C'. Internal nets n1 and n2 are NMOS nodes, p1 to p3 PMOS nodes.

=======  =====  =========  =========  ===========
Device   Gate   Drain      Source     Width (um)
=======  =====  =========  =========  ===========
MN1      A      ZB         VSS        0.64
MN2      C      VSS        n1         0.64
MN3      Z      n1         VSS        0.30
MN4      C      VSS        n2         0.30
MN5      Z      n2         ZB         0.30
MN6      B      ZB         n1         0.64
MP1      A      ZB         p2         1.06
MP2      C      p2         p3         0.30
MP3      Z      p3         p1         0.30
MP4      C      p1         VDD        1.06
MP5      Z      VDD        p1         0.30
MP6      B      p1         p2         1.06
MP8      B      p2         p1         1.06
MP9      C      p1         VDD        1.06
=======  =====  =========  =========  ===========

The two PMOS-only columns of MP8 and MP9 stand between B and the output inverter, where the NMOS row has already ended.

TH22n
-----

TH22n is TH22 with an active-high reset: while RST is high, Z is 0 whatever A, B and Z were, and when RST falls the gate holds 0 until A and B are both high. Both styles keep the TH22 networks, their widths and their narrow hold transistors, and add the same four transistors.

Reset without a fight
~~~~~~~~~~~~~~~~~~~~~

A reset PMOS that out-sizes the pull-down it fights wins at one corner and loses at another, and draws a DC current for as long as RST is high. So RST never fights a network here:

- An inverter (MN8, MP8) makes RSTB from RST.
- The reset cut MN7, gated by RSTB, joins the foot f of the whole pull-down to VSS. Every transistor that reached VSS in TH22 now reaches f, so RST high opens every path from ZB to VSS, whatever A, B and Z are.
- The reset pull-up MP7, gated by RSTB, joins ZB to VDD. With the pull-down cut it has nothing to fight.

With RST high ZB conducts to VDD alone for every input vector and both values of Z, so Z falls and no path from VDD to VSS conducts. The static check proves this at switch level for RST = 1 as well as RST = 0. With RST low, MN7 conducts and MP7 is off, and the cell is TH22 with one more transistor in series with the pull-down.

The alternative of gating the output stage with a NOR2 of ZB and RST leaves ZB following the inputs while RST is high. It would need four transistors in the output stage instead of two, and it puts two PMOS in series in the stage that drives Z on every data edge, so it was not chosen.

Widths
~~~~~~

MN7 is 0.64 um, as wide as the set transistors, because every set edge now runs through it. MP7 and the RST inverter are 0.30 um. They switch only when RST moves, and a wider MP7 would add its drain to ZB on every data edge. The price is a slow reset: RST rising to Z falling takes 331 ps at the nominal point at tt, against about 205 ps for a data input.

Layout
~~~~~~

Both cells are 5.76 um wide, two sites more than TH22 was before its second fingers.

- Separate: RST inverter, reset cut with reset pull-up, set B, set A, hold Z, hold A, hold B, output inverter. The inverter sits at the left edge and shares its VSS contact with the cut and its VDD contact with the pull-up. RSTB runs along the inner contact levels of the rows, so RST has the band to itself at the edge. The NMOS row needs one break inside the networks: no column order gives it one diffusion run with the cut in it. The break lies between the cut's foot and the set B drain, and f reaches the set A and hold Z sources along the outer NMOS level.
- Composite: output inverter, A, B, Z, Z, B, reset cut with reset pull-up, RST inverter. The network order A, B, Z, Z, B is the one order that keeps both rows in one run after the inverter's break with the cut at the foot. The cut shares f with the B drain and VSS with the RST inverter, and the pull-up shares the ZB drain of the B' hold transistor. The RST inverter at the right edge keeps its RSTB riser out of the band that the Z and ZB wires use.

Netlist
~~~~~~~

cells/th22n_separate.cdl and cells/th22n_composite.cdl hold the transistors in the diffusion order of each layout. The added transistors are the same in both:

=======  =====  =========  =========  ===========
Device   Gate   Drain      Source     Width (um)
=======  =====  =========  =========  ===========
MN7      RSTB   f          VSS        0.64
MP7      RSTB   ZB         VDD        0.30
MN8      RST    RSTB       VSS        0.30
MP8      RST    RSTB       VDD        0.30
=======  =====  =========  =========  ===========

The static check (``make static``) proves for every composite schematic and its extracted netlist that ZB reaches exactly one rail for every input vector in both states.
