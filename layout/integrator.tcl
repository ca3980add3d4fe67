# Residue integrator layout: kit generators for the devices, plain paint for the wiring (um)

set gds_out "build/layout/integrator.gds"
if {[info exists ::env(LAYOUT_GDS)]} { set gds_out $::env(LAYOUT_GDS) }

drc off
box values 0 0 0 0
load integrator
box values 0 0 0 0

# Geometry helpers

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# One cut between metal N and N+1, on 0.38 um pads
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# TopMetal1 down to Metal4
proc topvia {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via 4 $x $y
}

proc add_unique {listname item} {
    upvar $listname l
    if {[lsearch -exact $l $item] < 0} { lappend l $item }
}

# Generated cells, one per parameter set, placed by their own origin
array set cell_def {}
proc place {kind parameters x y name} {
    set key "$kind $parameters"
    if {![info exists ::cell_def($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$kind generated_cell {*}$parameters
        select cell generated_cell
        set ::cell_def($key) [instance list celldef generated_cell]
        delete
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $::cell_def($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

# Rows, bottom to top
#
# Each MOS is {name type w l left gate right}, one finger, drawn left to right with 1 um between
# diffusions. A "dummy" has every terminal on the row's supply.

set rows {}

# Bias mirror units (6/4 um), half of the tail and the reference in the middle
lappend rows [list nmos {
    {XD1 nmos 6 4 VSS VSS VSS}
    {XM3_1 nmos 6 4 tail vbn VSS} {XM3_2 nmos 6 4 tail vbn VSS}
    {XM3_3 nmos 6 4 tail vbn VSS} {XM3_4 nmos 6 4 tail vbn VSS}
    {XMB2_1 nmos 6 4 vbp vbn rb}
    {XM10 nmos 6 4 dp vbn VSS} {XMB1 nmos 6 4 vbn vbn VSS} {XM11 nmos 6 4 VSS vbn dn}
    {XMB2_2 nmos 6 4 rb vbn vbp}
    {XM3_5 nmos 6 4 VSS vbn tail} {XM3_6 nmos 6 4 VSS vbn tail}
    {XM3_7 nmos 6 4 VSS vbn tail} {XM3_8 nmos 6 4 VSS vbn tail}
    {XD2 nmos 6 4 VSS VSS VSS}
}]

# Other half of the tail, start-up sink and cascode-bias sink
lappend rows [list nmos {
    {XD3 nmos 6 4 VSS VSS VSS}
    {XM3_9 nmos 6 4 tail vbn VSS} {XM3_10 nmos 6 4 tail vbn VSS}
    {XM3_11 nmos 6 4 tail vbn VSS} {XM3_12 nmos 6 4 tail vbn VSS}
    {XMB2_3 nmos 6 4 vbp vbn rb}
    {XMS2_1 nmos 6 4 su vbn VSS} {XMB5 nmos 6 4 vbpc vbn VSS} {XMS2_2 nmos 6 4 VSS vbn su}
    {XMB2_4 nmos 6 4 rb vbn vbp}
    {XM3_13 nmos 6 4 VSS vbn tail} {XM3_14 nmos 6 4 VSS vbn tail}
    {XM3_15 nmos 6 4 VSS vbn tail} {XM3_16 nmos 6 4 VSS vbn tail}
    {XD4 nmos 6 4 VSS VSS VSS}
}]

# Input pair in ABBA with dummies, NMOS cascodes around their bias replica
lappend rows [list nmos {
    {XD5 nmos 8 2 VSS VSS VSS}
    {XM1_1 nmos 8 2 fp sump tail} {XM2_1 nmos 8 2 fn sumn tail}
    {XM2_2 nmos 8 2 tail sumn fn} {XM1_2 nmos 8 2 tail sump fp}
    {XD6 nmos 8 2 VSS VSS VSS}
    {XM8 nmos 4 4 OUTP vbnc dp} {XMB8 nmos 4 4 vbnc vbnc rn} {XM9 nmos 4 4 dn vbnc OUTN}
}]

# NMOS switches, mirrored about the middle
lappend rows [list nmos {
    {XMS3 nmos 0.5 1 vbp su VSS}
    {XS1 nmos 4 0.13 TOPP SUM sump} {XS7 nmos 1 0.13 sump RST VCM} {XS5 nmos 1 0.13 OUTP RST VCM}
    {XS13 nmos 0.3 0.13 OUTP PH1 csp} {XS10 nmos 0.3 0.13 csp PH2 VCM}
    {XS11 nmos 0.3 0.13 VCM PH2 csn} {XS15 nmos 0.3 0.13 csn PH1 OUTN}
    {XS6 nmos 1 0.13 VCM RST OUTN} {XS8 nmos 1 0.13 VCM RST sumn} {XS3 nmos 4 0.13 sumn SUM TOPN}
}]

# PMOS switches and cascodes, mirrored about XMB6, with the CMFB switches on the left and the
# start-up pull-up on the right
lappend rows [list pmos {
    {XS9 pmos 0.5 0.13 cmc RSTB vbp} {XS12 pmos 0.15 0.13 csb PH2B vbp} {XS17 pmos 0.15 0.13 csb PH1B cmc}
    {XS2 pmos 4 0.13 TOPP SUMB sump} {XS14 pmos 0.3 0.13 OUTP PH1B csp}
    {XM6 pmos 4 1 OUTP vbpc fp} {XMB6 pmos 4 1 vbpc vbpc rp} {XM7 pmos 4 1 fn vbpc OUTN}
    {XS16 pmos 0.3 0.13 csn PH1B OUTN} {XS4 pmos 4 0.13 sumn SUMB TOPN}
    {XMS1 pmos 0.15 40 su VSS VDD}
}]

# Folding sources and PMOS bias units (4/1 um), interdigitated with the bias units in the middle
lappend rows [list pmos {
    {XD7 pmos 4 1 VDD VDD VDD}
    {XM4_1 pmos 4 1 fp vbp VDD} {XM5_1 pmos 4 1 fn vbp VDD} {XM5_2 pmos 4 1 fn vbp VDD} {XM4_2 pmos 4 1 fp vbp VDD}
    {XM12_1 pmos 4 1 fp cmc VDD} {XM13_1 pmos 4 1 fn cmc VDD}
    {XM4_3 pmos 4 1 fp vbp VDD} {XM5_3 pmos 4 1 fn vbp VDD} {XM5_4 pmos 4 1 fn vbp VDD} {XM4_4 pmos 4 1 fp vbp VDD}
    {XM13_2 pmos 4 1 fn cmc VDD} {XM12_2 pmos 4 1 fp cmc VDD}
    {XMB3 pmos 4 1 vbn vbp VDD} {XMB4 pmos 4 1 vbp vbp VDD} {XMB7 pmos 4 1 VDD vbp vbnc}
    {XM4_5 pmos 4 1 VDD vbp fp} {XM5_5 pmos 4 1 VDD vbp fn} {XM5_6 pmos 4 1 VDD vbp fn} {XM4_6 pmos 4 1 VDD vbp fp}
    {XM13_3 pmos 4 1 VDD cmc fn} {XM12_3 pmos 4 1 VDD cmc fp}
    {XM4_7 pmos 4 1 VDD vbp fp} {XM5_7 pmos 4 1 VDD vbp fn} {XM5_8 pmos 4 1 VDD vbp fn} {XM4_8 pmos 4 1 VDD vbp fp}
    {XD8 pmos 4 1 VDD VDD VDD}
}]

# Resistors: series segments of rhigh (w = 0.5 um), both ends of each chain at the top. They sit
# right of the pair and switch rows, where no stub runs, and reach the channel above the switches.
set resistors {
    {XRB 4 15.5 rb VSS}
    {XRP 6 23.665 VDD rp}
    {XRN 8 21.625 rn VSS}
}
set resistor_rows {3 4}

# Capacitors: {name w top bottom column level}. C_F is A B A over B A B, so both sides share a
# centroid along x, and the CMFB pairs mirror about their middle.
set capacitors {
    {XCF1 4.5 sump OUTP 0 0} {XCF4 4.5 sumn OUTN 1 0} {XCF2 4.5 sump OUTP 2 0}
    {XCF5 4.5 sumn OUTN 0 1} {XCF3 4.5 sump OUTP 1 1} {XCF6 4.5 sumn OUTN 2 1}
    {XCBN 8 vbn VSS 3 0} {XCBP 8 vbp VDD 4 0}
    {XCC1 2.6 cmc OUTP 5 0} {XCR1 3.6 csb csp 6 0} {XCR2 3.6 csb csn 7 0} {XCC2 2.6 cmc OUTN 8 0}
}

set track_pitch 0.8
set device_gap 1.0

# Mirror axis
#
# The summing nodes and top plates are drawn as mirror images about the middle of C_F, so that a
# common-mode step on them meets the same capacitance on both sides. Each entry is {P N offset}.
# The trunks sit at the offset either side of the axis, the tracks lie between VSS shields, and
# other trunks keep out of the band around them.
set mirrored {{sump sumn 5.9} {TOPP TOPN 7.2}}
set mirror_keep_out 4.0

# Devices whose midpoint is placed on the axis, one pair a row
set axis_pairs {{XM1_1 XM1_2} {XS1 XS3} {XS2 XS4}}

proc mirror_pair {net} {
    foreach pair $::mirrored {
        if {$net in [lrange $pair 0 1]} { return $pair }
    }
    return ""
}

# Capacitor columns along x: plate width and the space left of it. The wide space after C_F
# keeps the bias capacitor's drop 5 um from the N-side drops of C_F, as clear as the P side.
set column_width {5.7 5.7 5.7 9.2 9.2 3.8 4.8 4.8 3.8}
set column_space {2.2 1.8 1.8 8.3 3.8 3.8 3.8 3.8 3.8}
set cap_column_x {}
set x 0.0
foreach plate $column_width space $column_space {
    set x [expr {$x + $space}]
    lappend cap_column_x [expr {$x + $plate / 2.0}]
    set x [expr {$x + $plate}]
}

set feedback_columns {}
foreach spec $capacitors {
    if {[lindex $spec 5]} { add_unique feedback_columns [lindex $spec 4] }
}
set feedback_columns [lsort -integer $feedback_columns]
set first_column [lindex $cap_column_x [lindex $feedback_columns 0]]
set last_column [lindex $cap_column_x [lindex $feedback_columns end]]
set axis [expr {($first_column + $last_column) / 2.0}]

# C_F wiring. Every lead runs into the space between the two rows, to a bus of its net: the P
# buses below the middle, the N buses above. The upper row's leads are the lower row's turned by
# 180 degrees, which maps A onto B, so both sides see the same leads and crossings. The buses
# leave on their own side and drop to the channel outside the array.
set feedback_plate 2.85
set feedback_top_lead 1.7
set feedback_bottom_lead 0.5
set feedback_reach [expr {$axis - $first_column + $feedback_plate}]
set feedback_buses [list \
    [list OUTP m4 -1.2 [expr {$axis - $feedback_reach - 0.75}]] \
    [list sump m3 -0.4 [expr {$axis - $feedback_reach - 1.95}]] \
    [list sumn m3 0.4 [expr {$axis + $feedback_reach + 1.95}]] \
    [list OUTN m4 1.2 [expr {$axis + $feedback_reach + 0.75}]]]

# Pairs whose trunks alone are placed either side of the axis: the folding nodes inside the
# summing-node trunks, and the outputs in line with their C_F drops
set paired [list {fp fn 2.5} [list OUTP OUTN [expr {$feedback_reach + 0.75}]]]

# Unit centres along a row, before the row's shift
proc unit_positions {devices} {
    set x 0.0
    set positions {}
    foreach d $devices {
        set half [expr {[lindex $d 3] / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        lappend positions $x
        set x [expr {$x + $half + $::device_gap}]
    }
    return $positions
}

# Row shifts: each row with an axis pair is moved so that the pair straddles the axis
set index 1
foreach row $rows {
    lassign $row kind devices
    set shift($index) 0.0
    set positions [unit_positions $devices]
    foreach pair $axis_pairs {
        set i [lsearch -index 0 $devices [lindex $pair 0]]
        set j [lsearch -index 0 $devices [lindex $pair 1]]
        if {$i < 0 || $j < 0} { continue }
        set middle [expr {([lindex $positions $i] + [lindex $positions $j]) / 2.0}]
        set shift($index) [expr {round(($axis - $middle) * 200.0) / 200.0}]
    }
    incr index
}

# Channel contents: channel N lies below row N (the last row holds the capacitors) and lists the
# nets of the row below it (lower) and of the row above it (upper).

set nrows [llength $rows]
set cap_row [expr {$nrows + 1}]
for {set c 1} {$c <= $cap_row} {incr c} { set lower($c) {}; set upper($c) {} }

set resistor_channel [expr {[lindex $resistor_rows end] + 1}]
foreach spec $resistors {
    lassign $spec name segments length first last
    add_unique lower($resistor_channel) $first
    add_unique lower($resistor_channel) $last
}
set index 1
foreach row $rows {
    lassign $row kind devices
    set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    foreach d $devices {
        lassign $d name type w l left gate right
        add_unique upper($index) $gate
        add_unique lower([expr {$index + 1}]) $left
        add_unique lower([expr {$index + 1}]) $right
    }
    add_unique lower([expr {$index + 1}]) $supply
    incr index
}
foreach spec $capacitors {
    lassign $spec name w top bottom column level
    if {$column in $feedback_columns} { continue }
    add_unique upper($cap_row) $top
    add_unique upper($cap_row) $bottom
}
foreach bus $feedback_buses { add_unique upper($cap_row) [lindex $bus 0] }

# Where the mirrored nets reach each channel, known before the tracks are placed
proc note_mirrored {c part net x} {
    if {[mirror_pair $net] ne ""} { lappend ::mirrored_x($c,$part,$net) $x }
}
set index 1
foreach row $rows {
    lassign $row kind devices
    foreach d $devices x [unit_positions $devices] {
        lassign $d name type w l left gate right
        set x [expr {$x + $shift($index)}]
        set column [expr {$l / 2.0 + 0.19}]
        note_mirrored $index upper $gate $x
        note_mirrored [expr {$index + 1}] lower $left [expr {$x - $column}]
        note_mirrored [expr {$index + 1}] lower $right [expr {$x + $column}]
    }
    incr index
}
foreach bus $feedback_buses {
    lassign $bus net layer offset drop
    note_mirrored $cap_row upper $net $drop
}

# Track positions. Sources and drains go up and gates go down on Metal2 stubs to a Metal3 track of
# their net. Lower nets sit near the row below and upper nets near the row above, so stubs from the
# two rows never overlap.

set channel_base(1) 0.0

# Nets that must not lie next to each other: the signal nets, and the clocks beside them. A quiet
# net (supply, bias, VCM) goes between two of them, or else a VSS shield track.
set sensitive {sump sumn OUTP OUTN TOPP TOPN fp fn cmc csb csp csn}
set clocks {PH1 PH1B PH2 PH2B SUM SUMB RST RSTB}

proc clash {a b} {
    set noisy [concat $::sensitive $::clocks]
    if {$a eq "" || $b eq "" || $a eq "shield" || $b eq "shield"} { return 0 }
    if {$a in $::sensitive && $b in $noisy} { return 1 }
    if {$b in $::sensitive && $a in $noisy} { return 1 }
    return 0
}

proc separated {nets} {
    set quiet {}
    set noisy {}
    foreach net $nets {
        if {$net in $::sensitive || $net in $::clocks} { lappend noisy $net } else { lappend quiet $net }
    }
    set order {}
    foreach net $noisy {
        if {[clash [lindex $order end] $net]} {
            if {[llength $quiet]} {
                lappend order [lindex $quiet 0]
                set quiet [lrange $quiet 1 end]
            } else {
                lappend order shield
            }
        }
        lappend order $net
    }
    return [concat $order $quiet]
}

# A mirrored pair shares one track height where P stays left of the axis and N right of it
proc shares_level {c part pair} {
    lassign $pair p n offset
    set xs_p [list [expr {$::axis - $offset}]]
    set xs_n [list [expr {$::axis + $offset}]]
    if {[info exists ::mirrored_x($c,$part,$p)]} { lappend xs_p {*}$::mirrored_x($c,$part,$p) }
    if {[info exists ::mirrored_x($c,$part,$n)]} { lappend xs_n {*}$::mirrored_x($c,$part,$n) }
    return [expr {[tcl::mathfunc::max {*}$xs_p] < $::axis - 0.3 && [tcl::mathfunc::min {*}$xs_n] > $::axis + 0.3}]
}

# Mirrored tracks of one part of a channel, each between two VSS shields
proc fence {c part} {
    set items {}
    foreach pair $::mirrored {
        lassign $pair p n offset
        set nets [set ::${part}($c)]
        if {$p ni $nets && $n ni $nets} { continue }
        if {[shares_level $c $part $pair]} {
            lappend items shield [list $p $n]
        } else {
            lappend items shield $p shield $n
        }
    }
    if {[llength $items]} { lappend items shield }
    return $items
}

proc place_tracks {c} {
    global lower upper track_y track_list channel_base channel_top track_pitch shields
    set y $channel_base($c)
    set previous ""
    foreach part {lower upper} {
        set plain {}
        foreach net [set ${part}($c)] {
            if {[mirror_pair $net] eq ""} { lappend plain $net }
        }
        set order [separated $plain]

        # The fence lies nearest the row whose stubs it takes
        if {$part eq "lower"} {
            set order [concat [fence $c $part] $order]
        } else {
            set order [concat $order [fence $c $part]]
        }
        if {[clash $previous [lindex $order 0]]} { set order [linsert $order 0 shield] }

        foreach item $order {
            if {$item eq "shield" && $previous eq "shield"} { continue }
            set y [expr {round(($y + $track_pitch) * 1000) / 1000.0}]
            if {$item eq "shield"} {
                lappend shields [list $c $y]
            } else {
                foreach net $item {
                    set track_y($c,$part,$net) $y
                    lappend track_list [list $c $part $net $y]
                }
            }
            set previous [lindex $item end]
        }
    }
    set channel_top($c) [expr {$y + $track_pitch}]
}

set shields {}
set track_list {}
place_tracks 1
set index 1
foreach row $rows {
    lassign $row kind devices
    set wmax 0
    foreach d $devices { set wmax [expr {max($wmax, [lindex $d 2])}] }
    set gate_via($index) $channel_top($index)
    set center($index) [expr {$gate_via($index) + 0.8 + $wmax / 2.0}]
    set width($index) $wmax
    set up_via($index) [expr {$center($index) + $wmax / 2.0 + 0.8}]
    set channel_base([expr {$index + 1}]) [expr {$up_via($index) + 0.6}]
    place_tracks [expr {$index + 1}]
    incr index
}

# Stub ends on tracks: {channel part net x}, joined once every track is known
set stubs {}
proc stub {c part net x} {
    lappend ::stubs [list $c $part $net $x]
}

# MOS rows

set index 1
foreach row $rows {
    lassign $row kind devices
    set yc $center($index)
    set origin [expr {$yc - 0.095}]
    set sd_x {}
    set gate_x {}
    foreach d $devices x [unit_positions $devices] {
        lassign $d name type w l left gate right
        set x [expr {$x + $shift($index)}]
        place sg13_lv_$type [list w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1] \
            $x $origin $name
        set column [expr {$l / 2.0 + 0.19}]

        # Source and drain up, staggered so the pads clear each other
        set slot 0
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $column}]
            lappend sd_x $xs
            set yv [expr {$up_via($index) + 0.6 * $slot}]
            vwire m1 $xs [expr {$yc + 0.05}] $yv
            via 1 $xs $yv
            set yt $track_y([expr {$index + 1}],lower,$net)
            vwire m2 $xs $yv $yt
            via 2 $xs $yt
            stub [expr {$index + 1}] lower $net $xs
            incr slot
        }

        # Gate down
        lappend gate_x $x
        set yg [expr {$yc - $w / 2.0 - 0.22}]
        vwire m1 $x [expr {$yg - 0.05}] $gate_via($index)
        via 1 $x $gate_via($index)
        set yt $track_y($index,upper,$gate)
        vwire m2 $x $gate_via($index) $yt
        via 2 $x $yt
        stub $index upper $gate $x
        set row_right [expr {$x + $l / 2.0 + 0.34}]
    }
    set right_end($index) $row_right

    # Guard ring: taps on the sides, bare diffusion across the stubs
    set tap [expr {$kind eq "nmos" ? "ptap" : "ntap"}]
    set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    set xl [expr {$shift($index) - 1.8}]
    set xr [expr {$row_right + 1.3}]
    set yb [expr {$yc - $width($index) / 2.0 - 1.0}]
    set yt [expr {$yc + $width($index) / 2.0 + 0.9}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$xl - 0.4}] [expr {$yb - 0.4}] [expr {$xr + 0.4}] [expr {$yt + 0.4}]
    }
    rect $tap $xl $yb [expr {$xl + 0.5}] $yt
    rect $tap [expr {$xr - 0.5}] $yb $xr $yt
    rect $tap $xl $yb $xr [expr {$yb + 0.4}]
    rect $tap $xl [expr {$yt - 0.4}] $xr $yt
    foreach xside [list [expr {$xl + 0.25}] [expr {$xr - 0.25}]] {
        rect m1 [expr {$xside - 0.13}] [expr {$yb + 0.1}] [expr {$xside + 0.13}] [expr {$yt - 0.1}]
        rect ${tap}c [expr {$xside - 0.08}] [expr {$yb + 0.12}] [expr {$xside + 0.08}] [expr {$yt - 0.12}]
    }

    # Taps along the top and bottom every 3 um at most, clear of the stubs (latch-up rule LU.d)
    foreach ystrip [list [expr {$yt - 0.2}] [expr {$yb + 0.2}]] blocked [list $sd_x $gate_x] {
        set last $xl
        for {set xc [expr {$xl + 0.9}]} {$xc < $xr - 0.9} {set xc [expr {$xc + 0.1}]} {
            if {$xc - $last < 3.0} { continue }
            set clear 1
            foreach xb $blocked {
                if {abs($xc - $xb) < 0.55} { set clear 0; break }
            }
            if {!$clear} { continue }
            rect m1 [expr {$xc - 0.13}] [expr {$ystrip - 0.18}] [expr {$xc + 0.13}] [expr {$ystrip + 0.18}]
            rect ${tap}c [expr {$xc - 0.08}] [expr {$ystrip - 0.08}] [expr {$xc + 0.08}] [expr {$ystrip + 0.08}]
            set last $xc
        }
    }

    # Ring to the supply track
    set xtie [expr {$xl + 0.25}]
    set ytie $track_y([expr {$index + 1}],lower,$supply)
    vwire m1 $xtie $yt $ytie 0.26
    via 1 $xtie $ytie
    via 2 $xtie $ytie
    stub [expr {$index + 1}] lower $supply $xtie
    incr index
}

# Resistor block

set x 0.0
foreach index $resistor_rows { set x [expr {max($x, $right_end($index) + 4.0)}] }
set resistor_top [expr {$up_via([lindex $resistor_rows end]) + 0.2}]
foreach spec $resistors {
    lassign $spec name segments length first last
    set bottom [expr {$resistor_top - $length - 0.56}]
    if {$bottom < $channel_top([lindex $resistor_rows 0]) + 0.5} {
        error "$name segments reach the channel below the resistor block"
    }
    set previous {}
    for {set s 0} {$s < $segments} {incr s} {
        place rhigh [list w 0.5 l $length bar 0 guard 0] $x [expr {$resistor_top - $length / 2.0 - 0.28}] ${name}_[expr {$s + 1}]
        if {$s > 0} {
            set y [expr {$s % 2 ? $bottom : $resistor_top}]
            hwire m2 $y $previous $x
        }
        if {$s == 0 || $s == $segments - 1} {
            set net [expr {$s == 0 ? $first : $last}]
            set yt $track_y($resistor_channel,lower,$net)
            vwire m2 $x $resistor_top $yt
            via 2 $x $yt
            stub $resistor_channel lower $net $x
        }
        set previous $x
        set x [expr {$x + 1.5}]
    }
    set x [expr {$x + 1.0}]
}

# Capacitor row. The bias and CMFB capacitors bring the bottom plate out to the left on Metal5 and
# the top plate out to the right on TopMetal1, each down to the top channel on Metal4.

set cap_drops {}
set cap_y0 [expr {$channel_top($cap_row) + 1.2 + 4.6}]
# 10 um between the C_F rows keeps a crossing lead's TopMetal1 pad 1.64 um from the far plate
set cap_y1 [expr {$cap_y0 + 10.0}]
set cap_middle [expr {($cap_y0 + $cap_y1) / 2.0}]
foreach bus $feedback_buses {
    lassign $bus net layer offset drop
    set bus_offset($net) $offset
    set bus_x($net) [list $drop]
}

foreach spec $capacitors {
    lassign $spec name w top bottom column level
    set cx [lindex $cap_column_x $column]
    set cy [expr {$level ? $cap_y1 : $cap_y0}]
    place cap_cmim [list w $w l $w] $cx $cy $name
    set plate [expr {$w / 2.0 + 0.6}]

    if {$column in $feedback_columns} {
        # Top plate on TopMetal1 to a stack down to its Metal3 bus, bottom plate on Metal5 to its
        # Metal4 bus. The upper row takes the lower row's positions turned about the unit.
        set turn [expr {$level ? -1 : 1}]
        set xt [expr {$cx + $turn * $feedback_top_lead}]
        set yt [expr {$cap_middle + $bus_offset($top)}]
        rect m6 [expr {$xt - 0.82}] [expr {min($cy, $yt)}] [expr {$xt + 0.82}] [expr {max($cy, $yt)}]
        topvia $xt $yt
        via 3 $xt $yt
        lappend bus_x($top) $xt

        set xb [expr {$cx - $turn * $feedback_bottom_lead}]
        set yb [expr {$cap_middle + $bus_offset($bottom)}]
        vwire m5 $xb $cy $yb 0.3
        via 4 $xb $yb
        lappend bus_x($bottom) $xb
        continue
    }

    set xb [expr {$cx - $plate - 1.3}]
    hwire m5 $cy $xb [expr {$cx - $plate + 0.3}] 0.6
    via 4 $xb $cy
    set yt $track_y($cap_row,upper,$bottom)
    vwire m4 $xb $cy $yt 0.3
    via 3 $xb $yt
    stub $cap_row upper $bottom $xb
    lappend cap_drops $xb

    set xt [expr {$cx + $plate + 1.2}]
    rect m6 $cx [expr {$cy - 0.82}] $xt [expr {$cy + 0.82}]
    topvia $xt $cy
    set yt $track_y($cap_row,upper,$top)
    vwire m4 $xt $cy $yt 0.3
    via 3 $xt $yt
    stub $cap_row upper $top $xt
    lappend cap_drops $xt
}

# C_F buses and their drops. The drops lie beyond the ends of the other side's buses, except
# that OUTN's drop crosses the sumn bus, which is why the summing-node buses are on Metal3.
foreach bus $feedback_buses {
    lassign $bus net layer offset drop
    set y [expr {$cap_middle + $offset}]
    hwire $layer $y [tcl::mathfunc::min {*}$bus_x($net)] [tcl::mathfunc::max {*}$bus_x($net)] 0.3
    if {$layer eq "m3"} { via 3 $drop $y }
    set yt $track_y($cap_row,upper,$net)
    vwire m4 $drop $y $yt 0.3
    via 3 $drop $yt
    stub $cap_row upper $net $drop
    lappend cap_drops $drop
}

# Tracks and trunks
#
# A net on one track needs no trunk. A trunk is a Metal4 line placed where it lengthens the net's
# tracks least, at least 0.9 um from other trunks and from the capacitor drops. The mirrored and
# paired nets' trunks are fixed about the axis first.

foreach s $stubs {
    lassign $s c part net x
    lappend track_x($c,$part,$net) $x
    lappend channel_x($c) $x
}
set trunk_nets {}
foreach t $track_list {
    lassign $t c part net y
    if {![info exists track_x($c,$part,$net)]} { continue }
    incr track_count($net)
    lappend net_tracks($net) $t
}
foreach net [array names track_count] {
    if {$track_count($net) > 1} { lappend trunk_nets $net }
}

foreach net $trunk_nets {
    set ys {}
    foreach t $net_tracks($net) { lappend ys [lindex $t 3] }
    # The VSS trunk reaches the shields too
    if {$net eq "VSS"} {
        foreach shield $shields { lappend ys [lindex $shield 1] }
    }
    set trunk_span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

set placed {}
set band_y1 {}
set band_y2 {}
set band 0.0
foreach pair [concat $mirrored $paired] {
    lassign $pair p n offset
    if {$p ni $trunk_nets || $n ni $trunk_nets} { error "$p and $n need a trunk each" }
    set trunk_x($p) [expr {$axis - $offset}]
    set trunk_x($n) [expr {$axis + $offset}]
    lappend placed $p $n
}
foreach pair $mirrored {
    lassign $pair p n offset
    foreach net [list $p $n] {
        lappend band_y1 [lindex $trunk_span($net) 0]
        lappend band_y2 [lindex $trunk_span($net) 1]
    }
    set band [expr {max($band, $offset + $mirror_keep_out)}]
}
set band_y1 [tcl::mathfunc::min {*}$band_y1]
set band_y2 [tcl::mathfunc::max {*}$band_y2]

set trunk_nets [lsort -command {apply {{a b} {
    expr {$::track_count($b) - $::track_count($a)}
}}} [lsort $trunk_nets]]
foreach net $trunk_nets {
    if {$net in $placed} { continue }
    lassign $trunk_span($net) y1 y2
    set best ""
    for {set x -3.0} {$x < 100.0} {set x [expr {$x + 0.1}]} {
        if {$y2 >= $band_y1 && $y1 <= $band_y2 && abs($x - $axis) < $band} { continue }
        set free 1
        foreach xb $cap_drops {
            if {abs($x - $xb) < 0.9} { set free 0; break }
        }
        foreach other $placed {
            lassign $trunk_span($other) o1 o2
            if {$o2 < $y1 || $o1 > $y2} { continue }
            set gap [expr {[clash $net $other] ? 4.0 : 0.9}]
            if {abs($x - $trunk_x($other)) < $gap} { set free 0; break }
        }
        if {!$free} { continue }
        set cost 0.0
        foreach t $net_tracks($net) {
            lassign $t c part n y
            set xs $track_x($c,$part,$net)
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            set cost [expr {$cost + max(0.0, $lo - $x) + max(0.0, $x - $hi)}]
        }
        if {$best eq "" || $cost < $best_cost - 1e-6} {
            set best $x
            set best_cost $cost
        }
    }
    set trunk_x($net) [expr {round($best * 20) / 20.0}]
    lappend placed $net
}

# Track spans
foreach t $track_list {
    lassign $t c part net y
    if {![info exists track_x($c,$part,$net)]} { continue }
    set xs $track_x($c,$part,$net)
    if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
    set span($c,$part,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Mirrored spans: on a shared height P and N cover mirror images of the union of both sides, on
# two heights both cover the same span about the axis
foreach pair $mirrored {
    lassign $pair p n offset
    foreach t $track_list {
        lassign $t c part net y
        if {$net ne $p || ![info exists track_x($c,$part,$n)]} { continue }
        set reach {}
        foreach x [concat $track_x($c,$part,$p) $trunk_x($p)] { lappend reach [expr {$axis - $x}] }
        foreach x [concat $track_x($c,$part,$n) $trunk_x($n)] { lappend reach [expr {$x - $axis}] }
        set near [tcl::mathfunc::min {*}$reach]
        set far [tcl::mathfunc::max {*}$reach]
        if {$track_y($c,$part,$p) == $track_y($c,$part,$n)} {
            set span($c,$part,$p) [list [expr {$axis - $far}] [expr {$axis - $near}]]
            set span($c,$part,$n) [list [expr {$axis + $near}] [expr {$axis + $far}]]
        } else {
            set far [expr {max($far, -$near)}]
            set span($c,$part,$p) [list [expr {$axis - $far}] [expr {$axis + $far}]]
            set span($c,$part,$n) $span($c,$part,$p)
        }
    }
}

proc tracks_at {c y} {
    set found {}
    foreach t $::track_list {
        if {[lindex $t 0] == $c && abs([lindex $t 3] - $y) < 0.01} { lappend found $t }
    }
    return $found
}

proc neighbour_spans {c y} {
    set xs {}
    foreach y_next [list [expr {$y - $::track_pitch}] [expr {$y + $::track_pitch}]] {
        foreach t [tracks_at $c $y_next] {
            lassign $t nc part net
            if {[info exists ::span($nc,$part,$net)]} { lappend xs {*}$::span($nc,$part,$net) }
        }
    }
    return $xs
}

# A quiet track between two clashing nets is stretched to cover both
foreach t $track_list {
    lassign $t c part net y
    if {![info exists span($c,$part,$net)] || [mirror_pair $net] ne ""} { continue }
    set below [tracks_at $c [expr {$y - $track_pitch}]]
    set above [tracks_at $c [expr {$y + $track_pitch}]]
    set clashing 0
    foreach b $below {
        foreach a $above {
            if {[clash [lindex $b 2] [lindex $a 2]]} { set clashing 1 }
        }
    }
    if {!$clashing} { continue }
    set xs [concat $span($c,$part,$net) [neighbour_spans $c $y]]
    set span($c,$part,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Shields cover their neighbours and reach the VSS trunk
foreach shield $shields {
    lassign $shield c y
    set xs [concat $trunk_x(VSS) [neighbour_spans $c $y]]
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    via 3 $trunk_x(VSS) $y
    lappend trunk_y(VSS) $y
}

foreach t $track_list {
    lassign $t c part net y
    if {![info exists track_x($c,$part,$net)]} { continue }
    lassign $span($c,$part,$net) x1 x2
    if {[info exists trunk_x($net)]} {
        via 3 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
    hwire m3 $y $x1 $x2 0.38
    if {![info exists label_at($net)]} { set label_at($net) [list m3 $x2 $y] }
}
foreach net $trunk_nets {
    set y1 [tcl::mathfunc::min {*}$trunk_y($net)]
    set y2 [tcl::mathfunc::max {*}$trunk_y($net)]
    vwire m4 $trunk_x($net) $y1 $y2 0.3
    set label_at($net) [list m4 $trunk_x($net) $y1]
}

# Labels: ports in the schematic's order, then the inner nets that benches probe

set ports {TOPP TOPN OUTP OUTN VCM PH1 PH1B PH2 PH2B SUM SUMB RST RSTB VDD VSS}
set index 1
foreach net [lsort [array names label_at]] {
    lassign $label_at($net) layer x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    set order [lsearch -exact $ports $net]
    if {$order >= 0} {
        port make [expr {$order + 1}]
    }
}
foreach net $ports {
    if {![info exists label_at($net)]} { puts stderr "port $net has no metal" }
}

select top cell
puts "integrator bbox [box values]"
gds write $gds_out
quit -noprompt
