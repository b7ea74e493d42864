* TH22n supply current with RST high
@corner@
@options@
.include @netlist@

* cell and load
.param load=10f
@instance@
vvdd vdd 0 {vdd}
vvss vss 0 0
cload z 0 {load}

* inputs
* Each block of 12 us ends in one state with RST high. Blocks 0 to 3 keep RST high from the start
* and raise the inputs of the vector, so Z was 0; blocks 4 to 7 release RST, set Z through DATA,
* assert RST again and lower the inputs that are not in the vector, so Z was 1.
@sources@

* unit devices for the hand estimate, 1 um wide, each on a source of its own
* off NMOS and off PMOS at VDS = VDD, and the gate current of an on PMOS (gate low, channel at
* VDD) and of an on NMOS (gate high, channel at 0)
vnoff nd 0 {vdd}
xnoff nd 0 0 0 sg13_lv_nmos w=1u l=0.13u
vpoff ps 0 {vdd}
xpoff 0 ps ps ps sg13_lv_pmos w=1u l=0.13u
vpgate pc 0 {vdd}
xpgate pc 0 pc pc sg13_lv_pmos w=1u l=0.13u
vngate ng 0 {vdd}
xngate 0 ng 0 0 sg13_lv_nmos w=1u l=0.13u
.meas tran unit_nmos_off avg i(vnoff) from=1000n to=2000n
.meas tran unit_pmos_off avg i(vpoff) from=1000n to=2000n
.meas tran unit_pmos_gate avg i(vpgate) from=1000n to=2000n
.meas tran unit_nmos_gate avg i(vngate) from=1000n to=2000n

* current from VDD and Z at the end of each block, Z before each reset
* Average over the last microsecond: leakage settles over microseconds after an edge.
@measures@

* transient
* Cap the step at 20 ns in the holds; the edges take 50 ps and the solver shortens its step there.
.control
tran 10p @stop@ 0 20n
echo run_complete = 1
quit
.endc
.end
