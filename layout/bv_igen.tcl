# bv_igen layout: kit device generators in rows, straight wires; writes build/layout/bv_igen.{gds,mag}
file mkdir build/layout
cd build/layout

# One row cell per device kind: an nf 4 strip in its guard ring; rows stack on shared rings.
# Contacts c0..c4 sit at x = -40.58 + 20.29 k; the ring sides carry m1 (viagl, viagr) as rails;
# gate contacts on top only (botc 0): shorter rows, less gate wiring beside the rings.
set P [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 20 nf 4 guard 1 viagl 100 viagr 100 botc 0]
set N [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 20 nf 4 guard 1 viagl 100 viagr 100 botc 0]
set R [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 20 nf 4 guard 1 viagl 100 viagr 100 botc 0]
# boost MIM unit: plate 27 um, under the generator's 30 um limit
set Cb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27]
file delete -force bv_igen.mag   ;# start from an empty cell, never from an earlier run's
load bv_igen

# Row geometry from the generator (um, from the row's origin): ring half pitch, diffusion centre,
# top gate-contact m1 strip
array set hp {P 2.655 N 1.13 R 0.84}
array set dc {P -0.18 N -0.155 R -0.155}
array set glo {P 2.025 N 0.505 R 0.215}
array set ghi {P 2.255 N 0.735 R 0.445}

proc R {l x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }
proc V1 {x y} { box values [expr $x-0.13]um [expr $y-0.13]um [expr $x+0.13]um [expr $y+0.13]um; sky130::via1_draw }
proc V2 {x y} { box values [expr $x-0.14]um [expr $y-0.14]um [expr $x+0.14]um [expr $y+0.14]um; sky130::via2_draw }
proc V3 {x y} { box values [expr $x-0.16]um [expr $y-0.16]um [expr $x+0.16]um [expr $y+0.16]um; sky130::via3_draw }
proc cx {k} { expr -40.58 + 20.29*$k }
proc m2v {x y1 y2} { R m2 [expr $x-0.15] $y1 [expr $x+0.15] $y2 }
# place a row of kind t with its origin at y; m1 joins its top gate contacts; returns the diffusion centre
proc row {t cell y} {
    box values 0 0 0 0; getcell $cell child 0 0 parent 0um ${y}um
    R m1 -40.415 [expr $y+$::glo($t)] 40.415 [expr $y+$::ghi($t)]
    expr $y + $::dc($t)
}
proc gv {t y x} { V1 $x [expr $y - $::dc($t) + ($::glo($t)+$::ghi($t))/2] }   ;# via on the gate strip
# m1 stub from contact k to track x at the diffusion centre y, with its via to m2
proc stub {k y x} { set c [cx $k]; R m1 [expr min($c,$x)-0.18] [expr $y-0.13] [expr max($c,$x)+0.18] [expr $y+0.13]; V1 $x $y }

# tracks (m2), x in um: left ones over finger 0, right ones over finger 3
set xB -39.6; set xA -38.6; set xCl -37.6; set xDl -36.6; set xEl -35.6
set xBr 39.6; set xAr 38.6; set xC 37.6; set xDr 36.6; set xEr 35.6
set xS -10.0

# ---- Mr and Mrd: 21 r4 rows (one unit, four series gates, each), serpentine; all gates on VR
for {set k 0} {$k < 21} {incr k} { set yr($k) [row R $R [expr $hp(R)*(2*$k+1)]]; gv R $yr($k) $xC }
set yRt [expr $hp(R)*42]
# Mr rows j = 0..7 from the top (k = 20 - j): X at row 0 c0, turns alternate right and left, VSS at row 7 c0
for {set j 0} {$j < 7} {incr j} {
    set k [expr 20-$j]; set e [expr {$j % 2 ? 0 : 4}]
    V1 [cx $e] $yr($k); V1 [cx $e] $yr([expr $k-1]); m2v [cx $e] $yr([expr $k-1]) $yr($k)
}
R m1 -41.265 [expr $yr(13)-0.21] -40.465 [expr $yr(13)+0.21]   ;# Mr's end on the VSS rail
# Mrd rows i = 0..12 from the top (k = 12 - i): VR at row 0 c4, VSS at row 12 c0
stub 4 $yr(12) $xC
for {set i 0} {$i < 12} {incr i} {
    set k [expr 12-$i]; set e [expr {$i % 2 ? 4 : 0}]
    V1 [cx $e] $yr($k); V1 [cx $e] $yr([expr $k-1]); m2v [cx $e] $yr([expr $k-1]) $yr($k)
}
R m1 -41.265 [expr $yr(0)-0.21] -40.465 [expr $yr(0)+0.21]     ;# Mrd's end on the VSS rail

# ---- pair: 11 rows of W 1 units on the same ring: dummy, XMN2 x4, XMN1, XMN2 x4, dummy
for {set n 0} {$n < 11} {incr n} {
    set y [row N $N [expr $yRt + $hp(N)*(2*$n+1)]]; set yn($n) $y
    if {$n == 0 || $n == 10} {
        R m1 -41.265 [expr $y-0.5] 41.265 [expr $y-$dc(N)+$ghi(N)]  ;# end dummy: every terminal on VSS
    } elseif {$n == 5} {
        gv N $y $xA; stub 2 $y $xS                                 ;# XMN1: diode on VBN, source on VSS
        R m1 -40.695 $y -40.3 [expr $y-$dc(N)+$ghi(N)]; R m1 40.3 $y 40.695 [expr $y-$dc(N)+$ghi(N)]
    } else {
        gv N $y $xA; stub 0 $y $xB; stub 4 $y $xBr; V1 0 $y        ;# XMN2 unit: gate VBN, drains VBP, source X
    }
}
set yNt [expr $yRt + $hp(N)*22]
V1 $xS $yn(0); m2v $xS $yn(0) $yn(5)                            ;# XMN1's source to the dummy plate (VSS)
# X: the sources of the eight XMN2 units, down to Mr's top row c0
m2v 0 $yRt $yn(9); R m2 [cx 0] [expr $yRt-0.15] 0.15 [expr $yRt+0.15]; m2v [cx 0] $yr(20) $yRt; V1 [cx 0] $yr(20)
# VSS rails over the ring sides of the NMOS rows
R m1 -41.265 -0.115 -41.035 [expr $yNt+0.115]; R m1 41.035 -0.115 41.265 [expr $yNt+0.115]

# ---- mirror: 5 rows of bv_igen_pu units (series pair, VREG, series pair); halves ABCDE EDCBA in
# common centroid: A VBN (XMPa), B VBP (XMPb), C VR (XMPc), D IC1 (XMPo1), E IC2 (XMPo2)
set yP0 [expr $yNt + 0.6]                                     ;# the n-well's spacing to the pair's ring
set left  {B D E C A}
set right {A C E D B}
array set xl [list A $xA B $xB C $xCl D $xDl E $xEl]
array set xr [list A $xAr B $xBr C $xC D $xDr E $xEr]
for {set p 0} {$p < 5} {incr p} {
    set y [row P $P [expr $yP0 + $hp(P)*(2*$p+1)]]; set yp($p) $y
    gv P $y $xB; stub 0 $y $xl([lindex $left $p]); stub 4 $y $xr([lindex $right $p]); V1 0 $y
}
set yPt [expr $yP0 + $hp(P)*10]
R m1 -41.265 [expr $yP0-0.115] -41.035 $yPt; R m1 41.035 [expr $yP0-0.115] 41.265 $yPt
R m1 -41.265 [expr $yPt-0.2] 41.265 [expr $yPt+0.2]            ;# VREG bar over the top ring joins the n-well rails
m2v 0 $yp(0) $yPt; V1 0 $yPt                                    ;# and the five VREG sources

# straps (m3) over the top mirror row join each drain net's left and right tracks; tracks run down
# to their lowest via: A (VBN) to the pair's gates, B (VBP) to the XMN2 drains, C (VR) to Mr and Mrd
set s 0
foreach net {A C D E B} {
    set ys [expr $yp(4) + 0.2 + 0.7*$s]; incr s; set ystrap($net) $ys
    set lol [expr $yp([lsearch $left $net])-0.2]; set lor [expr $yp([lsearch $right $net])-0.2]
    if {$net eq "A"} { set lol [expr $yn(1)+0.2] }
    if {$net eq "B"} { set lol [expr $yn(1)-0.2]; set lor $lol }
    if {$net eq "C"} { set lor [expr $yr(0)+0.2] }
    m2v $xl($net) $lol $ys; V2 $xl($net) $ys; m2v $xr($net) $lor $ys; V2 $xr($net) $ys
    R m3 [expr $xl($net)-0.2] [expr $ys-0.17] [expr $xr($net)+0.2] [expr $ys+0.17]
}

# ---- boost MIMs XCb1 (upper), XCb2: a column over the array's right half, clear of its m3/m4 and
# 1.2 um under the straps; turned 180: bottom-plate m4 strip left (VREG), top plate toward VR's track
set xCb 21.0; set yCb1 69.0; set yCb2 40.0
foreach inst {XCb1 XCb2} y [list $yCb1 $yCb2] {
    box values 0 0 0 0; getcell $Cb 180 child 0 0 parent ${xCb}um ${y}um; identify $inst
    V2 $xC $y; R m3 [expr $xC-0.3] [expr $y-0.3] [expr $xC+0.3] [expr $y+0.3]; V3 $xC $y   ;# VR: C track up to m4
    R m4 [expr $xCb+13.5] [expr $y-0.3] [expr $xC+0.3] [expr $y+0.3]                      ;# m4 onto the top plate
}
R m4 [expr $xCb-14.41] [expr $yCb2-13.64] [expr $xCb-13.93] [expr $yCb1+13.64]   ;# VREG: m4 joins the bottom-plate strips
set yv [expr ($yp(1)+$yp(2))/2]
V2 0 $yv; R m3 -0.3 [expr $yv-0.3] [expr $xCb-14.0] [expr $yv+0.3]              ;# VREG track (x 0) on m3 to the upper bottom plate

# ports, in the schematic's order
proc pin {name l x y n} { box values [expr $x-0.1]um [expr $y-0.1]um [expr $x+0.1]um [expr $y+0.1]um; label $name c $l; port $name make $n }
pin VREG m1 0 $yPt 1
pin VSS m1 -41.15 0.5 2
pin VBN m3 -20 $ystrap(A) 3
pin VBP m3 -20 $ystrap(B) 4
pin IC1 m3 -20 $ystrap(D) 5
pin IC2 m3 -20 $ystrap(E) 6
pin VR m3 -20 $ystrap(C) 7

select top cell
puts "BBOX_UM [expr [lindex [box values] 0]*0.005] [expr [lindex [box values] 1]*0.005] [expr [lindex [box values] 2]*0.005] [expr [lindex [box values] 3]*0.005]"
writeall force
gds write bv_igen.gds
quit -noprompt
