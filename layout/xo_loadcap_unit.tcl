# ============================================================================
# xo_loadcap_unit.tcl       one load capacitor unit, drawn as in the array
# ============================================================================

# Remove an earlier run's views first, since load would read the old cell
# and the script would draw over it.
file delete -force xo_loadcap_unit.mag xo_loadcap_unit.gds
load xo_loadcap_unit

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    erase $layer
}

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# Drawn as each unit of xo_loadcap, with the same generator call, strap,
# landing and met3 margin.

set unit_w        30
set unit_l        24.82
set strap_length  4.0

box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $unit_w l $unit_l ccov 1
set device [lindex [cellname list children xo_loadcap_unit] 0]

# ----------------------------------------------------------------------------
# Top-plate strap
# ----------------------------------------------------------------------------
# A contact coverage of 1 % leaves one column of via3 under a 0.33 um met4
# strap down the whole plate. Magic counts about 0.19 fF per um of that strap
# as met4 over the met3 bottom plate, which the top plate in fact screens, so
# the strap is cut back to its top 4 um and the plate filled in below it.
# The device cell's origin is the centre of its met3, 0.73 um right of the
# strap.

load $device
set cut [expr {$unit_l / 2.0 - 0.2 - $strap_length}]
clear  mimcc   -1.0    [expr {-$unit_l / 2.0}]       0.0     $cut
clear  m4      -1.0    [expr {-$unit_l / 2.0}]       0.0     $cut
rect   mimcap  -0.89   [expr {-$unit_l / 2.0 + 0.2}] -0.57   $cut
rect   m4      -0.895  [expr {$cut - 0.005}]         -0.565  $cut
load xo_loadcap_unit

# ----------------------------------------------------------------------------
# Landing, stub and met3 margin
# ----------------------------------------------------------------------------
# Via4 sits on a met4 pad at the outer end of the strap, and a met5 stub runs
# from it to the centre line of the array's routing channel. The array's met3
# sheet reaches past every unit, so the unit gets a margin of it too.

set strap_x   [expr {0.2 + $unit_w / 2.0}]
set strap_y   [expr {$unit_l + 0.005}]
set stub_end  [expr {$unit_l + 2.8}]

rect via4 [expr {$strap_x - 0.59}] [expr {$strap_y - 1.18}] [expr {$strap_x + 0.59}] $strap_y
rect m5   [expr {$strap_x - 0.80}] [expr {$strap_y - 1.39}] [expr {$strap_x + 0.80}] $stub_end
rect m3   -3.0 -3.0 [expr {$unit_w + 4.86}] [expr {$unit_l + 3.4}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer index x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

pin TOP metal5 1 [expr {$strap_x - 0.80}] [expr {$strap_y - 1.39}] [expr {$strap_x + 0.80}] $stub_end
pin VSS metal3 2 -3.0 -3.0 -2.6 -2.6

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

select top cell
save xo_loadcap_unit
gds write xo_loadcap_unit.gds
quit -noprompt
