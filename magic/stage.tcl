# Wired stage for Magic

proc stage_fail {message} {
    puts stderr "stage $::stage(name): $message"
    exit 1
}

proc um {value} { return [format "%.4fum" $value] }

# Paint a square of TYPE, SIZE wide, centred on (X, Y)
proc paint_square {type size x y} {
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    paint $type
}

# Paint the via stack from the pin layer up to the wire's layer at (X, Y)
proc paint_stack {layer x y} {
    foreach step $::kit(stack,$layer) {
        lassign $step contact contact_size pad pad_size
        paint_square $pad $pad_size $x $y
        paint_square $contact $contact_size $x $y
    }
}

proc place_label {name type x y port} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $type
    if {$port} { port make }
}

units microns
snap internal
kit_load_cells

# Check what the stage's run.tcl and the kit's file set
foreach key {name length layer width driver receiver output} {
    if {![info exists stage($key)]} { stage_fail "no $key given" }
}
foreach role {driver receiver} {
    if {![info exists kit(cell,$stage($role))]} { stage_fail "no geometry for cell $stage($role)" }
}
if {![info exists kit(stack,$stage(layer))]} { stage_fail "no via stack for layer $stage(layer)" }

array set driver $kit(cell,$stage(driver))
array set receiver $kit(cell,$stage(receiver))
lassign $driver(output) out_x track
lassign $receiver(input) in_x in_y
if {abs($track - $in_y) > 1e-6} {
    stage_fail "the driver's output and the receiver's input are not on one track"
}

# Place the cells with the wire's length between the two via centres
load stage -silent
box values 0 0 0 0
getcell $stage(driver)
set receiver_x [expr {$out_x + $stage(length) - $in_x}]
if {$receiver_x < $driver(width)} { stage_fail "the wire is shorter than the driver's edge" }
box values [um $receiver_x] 0 [um $receiver_x] 0
getcell $stage(receiver)

# Draw the via stacks and the wire
set near $out_x
set far [expr {$receiver_x + $in_x}]
paint_stack $stage(layer) $near $track
paint_stack $stage(layer) $far $track
set half [expr {$stage(width) / 2.0}]
box [um $near] [um [expr {$track - $half}]] [um $far] [um [expr {$track + $half}]]
paint $kit(wire,$stage(layer))

# Flatten and replace the cells' labels, whose names ext2spice would merge with the wire's nodes
select top cell
flatten stage_flat
load stage_flat
select top cell
erase labels

# Label the wire once, at its midpoint, where extresist puts the net's capacitance
place_label WIRE $kit(wire,$stage(layer)) [expr {($near + $far) / 2.0}] $track 0
place_label IN $kit(pin_type) {*}$driver(input) 1
place_label OUT $kit(pin_type) [expr {$receiver_x + [lindex $receiver(output) 0]}] [lindex $receiver(output) 1] 1
foreach {name type x y} $driver(supplies) { place_label ${name}_D $type $x $y 1 }
foreach {name type x y} $receiver(supplies) { place_label ${name}_R $type [expr {$receiver_x + $x}] $y 1 }

# Extract with resistance on the wire's net
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist include WIRE
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $stage(output)
quit -noprompt
