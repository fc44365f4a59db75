* Nodesets of the started state, for the decks that begin from an operating point (tc, psrr,
* noise, the model's grid and its current step). Values from a started transient at ss 1.1 V
* 0 C (bench restart, its state before the first loss), nodes referred to VDD written from {vdd}.
* The internal nodes of the pre-regulator, the follower and the start-ups are needed: with the
* main nodes alone the direct solution fails at ss, and gmin stepping can land on the
* high-current solution. The benches still check the state that the operating point reaches.
.nodeset v(xdut.vreg)=0.921 v(xdut.xo.vbn)=0.488 v(xdut.xo.vbp)=0.461 v(xdut.xo.vr)=0.651 v(xdut.xo.xigen.x)=0.062 v(xdut.xo.ic1)=0.467 v(xdut.xo.ic2)=0.618 v(xdut.xo.v1)=0.143 v(xdut.xo.vref)=0.295 v(vout)=0.295
.nodeset v(xdut.xo.g)={vdd-0.462} v(xdut.xo.xpreg.x)={vdd-0.473} v(xdut.xo.xpreg.ns)=0.142 v(xdut.xo.xpreg.e1)=0.427 v(xdut.xo.xpreg.e2)=0.403 v(xdut.xo.xpreg.e3)=0.387 v(xdut.xo.xpreg.e4)=0.375 v(xdut.xo.xpreg.e5)=0.364 v(xdut.xo.xpreg.e6)=0.355 v(xdut.xo.xpreg.e7)=0.347 v(xdut.xo.xpreg.n1)=0.340
.nodeset v(xdut.xo.xbuf.pb)={vdd-0.547} v(xdut.xo.xbuf.t)=0.805 v(xdut.xo.xbuf.g)=0.345
.nodeset v(xdut.xo.xbuf.n1a)=0.736 v(xdut.xo.xbuf.n1b)=0.757 v(xdut.xo.xbuf.n1c)=0.770 v(xdut.xo.xbuf.n1d)=0.780 v(xdut.xo.xbuf.n1e)=0.788 v(xdut.xo.xbuf.n1f)=0.794 v(xdut.xo.xbuf.n1g)=0.800
.nodeset v(xdut.xo.xbuf.n2a)=0.736 v(xdut.xo.xbuf.n2b)=0.757 v(xdut.xo.xbuf.n2c)=0.770 v(xdut.xo.xbuf.n2d)=0.780 v(xdut.xo.xbuf.n2e)=0.788 v(xdut.xo.xbuf.n2f)=0.794 v(xdut.xo.xbuf.n2g)=0.800
.nodeset v(xdut.xo.xbuf.n3a)=0.050 v(xdut.xo.xbuf.n3b)=0.034 v(xdut.xo.xbuf.n3c)=0.024 v(xdut.xo.xbuf.n3d)=0.017 v(xdut.xo.xbuf.n3e)=0.012 v(xdut.xo.xbuf.n3f)=0.007 v(xdut.xo.xbuf.n3g)=0.003
.nodeset v(xdut.xo.xbuf.n4a)=0.050 v(xdut.xo.xbuf.n4b)=0.034 v(xdut.xo.xbuf.n4c)=0.024 v(xdut.xo.xbuf.n4d)=0.017 v(xdut.xo.xbuf.n4e)=0.012 v(xdut.xo.xbuf.n4f)=0.007 v(xdut.xo.xbuf.n4g)=0.003
.nodeset v(xdut.xo.xin.nb)={vdd} v(xdut.xo.pdv)=0 v(xdut.xo.en)={vdd} v(xdut.xo.xsui.c)=0 v(xdut.xo.xsui.kick)=0 v(xdut.xo.xsup.c)=0
.nodeset v(xdut.xo.xsup.kick)=0 v(xdut.xo.xsup.r1)=0 v(xdut.xo.xsup.rc)=0 v(xdut.xo.xsup.hold)={vdd-0.328} v(xdut.xo.xsup.rst)=0
