# Placement helpers shared by the layout scripts (sourced from the project's root).
proc i {x} { return [expr {round($x * 200)}] }   ;# um to internal units (5 nm)
# one device cell from the kit's generator, drawn about its own origin
proc devcell {name gen params} {
    load $name -force
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save build/layout/$name.mag
}
proc place {cell inst x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0 parent [i $x] [i $y]
    identify $inst
}
