* Nodesets of the started state, for the benches that begin from an operating point (tc, psrr).
* Values from a started transient at tt 1.2 V 27 C (bench op); nodes referred to VDD are written
* from {vdd}. The benches still check the state that the operating point reaches.
.nodeset v(xdut.vreg)=0.852 v(xdut.xo.vbn)=0.450 v(xdut.xo.vbp)=0.524 v(xdut.xo.vr)=0.626
.nodeset v(xdut.xo.xigen.x)=0.068 v(xdut.xo.ic1)=0.426 v(xdut.xo.ic2)=0.580 v(xdut.xo.v1)=0.147
.nodeset v(xdut.xo.vref)=0.301 v(vout)=0.301 v(xdut.xo.xsui.kick)=0 v(xdut.xo.xsup.kick)=0
.nodeset v(xdut.xo.g)={vdd-0.324} v(xdut.xo.xpreg.x)={vdd-0.312} v(xdut.xo.xpreg.n1)=0.369
.nodeset v(xdut.xo.xpreg.ns)=0.153 v(xdut.xo.xbuf.pb)={vdd-0.417} v(xdut.xo.xbuf.t)=0.685
.nodeset v(xdut.xo.xbuf.g)=0.308
.nodeset v(xdut.xo.xin.nb)={vdd} v(xdut.xo.pdv)=0 v(xdut.xo.en)={vdd} v(xdut.xo.xsup.c)=0
.nodeset v(xdut.xo.xsui.c)=0
