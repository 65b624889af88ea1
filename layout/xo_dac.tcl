# ============================================================================
# xo_dac.tcl                layout of the 4-bit core current DAC
# ============================================================================
# Each array column holds one unit, its source device MA above its drain
# device MB. The weight buses run in the channel between the two rows.

# Magic loads an xo_dac.mag left by an earlier run and draws over it, so
# remove it first.
file delete -force xo_dac.mag
load xo_dac

# ----------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# m1 to m2 via with its landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3 via with its landing pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li to m1 contact
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# vertical and horizontal wires
proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Tap strip along x: tap diffusion, contact row and li
proc tap {kind y x1 x2} {
    rect ${kind}subdiff [expr {$x1}] [expr {$y - 0.205}] [expr {$x2}] [expr {$y + 0.205}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.08}] [expr {$y - 0.085}] [expr {$x2 - 0.08}] [expr {$y + 0.085}]
}

# metal1 strapped over a stretch of tap strip
proc strap {y x1 x2} {
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.145}] [expr {$x2 - 0.1}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Place a kit device with its origin at x y. Each parameter set is generated
# once and then placed again as a plain instance.
set generated [dict create]
proc device {name kind parameters x y} {
    global generated
    set key "$kind $parameters"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$parameters
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
set length_a    2.3
set unit_a      [list w 1 l $length_a nf 1 guard 0 topc 1 botc 0]
set unit_b      {w 2    l 1 nf 1 guard 0 topc 0 botc 1}
set switch_pfet {w 1    l 1 nf 1 guard 0 topc 0 botc 1}
set driver_p    {w 0.42 l 1 nf 1 guard 0 topc 0 botc 1}
set driver_n    {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0}

# Bit of each array column, dummies as -1. The single unit sits at the
# centre and every other weight is mirrored about it.
set columns {-1 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 -1}

# MA contact offset and column pitch follow its length
set edge_a     [expr {$length_a / 2.0 + 0.145}]
set pitch      [expr {$length_a + 1.5}]
set x_first    4.0
set x_last     [expr {$x_first + 16 * $pitch}]
set y_a        20.0
set y_b        [expr {$y_a - 7.8}]
set y_p        [expr {$y_b - 4.2}]
set y_n        [expr {$y_p - 1.6}]
set y_tap_top  [expr {$y_a + 1.6}]
set y_tap_bot  [expr {$y_b - 2.1}]
set y_tap_sub  [expr {$y_n - 1.8}]
set y_pbias_a  [expr {$y_a + 0.7}]
set y_pbias_b  [expr {$y_b - 1.2}]
set y_en       [expr {($y_p + $y_n) / 2.0 - 0.1}]
set x_spine_l  [expr {$x_first - 2.4}]
set x_spine_r  [expr {$x_last + 2.4}]
set x_pbias    [expr {$x_first - 3.3}]
set slice_x0   [expr {$x_last + 6.0}]
set slice_step 5.0
set x_right    [expr {$slice_x0 + 3 * $slice_step + 2.3}]

# channel tracks: VDD, A3 to A0, then D3 to D0
proc track {index} {
    global y_a
    return [expr {$y_a - 1.2 - 0.6 * $index}]
}
proc track_a {bit} { return [track [expr {4 - $bit}]] }
proc track_d {bit} { return [track [expr {8 - $bit}]] }
set y_iout [track 2]

# ----------------------------------------------------------------------------
# Well and taps
# ----------------------------------------------------------------------------
rect nwell [expr {$x_first - 3.0}] [expr {$y_p - 0.6}] [expr {$x_right + 0.5}] [expr {$y_tap_top + 0.4}]
tap n $y_tap_top [expr {$x_first - 2.6}] [expr {$x_last + 2.6}]
tap n $y_tap_bot [expr {$x_first - 2.6}] [expr {$x_right}]
tap p $y_tap_sub [expr {$slice_x0 - 2.8}] [expr {$x_right}]
strap $y_tap_top [expr {$x_first - 2.6}] [expr {$x_last + 2.6}]
strap $y_tap_bot [expr {$x_first - 2.6}] [expr {$x_last + 2.6}]
strap $y_tap_sub [expr {$slice_x0 - 2.8}] [expr {$x_right}]

# The slices' metal1 crosses the n-tap strip, which stays on li there.

# VDD spines at both ends of the array
foreach x [list $x_spine_l $x_spine_r] {
    vwire metal1 $x [expr {$y_tap_bot - 0.145}] [expr {$y_tap_top + 0.145}] 0.4
    via1 $x [track 0]
}
hwire metal2 [track 0] $x_spine_l $x_spine_r

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
for {set bit 0} {$bit < 4} {incr bit} {
    hwire metal2 [track_a $bit] [expr {$x_first + $pitch - 2.0}] [expr {$x_last - $pitch + 2.0}]
    hwire metal2 [track_d $bit] [expr {$x_first + $pitch - 2.0}] [expr {$slice_x0 + $bit * $slice_step}]
}
hwire metal2 $y_pbias_a $x_pbias [expr {$x_last + 1.5}]
hwire metal2 $y_pbias_b $x_pbias [expr {$x_last + 1.5}]

set count {0 0 0 0}
set index 0
foreach bit $columns {
    set x [expr {$x_first + $index * $pitch}]
    if {$bit < 0} {
        device MAX$index pfet $unit_a $x $y_a
        device MBX$index pfet $unit_b $x $y_b
        set y_source_a [track 0]
        set y_drain_a  [track 0]
        set y_source_b [track 0]
        set y_drain_b  [track 0]

        # dummy gates to the nearest spine
        if {$index == 0} {set xs $x_spine_l} else {set xs $x_spine_r}
        hwire metal1 [expr {$y_a + 0.64}] [expr {$x - $edge_a + 0.245}] $xs 0.23
        hwire metal1 [expr {$y_b - 1.14}] [expr {$x - 0.4}] $xs 0.23
        hwire metal1 [expr {$y_a + 0.64}] [expr {$x + $edge_a - 0.245}] $xs 0.23
        hwire metal1 [expr {$y_b - 1.14}] [expr {$x + 0.4}] $xs 0.23
    } else {
        set n [lindex $count $bit]
        lset count $bit [expr {$n + 1}]
        device MA${bit}_$n pfet $unit_a $x $y_a
        device MB${bit}_$n pfet $unit_b $x $y_b
        set y_source_a [track 0]
        set y_drain_a  [track_a $bit]
        set y_source_b [track_a $bit]
        set y_drain_b  [track_d $bit]
        via1 $x $y_pbias_a
        via1 $x $y_pbias_b
    }

    # MA source and drain down, MB source and drain up into the channel
    vwire metal1 [expr {$x - $edge_a}] [expr {$y_a - 0.3}] [expr {$y_source_a - 0.16}]
    vwire metal1 [expr {$x + $edge_a}] [expr {$y_a - 0.3}] [expr {$y_drain_a - 0.16}]
    vwire metal1 [expr {$x - 0.645}] [expr {$y_b + 0.8}] [expr {$y_source_b + 0.16}]
    vwire metal1 [expr {$x + 0.645}] [expr {$y_b + 0.8}] [expr {$y_drain_b + 0.16}]
    via1 [expr {$x - $edge_a}] $y_source_a
    via1 [expr {$x + $edge_a}] $y_drain_a
    via1 [expr {$x - 0.645}] $y_source_b
    via1 [expr {$x + 0.645}] $y_drain_b
    incr index
}

# PBIAS rails joined on metal3 at the left end
vwire metal3 $x_pbias $y_pbias_b $y_pbias_a 0.4
via2 $x_pbias $y_pbias_a
via2 $x_pbias $y_pbias_b

# ----------------------------------------------------------------------------
# Switches and gate drivers, one slice per bit
# ----------------------------------------------------------------------------
hwire metal2 $y_iout [expr {$slice_x0 - 1.0}] [expr {$slice_x0 + 3 * $slice_step + 1.0}]
hwire metal3 $y_en [expr {$slice_x0 - 2.6}] [expr {$slice_x0 + 3 * $slice_step + 1.3}] 0.4

for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$slice_x0 + $bit * $slice_step}]
    device MS$bit  pfet $switch_pfet $x $y_b
    device MPC$bit pfet $driver_p [expr {$x - 1.0}] $y_p
    device MPE$bit pfet $driver_p [expr {$x + 1.0}] $y_p
    device MNC$bit nfet $driver_n [expr {$x - 1.0}] $y_n
    device MNE$bit nfet $driver_n [expr {$x + 1.0}] $y_n

    # switch source to its weight bus, drain to IOUT
    vwire metal1 [expr {$x - 0.645}] [expr {$y_b + 0.3}] [expr {[track_d $bit] + 0.16}]
    vwire metal1 [expr {$x + 0.645}] [expr {$y_b + 0.3}] [expr {$y_iout + 0.16}]
    via1 [expr {$x - 0.645}] [track_d $bit]
    via1 [expr {$x + 0.645}] $y_iout

    # G: switch gate, both pull-up drains and the pull-down drain
    vwire metal1 $x [expr {$y_b - 0.6}] [expr {$y_p + 0.9}] 0.4
    rect metal1 [expr {$x - 0.47}] [expr {$y_p + 0.55}] [expr {$x + 0.47}] [expr {$y_p + 0.95}]
    vwire metal1 [expr {$x - 0.355}] [expr {$y_p + 0.2}] [expr {$y_p + 0.9}] 0.23
    vwire metal1 [expr {$x + 0.355}] [expr {$y_p + 0.2}] [expr {$y_p + 0.9}] 0.23
    via1 $x [expr {$y_p + 0.75}]
    hwire metal2 [expr {$y_p + 0.75}] [expr {$x - 2.4}] $x
    vwire metal2 [expr {$x - 2.4}] [expr {$y_p + 0.91}] [expr {$y_n - 1.06}] 0.32
    hwire metal2 [expr {$y_n - 0.9}] [expr {$x - 2.4}] [expr {$x - 1.645}]
    vwire metal1 [expr {$x - 1.645}] [expr {$y_n - 0.2}] [expr {$y_n - 1.06}]
    via1 [expr {$x - 1.645}] [expr {$y_n - 0.9}]

    # pull-up sources to the n-tap strip
    foreach dx {-1.645 1.645} {
        vwire metal1 [expr {$x + $dx}] [expr {$y_p + 0.2}] [expr {$y_tap_bot + 0.145}]
        mcon [expr {$x + $dx}] $y_tap_bot
    }

    # X: series node of the pull-down pair
    vwire metal1 [expr {$x - 0.355}] [expr {$y_n - 0.2}] [expr {$y_n - 1.0}] 0.23
    vwire metal1 [expr {$x + 0.355}] [expr {$y_n - 0.2}] [expr {$y_n - 1.0}] 0.23
    rect metal1 [expr {$x - 0.47}] [expr {$y_n - 1.0}] [expr {$x + 0.47}] [expr {$y_n - 0.7}]

    # pull-down source to the p-tap strip
    vwire metal1 [expr {$x + 1.645}] [expr {$y_n - 0.2}] $y_tap_sub

    # CODE and EN gate links between the pull-up and pull-down rows
    vwire metal1 [expr {$x - 1.0}] [expr {$y_n + 0.3}] [expr {$y_p - 0.35}] 0.6
    vwire metal1 [expr {$x + 1.0}] [expr {$y_n + 0.3}] [expr {$y_p - 0.35}] 0.6
    via1 [expr {$x + 1.0}] $y_en
    via2 [expr {$x + 1.0}] $y_en
    port_label CODE$bit metal1 [expr {$x - 1.2}] [expr {$y_en - 0.1}] [expr {$x - 0.8}] [expr {$y_en + 0.1}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_label VDD   metal1 [expr {$x_spine_l - 0.15}] [expr {$y_b}] [expr {$x_spine_l + 0.15}] [expr {$y_b + 0.3}]
port_label VSS   metal1 [expr {$slice_x0 - 2.0}] [expr {$y_tap_sub - 0.1}] [expr {$slice_x0 - 1.6}] [expr {$y_tap_sub + 0.1}]
port_label PBIAS metal3 [expr {$x_pbias - 0.15}] [expr {$y_b + 3.0}] [expr {$x_pbias + 0.15}] [expr {$y_b + 3.3}]
port_label EN    metal3 [expr {$x_right - 1.6}] [expr {$y_en - 0.1}] [expr {$x_right - 1.3}] [expr {$y_en + 0.1}]
port_label IOUT  metal2 [expr {$slice_x0 + 3 * $slice_step + 0.5}] [expr {$y_iout - 0.1}] [expr {$slice_x0 + 3 * $slice_step + 0.8}] [expr {$y_iout + 0.1}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cellname delete (UNNAMED)
writeall force
gds write xo_dac
quit -noprompt
