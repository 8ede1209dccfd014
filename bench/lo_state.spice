* running state of the lo path at the start of an lo period
* A deck that sets these parameters from a run can start its next run where that one ended.
* The op that honours these lines fails at ss_cold when only part of the path is held, so every
* node that stores charge in the lo path is held: the lo inputs, the buffer and its input gates,
* the drive, the gates, the feeds and the load's outputs. The lo inputs are held because mid-edge
* their 1 pF coupling capacitors draw some 4 mA through the source's 50 ohm, which an operating
* point would otherwise turn into 0.2 V of wrong charge.
* With the default 50 iterations a gmin or source step, the held operating point gave up at
* ss_cold on some samples, and ngspice then falls back to a transient op that drops every .ic.
.option itl1=400 itl2=400
.param ic_lo_p=0 ic_lo_n=0 ic_gp=0 ic_gn=0 ic_mn=0 ic_mp=0 ic_tail1=0 ic_tail2=0 ic_outp=0 ic_outn=0
.param ic_inp=0 ic_inn=0 ic_drvp=0 ic_drvn=0 ic_cs=0
.param ic_g1=0 ic_g2=0 ic_g3=0 ic_g4=0 ic_f1=0 ic_f2=0 ic_f3=0 ic_f4=0
.param ic_load_a=0 ic_load_b=0 ic_load_outp=0 ic_load_outn=0
.ic v(lo_p)={ic_lo_p} v(lo_n)={ic_lo_n}
.ic v(xdut.xbuf.gp)={ic_gp} v(xdut.xbuf.gn)={ic_gn}
.ic v(xdut.xbuf.mn)={ic_mn} v(xdut.xbuf.mp)={ic_mp}
.ic v(xdut.xbuf.tail1)={ic_tail1} v(xdut.xbuf.tail2)={ic_tail2}
.ic v(xdut.outp)={ic_outp} v(xdut.outn)={ic_outn}
.ic v(xdut.xdrive.inp)={ic_inp} v(xdut.xdrive.inn)={ic_inn}
.ic v(xdut.xdrive.drvp)={ic_drvp} v(xdut.xdrive.drvn)={ic_drvn} v(xdut.xdrive.cs)={ic_cs}
.ic v(g1)={ic_g1} v(g2)={ic_g2} v(g3)={ic_g3} v(g4)={ic_g4}
.ic v(xdut.xdrive.f1)={ic_f1} v(xdut.xdrive.f2)={ic_f2}
.ic v(xdut.xdrive.f3)={ic_f3} v(xdut.xdrive.f4)={ic_f4}
.ic v(xload.a)={ic_load_a} v(xload.b)={ic_load_b}
.ic v(xload.outp)={ic_load_outp} v(xload.outn)={ic_load_outn}
