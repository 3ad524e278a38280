# sky130 stage geometry

# The kit's .mag views are on the magicrc's search path
proc kit_load_cells {} {}

set kit(pin_type) locali

# Cell width, pin points on the pins' li1 (x y), and the rails and wells to label (name type x y)
set kit(cell,sky130_fd_sc_hd__inv_1) {
    width 1.38
    input {0.485 1.185}
    output {0.935 1.185}
    supplies {VPWR metal1 0.69 2.72 VGND metal1 0.69 0.0 VPB nwell 0.69 2.0}
}

# Via stacks from li1 (contact, its size, the metal above, its pad size)
set kit(stack,met1) {{viali 0.17 metal1 0.23}}
set kit(stack,met2) {{viali 0.17 metal1 0.23} {via1 0.26 metal2 0.32}}
set kit(stack,met3) {{viali 0.17 metal1 0.23} {via1 0.26 metal2 0.32} {via2 0.28 metal3 0.40}}

set kit(wire,met1) metal1
set kit(wire,met2) metal2
set kit(wire,met3) metal3
