* the clock starts low: integrator 1 resets with CI1 floating, integrator 2 integrates on a
* summing node with no DC path, so both get the level they hold in steady state
.ic v(xdut.xint1.hold_p)={0.125*vdd} v(xdut.xint1.hold_n)={0.125*vdd}
.ic v(xdut.xint2.sum_p)={0.24*vdd} v(xdut.xint2.sum_n)={0.24*vdd}
.ic v(xdut.xint2.hold_p)={0.24*vdd} v(xdut.xint2.hold_n)={0.24*vdd}
