* DC hold bench: one sweep through the phase sequence, then one set and one reset edge
@header@
@options@
.include @netlist@

* cell and load
xdut @pins@ @cell@
vvdd vdd 0 {vdd}
vvss vss 0 0
cload z 0 @load@

* inputs
* Each input is a piecewise-linear function of the sweep position, so one DC sweep walks the phase
* sequence from NULL and every operating point starts from the last one. The second term adds the
* transient's edges and is zero in the sweep.
vsweep sweep 0 0
@sources@

.control
set wr_singlescale
set wr_vecnames

* sweep through every step
dc vsweep 0 @last_point@ 1
wrdata @sweep_file@ @vectors@
echo sweep_points = @last_point@

* one set and one reset edge, from NULL
tran 1p @stop@ 0 @max_step@
wrdata @edge_file@ @vectors@
echo run_complete = 1
quit
.endc
.end
