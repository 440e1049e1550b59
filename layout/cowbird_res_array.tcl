# ============================================================================
# cowbird_res_array.tcl    interleaved res_high_po strings of the core
# ============================================================================

drc off

# a cell left by an earlier run would be loaded and drawn over
file delete -force cowbird_res_array.mag cowbird_res_array_fine.mag

# ----------------------------------------------------------------------------
# Helpers, all figures in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# One row of 159 coarse segments (L 50 um), mirrored about the centre
# segment: 1 is R1, A is R2a, B is R2b, T is R3a, C is R3b and D a dummy.
# Every string is mirrored pair by pair, except that R3b takes one
# segment right of the centre and a dummy stands left of it, because R1 and
# R3b both have an odd count. The 16 fine segments (L 4 um) sit in a short
# row below, offset half a pitch, with two dummies at each end.

set coarse  DDBACBACBACBACBABACBACBACBACBA1BACBACBACBACBACBABACTBACBACBACBABACBA1CBACBACBAD1CABCABCABC1ABCABABCABCABCABTCABABCABCABCABCABCAB1ABCABCABCABCABABCABCABCABCABDD
set fine    DDFFFFFFFFFFFFFFFFDD
set pitch   1.89
set fine_y  -44.50
set device  sky130_fd_pr__res_high_po_1p41

# The generator always draws at the origin, so the fine row is a cell of
# its own, placed by its origin.
load cowbird_res_array_fine -silent
sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list l 4 nx [string length $fine]]]
save cowbird_res_array_fine

load cowbird_res_array -silent
sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list l 50 nx [string length $coarse]]]
box values 0 0 0 0
getcell cowbird_res_array_fine child 0 0 parent 0um ${fine_y}um

proc column {row index} {
    if {$index eq "end"} { set index [expr {[string length $row] - 1}] }
    return [expr {($index - ([string length $row] - 1) / 2.0) * $::pitch}]
}

# heads of a segment of length l centred on y, as the kit's generator draws them
proc head_near {l} { return [expr {$l / 2.0 - 0.08 + 0.085}] }
proc head_far  {l} { return [expr {$l / 2.0 - 0.08 + 2.13}] }

set half  [expr {[column $coarse end] + 0.705}]
set ring  [expr {$half + 0.565}]
set left  [expr {-$half - 6.00}]
set right [expr {-$left}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Six metal2 tracks run above the row and six below it, one for each string
# and the outer one for vss. Each head reaches its string's track on metal1.

set track_of [dict create 1 0 A 1 B 2 T 3 C 4]

proc track {side index} {
    set near [expr {29.00 + $index}]
    if {$side > 0} { return [list $near [expr {$near + 0.50}]] }
    return [list [expr {-$near - 0.50}] [expr {-$near}]]
}

# metal1 from a head at x to track index on side, via at the track
proc stub {x side index} {
    lassign [track $side $index] low high
    set head [expr {$side * ([head_far 50] - 0.55)}]
    if {$side > 0} {
        rect metal1 [expr {$x - 0.25}] $head [expr {$x + 0.25}] $high
    } else {
        rect metal1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $head
    }
    rect via1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

proc run {side index x1 x2} {
    lassign [track $side $index] low high
    rect metal2 [expr {min($x1, $x2) - 0.25}] $low [expr {max($x1, $x2) + 0.25}] $high
}

# ----------------------------------------------------------------------------
# Fine channel
# ----------------------------------------------------------------------------
# Three metal2 tracks between the rows carry vbg, f_16 and f_0.

proc fine_track {index} {
    set high [expr {-36.00 - $index}]
    return [list [expr {$high - 0.50}] $high]
}

proc drop {x index} {
    lassign [fine_track $index] low high
    rect metal1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {0.55 - [head_far 50]}]
    rect via1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

proc rise {x index} {
    lassign [fine_track $index] low high
    set head [expr {$::fine_y + [head_far 4] - 0.50}]
    rect metal1 [expr {$x - 0.25}] $head [expr {$x + 0.25}] $high
    rect via1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

proc fine_run {index x1 x2} {
    lassign [fine_track $index] low high
    rect metal2 [expr {min($x1, $x2) - 0.25}] $low [expr {max($x1, $x2) + 0.25}] $high
}

# ----------------------------------------------------------------------------
# Coarse strings
# ----------------------------------------------------------------------------
# Each string is chained left to right. Links alternate between top and
# bottom, so the first segment's bottom head is the string's start.

foreach group {1 A B T C} {
    set members {}
    for {set index 0} {$index < [string length $coarse]} {incr index} {
        if {[string index $coarse $index] eq $group} { lappend members [column $coarse $index] }
    }
    set count [llength $members]
    set own [dict get $track_of $group]

    # links
    for {set member 0} {$member < $count - 1} {incr member} {
        set side [expr {$member % 2 == 0 ? 1 : -1}]
        set x1 [lindex $members $member]
        set x2 [lindex $members [expr {$member + 1}]]
        stub $x1 $side $own
        stub $x2 $side $own
        run $side $own $x1 $x2
    }

    # start, on the bottom of the first segment
    set first [lindex $members 0]
    if {$group eq "C"} {
        drop $first 2
        fine_run 2 $first [column $fine 2]
    } else {
        stub $first -1 $own
        run -1 $own $left $first
    }

    # end, on the last segment
    set last [lindex $members end]
    set side [expr {$count % 2 == 1 ? 1 : -1}]
    switch $group {
        1 { stub $last $side $own; run $side $own $last $right }
        T { drop $last 1; fine_run 1 $last [column $fine 17] }
        default { stub $last $side 5 }
    }
}

# b joins the starts of R1 and R2b
set join [expr {$left + 0.50}]
rect metal1 [expr {$join - 0.25}] [lindex [track -1 2] 0] [expr {$join + 0.25}] [lindex [track -1 0] 1]
foreach index {0 2} {
    lassign [track -1 $index] low high
    rect via1 [expr {$join - 0.25}] $low [expr {$join + 0.25}] $high
}

# ----------------------------------------------------------------------------
# Fine string
# ----------------------------------------------------------------------------
# RF_i runs from f_i to f_i+1 on strip i + 2. Even nodes are on the top
# heads, odd ones on the bottom heads; vbg is f_10.

set near [expr {$fine_y + [head_near 4]}]
set far  [expr {$fine_y + [head_far 4]}]
for {set node 1} {$node < 16} {incr node} {
    set x1 [expr {[column $fine [expr {$node + 1}]] - 0.655}]
    set x2 [expr {[column $fine [expr {$node + 2}]] + 0.655}]
    if {$node % 2 == 0} {
        rect metal1 $x1 $near $x2 $far
    } else {
        rect metal1 $x1 [expr {2 * $fine_y - $far}] $x2 [expr {2 * $fine_y - $near}]
    }
}
rise [column $fine 2] 2
rise [column $fine 17] 1
rise [column $fine 12] 0
fine_run 0 $left [column $fine 12]

# ----------------------------------------------------------------------------
# Dummies and vss
# ----------------------------------------------------------------------------
# The generator's guard rings are local interconnect only. Contacts along
# their two sides carry metal1 buses, which tie the end dummies and rise to
# the vss tracks.

# contacts along one side of a ring of half height reach about centre,
# under a metal1 bus from bottom to top
proc ring_side {x centre reach bottom top} {
    rect viali [expr {$x - 0.085}] [expr {$centre - $reach + 0.30}] [expr {$x + 0.085}] [expr {$centre + $reach - 0.30}]
    rect metal1 [expr {$x - 0.20}] $bottom [expr {$x + 0.20}] $top
}

# metal1 over the heads of the two end dummies, from the ring bus inwards
proc tie {sign ring half centre near far} {
    foreach side {-1 1} {
        rect metal1 [expr {$sign * ($ring + 0.20)}] [expr {$centre + $side * $near}] \
                    [expr {$sign * ($half - 3.25)}] [expr {$centre + $side * $far}]
    }
}

# coarse ring, up to both vss tracks
foreach sign {-1 1} {
    set x [expr {$sign * $ring}]
    ring_side $x 0 [expr {[head_far 50] + 0.68}] [lindex [track -1 5] 0] [lindex [track 1 5] 1]
    tie $sign $ring $half 0 [head_near 50] [head_far 50]
    foreach side {-1 1} {
        lassign [track $side 5] low high
        rect via1 [expr {$x - 0.20}] $low [expr {$x + 0.20}] $high
    }
}

# centre dummy and vss tracks
foreach side {-1 1} {
    run $side 5 -$ring $ring
    stub [column $coarse 78] $side 5
}

# fine ring, up to the lower vss track
set fine_half [expr {[column $fine end] + 0.705}]
set fine_ring [expr {$fine_half + 0.565}]
set reach     [expr {[head_far 4] + 0.68}]
lassign [track -1 5] low high
foreach sign {-1 1} {
    set x [expr {$sign * $fine_ring}]
    ring_side $x $fine_y $reach [expr {$fine_y - $reach}] $high
    tie $sign $fine_ring $fine_half $fine_y [head_near 4] [head_far 4]
    rect via1 [expr {$x - 0.20}] $low [expr {$x + 0.20}] $high
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port_on {name side index x} {
    lassign [track $side $index] low high
    pin $name metal2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

port_on a   -1 1 $left
port_on b   -1 0 $left
port_on top -1 3 $left
port_on e8   1 0 $right
port_on vss  1 5 0
lassign [fine_track 0] low high
pin vbg metal2 [expr {$left - 0.25}] $low [expr {$left + 0.25}] $high

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

select top cell
save cowbird_res_array
gds write cowbird_res_array
quit -noprompt
