TH22 composite networks
=======================

The composite style merges the set and hold1 networks into one pull-down and the reset and hold0 networks into one pull-up. The reference paper (CMOS Implementation of Static Threshold Gates with Hysteresis: A New Approach, Section IV) gives the idea; the netlist below is derived here from the gate's equations.

Pull-down
---------

ZB must be pulled low whenever the next Z is 1::

    Z+ = set + Z * hold1 = AB + Z(A + B) = AB + AZ + BZ

This is the majority of A, B and Z. Factoring out A shares one input transistor between two terms::

    AB + AZ + BZ = A(B + Z) + BZ

So the pull-down is an NMOS gated by A in series with a parallel pair gated by B and Z, and, in parallel with that, a series pair gated by B and Z. It has five transistors, the same count as the separate style, but Z gates two of them and the set path AB runs through the shared pair.

Pull-up
-------

The pull-up is the exact dual, so that ZB conducts to exactly one rail for every input vector and both values of Z. Series and parallel are exchanged and every gate is inverted by the PMOS::

    (A' + B'Z')(B' + Z')

It expands to A'B' + A'Z' + B'Z', the majority of the complements, which is the complement of the pull-down function.

Netlist
-------

cells/th22_composite.cdl holds the transistors in the diffusion order of the layout. Internal nets m1 and m2 are the NMOS nodes (m1 joins A to the B-Z pair at VSS, m2 lies inside the B-Z series pair), and q1 and q2 are the PMOS nodes.

=======  =====  =========  =========
Device   Gate   Drain      Source
=======  =====  =========  =========
MN1      Z      VSS        m1
MN2      B      m1         VSS
MN3      Z      VSS        m2
MN4      B      m2         ZB
MN5      A      ZB         m1
MP1      Z      q1         VDD
MP2      B      VDD        q1
MP3      Z      q1         q2
MP4      B      q2         ZB
MP5      A      ZB         q1
=======  =====  =========  =========

The diffusion order Z, B, Z, B, A is an Euler path of both networks, so one poly column serves each NMOS and PMOS pair. The output inverter stands in its own diffusion at the left, because the NMOS path ends on m1 and the PMOS path on q1.

The static check (``python3 -m erhyst.check.static cells/th22_composite.cdl``) proves at switch level that ZB reaches exactly one rail for all four input vectors in both states.
