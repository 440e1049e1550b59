# ============================================================================
# cowbird_az_switch.tcl    auto-zero switches and offset capacitor
# ============================================================================

drc off
snap internal

# start from nothing: Magic would load and add to a cell saved by an earlier run
foreach old [glob -nocomplain cowbird_az_switch*.mag] {
    file delete $old
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1_at {x y} {
    pad m1 $x $y 0.43 0.37
    pad m2 $x $y 0.43 0.37
    pad via1 $x $y 0.26 0.26
}

proc via2_at {x y} {
    pad m2 $x $y 0.45 0.45
    pad m3 $x $y 0.5 0.5
    pad via2 $x $y 0.28 0.28
}

proc via3_at {x y} {
    pad m3 $x $y 0.5 0.5
    pad m4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

# The kit's procedures draw at the origin of the edit cell, so each device
# is drawn once in a cell of its own and placed by its origin.
proc device {name procname params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${procname}_draw [dict merge [sky130::${procname}_defaults] $params]
    save $name
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

device cowbird_az_switch_cos_unit sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}
foreach width {0.42 0.6 1.0} {
    device cowbird_az_switch_nfet_[string map {. p} $width] sky130_fd_pr__nfet_g5v0d10v5 [list w $width l 0.5]
}
load cowbird_az_switch -silent

# ----------------------------------------------------------------------------
# C_os array
# ----------------------------------------------------------------------------
# Units sit on a 32.5 x 30 um pitch. The inner 2 x 2 are C_os, the ring of
# twelve around them are dummies with both plates on vss. Each unit carries
# its bottom-plate contact on metal4 along its right edge.

set pitch_x 32.5
set pitch_y 30.0
set active {{1 1} {2 1} {1 2} {2 2}}

for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        place cowbird_az_switch_cos_unit [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

proc is_dummy {column row} {
    return [expr {[lsearch -exact $::active [list $column $row]] < 0}]
}

# dummy top plate to its own bottom-plate contact
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        if {[is_dummy $column $row]} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rect m4 [expr {$x + 12.0}] [expr {$y - 1.5}] [expr {$x + 14.41}] [expr {$y + 1.5}]
        }
    }
}

# dummy bottom plates joined around the ring, open below the middle gap where
# inn and plate leave the array
foreach {column row} {0 0  2 0  0 3  1 3  2 3} {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect m3 [expr {$x + 14.0}] [expr {$y - 3.0}] [expr {$x + $pitch_x - 14.0}] [expr {$y + 3.0}]
}
foreach {column row} {0 0  0 1  0 2  3 0  3 1  3 2} {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect m3 [expr {$x - 3.0}] [expr {$y + 13.3}] [expr {$x + 3.0}] [expr {$y + $pitch_y - 13.3}]
}

# C_os bottom plates (plate)
foreach row {1 2} {
    set y [expr {$row * $pitch_y}]
    rect m3 [expr {$pitch_x + 14.0}] [expr {$y - 3.0}] [expr {2 * $pitch_x - 14.0}] [expr {$y + 3.0}]
}
foreach column {1 2} {
    set x [expr {$column * $pitch_x}]
    rect m3 [expr {$x - 3.0}] [expr {$pitch_y + 13.3}] [expr {$x + 3.0}] [expr {2 * $pitch_y - 13.3}]
}

# C_os top plates (inn), joined between the rows clear of the plate contacts
set join_y [expr {1.5 * $pitch_y}]
foreach column {1 2} {
    set x [expr {$column * $pitch_x}]
    rect m4 [expr {$x - 1.0}] [expr {$join_y - 2.5}] [expr {$x + 1.0}] [expr {$join_y + 2.5}]
}
rect m4 [expr {$pitch_x - 1.0}] [expr {$join_y - 0.5}] [expr {2 * $pitch_x + 1.0}] [expr {$join_y + 0.5}]

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# The eight switches sit on a 3.5 um pitch, each dummy beside its switch, with
# their guard rings joined on local interconnect. A closer pitch puts the
# thick-oxide implants of neighbours under their 0.7 um spacing. Gates leave
# downwards on metal1, sources and drains join on metal2 at the row centre.

set pitch_switch 3.5
set row_y -20.0
set first_x [expr {1.5 * $pitch_x - 1.0 - 1.75 - 3 * $pitch_switch}]
set switches {
    {0.42 s4_b}
    {0.6  s4}
    {0.6  s1}
    {0.42 s1_b}
    {0.6  s2_b}
    {1.0  s2}
    {1.0  s3}
    {0.6  s3_b}
}

proc switch_x {index} {
    return [expr {$::first_x + $::pitch_switch * $index}]
}

# Source and drain contacts sit off the gate, so that no contact metal lies
# over the poly of a switch next to inn.
set contact_x 0.47

set bottom_y -24.5
set index 0
foreach device $switches {
    lassign $device width gate
    set x [switch_x $index]
    place cowbird_az_switch_nfet_[string map {. p} $width] $x $row_y
    via1_at [expr {$x - $contact_x}] $row_y
    via1_at [expr {$x + $contact_x}] $row_y

    set gate_y [expr {$row_y - $width / 2.0 - 0.275}]
    rect m1 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $gate_y
    set gate_x($gate) $x
    incr index
}

# source and drain nets on metal2, from the left contact named to the right
proc contact {index side} {
    return [expr {[switch_x $index] + ($side eq "left" ? -1 : 1) * $::contact_x}]
}
foreach {net from from_side to to_side} {
    ng    0 left   1 left
    out   1 right  2 left
    inn   2 right  3 right
    a     4 left   5 left
    plate 5 right  6 left
    b     6 right  7 right
} {
    rect m2 [expr {[contact $from $from_side] - 0.215}] [expr {$row_y - 0.185}] \
            [expr {[contact $to $to_side] + 0.215}] [expr {$row_y + 0.185}]
}

# guard rings joined, port drops on metal2 between the rings
for {set index 0} {$index < 7} {incr index} {
    rect li [expr {[switch_x $index] + 1.0}] [expr {$row_y - 0.25}] [expr {[switch_x [expr {$index + 1}]] - 1.0}] [expr {$row_y + 0.25}]
}
foreach {net index} {ng 0  out 1  a 4  b 6} {
    set wall_x($net) [expr {[switch_x $index] + $pitch_switch / 2.0}]
    rect m2 [expr {$wall_x($net) - 0.15}] $bottom_y [expr {$wall_x($net) + 0.15}] $row_y
}

# ----------------------------------------------------------------------------
# inn and plate
# ----------------------------------------------------------------------------
# Both leave the array through the middle gap of the bottom row, plate on
# metal3 under inn on metal4, and turn apart just above the switch row so
# that inn lands on S1 and S1D away from every other gate.

set gap_x [expr {1.5 * $pitch_x}]
set inn_x [expr {[switch_x 2] + $pitch_switch / 2.0}]
set inn_turn_y -16.0
set plate_x [expr {[switch_x 5] + $pitch_switch / 2.0}]
set plate_turn_y -17.0

rect m4 [expr {$gap_x - 0.4}] [expr {$inn_turn_y - 0.4}] [expr {$gap_x + 0.4}] [expr {$join_y + 0.5}]
rect m4 [expr {$inn_x - 0.25}] [expr {$inn_turn_y - 0.4}] [expr {$gap_x + 0.4}] [expr {$inn_turn_y + 0.4}]
via3_at $inn_x $inn_turn_y
rect m3 [expr {$inn_x - 0.25}] $row_y [expr {$inn_x + 0.25}] $inn_turn_y
via2_at $inn_x $row_y

rect m3 [expr {$gap_x - 0.4}] [expr {$plate_turn_y - 0.4}] [expr {$gap_x + 0.4}] $pitch_y
rect m3 [expr {$gap_x - 0.4}] [expr {$plate_turn_y - 0.4}] [expr {$plate_x + 0.25}] [expr {$plate_turn_y + 0.4}]
rect m3 [expr {$plate_x - 0.25}] $row_y [expr {$plate_x + 0.25}] $plate_turn_y
via2_at $plate_x $row_y

# ----------------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------------
# The guard rings are tied left of S4D, where the dummy ring comes down from
# the bottom-left dummy.

set vss_x [expr {[switch_x 0] - $pitch_switch / 2.0}]
rect li [expr {$vss_x - 0.25}] [expr {$row_y - 0.25}] [expr {[switch_x 0] - 1.0}] [expr {$row_y + 0.25}]
pad m1 $vss_x $row_y 0.43 0.43
pad mcon $vss_x $row_y 0.17 0.17
via1_at $vss_x $row_y
via2_at $vss_x $row_y
rect m3 [expr {$vss_x - 0.25}] [expr {$row_y - 0.25}] [expr {$vss_x + 0.25}] -13.0
rect m1 [expr {$vss_x - 0.15}] $bottom_y [expr {$vss_x + 0.15}] $row_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set label_y1 $bottom_y
set label_y2 [expr {$bottom_y + 0.3}]
port_label out  1 m2 [expr {$wall_x(out) - 0.15}] $label_y1 [expr {$wall_x(out) + 0.15}] $label_y2
port_label inn  2 m4 [expr {$inn_x + 0.5}] [expr {$inn_turn_y - 0.4}] [expr {$inn_x + 1.3}] [expr {$inn_turn_y + 0.4}]
port_label ng   3 m2 [expr {$wall_x(ng) - 0.15}] $label_y1 [expr {$wall_x(ng) + 0.15}] $label_y2
port_label a    4 m2 [expr {$wall_x(a) - 0.15}] $label_y1 [expr {$wall_x(a) + 0.15}] $label_y2
port_label b    5 m2 [expr {$wall_x(b) - 0.15}] $label_y1 [expr {$wall_x(b) + 0.15}] $label_y2
set index 6
foreach gate {s1 s1_b s2 s2_b s3 s3_b s4 s4_b} {
    port_label $gate $index m1 [expr {$gate_x($gate) - 0.15}] $label_y1 [expr {$gate_x($gate) + 0.15}] $label_y2
    incr index
}
port_label vss 14 m1 [expr {$vss_x - 0.15}] $label_y1 [expr {$vss_x + 0.15}] $label_y2

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save cowbird_az_switch
gds write cowbird_az_switch.gds
quit -noprompt
