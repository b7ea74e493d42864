* TH22 set and reset delays and NULL-DATA-NULL supply energy
@corner@
@options@
.include @netlist@

* cell and load
.param load=10f
xdut a b z vdd vss @cell@
vvdd vdd 0 {vdd}
vvss vss 0 0
cload z 0 {load}

* inputs
* Start at NULL and reach each side state by an input edge: a TH22 with one input high holds
* either Z, and an operating point there picks one at random.
* A rises at 1 ns, B at 3 ns, A falls at 5 ns, B at 7 ns, each in 50 ps from 0 to 100 %.
va a 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vb b 0 PWL(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)

* delays, B to Z at half VDD
.meas tran set_delay trig v(b) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran reset_delay trig v(b) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1

* supply energy over the cycle
* Negate the charge: a source that delivers current reads a negative i(vvdd).
.meas tran supply_charge integ i(vvdd) from=0.5n to=9n
.meas tran energy param={-vdd*supply_charge}

* Z before each edge
.meas tran z_null find v(z) at=0.9n
.meas tran z_a_high find v(z) at=2.9n
.meas tran z_data find v(z) at=4.9n
.meas tran z_b_high find v(z) at=6.9n
.meas tran z_end find v(z) at=9n

* transient
* Cap the step at 5 ps, a tenth of an input edge; a 1 ps cap moves the delays and the energy by 0.1 %.
.control
tran 1p 9n 0 5p
echo run_complete = 1
quit
.endc
.end
