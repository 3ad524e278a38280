# SG13G2 stage geometry

# The kit's cells come from its GDS, read with the kit's Magic tech file
proc kit_load_cells {} {
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
}

set kit(pin_type) metal1

# Cell width, pin points on the pins' Metal1 (x y), and the rails to label (name type x y)
set kit(cell,sg13g2_inv_1) {
    width 1.44
    input {0.47 1.685}
    output {0.97 1.685}
    supplies {VDD metal1 0.72 3.78 VSS metal1 0.72 0.0}
}

# Via stacks from Metal1 (contact, its size, the metal above, its pad size)
set kit(stack,Metal1) {}
set kit(stack,Metal2) {{via1 0.19 metal2 0.29}}
set kit(stack,Metal3) {{via1 0.19 metal2 0.29} {via2 0.19 metal3 0.29}}

set kit(wire,Metal1) metal1
set kit(wire,Metal2) metal2
set kit(wire,Metal3) metal3
