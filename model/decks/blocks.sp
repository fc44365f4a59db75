* Baivolt model characterisation: the blocks at their own supplies, on the characterisation grid
* Three circuits, each a block with bench sources standing in for its neighbours:
*   A  the generator, its start-up and the core, on a bench rail set to B's VREG, with their
*      own currents; F sources add a share of the generator's output to the core's inputs
*   B  the pre-regulator and its start-up on VDD, biased by A's VBN and loaded by a copy of the
*      current that A draws from its rail
*   C  the follower on VDD, driven by A's VREF, biased by A's VBN, driving 5 pF
* Each point: three operating points, A's rail set each time to B's VREG (the rail loop closed
* by relaxation). Then, at each temperature and the run's supply, the core's current moved
* by -10 % and +10 %.

* A: generator, start-up and core on the bench rail
vrail rail 0 0.85
xigen rail 0 vbn vbp ic1g ic2g vr bv_igen
xsui en 0 vbn vbp pdv bv_su_igen
* ammeters between the generator's outputs and the core's inputs
vam1 ic1g ic1 0
vam2 ic2g ic2 0
* the core's current moved by a share of the generator's output (gain altered per run)
fmv1 0 ic1 vam1 0
fmv2 0 ic2 vam2 0
xcore ic1 ic2 vref 0 rail v1 bv_core

* B: pre-regulator and its start-up, on VDD through the source impedance, with the power-down
* input that gives every block its EN and PDV
vsup vsrc 0 {vdd}
rsup vsrc vsl 10
lsup vsl vdd_pin 5n
* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xin vdd_pin 0 pd en pdv bv_in
xpreg vdd_pin 0 vreg vreg vbnb g en pdv bv_preg
xsup vdd_pin 0 g vbnb en pdv bv_su_preg
* A's bias, copied onto the gates of B's sinks (gates only: no DC current)
ebnb vbnb 0 vbn 0 1
* A's rail current, drawn from VREG
fload vreg 0 vrail -1

* C: follower on VDD, 5 pF load
evin vinp 0 vref 0 1
ebnc vbnc 0 vbn 0 1
xbuf vdd_pin 0 vinp vout vout vbnc en pdv bv_buf
cload vout 0 5p

* thermal voltage at the run's temperature, for the core's state check
bvt vt 0 v=8.617333e-5*(temper+273.15)

* started state (bench op, tt 1.2 V 27 C)
.nodeset v(vbn)=0.450 v(vbp)=0.524 v(vr)=0.626 v(xigen.x)=0.068 v(ic1)=0.426 v(ic2)=0.580
.nodeset v(v1)=0.147 v(vref)=0.301 v(xsui.kick)=0 v(xsup.kick)=0 v(vreg)=0.852
.nodeset v(g)={vdd-0.324} v(xpreg.x)={vdd-0.312} v(xpreg.n1)=0.369 v(xpreg.ns)=0.153
.nodeset v(xbuf.pb)={vdd-0.417} v(xbuf.t)=0.685 v(xbuf.g)=0.308 v(vout)=0.301
.nodeset v(xin.nb)={vdd} v(pdv)=0 v(en)={vdd} v(xsup.c)=0 v(xsui.c)=0

* KLU and a 10 uV node tolerance as in every bench; reltol 1e-5 so each point stops well under
* a microvolt from its solution (the fit's residuals are tens of microvolts)
.options klu vntol=1e-5 reltol=1e-5
.control
set num_threads=1
* the run's supply: the source's value as the corner sets it
op
let supply = v(vsrc)
set vdd_run = $&supply
foreach t 0 10 20 30 40 50 60 70
  option temp=$t
  foreach s 1.1 1.2 1.45 1.8
    alter vsup dc = $s
    repeat 3
      op
      let rail = v(vreg)
      alter vrail dc = $&rail
    end
    op
    let ib = (@m.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
    let idd = -i(vsup)
    let icore = i(vam1)
    let floor = 4 * v(vt) + 0.02
    echo "point $t $s $&v(vout) $&v(vref) $&v(vreg) $&v(rail) $&v(vbn) $&v(xsui.kick) $&v(xsup.kick) $&ib $&idd $&icore $&v(v1) $&floor"
  end
  * the core's current moved by -10 % and +10 % at the run's supply
  alter vsup dc = $vdd_run
  repeat 3
    op
    let rail = v(vreg)
    alter vrail dc = $&rail
  end
  foreach k -0.1 0 0.1
    alter fmv1 gain = $k
    alter fmv2 gain = $k
    op
    let icore = i(vam1) + i(vam1) * $k
    echo "current $t $k $&v(vout) $&v(vref) $&icore"
  end
  alter fmv1 gain = 0
  alter fmv2 gain = 0
end
.endc
.end
