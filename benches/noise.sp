* Baivolt output noise: .noise at VOUT from the started operating point, 0.1 Hz to 1 MHz
.include $ROOT/spice/baivolt.spice
.include $ROOT/benches/nodeset.inc

* the noise's input source is the supply; the figures are output-referred
vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vsl 10
lsup vsl vdd_pin 5n

* PD from the digital rail's driver, through its output resistance, held low
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut vdd_pin 0 vout pd baivolt
cload vout 0 5p

* Not the benches' shared options: KLU breaks .noise, so the default solver stays. vntol 10 uV
* as in the shared options; reltol 1e-5 as in the tc bench, so that the operating point of the
* nA branches is settled rather than stopped short (at tt the default 1e-3 moved VREG by 36 uV
* and the density by under 0.01 %)
.options vntol=1e-5 reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the generator's current as the follower's two bias sinks copy it, for the started-state check
let ibias = (@m.xdut.xo.xbuf.xmb1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xo.xbuf.xmb2.msky130_fd_pr__nfet_01v8[id]) / 2
wrdata noise_op.dat v(vout) v(vdd_pin) v(xdut.vreg) v(xdut.xo.vbn) v(xdut.xo.xsui.kick) v(xdut.xo.xsup.kick) ibias
* the spectrum, 20 points a decade: the figures and the plot read it
noise v(vout) vsup dec 20 0.1 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
* ngspice's own integral over 0.1 to 10 Hz, against which measure.py checks its own
noise v(vout) vsup dec 20 0.1 10
setplot noise4
print onoise_total > noise_total.txt
.endc
.end
