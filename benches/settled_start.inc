* settled start for a steady density (.param density)
* The loop has no DC solution of its own, so the operating point holds the integrators at their
* centres, the carrier at the offset that density needs and the bridge at its average. The
* inductor currents and the load then start at their steady values.
.ic v(xdut.intp)={vdd/2} v(xdut.intm)={vdd/2}
.ic v(xdut.carp)={vdd/2+(2*density-1)*vdd/12} v(xdut.carm)={vdd/2-(2*density-1)*vdd/12}
.ic v(xdut.vgp)={(vref+vdd)/4} v(xdut.vgm)={(vref+vdd)/4} v(xdut.xcar.vgp)={vdd/2} v(xdut.xcar.vgm)={vdd/2}
.ic v(OUTP)={vdd/2+(2*density-1)*vref/2} v(OUTM)={vdd/2-(2*density-1)*vref/2}
