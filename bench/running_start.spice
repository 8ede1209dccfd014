* buffer outputs held at their running mean for the operating point
* The lo source starts at its low level, so the buffer rests fully switched in the op, and the
* drive's input capacitors would take that state and leave it over several R_b*C_in once the lo
* runs. Holding both outputs at vdd less half the buffer's R*I puts the capacitors near their
* running charge instead.
.ic v(xdut.outp)={vdd - 0.37} v(xdut.outn)={vdd - 0.37}
