# ============================================================================
# xo_loadcap.tcl            load capacitor array of the Pierce core
# ============================================================================

# Remove an earlier run's views first, since load would read the old cell
# and the script would draw over it.
file delete -force xo_loadcap.mag xo_loadcap.gds
load xo_loadcap

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Five by five units of 30 x 23 um. The outer ring is dummies and the inner
# three by three holds C1 on the diagonal and C2 elsewhere, so both share the
# array's centre and see the same spread of rows and columns.

set unit_l   23
set pitch_x  33.0
set pitch_y  [expr {$unit_l + 1.6}]
set unit_w   31.86
set unit_h   [expr {$unit_l + 0.4}]
set width    [expr {4 * $pitch_x + $unit_w}]
set height   [expr {4 * $pitch_y + $unit_h}]

proc unit_net {column row} {
    if {$column == 0 || $column == 4 || $row == 0 || $row == 4} {
        return VSS
    }
    if {$column == $row} {
        return XI
    }
    return XO
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${column}_${row} w 30 l $unit_l
    }
}

# ----------------------------------------------------------------------------
# Bottom plates and dummies on VSS
# ----------------------------------------------------------------------------
# One met3 sheet joins every bottom plate. Each dummy's top plate is bridged
# on met4 to its own bottom-plate contact strip, so LVS sees it shorted.

rect m3 -3.0 -3.0 [expr {$width + 3.0}] [expr {$height + 3.0}]

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[unit_net $column $row] ne "VSS"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect m4 [expr {$x + 29.9}] [expr {$y + 0.4}] [expr {$x + 31.5}] [expr {$y + $unit_l}]
    }
}

# ----------------------------------------------------------------------------
# Substrate tap ring
# ----------------------------------------------------------------------------

proc ring_side {x0 y0 x1 y1} {
    foreach layer {psd li m1 m2} {
        rect $layer $x0 $y0 $x1 $y1
    }
}

proc ring_contact {x0 y0 x1 y1} {
    foreach layer {psc mcon via1 via2} {
        rect $layer $x0 $y0 $x1 $y1
    }
}

set left    -2.8
set bottom  -2.8
set right   [expr {$width + 2.8}]
set top     [expr {$height + 2.8}]

ring_side    $left                  $bottom                $right                 [expr {$bottom + 0.8}]
ring_side    $left                  [expr {$top - 0.8}]    $right                 $top
ring_side    $left                  $bottom                [expr {$left + 0.8}]   $top
ring_side    [expr {$right - 0.8}]  $bottom                $right                 $top

# contacts stacked up to the met3 sheet
ring_contact [expr {$left + 0.2}]   [expr {$bottom + 0.2}] [expr {$right - 0.2}]  [expr {$bottom + 0.6}]
ring_contact [expr {$left + 0.2}]   [expr {$top - 0.6}]    [expr {$right - 0.2}]  [expr {$top - 0.2}]
ring_contact [expr {$left + 0.2}]   [expr {$bottom + 0.2}] [expr {$left + 0.6}]   [expr {$top - 0.2}]
ring_contact [expr {$right - 0.6}]  [expr {$bottom + 0.2}] [expr {$right - 0.2}]  [expr {$top - 0.2}]

# ----------------------------------------------------------------------------
# Top plates to XI and XO
# ----------------------------------------------------------------------------
# XI runs down a met5 bus over the left dummy column and XO over the right
# one. Each active row carries an XI track low and an XO track high, each
# reaching in from its bus to the farthest unit of its net in that row, with
# via4 only onto that net's units.

set xi_bus_left   4.0
set xo_bus_left   [expr {4 * $pitch_x + 22.0}]
set bus_width     4.0
set xi_track      5.0
set xo_track      18.0
set track_width   2.0

rect m5 $xi_bus_left 0 [expr {$xi_bus_left + $bus_width}] $height
rect m5 $xo_bus_left 0 [expr {$xo_bus_left + $bus_width}] $height

proc track {net row reach} {
    global pitch_x pitch_y xi_bus_left xo_bus_left bus_width xi_track xo_track track_width
    set y [expr {$row * $pitch_y + [set [string tolower $net]_track]}]
    if {$net eq "XI"} {
        set x0 $xi_bus_left
        set x1 [expr {$reach * $pitch_x + 29.0}]
    } else {
        set x0 [expr {$reach * $pitch_x + 1.0}]
        set x1 [expr {$xo_bus_left + $bus_width}]
    }
    rect m5 $x0 $y $x1 [expr {$y + $track_width}]
}

proc top_via {column row} {
    global pitch_x pitch_y xi_track xo_track track_width
    set net [unit_net $column $row]
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y + [set [string tolower $net]_track]}]
    rect via4 [expr {$x + 1.5}] $y [expr {$x + 28.5}] [expr {$y + $track_width}]
}

# tracks by row
track XI 1 1
track XO 1 2
track XI 2 2
track XO 2 1
track XI 3 3
track XO 3 1

# C1 units
top_via 1 1
top_via 2 2
top_via 3 3

# C2 units
top_via 2 1
top_via 3 1
top_via 1 2
top_via 3 2
top_via 1 3
top_via 2 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer index x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

pin XI  metal5 1 $xi_bus_left 0 [expr {$xi_bus_left + $bus_width}] 4.0
pin XO  metal5 2 $xo_bus_left 0 [expr {$xo_bus_left + $bus_width}] 4.0
pin VSS metal3 3 -3.0 -3.0 0 0

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

select top cell
save xo_loadcap
gds write xo_loadcap.gds
quit -noprompt
