# ============================================================================
# xo_squarer.tcl            layout of the squaring amplifier
# ============================================================================
# The PMOS row sits over the NMOS row with the self-bias resistor below both.
# Drains and sources reach horizontal metal2 tracks in the channel between
# the rows, gates reach tracks in a channel on the far side of each row, and
# metal3 risers join a net's tracks across the channels.

# Magic loads an xo_squarer.mag left by an earlier run and draws over it, so
# remove it first.
file delete -force xo_squarer.mag
load xo_squarer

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

# m3 to m4 via with its landing pads
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li to m1 contact
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# vertical and horizontal wires
proc vwire {layer x y1 y2 {width 0.23}} {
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
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}

# Place a kit device with its origin at x y. Each parameter set is generated
# once and then placed again as a plain instance.
set generated [dict create]
proc place {name kind parameters x y} {
    global generated
    set key "$kind $parameters"
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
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
# Each row entry is name, finger W, L, left terminal, right terminal, gate,
# then the finger count where it is more than one, and flip for a device
# turned over. DQ are the dummies at both ends of the input quad, all of whose
# terminals are TAIL. MA (gate XO) and MB (gate XI) stand A B B A, so a linear
# gradient along the row moves both halves alike. MP1 and MP2, MMD and MMO,
# MN2 and MN1 stand side by side, and MLM ML MR MRO keep each mirror pair and
# the load pair adjacent.
set pmos_row {
    {DQ0   1    1   TAIL     TAIL     TAIL}
    {MA1   1    1   TAIL     LEFT     XO}
    {MB1   1    1   TAIL     RIGHT    XI}
    {MB2   1    1   TAIL     RIGHT    XI}
    {MA2   1    1   TAIL     LEFT     XO}
    {DQ1   1    1   TAIL     TAIL     TAIL}
    {WELL}
    {MT    2    4   VDD      TAIL     PBIAS}
    {MP1   1    4   VDD      PBIAS    PBIAS}
    {MP2   1    4   VDD      NBIAS    PBIAS}
    {MOFF1 0.42 0.5 VDD      PBIAS    EN}
    {MEN1  0.42 0.5 VDD      DISABLE  EN}
    {MKP   0.42 0.5 VDD      KICK     EN}
    {MMD   1    4   VDD      MIRROR   MIRROR}
    {MMO   1    4   VDD      COMPARE  MIRROR}
    {MIP   0.42 0.5 STARVE_P SHARP    COMPARE  flip}
    {MSOFF 0.42 0.5 VDD      SHARP    EN}
    {MB1P  0.42 2   VDD      EDGE     SHARP}
    {MSP   2    4   VDD      STARVE_P PBIAS    nf 2}
    {MB2P  0.84 0.5 VDD      BUFFER   EDGE}
    {MB3P  0.84 0.5 VDD      CLK      BUFFER}
}
set nmos_row {
    {MN2   1    4   VSS      NBIAS    NBIAS}
    {MN1   2    4   DEGEN    PBIAS    NBIAS    nf 2}
    {MKI   0.42 2   KICK_ON  PBIAS    KICK}
    {MKE   0.42 0.5 VSS      KICK_ON  EN}
    {MKD   1    1   VSS      KICK     NBIAS}
    {MEN2  0.42 0.5 VSS      DISABLE  EN}
    {MOFF2 0.42 0.5 VSS      NBIAS    DISABLE}
    {MLM   1    4   VSS      MIRROR   LEFT}
    {ML    1    4   VSS      LEFT     LEFT}
    {MR    1    4   VSS      RIGHT    RIGHT}
    {MRO   1    4   VSS      COMPARE  RIGHT}
    {MCOFF 0.42 0.5 VSS      COMPARE  DISABLE}
    {MIN   0.42 0.5 STARVE_N SHARP    COMPARE  flip}
    {MB1N  0.42 2   VSS      EDGE     SHARP}
    {MSN   4    4   VSS      STARVE_N NBIAS    nf 2}
    {MB2N  0.42 0.5 VSS      BUFFER   EDGE}
    {MB3N  0.42 0.5 VSS      CLK      BUFFER}
}

# Track of each net in each channel, counted from the row outwards: pg holds
# the PMOS gates, mp the PMOS drains, mn the NMOS drains and ng the NMOS gates.
# MIP and MIN are turned over, so that their gates take COMPARE in the channel
# between the rows and COMPARE stays short. COMPARE and SHARP, the slow
# nodes whose load sets the duty cycle, take the inner tracks.
set tracks {
    pg {XO 0 MIRROR 0 SHARP 0 EDGE 0 XI 1 PBIAS 1 BUFFER 1 EN 2 STARVE_P 3}
    mp {LEFT 0 MIRROR 0 COMPARE 0 STARVE_P 0 BUFFER 0 RIGHT 1 SHARP 1 EDGE 1
        CLK 1 NBIAS 2 TAIL 3 DISABLE 3 PBIAS 4 KICK 5}
    mn {DEGEN 0 KICK 0 LEFT 0 COMPARE 0 STARVE_N 0 BUFFER 0 NBIAS 1 MIRROR 1
        EDGE 1 CLK 1 PBIAS 2 DISABLE 2 RIGHT 2 KICK_ON 3}
    ng {KICK 0 LEFT 0 SHARP 0 EDGE 0 NBIAS 1 BUFFER 1 EN 2 RIGHT 2 STARVE_N 2
        DISABLE 3}
}

# Metal3 riser of each net that has tracks in more than one channel
set risers {
    DEGEN 2.215  NBIAS 10.0  PBIAS 16.0  EN 20.0  KICK 22.0  DISABLE 24.0
    LEFT 27.0  RIGHT 28.0  MIRROR 30.5  COMPARE 49.0  SHARP 50.4
    STARVE_P 52.8  STARVE_N 53.6  EDGE 57.6  BUFFER 63.4  CLK 66.0
}

set gap       0.7
set x_pmos    2.0
set x_nmos    2.0
set well_gap  2.0
set x_vdd     26.0
set x_vss     68.615    ;# over the east dummy segment
set pitch     0.6

# Resistor of 80 segments of 62.5 um with a dummy at each end, 0.83 um apart
set segments  82
set r_pitch   0.83
set r_length  62.5
set x_res     35.0
set r_pad     [expr {$r_length / 2.0 + 0.9975}]
set r_ring    [expr {$r_length / 2.0 + 2.75}]
set y_res     [expr {$r_ring + 1.0}]

# Rows and channels, from the resistor upwards
set y_ng      [expr {$y_res + $r_ring + 1.5 + 3 * $pitch}]
set y_nt      [expr {$y_ng + 5.0}]
set y_ptap    [expr {$y_nt + 0.6}]
set y_mn      [expr {$y_nt + 1.5}]
set y_pb      [expr {$y_mn + 3 * $pitch + 0.6 + 5 * $pitch + 1.5}]
set y_ntap    [expr {$y_pb - 0.6}]
set y_mp      [expr {$y_pb - 1.5}]
set y_pg      [expr {$y_pb + 3.0}]
set y_cap     [expr {$y_pb + 11.2}]
set x_cap     23.0

proc track_y {channel net} {
    global tracks y_pg y_mp y_mn y_ng pitch
    set index [dict get [dict get $tracks $channel] $net]
    switch $channel {
        pg {return [expr {$y_pg + $index * $pitch}]}
        mp {return [expr {$y_mp - $index * $pitch}]}
        mn {return [expr {$y_mn + $index * $pitch}]}
        ng {return [expr {$y_ng - $index * $pitch}]}
    }
}

# Span of each net on each channel's tracks, widened as terminals land
set spans [dict create]
proc reach {channel net x} {
    global spans
    set key "$channel $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# PMOS gates are contacted on top and NMOS gates below, so that no drain or
# source wire passes a gate contact. A PMOS row entry's diffusion bottom lies
# on y_pb and an NMOS entry's diffusion top on y_nt. A device turned over
# stands 0.6 um further out, clear of the tap strip, with its gate contact
# towards the middle channel and its drain and source in the gate channel.
proc draw_row {row kind x0} {
    global gap well_gap y_pb y_nt y_ntap y_ptap wells
    set x $x0
    set well_start [expr {$x0 - 0.5}]
    foreach entry $row {
        if {[lindex $entry 0] eq "WELL"} {
            lappend wells [list $well_start [expr {$x - $gap + 0.5}]]
            set x [expr {$x + $well_gap}]
            set well_start [expr {$x - 0.5}]
            continue
        }
        lassign $entry name w l left right gate
        set options [lrange $entry 6 end]
        set nf 1
        if {[dict exists $options nf]} {set nf [dict get $options nf]}
        set flip [expr {[lsearch $options flip] >= 0}]

        set finger [expr {$l + 0.29}]
        set half [expr {($nf * $finger + 0.29) / 2.0}]
        set x [expr {$x + $half}]
        set parameters [list w $w l $l nf $nf guard 0]
        if {$kind eq "pfet_01v8"} {
            set side 1
            set y_edge $y_pb
            set offset 0.18
            set gate_gap 0.32
            set y_tap $y_ntap
            set supply VDD
            set channels {mp pg}
        } else {
            set side -1
            set y_edge $y_nt
            set offset 0.155
            set gate_gap 0.275
            set y_tap $y_ptap
            set supply VSS
            set channels {mn ng}
        }

        # side points from the middle channel into the row
        if {$flip} {
            set y_near [expr {$y_edge + $side * 0.6}]
            set y_far  [expr {$y_near + $side * $w}]
            set y_gate [expr {$y_near - $side * $gate_gap}]
            set y_diff [expr {$y_far - $side * 0.1}]
            lassign [lreverse $channels] channel gates
            if {$side > 0} {lappend parameters topc 0 botc 1} else {lappend parameters topc 1 botc 0}
            set y_origin [expr {($y_near + $y_far) / 2.0 - $side * $offset}]
        } else {
            set y_near $y_edge
            set y_far  [expr {$y_edge + $side * $w}]
            set y_gate [expr {$y_far + $side * $gate_gap}]
            set y_diff [expr {$y_near + $side * 0.1}]
            lassign $channels channel gates
            if {$side > 0} {lappend parameters topc 1 botc 0} else {lappend parameters topc 0 botc 1}
            set y_origin [expr {($y_near + $y_far) / 2.0 + $side * $offset}]
        }
        place $name $kind $parameters $x $y_origin

        # one contact bar over the gates of every finger
        set bar [expr {($nf * $finger - 0.29) / 2.0 - 0.02}]
        rect metal1 [expr {$x - $bar}] [expr {$y_gate - 0.115}] [expr {$x + $bar}] [expr {$y_gate + 0.115}]

        # dummy: gate to its right terminal, both terminals to the well tap
        if {[string match DQ* $name]} {
            set edge [expr {$l / 2.0 + 0.145}]
            rect metal1 [expr {$x + $l / 2.0 - 0.1}] [expr {$y_far - 0.2}] \
                [expr {$x + $edge + 0.115}] [expr {$y_gate + 0.115}]
            foreach dx [list -$edge $edge] {
                vwire metal1 [expr {$x + $dx}] $y_diff $y_tap
                mcon [expr {$x + $dx}] $y_tap
            }
            if {$name eq "DQ1"} {
                set y_track [track_y mp TAIL]
                vwire metal1 [expr {$x + $edge}] $y_tap $y_track
                via1 [expr {$x + $edge}] $y_track
                reach mp TAIL [expr {$x + $edge}]
            }
            set x [expr {$x + $half + $gap}]
            continue
        }

        # drains and sources, S D S and on, to the tap or to their tracks
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + ($k - $nf / 2.0) * $finger}]
            set net [expr {$k % 2 ? $right : $left}]
            if {$net eq $supply || ($net eq "TAIL" && $k == 0)} {
                vwire metal1 $xs $y_diff $y_tap
                mcon $xs $y_tap
            } else {
                set y_track [track_y $channel $net]
                vwire metal1 $xs $y_diff $y_track
                via1 $xs $y_track
                reach $channel $net $xs
            }
        }

        # gate to its track
        set y_track [track_y $gates $gate]
        vwire metal1 $x $y_gate $y_track
        via1 $x $y_track
        reach $gates $gate $x
        set x [expr {$x + $half + $gap}]
    }
    lappend wells [list $well_start [expr {$x - $gap + 0.5}]]
    return [expr {$x - $gap}]
}

set wells {}
set x_pmos_end [draw_row $pmos_row pfet_01v8 $x_pmos]
set x_nmos_end [draw_row $nmos_row nfet_01v8 $x_nmos]

# The first well holds the input quad, tied to TAIL, the second VDD.
lassign [lindex $wells 0] quad_left quad_right
lassign [lindex $wells 1] vdd_left vdd_right
rect nwell $quad_left [expr {$y_pb - 1.0}] $quad_right [expr {$y_pb + 1.6}]
rect nwell $vdd_left  [expr {$y_pb - 1.0}] [expr {$x_pmos_end + 1.0}] [expr {$y_pb + 2.6}]
tap n $y_ntap [expr {$quad_left + 0.3}] [expr {$quad_right - 0.3}]
tap n $y_ntap [expr {$vdd_left + 0.3}] [expr {$x_pmos_end + 0.7}]
tap p $y_ptap [expr {$x_nmos - 0.6}] [expr {$x_vss + 0.6}]

# ----------------------------------------------------------------------------
# Self-bias resistor
# ----------------------------------------------------------------------------
# Segment 0 and 81 are dummies with both ends on VSS. The 80 segments between
# them run in series from DEGEN at the top of segment 1, and the last one ends
# on VSS at its top.
place RES res_high_po_0p35 [list l $r_length nx $segments] $x_res $y_res
proc segment_x {index} {
    global x_res r_pitch segments
    return [expr {$x_res + ($index - ($segments - 1) / 2.0) * $r_pitch}]
}
set y_top    [expr {$y_res + $r_pad}]
set y_bottom [expr {$y_res - $r_pad}]

# series links, bottom ends of 1-2, 3-4 and on, top ends of 2-3, 4-5 and on
for {set index 1} {$index < $segments - 2} {incr index} {
    set xa [expr {[segment_x $index] - 0.125}]
    set xb [expr {[segment_x [expr {$index + 1}]] + 0.125}]
    if {$index % 2} {
        rect metal1 $xa [expr {$y_bottom - 1.0}] $xb [expr {$y_bottom - 0.5}]
    } else {
        rect metal1 $xa [expr {$y_top + 0.5}] $xb [expr {$y_top + 1.0}]
    }
}

# The last segment's top and both ends of each dummy take VSS from the ring.
# Contacts stay off the segment heads, where a via over the head's own
# contact breaks it in extraction.
set y_ring_top    [expr {$y_res + $r_ring - 0.105}]
set y_ring_bottom [expr {$y_res - $r_ring + 0.105}]
set y_above       [expr {$y_res + $r_ring + 0.45}]
foreach index [list 0 [expr {$segments - 2}] [expr {$segments - 1}]] {
    vwire metal1 [segment_x $index] $y_top $y_ring_top 0.25
    mcon [segment_x $index] $y_ring_top
}
foreach index [list 0 [expr {$segments - 1}]] {
    vwire metal1 [segment_x $index] $y_bottom $y_ring_bottom 0.25
    mcon [segment_x $index] $y_ring_bottom
}

# DEGEN and VSS cross the ring on metal1 and rise from above it
set x_degen [segment_x 1]
foreach x [list $x_degen $x_vss] {
    vwire metal1 $x $y_top $y_above 0.25
    via1 $x $y_above
    via2 $x $y_above
}

# ----------------------------------------------------------------------------
# Tracks and risers
# ----------------------------------------------------------------------------
dict for {net x} $risers {
    foreach channel {pg mp mn ng} {
        if {[dict exists $spans "$channel $net"]} {
            reach $channel $net $x
        }
    }
}

# Ports leave XI and XO to the west and CLK to the east.
reach pg XO 0.3
reach pg XI 0.3
reach mp CLK [expr {$x_vss + 0.9}]

dict for {key span} $spans {
    lassign $key channel net
    lassign $span low high
    hwire metal2 [track_y $channel $net] [expr {$low - 0.16}] [expr {$high + 0.16}]
}

dict for {net x} $risers {
    set levels {}
    foreach channel {pg mp mn ng} {
        if {[dict exists $spans "$channel $net"]} {
            set y [track_y $channel $net]
            via2 $x $y
            lappend levels $y
        }
    }
    if {$net eq "DEGEN"} {
        lappend levels $y_above
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] 0.3
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VDD rises from the n-tap strip to the kick capacitor's bottom plate, and
# VSS falls from the p-tap strip to the resistor's guard ring.
proc drop {x y_tap y_far} {
    mcon $x $y_tap
    via1 $x $y_tap
    via2 $x $y_tap
    vwire metal3 $x $y_tap $y_far 0.3
}
drop $x_vdd $y_ntap [expr {$y_cap - 5.0}]
drop $x_vss $y_ptap $y_above

# ----------------------------------------------------------------------------
# Kick capacitor
# ----------------------------------------------------------------------------
# KICK leaves its riser on metal4 to the top plate, 1.34 um clear of the
# capacitor's metal3.
place CKICK cap_mim_m3_1 {w 10 l 10} $x_cap $y_cap
set x_kick   [dict get $risers KICK]
set y_kick   [expr {$y_cap - 6.7}]
vwire metal3 $x_kick [track_y mp KICK] $y_kick 0.3
via3 $x_kick $y_kick
vwire metal4 $x_kick $y_kick [expr {$y_cap - 3.0}] 0.4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc track_port {name channel x} {
    set y [track_y $channel $name]
    port_label $name metal2 $x [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}
track_port XI  pg 0.2
track_port XO  pg 0.2
track_port CLK mp [expr {$x_vss + 0.6}]
track_port EN  pg [dict get $risers EN]
port_label VDD metal3 [expr {$x_vdd - 0.15}] [expr {$y_pg - 0.5}] [expr {$x_vdd + 0.15}] [expr {$y_pg - 0.2}]
port_label VSS metal3 [expr {$x_vss - 0.15}] [expr {$y_ng}] [expr {$x_vss + 0.15}] [expr {$y_ng + 0.3}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cellname delete (UNNAMED)
writeall force
gds write xo_squarer
quit -noprompt
