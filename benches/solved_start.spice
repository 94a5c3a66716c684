* the clock starts low: integrator 1 resets with CI1 floating, and integrator 2 integrates on a
* summing node with no DC path. Each floating node gets the level it holds in steady state, and
* integrator 2's outputs are held too, or its offset rails them while the operating point is found.
.ic v(xdut.xint1.hold_p)={0.265*vdd} v(xdut.xint1.hold_n)={0.265*vdd}
.ic v(xdut.sum2p)={0.30*vdd} v(xdut.sum2n)={0.30*vdd}
.ic v(xdut.xint2.hold_p)={0.30*vdd} v(xdut.xint2.hold_n)={0.30*vdd}
.ic v(outp)={0.375*vdd} v(outn)={0.375*vdd}

* the clock generator's operating point needs a hint at the slow corner
.nodeset v(xdut.phi1)=0 v(xdut.phi1e)=0 v(xdut.phi2)={vdd} v(xdut.phi2e)={vdd} v(sample)={vdd} v(xdut.cinj)=0
