# bv_su_igen: generator start-up, one row of three nfets with the MIM kick capacitor beside it.
file mkdir build/layout
foreach f [glob -nocomplain build/layout/bv_su_igen*.mag] { file delete $f }   ;# start from empty cells
addpath build/layout
snap internal

source layout/cells.tcl
proc rect {layer x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2]; paint $layer }

devcell bv_su_igen_nk sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 m 1 topc 1 botc 0}
devcell bv_su_igen_nr sky130_fd_pr__nfet_01v8 {w 1 l 20 nf 1 m 1 topc 1 botc 0}
devcell bv_su_igen_cc sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1}

load bv_su_igen -force
# Row at y = 0, guard rings shared side by side (ring side at L/2 + 0.715 from a centre).
set xk 0.0                            ;# XMk, L 4: VBP left, VSS right
set xr2 [expr {$xk + 2.715 + 10.715}] ;# XMr2, L 20: VSS left next to XMk's source, R1 right
set xr1 [expr {$xr2 + 21.43}]         ;# XMr1, L 20: R1 left next to XMr2, KICK right toward the MIM
place bv_su_igen_nk XMk $xk 0
place bv_su_igen_nr XMr2 $xr2 0
place bv_su_igen_nr XMr1 $xr1 0
# MIM to the right of the row, past the KICK via stack
set xs [expr {$xr1 + 11.44}]          ;# KICK via stack, just outside XMr1's ring
set xm [expr {$xs + 7.45}]            ;# XCc centre: its metal3 plate (5.93 um left) 1.2 um clear of the stack
place bv_su_igen_cc XCc $xm 0

# Wires; device-local figures: S/D metal1 at L/2+0.03..0.26, y -0.655..0.345; gate metal1
# at y 0.505..0.735 over +-(L/2-0.02); ring contact sides at L/2+0.63..0.80.
# VSS: XMk source to XMr2 source across their shared ring side, tapped there by two mcons
rect m1 [expr {$xk + 2.03}] -0.45 [expr {$xr2 - 10.03}] 0.20
foreach y {-0.41 -0.05} {
    box values [i [expr {$xk + 2.63}]] [i $y] [i [expr {$xk + 2.80}]] [i [expr {$y + 0.17}]]
    paint viali
}
# R1: XMr2 drain to XMr1 source across their shared ring side
rect m1 [expr {$xr2 + 10.03}] -0.45 [expr {$xr1 - 10.03}] 0.20
# VBN: the two release gates joined over the ring side
rect m1 [expr {$xr2 + 9.90}] 0.505 [expr {$xr1 - 9.90}] 0.735
# VBP: XMk drain brought out over the ring to the row's left end
rect m1 [expr {$xk - 3.30}] -0.45 [expr {$xk - 2.03}] 0.20
# KICK: XMr1 drain out over its ring to the via stack
rect m1 [expr {$xr1 + 10.03}] -0.45 [expr {$xs + 0.25}] 0.20
box values [i [expr {$xs - 0.13}]] [i -0.255] [i [expr {$xs + 0.13}]] [i 0.005]; sky130::via1_draw
box values [i [expr {$xs - 0.14}]] [i -0.265] [i [expr {$xs + 0.14}]] [i 0.015]; sky130::via2_draw
rect m3 [expr {$xs - 0.30}] -0.425 [expr {$xs + 0.30}] 0.175
box values [i [expr {$xs - 0.16}]] [i -0.285] [i [expr {$xs + 0.16}]] [i 0.035]; sky130::via3_draw
# KICK on metal4 from the stack onto the top plate (which starts 5.535 um left of the MIM centre)
rect m4 [expr {$xs - 0.20}] -0.425 [expr {$xm - 5.0}] 0.175
# KICK: XMk gate up on metal2, along the top of the row to the stack
box values [i [expr {$xk - 0.13}]] [i 0.505] [i [expr {$xk + 0.13}]] [i 0.765]; sky130::via1_draw
rect m2 [expr {$xk - 0.15}] 0.455 [expr {$xk + 0.15}] 1.75
rect m2 [expr {$xk - 0.15}] 1.45 [expr {$xs + 0.15}] 1.75
rect m2 [expr {$xs - 0.15}] -0.315 [expr {$xs + 0.15}] 1.75
# VREG: top-cell metal4 over the bottom plate's metal4 contact strip
rect m4 [expr {$xm + 5.43}] -5.14 [expr {$xm + 5.91}] 5.14

# Ports, labelled on top-cell metal, in the schematic's order
proc pin {name n layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make $n
}
pin VREG 1 metal4 [expr {$xm + 5.43}] -1.0 [expr {$xm + 5.91}] 1.0
pin VSS 2 metal1 [expr {$xk + 2.03}] -0.45 [expr {$xr2 - 10.03}] 0.20
pin VBN 3 metal1 [expr {$xr2 + 9.90}] 0.505 [expr {$xr1 - 9.90}] 0.735
pin VBP 4 metal1 [expr {$xk - 3.30}] -0.45 [expr {$xk - 2.03}] 0.20
# KICK named too (no port): benches probe it as xdut.kick
box values [i [expr {$xr1 + 10.8}]] [i -0.45] [i [expr {$xr1 + 11.0}]] [i 0.20]
label KICK c metal1

gds write build/layout/bv_su_igen.gds
save build/layout/bv_su_igen.mag
quit -noprompt
