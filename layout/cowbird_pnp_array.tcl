# ============================================================================
# cowbird_pnp_array.tcl    1:8 pnp_05v5 array with dummy ring
# ============================================================================

drc off

# a cell left by an earlier run would be loaded and drawn over
file delete -force cowbird_pnp_array.mag
load cowbird_pnp_array -silent

# ----------------------------------------------------------------------------
# Helpers, all figures in um
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# The kit's own pitch for this cell is 6.44 um, where the collector rings of
# neighbours abut.

set pitch   6.44
set centre  3.35
set columns 5
set device  sky130_fd_pr__pnp_05v5_W3p40L3p40
set params  [sky130::${device}_defaults]

# role of each site, bottom row first
set roles {
    {D D D D D}
    {D 8 8 8 D}
    {D 8 1 8 D}
    {D 8 8 8 D}
    {D D D D D}
}

for {set row 0} {$row < $columns} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box values ${x}um ${y}um ${x}um ${y}um
        sky130::${device}_draw $params

        # base to collector ring
        rect locali [expr {$x + 0.50}] [expr {$y + 3.10}] [expr {$x + 1.10}] [expr {$y + 3.60}]

        # dummy emitter onto the base ring too
        if {[lindex $roles $row $column] eq "D"} {
            rect locali [expr {$x + 0.50}] [expr {$y + 3.10}] [expr {$x + 1.80}] [expr {$y + 3.60}]
        }
    }
}

set size [expr {($columns - 1) * $pitch + 6.70}]
set low  [expr {$pitch + $centre}]
set mid  [expr {2 * $pitch + $centre}]
set high [expr {3 * $pitch + $centre}]

# ----------------------------------------------------------------------------
# Emitters
# ----------------------------------------------------------------------------

# e8 on a metal2 loop through the eight outer emitters
set half 0.40
rect metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$low + $half}]
rect metal2 [expr {$low - $half}] [expr {$high - $half}] [expr {$high + $half}] [expr {$high + $half}]
rect metal2 [expr {$low - $half}] [expr {$low - $half}] [expr {$low + $half}] [expr {$high + $half}]
rect metal2 [expr {$high - $half}] [expr {$low - $half}] [expr {$high + $half}] [expr {$high + $half}]
for {set row 0} {$row < $columns} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $roles $row $column] ne "8"} continue
        set x [expr {$column * $pitch + $centre}]
        set y [expr {$row * $pitch + $centre}]
        rect via1 [expr {$x - 0.50}] [expr {$y - 0.35}] [expr {$x + 0.50}] [expr {$y + 0.35}]
    }
}

# e1 rises to metal3 in the centre
rect metal2 [expr {$mid - 0.60}] [expr {$mid - 1.30}] [expr {$mid + 0.60}] [expr {$mid + 1.30}]
rect via1 [expr {$mid - 0.50}] [expr {$mid - 1.20}] [expr {$mid + 0.50}] [expr {$mid - 0.20}]
rect via2 [expr {$mid - 0.50}] [expr {$mid + 0.20}] [expr {$mid + 0.50}] [expr {$mid + 1.20}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# A substrate tap ring 1 um clear of the array, tied to the outer collector
# rings by local interconnect on every side.

set inner -1.00
set outer -1.80
set far   [expr {$size - $inner}]
set edge  [expr {$size - $outer}]
foreach {x1 y1 x2 y2} [list $outer $outer $edge $inner  $outer $far $edge $edge \
                            $outer $outer $inner $edge  $far $outer $edge $edge] {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list [expr {$outer + 0.20}] [expr {$outer + 0.20}] [expr {$edge - 0.20}] [expr {$inner - 0.20}] \
                            [expr {$outer + 0.20}] [expr {$far + 0.20}] [expr {$edge - 0.20}] [expr {$edge - 0.20}] \
                            [expr {$outer + 0.20}] [expr {$outer + 0.20}] [expr {$inner - 0.20}] [expr {$edge - 0.20}] \
                            [expr {$far + 0.20}] [expr {$outer + 0.20}] [expr {$edge - 0.20}] [expr {$edge - 0.20}]] {
    rect psubstratepcontact $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}
foreach position [list $low $mid $high] {
    rect locali [expr {$position - 0.30}] $inner [expr {$position + 0.30}] 0.30
    rect locali [expr {$position - 0.30}] [expr {$size - 0.30}] [expr {$position + 0.30}] $far
    rect locali $inner [expr {$position - 0.30}] 0.30 [expr {$position + 0.30}]
    rect locali [expr {$size - 0.30}] [expr {$position - 0.30}] $far [expr {$position + 0.30}]
}

# ----------------------------------------------------------------------------
# Leads and ports
# ----------------------------------------------------------------------------

set out [expr {$outer - 1.50}]
rect metal2 [expr {$mid - $half}] $out [expr {$mid + $half}] $low
rect metal3 [expr {$mid - $half}] $mid [expr {$mid + $half}] [expr {$size - $out}]

pin e8  metal2 [expr {$mid - $half}] $out [expr {$mid + $half}] [expr {$out + 0.80}]
pin e1  metal3 [expr {$mid - $half}] [expr {$size - $out - 0.80}] [expr {$mid + $half}] [expr {$size - $out}]
pin vss metal1 $outer $outer $inner $inner

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

select top cell
save cowbird_pnp_array
gds write cowbird_pnp_array
quit -noprompt
