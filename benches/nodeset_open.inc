* Nodesets of the started state for the loop benches (pm_buf, pm_preg), on baivolt_open.
* Values from a started transient at tt 1.2 V 27 C (bench op); nodes referred to VDD are written
* from {vdd}. The benches still check the state that the operating point reaches.
.nodeset v(vreg)=0.852 v(vfb)=0.852 v(xdut.vbn)=0.450 v(xdut.vbp)=0.524 v(xdut.vr)=0.626
.nodeset v(xdut.xigen.x)=0.068 v(xdut.ic1)=0.426 v(xdut.ic2)=0.580 v(xdut.v1)=0.147
.nodeset v(xdut.vref)=0.301 v(vout)=0.301 v(xdut.xsui.kick)=0 v(xdut.xsup.kick)=0
.nodeset v(xdut.g)={vdd-0.324} v(xdut.xpreg.x)={vdd-0.312} v(xdut.xpreg.n1)=0.369
.nodeset v(xdut.xpreg.ns)=0.153 v(xdut.xbuf.pb)={vdd-0.417} v(xdut.xbuf.t)=0.685
.nodeset v(xdut.xbuf.g)=0.308
.nodeset v(xdut.xin.nb)={vdd} v(xdut.pdv)=0 v(xdut.en)={vdd} v(xdut.xsup.c)=0 v(xdut.xsui.c)=0
