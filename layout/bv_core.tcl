# bv_core: Mb1/Mb2 common-centroid column, Mt1/Mt2 isolated p-well islands in one deep n-well, 2 pF MIM.
file mkdir build/layout
foreach f [glob -nocomplain build/layout/bv_core*.mag] { file delete $f }   ;# start from empty cells
addpath build/layout
snap internal

source layout/cells.tcl
proc bx {x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc via1 {x y} { bx [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { bx [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3 {x y} { bx [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
# p-tap strip: licon, li, p+ tap (sky130::subconn_draw), then mcon and metal1 over it
proc ptap {x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2; sky130::subconn_draw
    bx $x1 $y1 $x2 $y2; sky130::mcon_draw
}

# Unit cells. Device-local figures: end contacts' metal1 at +-(L/2+0.03 .. L/2+0.26), y +-0.5;
# gate metal1 strips at y +-(0.66 .. 0.89) over +-(L/2-0.02); poly to y +-0.94.
devcell bv_core_mb sky130_fd_pr__nfet_01v8 {w 1 l 20 nf 1 m 1 guard 0}
devcell bv_core_mt sky130_fd_pr__nfet_01v8_lvt {w 1 l 11 nf 1 m 1 guard 0}
devcell bv_core_cref sky130_fd_pr__cap_mim_m3_1 {w 32 l 32 nx 1 ny 1}

load bv_core -force

# ---- Mb column, centre x = 0: D ends (V1, VREF) face the Mt islands on the left, S ends (VSS, V1) on the right
set pb 2.4                                  ;# row pitch: poly 0.46 apart, gate metal1 0.62 apart
set mbrows {D A B B A A B B A D}            ;# A = Mb1, B = Mb2: common centroid, dummies at both ends
set yb {}
for {set k 0} {$k < 10} {incr k} { lappend yb [expr {($k - 4.5) * $pb}] }
foreach kind $mbrows y $yb k {0 1 2 3 4 5 6 7 8 9} {
    place bv_core_mb [dict get {D XDMB A XMB1_ B XMB2_} $kind]$k 0 $y
}
set xv1d -11.15     ;# V1 bus on the D side (Mb1 drains, both Mt1 halves), metal2
set xvref -12.15    ;# VREF bus (Mb2 drains, Mt2), metal2, outermost: toward the islands
set xv1s 11.15      ;# V1 bus on the S side (Mb2 sources), metal2
set xvss 11.80      ;# VSS tap column (left edge of its licon strip)
set xg2 -9.0        ;# IC2 gate bus over the Mb gates' D end, metal2
set xg1 -8.0        ;# IC1 gate bus
foreach kind $mbrows y $yb {
    set gy [expr {$y + 0.775}]
    switch $kind {
        A {
            rect m1 -11.35 [expr {$y - 0.5}] -10.10 [expr {$y + 0.5}]   ;# drain to V1 bus
            via1 $xv1d $y
            rect m1 10.10 [expr {$y - 0.5}] [expr {$xvss + 0.2}] [expr {$y + 0.5}]   ;# source to VSS column
            via1 $xg1 $gy
        }
        B {
            rect m1 -12.35 [expr {$y - 0.5}] -10.10 [expr {$y + 0.5}]   ;# drain under V1 bus to VREF bus
            via1 $xvref $y
            rect m1 10.10 [expr {$y - 0.5}] 11.35 [expr {$y + 0.5}]     ;# source to V1 bus (S side)
            via1 $xv1s $y
            via1 $xg2 $gy
        }
        D {
            # dummy: drain tied to the gate at the D end, gate and source to VSS at the S end
            rect m1 -10.26 [expr {$y - 0.89}] -9.50 [expr {$y + 0.5}]
            rect m1 9.50 [expr {$y - 0.5}] [expr {$xvss + 0.2}] [expr {$y + 0.89}]
        }
    }
}
# VSS: tap column on the S side and tap rows above and below the column (every n-diffusion
# within 15 um of a p-tap); the only substrate contact of the block
ptap $xvss -12.285 [expr {$xvss + 0.17}] 12.285
ptap -10.30 12.115 $xvss 12.285
ptap -10.30 -12.285 $xvss -12.115
# buses
rect m2 [expr {$xv1d - 0.2}] -13.0 [expr {$xv1d + 0.2}] 9.8
rect m2 [expr {$xvref - 0.2}] -0.3 [expr {$xvref + 0.2}] 13.0
rect m2 [expr {$xvref - 0.2}] -6.5 [expr {$xvref + 0.2}] 0.3
rect m2 [expr {$xv1s - 0.2}] -13.0 [expr {$xv1s + 0.2}] 6.5
rect m2 [expr {$xv1d - 0.2}] -13.0 [expr {$xv1s + 0.2}] -12.6   ;# V1: D side to S side, below the column
rect m2 [expr {$xg1 - 0.2}] -7.9 [expr {$xg1 + 0.2}] 9.45
rect m2 [expr {$xg2 - 0.2}] -5.5 [expr {$xg2 + 0.2}] 7.05

# ---- deep n-well with three isolated p-well islands: Mt1 upper half, Mt2, Mt1 lower half
set xt -21.34       ;# Mt centre: S end (island tap side) toward the Mb column
set dl -28.58       ;# deep n-well left edge: Mt D diffusion 0.42 from the ring's inner edge
set dr -13.75       ;# deep n-well right edge: ring outer edge 1.0 um from the VREF bus
set ydn 18.68       ;# deep n-well half height
bx $dl [expr {-$ydn}] $dr $ydn
sky130::deep_nwell_draw                    ;# dnwell, n-well ring 0.4 out / 1.03 in, n-tap ring on li
# n-well bars between the islands (part of the ring, WELL)
rect nwell $dl 6.95 $dr 8.35
rect nwell $dl -8.35 $dr -6.95
set pt 2.3          ;# Mt row pitch
set mt1a {}; set mt2 {}; set mt1b {}
for {set j 0} {$j < 4} {incr j} { lappend mt1a [expr {9.55 + $j * $pt}]; lappend mt1b [expr {-9.55 - $j * $pt}] }
for {set j 0} {$j < 6} {incr j} { lappend mt2 [expr {($j - 2.5) * $pt}] }
# rows per island: dummy, two (Mt1) or four (Mt2) units, dummy
set rows {}
foreach y $mt1a kind {D 1 1 D} { lappend rows $y $kind }
foreach y $mt2 kind {D 2 2 2 2 D} { lappend rows $y $kind }
foreach y $mt1b kind {D 1 1 D} { lappend rows $y $kind }
set xtap [expr {$xt + 5.79 + 0.3}]          ;# island tap strip 0.3 from the S diffusion
set n 0
foreach {y kind} $rows {
    place bv_core_mt [dict get {D XDMT 1 XMT1_ 2 XMT2_} $kind]$n $xt $y
    incr n
    # D end tied to the gate (diode; a dummy's too)
    rect m1 [expr {$xt - 5.76}] [expr {$y - 0.89}] [expr {$xt - 5.0}] [expr {$y + 0.5}]
    # S end to the island's tap strip
    rect m1 [expr {$xt + 5.53}] [expr {$y - 0.5}] [expr {$xtap + 0.2}] [expr {$y + 0.5}]
    set gy [expr {$y + 0.775}]
    switch $kind {
        1 { via1 [expr {$xt + 3.6}] $gy }                  ;# gate to the IC1 bus
        2 { via1 [expr {$xt + 4.4}] $gy }                  ;# gate to the IC2 bus
        D { rect m1 [expr {$xt + 5.0}] [expr {$y - 0.5}] [expr {$xtap + 0.2}] [expr {$y + 0.89}] }   ;# dummy: gate on the source
    }
}
# island taps, each tied to its source (Mt1: V1, Mt2: VREF)
ptap $xtap 8.65 [expr {$xtap + 0.17}] 17.35
ptap $xtap -6.65 [expr {$xtap + 0.17}] 6.65
ptap $xtap -17.35 [expr {$xtap + 0.17}] -8.65
# island exits across the ring: Mt1 halves to the V1 bus, Mt2 to the VREF bus
rect m1 [expr {$xtap - 0.03}] 9.3 [expr {$xv1d + 0.2}] 9.8
via1 $xv1d 9.55
rect m1 [expr {$xtap - 0.03}] -9.8 [expr {$xv1d + 0.2}] -9.3
via1 $xv1d -9.55
rect m1 [expr {$xtap - 0.03}] -0.25 [expr {$xvref + 0.2}] 0.25
via1 $xvref 0
# IC buses over the Mt gates' S end; IC1 joins both halves over the Mt2 island
set xi1 [expr {$xt + 3.6}]
set xi2 [expr {$xt + 4.4}]
rect m2 [expr {$xi1 - 0.2}] -13.6 [expr {$xi1 + 0.2}] 15.15
rect m2 [expr {$xi2 - 0.2}] -2.9 [expr {$xi2 + 0.2}] 4.45
# IC1 and IC2 across to the Mb gate buses on metal3
rect m3 [expr {$xi1 - 0.2}] 0.0 [expr {$xg1 + 0.2}] 0.4
via2 $xi1 0.2
via2 $xg1 0.2
rect m3 [expr {$xi2 - 0.2}] 0.8 [expr {$xg2 + 0.2}] 1.2
via2 $xi2 1.0
via2 $xg2 1.0
# WELL: the ring's n-tap li brought up to metal1 on the side away from V1 and VREF
bx [expr {$dl - 0.115}] -1.0 [expr {$dl + 0.055}] 1.0
sky130::mcon_draw

# ---- MIM (XCref) right of the VSS column: bottom plate (VSS) metal3, top plate (VREF) metal4
set xm 30.33        ;# bottom plate's metal3 starts 16.93 um left of the centre, 1.6 um clear of the VSS taps
place bv_core_cref XCref $xm 0
# VSS to the bottom plate
rect m1 [expr {$xvss - 0.03}] -0.3 12.8 0.3
via1 12.43 0
rect m2 12.25 -0.3 13.1 0.3
via2 12.89 0
rect m3 12.7 -0.3 [expr {$xm - 16.8}] 0.3
# VREF along the top of the Mb column to a via stack beside the MIM, then metal4 onto the top plate
# (the stack's metal3 1.4 um clear of the bottom plate, 1.6 um of the MIM layer)
rect m2 [expr {$xvref - 0.2}] 12.6 12.0 13.0
via2 11.74 12.8
rect m3 11.0 12.55 12.0 13.05
via3 11.26 12.8
rect m4 11.0 12.55 [expr {$xm - 16.0}] 13.05

# Ports, labelled on top-cell metal, in the schematic's order
proc pin {name n layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
pin IC1 1 metal2 [expr {$xi1 - 0.2}] 14.5 [expr {$xi1 + 0.2}] 15.0
pin IC2 2 metal2 [expr {$xi2 - 0.2}] 3.8 [expr {$xi2 + 0.2}] 4.3
pin VREF 3 metal2 [expr {$xvref - 0.2}] 10.0 [expr {$xvref + 0.2}] 11.0
pin VSS 4 metal1 [expr {$xvss - 0.03}] -11.0 [expr {$xvss + 0.2}] -10.0
pin WELL 5 metal1 [expr {$dl - 0.145}] -0.5 [expr {$dl + 0.085}] 0.5
pin V1 6 metal2 [expr {$xv1d - 0.2}] -11.5 [expr {$xv1d + 0.2}] -10.5

select top cell
puts "bv_core bounding box (internal units): [box values]"
gds write build/layout/bv_core.gds
save build/layout/bv_core.mag
quit -noprompt
