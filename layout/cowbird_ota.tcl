# ============================================================================
# cowbird_ota.tcl    error amplifier: folded cascode in matched rows
# ============================================================================
# Every transistor is drawn as one-finger units by the kit's procedures and
# placed in rows. Matched pairs sit in common-centroid rows (A B B A) with a
# dummy at each end. The folded-branch sinks are the exception: 15 units a
# side over two rows put 7 of A and 8 of B in the upper row, so their
# centroids sit a fifteenth of the row pitch apart. The auto-zero removes
# the offset this leaves. Each unit reaches two routing channels, one above and
# one below its row, on metal2 straps: its left diffusion and its gate go
# up, its right diffusion goes down. Channels run on metal3, and a metal4
# column on the left joins each net's channel tracks. A p-tap ring on
# local interconnect goes round the whole amplifier; every row has its own
# well or substrate tap at its left end.

drc off
snap internal

foreach old [glob -nocomplain cowbird_ota*.mag] {
    file delete $old
}

# ----------------------------------------------------------------------------
# Drawing helpers, all figures in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 on a vertical stripe (tall) or a horizontal gate bar (wide)
proc via1_at {x y orientation} {
    if {$orientation eq "tall"} { set w 0.32; set h 0.43 } else { set w 0.43; set h 0.32 }
    pad m1 $x $y $w $h
    pad m2 $x $y $w $h
    pad via1 $x $y 0.26 0.26
}

# metal3 pads no taller than a channel track, so that pads close together on
# one track leave no notch
proc via2_at {x y} {
    pad m2 $x $y 0.45 0.45
    pad m3 $x $y 0.5 0.4
    pad via2 $x $y 0.28 0.28
}

proc via3_at {x y} {
    pad m3 $x $y 0.5 0.4
    pad m4 $x $y 0.6 0.6
    pad via3 $x $y 0.32 0.32
}

# tap diffusion with its contact strip and local interconnect, 0.5 um wide,
# horizontal or vertical
proc tap {type x1 y1 x2 y2} {
    set contact [expr {$type eq "mvpsd" ? "mvpsc" : "mvnsc"}]
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$ym - 0.165}] [expr {$x2 - 0.12}] [expr {$ym + 0.165}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$xm - 0.165}] [expr {$y1 + 0.12}] [expr {$xm + 0.165}] [expr {$y2 - 0.12}]
    }
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# kind: p (pfet_g5v0d10v5), n (nfet_g5v0d10v5), v (nfet_05v0_nvt, native).
# The kit draws a unit centred on its origin: diffusion 0.29 um beyond the
# gate on each side, source and drain stripes 0.145 um out from the gate
# edge, gate bars above and below the diffusion.

array set device_of {p sky130_fd_pr__pfet_g5v0d10v5 n sky130_fd_pr__nfet_g5v0d10v5 v sky130_fd_pr__nfet_05v0_nvt}
array set bar_of    {p 0.32 n 0.275 v 0.275}

proc unit_cell {kind w l} {
    set name cowbird_ota_${kind}_[string map {. p} $w]_[string map {. p} $l]
    if {[lsearch -exact $::made $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set proc $::device_of($kind)
        sky130::${proc}_draw [dict merge [sky130::${proc}_defaults] [list w $w l $l nf 1 guard 0]]
        save $name
        lappend ::made $name
    }
    return $name
}
set made {}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each unit is {kind w l left right gate}: the left diffusion and the gate
# go to the channel above, the right diffusion to the channel below. Nets
# in the bridge list join neighbouring stripes on metal1 instead.

set gap 0.34

proc units {count kind w l left right gate} {
    return [lrepeat $count [list $kind $w $l $left $right $gate]]
}

proc pattern {sequence legend} {
    set out {}
    foreach letter [split $sequence ""] {
        lappend out [dict get $legend $letter]
    }
    return $out
}

set pair  [dict create A {p 10 1 tail foldl inp} B {p 10 1 tail foldr inn} D {p 10 1 tail tail tail}]
set mirr  [dict create A {p 4 4 vdda sl mir} B {p 4 4 vdda sr mir} D {p 4 4 vdda vdda vdda}]
set pcas  [dict create A {p 4 8 sl mir pcas} B {p 4 8 sr out pcas} D {p 4 8 vdda vdda vdda}]
set ncas  [dict create A {n 4 2 mir foldl gcl} B {n 4 2 out foldr gcr} D {n 4 2 vss vss vss}]
set sink  [dict create A {n 4 4 foldl vss nb2} B {n 4 4 foldr vss nb2} D {n 4 4 vss vss vss}]

# rows from top to bottom: name, well (nwell net, or "sub"), units
set rows [list \
    [list pair tail [pattern DABBAABBAABBAABBAD $pair]] \
    [list tail vdda [concat \
        [units 1 p 2 8 vdda gcl pb] \
        [units 5 p 2 4 vdda tail pb] \
        [units 1 p 2 4 vdda pb pb] \
        [units 1 p 2 4 vdda nb2 pb] \
        [units 5 p 2 4 vdda tail pb] \
        [units 1 p 2 8 vdda gcr pb]]] \
    [list mirror vdda [pattern DABBAD $mirr]] \
    [list pcasc vdda [concat [pattern DABBAD $pcas] \
        [list {p 1 16 vdda zq pcas} {p 1 16 zq zp pcas} {p 1 6 zp pcas pcas}]]] \
    [list ncasc sub [pattern DABBAD $ncas]] \
    [list sink_a sub [pattern DABBAABBAABBAABBD $sink]] \
    [list sink_b sub [pattern DBAABBAABBAABBAAD $sink]] \
    [list bias sub [list \
        {v 1 8 gcl vss foldl} {v 1 8 gcr vss foldr} \
        {n 1 4 pb vss nbias} {n 1 8 pcas vss nbias} {n 4 4 nb2 vss nb2} {n 4 4 nb2 vss nb2}]]]
set bridge {zq zp}

# nets that leave a channel: a metal4 column each, ports first
# out joins its two channels on a short metal4 link over the cascodes
# instead, to keep the output node small (30 fF budget)
set bus_nets {vdda vss inp inn nbias tail foldl foldr pb nb2 pcas mir gcl gcr sl sr}
set ports    {vdda vss inp inn out nbias}
set links    {out}

set track_pitch 0.9
set bus_pitch   1.2
set bus_x0      0.0
set row_x0      [expr {$bus_x0 + [llength $bus_nets] * $bus_pitch + 3.0}]
foreach net $bus_nets {
    set bus_x($net) [expr {$bus_x0 + [lsearch -exact $bus_nets $net] * $bus_pitch}]
}

# ----------------------------------------------------------------------------
# Placement and straps
# ----------------------------------------------------------------------------
# straps: {row side net x y_device} with side up or down

load cowbird_ota -silent
set straps {}
set y_top 0.0
set row_index 0
foreach row $rows {
    lassign $row row_name well row_units
    set w_max 0
    set nets_up {}
    set nets_down {}
    foreach u $row_units {
        lassign $u kind w l left right gate
        set w_max [expr {max($w_max, $w)}]
    }
    # count this row's channel tracks to place it below the previous one
    set up {}
    set down {}
    set prev_right ""
    set index 0
    foreach u $row_units {
        lassign $u kind w l left right gate
        if {!($left eq $prev_right && [lsearch -exact $bridge $left] >= 0)} { lappend up $left }
        lappend up $gate
        if {[lsearch -exact $bridge $right] < 0} { lappend down $right }
        set prev_right $right
    }
    lappend up [expr {$well eq "sub" ? "vss" : $well}]
    set up [lsort -unique $up]
    set down [lsort -unique $down]
    set row_tracks($row_index,up) $up
    set row_tracks($row_index,down) $down

    set half [expr {$w_max / 2.0 + 1.8}]
    set channel_up [expr {[llength $up] * $track_pitch + 0.6}]
    set y [expr {$y_top - $channel_up - $half}]
    set row_y($row_index) $y
    set row_half($row_index) $half

    # units
    set x [expr {$row_x0 + 2.0}]
    set prev_right ""
    set prev_x ""
    foreach u $row_units {
        lassign $u kind w l left right gate
        set cx [expr {$x + $l / 2.0 + 0.29}]
        set cell [unit_cell $kind $w $l]
        load cowbird_ota -silent
        box values ${cx}um ${y}um ${cx}um ${y}um
        getcell $cell child 0 0 parent ${cx}um ${y}um
        set xl [expr {$cx - $l / 2.0 - 0.145}]
        set xr [expr {$cx + $l / 2.0 + 0.145}]
        if {$left eq $prev_right && [lsearch -exact $bridge $left] >= 0} {
            rect m1 $prev_x [expr {$y - 0.15}] $xl [expr {$y + 0.15}]
        } else {
            via1_at $xl [expr {$y + $w / 2.0 - 0.215}] tall
            lappend straps [list $row_index up $left $xl [expr {$y + $w / 2.0 - 0.215}]]
        }
        if {[lsearch -exact $bridge $right] < 0} {
            via1_at $xr [expr {$y - $w / 2.0 + 0.215}] tall
            lappend straps [list $row_index down $right $xr [expr {$y - $w / 2.0 + 0.215}]]
        }
        set yg [expr {$y + $w / 2.0 + $::bar_of($kind)}]
        via1_at $cx $yg wide
        lappend straps [list $row_index up $gate $cx $yg]
        set prev_right $right
        set prev_x $xr
        set x [expr {$cx + $l / 2.0 + 0.29 + $gap}]
    }
    set row_x1($row_index) $x

    # well or substrate tap: a column at the left end, reaching the channel
    # above, and a strip under the whole row (latch-up: every diffusion
    # within 15 um of a tap)
    set tap_net [expr {$well eq "sub" ? "vss" : $well}]
    set tap_type [expr {$well eq "sub" ? "mvpsd" : "mvnsd"}]
    set tx [expr {$row_x0 + 0.25}]
    set th [expr {max($w_max, 1.0) / 2.0}]
    set strip_y [expr {$y - $w_max / 2.0 - 0.9}]
    tap $tap_type [expr {$tx - 0.25}] [expr {$strip_y - 0.25}] [expr {$tx + 0.25}] [expr {$y + $th}]
    tap $tap_type [expr {$tx - 0.25}] [expr {$strip_y - 0.25}] [expr {$x - $gap}] [expr {$strip_y + 0.25}]
    rect mcon [expr {$tx - 0.085}] [expr {$y - $th + 0.2}] [expr {$tx + 0.085}] [expr {$y + $th - 0.2}]
    rect m1 [expr {$tx - 0.16}] [expr {$y - $th + 0.12}] [expr {$tx + 0.16}] [expr {$y + $th - 0.12}]
    via1_at $tx [expr {$y + $th - 0.335}] tall
    lappend straps [list $row_index up $tap_net $tx [expr {$y + $th - 0.335}]]

    set channel_down [expr {[llength $down] * $track_pitch + 0.6}]
    set y_top [expr {$y - $half - $channel_down}]
    incr row_index
}
set row_count $row_index
set y_bottom $y_top

# ----------------------------------------------------------------------------
# Channels: a metal3 track for each net, straps on metal2
# ----------------------------------------------------------------------------

# a linked net takes the track farthest from its row, next to the other
# channel that it joins
proc track_y {row side net} {
    set nets {}
    foreach n $::row_tracks($row,$side) {
        if {[lsearch -exact $::links $n] < 0} { lappend nets $n }
    }
    foreach n $::row_tracks($row,$side) {
        if {[lsearch -exact $::links $n] >= 0} { lappend nets $n }
    }
    set i [lsearch -exact $nets $net]
    if {$side eq "up"} {
        return [expr {$::row_y($row) + $::row_half($row) + 0.6 + $i * $::track_pitch}]
    }
    return [expr {$::row_y($row) - $::row_half($row) - 0.6 - $i * $::track_pitch}]
}

foreach net $links {
    set xs {}
    foreach s $straps {
        if {[lindex $s 2] eq $net} { lappend xs [lindex $s 3] }
    }
    set xs [lsort -real $xs]
    set bus_x($net) [expr {round(([lindex $xs 0] + [lindex $xs end]) / 2.0 / 0.005) * 0.005}]
}

foreach s $straps {
    lassign $s row side net x y0
    set yt [track_y $row $side $net]
    rect m2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $yt
    via2_at $x $yt
    lappend track_x($row,$side,$net) $x
}

foreach key [array names track_x] {
    lassign [split $key ,] row side net
    set xs [lsort -real $track_x($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    set yt [track_y $row $side $net]
    if {[info exists bus_x($net)]} {
        set x1 [expr {min($x1, $bus_x($net))}]
        set x2 [expr {max($x2, $bus_x($net))}]
        via3_at $bus_x($net) $yt
        lappend bus_y($net) $yt
    }
    rect m3 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}]
}

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------

proc well_box {first last} {
    set x2 0
    for {set r $first} {$r <= $last} {incr r} { set x2 [expr {max($x2, $::row_x1($r))}] }
    rect nwell [expr {$::row_x0 - 0.8}] [expr {$::row_y($last) - $::row_half($last) + 0.2}] \
               [expr {$x2 + 0.6}] [expr {$::row_y($first) + $::row_half($first) - 0.2}]
}
well_box 0 0
well_box 1 3

# ----------------------------------------------------------------------------
# Guard ring and bus columns
# ----------------------------------------------------------------------------

set x_right 0
for {set r 0} {$r < $row_count} {incr r} { set x_right [expr {max($x_right, $row_x1($r))}] }
set ring_x1 [expr {$bus_x0 - 2.0}]
set ring_x2 [expr {$x_right + 2.0}]
set ring_y1 [expr {$y_bottom - 2.0}]
set ring_y2 2.0
tap mvpsd $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.5}]
tap mvpsd $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 $ring_y2
tap mvpsd $ring_x1 $ring_y1 [expr {$ring_x1 + 0.5}] $ring_y2
tap mvpsd [expr {$ring_x2 - 0.5}] $ring_y1 $ring_x2 $ring_y2
# ring to vss at the vss column
set xv $bus_x(vss)
pad mcon $xv [expr {$ring_y1 + 0.25}] 0.17 0.17
pad m1 $xv [expr {$ring_y1 + 0.25}] 0.43 0.43
via1_at $xv [expr {$ring_y1 + 0.25}] tall
via2_at $xv [expr {$ring_y1 + 0.25}]
via3_at $xv [expr {$ring_y1 + 0.25}]
pad m3 $xv [expr {$ring_y1 + 0.25}] 0.6 0.6
lappend bus_y(vss) [expr {$ring_y1 + 0.25}]

foreach net [concat $bus_nets $links] {
    set ys [lsort -real $bus_y($net)]
    set top [expr {[lindex $ys end] + 0.3}]
    if {[lsearch -exact $ports $net] >= 0 && [lsearch -exact $links $net] < 0} { set top [expr {$ring_y2 + 1.0}] }
    rect m4 [expr {$bus_x($net) - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$bus_x($net) + 0.3}] $top
}

# ----------------------------------------------------------------------------
# Ports, labelled on metal4 above the ring (out on its link), in the
# symbol's order
# ----------------------------------------------------------------------------

set index 1
foreach net $ports {
    if {[lsearch -exact $links $net] >= 0} {
        set ys [lsort -real $bus_y($net)]
        set ym [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        box values [expr {$bus_x($net) - 0.3}]um [expr {$ym - 0.3}]um [expr {$bus_x($net) + 0.3}]um [expr {$ym + 0.3}]um
    } else {
        box values [expr {$bus_x($net) - 0.3}]um [expr {$ring_y2 + 0.4}]um [expr {$bus_x($net) + 0.3}]um [expr {$ring_y2 + 1.0}]um
    }
    label $net c m4
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
save cowbird_ota
gds write cowbird_ota.gds
quit -noprompt
