* chains preset near their running levels
* a start from the lo-at-rest state pushes the gates for a few ns and leaves the feeds off by
* mV for several R_iso*C_dec, so a transient with the lo running starts from these instead
.ic v(xdut.xdrive.inp)={0.49*vdd + 0.29} v(xdut.xdrive.inn)={0.49*vdd - 0.29}
.ic v(xdut.xdrive.drvp)={0.495*vdd} v(xdut.xdrive.drvn)={0.495*vdd}
