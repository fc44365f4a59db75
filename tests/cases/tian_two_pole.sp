* Known loop for the Tian measurement: T = 1000 / ((1 + s/(2pi 10)) (1 + s/(2pi 5k)))
* An inverting gain of 2000 with two RC poles drives the sense node through 1 Mohm into a
* 1 Mohm load, so the loop gain carries the factor 1/2 of that divider.

rin vinn 0 1meg
e1 n1a 0 vinn 0 -2000
r1 n1a n1 1k
c1 n1 0 15.91549u
e2 n2a 0 n1 0 1
r2 n2a n2 1k
c2 n2 0 31.83099n
e3 ndrive 0 n2 0 1
ro ndrive vout 1meg

* injection at the break from VOUT (driver) to VINN (sense), as in the phase-margin decks
vinj vinn vout dc 0 ac 1
iinj 0 vinn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 10meg
wrdata pm_voltage.dat v(vinn) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 10meg
wrdata pm_current.dat v(vinn) i(vinj)
.endc
.end
