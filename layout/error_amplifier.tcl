# ==========================================================================
# error_amplifier.tcl  folded-cascode error amplifier layout
# ==========================================================================

drc off
cellname rename (UNNAMED) error_amplifier

# --------------------------------------------------------------------------
# Devices, as in the schematic
# --------------------------------------------------------------------------
# name  kind  W (um)  L (um)  ng  drain  gate  source  body

set devices {
    MPB   p  15    2     3   ibias_n         ibias_n      vin             vin
    MT1   p  75    2     15  tail            ibias_n      vin             vin
    MSWT  p  40    0.45  8   tail_switch     range_l      vin             vin
    MT2   p  75    2     15  tail            ibias_n      tail_switch     vin
    MSWB  p  40    0.45  8   boost_switch    boost_l      vin             vin
    MT3   p  150   2     30  tail            ibias_n      boost_switch    vin
    MTS   p  80    2     16  tail            sense_p      vin             vin
    M1    p  200   2     40  fold_l          fb           tail            tail
    M2    p  200   2     40  fold_r          ref          tail            tail
    MNB   n  6     10    3   ibias_p         ibias_p      vss             vss
    MS1L  n  30    10    15  fold_l          ibias_p      vss             vss
    MS2L  n  30    10    15  fold_l          ibias_p      sink_switch_l   vss
    MSWL  n  16    0.45  4   sink_switch_l   range_h      vss             vss
    MS3L  n  60    10    30  fold_l          ibias_p      boost_switch_l  vss
    MSBL  n  16    0.45  4   boost_switch_l  boost_h      vss             vss
    MSSL  n  40    4     8   fold_l          sense        vss             vss
    MS1R  n  30    10    15  fold_r          ibias_p      vss             vss
    MS2R  n  30    10    15  fold_r          ibias_p      sink_switch_r   vss
    MSWR  n  16    0.45  4   sink_switch_r   range_h      vss             vss
    MS3R  n  60    10    30  fold_r          ibias_p      boost_switch_r  vss
    MSBR  n  16    0.45  4   boost_switch_r  boost_h      vss             vss
    MSSR  n  40    4     8   fold_r          sense        vss             vss
    MCNL  n  20    1     4   mirror          bias_cn      fold_l          vss
    MCNR  n  20    1     4   gate            bias_cn      fold_r          vss
    MCPL  p  40    1     8   mirror          bias_cp      top_l           vin
    MCPR  p  40    1     8   gate            bias_cp      top_r           vin
    MTPL  p  20    4     4   top_l           mirror       vin             vin
    MTPR  p  20    4     4   top_r           mirror       vin             vin
    MBCN  p  2.5   2     1   bias_cn         ibias_n      vin             vin
    MDCN  n  0.5   18    1   bias_cn         bias_cn      vss             vss
    MBCP  n  1     10    1   bias_cp         ibias_p      vss             vss
    MDCP  p  0.5   6     1   bias_cp         bias_cp      vin             vin
    MSD   n  40    4     8   sense           sense        vss             vss
    MSN   n  40    4     8   sense_p         sense        vss             vss
    MSP   p  80    2     16  sense_p         sense_p      vin             vin
    MPU   p  40    0.45  8   gate            pullup_g     vin             vin
    MRT   p  15    2     3   release_s       ibias_n      vin             vin
    MRI   p  5     4     1   pullup_g        ref          release_s       release_s
    MRK   n  4     10    2   pullup_g        ibias_p      vss             vss
    MHP   p  1     1     1   pullup_n        pullup_g     vin             vin
    MHN   n  1     1     1   pullup_n        pullup_g     vss             vss
    MHK   n  1     10    1   pullup_g        ibias_p      hold            vss
    MHS   n  1     0.45  1   hold            pullup_n     vss             vss
    MKS   n  2     0.45  1   pullup_g        bias_absent  vss             vss
    MAP   p  0.3   40    1   bias_absent     ibias_p      vin             vin
    MAN   n  2     1     1   bias_absent     ibias_p      vss             vss
    MOT   p  30    2     6   over_tail       ibias_n      vin             vin
    MOA   p  18    2     9   over_a          fb           over_tail       over_tail
    MOB   p  16    2     8   over_b          ref          over_tail       over_tail
    MODA  n  1     8     1   over_a          over_a       vss             vss
    MOCA  n  1     8     1   over_a          over_b       vss             vss
    MODB  n  1     8     1   over_b          over_b       vss             vss
    MOCB  n  1     8     1   over_b          over_a       vss             vss
    MOX   n  8     1     4   over_g          over_b       vss             vss
    MOK   p  60    2     12  over_g          ibias_n      vin             vin
    MOP   p  2     3     1   pull_h          over_g       vin             vin
    MOPS  p  4     0.45  1   gate            range_l      pull_h          vin
    MOPL  p  2     8     1   gate            over_g       vin             vin
}

# pull-up gate capacitor: top plate, bottom plate, side (um)
set capacitor {C6 pullup_g vss 12}

# --------------------------------------------------------------------------
# Rows, top to bottom
# --------------------------------------------------------------------------
# Each row is one tie ring around its units. A unit is DEVICE:FINGERS, or
# dummy:DEVICE:FINGERS for a dummy with that device's finger size and every
# terminal on the ring's net. Rows of the same kind and well net that
# follow each other sit 1 um apart and share one NWell.

set rows {
    {p vin {dummy:MT3:1 MT3:3 MT1:3 MT3:3 MT2:3 MT3:3 MPB:3 MT3:3 MT2:3 MT3:3 MT1:3 MT3:3 dummy:MT3:1}}
    {p vin {dummy:MT3:1 MT1:3 MT3:3 MT2:3 MT3:3 MT1:3 MRT:3 MT1:3 MT3:3 MT2:3 MT3:3 MT2:3 dummy:MT3:1}}
    {p vin {dummy:MSP:1 MSP:4 MTS:4 MTS:4 MSP:4 MSP:4 MTS:4 MTS:4 MSP:4 dummy:MSP:1 MOT:6 MBCN:1}}
    {p vin {dummy:MTPL:1 MTPL:1 MTPR:1 MTPL:1 MTPR:1 MTPR:1 MTPL:1 MTPR:1 MTPL:1 dummy:MTPL:1 MDCP:1}}
    {p vin {dummy:MCPL:1 MCPL:2 MCPR:2 MCPL:2 MCPR:2 MCPR:2 MCPL:2 MCPR:2 MCPL:2 dummy:MCPL:1}}
    {p vin {MSWT:8 MSWB:8 MPU:8 MOP:1 MOPS:1 MOPL:1 MHP:1 MAP:1 MOK:12}}
    {p tail {dummy:M1:1 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 dummy:M1:1}}
    {p tail {dummy:M1:1 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 dummy:M1:1}}
    {p over_tail {dummy:MOA:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 MOB:1 MOA:1 dummy:MOA:1}}
    {p release_s {MRI:1}}
    {n vss {dummy:MODA:1 MODA:1 MOCA:1 MOCB:1 MODB:1 dummy:MODA:1 MOX:4}}
    {n vss {dummy:MS1L:1 MS1L:5 MS1R:5 MS1L:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS1R:5 MS1L:5 MS1R:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS2L:5 MS2R:5 MS2L:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS2R:5 MS2L:5 MS2R:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS3L:5 MS3R:5 MS3L:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS3R:5 MS3L:5 MS3R:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS3L:5 MS3R:5 MS3L:5 dummy:MS1L:1}}
    {n vss {dummy:MS1L:1 MS3R:5 MS3L:5 MS3R:5 dummy:MS1L:1}}
    {n vss {dummy:MSD:1 MSD:2 MSN:2 MSSL:2 MSSR:2 MSSR:2 MSSL:2 MSN:2 MSD:2 dummy:MSD:1}}
    {n vss {dummy:MSD:1 MSD:2 MSN:2 MSSL:2 MSSR:2 MSSR:2 MSSL:2 MSN:2 MSD:2 dummy:MSD:1}}
    {n vss {dummy:MCNL:1 MCNL:1 MCNR:1 MCNL:1 MCNR:1 MCNR:1 MCNL:1 MCNR:1 MCNL:1 dummy:MCNL:1 MSWL:4 MSWR:4 MSBL:4 MSBR:4}}
    {n vss {MNB:3 MRK:2 MHK:1 MBCP:1 MDCN:1 MKS:1 MAN:1 MHN:1 MHS:1}}
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc fail {message} {
    puts stderr "error_amplifier: $message"
    exit 1
}

# The kit's generator clamps sizes without an error, so every requested
# size is compared with what the generated cell recorded.
proc place {inst device x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    set made [cellname property [instance list celldef] parameters]
    foreach key {w l nf} {
        if {![dict exists $args $key]} continue
        set asked [dict get $args $key]
        set got [dict get $made $key]
        if {abs($asked - $got) > 1e-6} {
            fail "$inst $key $asked became $got"
        }
    }
    set bbox [box values]
    select clear
    return [list $bbox $made]
}

proc trunk {net} {
    global trunks
    if {![dict exists $trunks $net]} {
        dict set trunks $net [expr {[dict size $trunks] * 2.0}]
    }
    return [dict get $trunks $net]
}

proc ring {kind x1 y1 x2 y2} {
    set band 0.6
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] \
        [list [expr {$x2 - $band}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect metal1 $a $b $c $d
        rect ${kind}d $a $b $c $d
        rect ${kind}c [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# a ring's side tied up to the Metal3 strap that crosses it
proc tie {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 1.05}] [expr {$y + 0.25}]
    rect via2 [expr {$x + 0.6}] [expr {$y - 0.15}] [expr {$x + 0.9}] [expr {$y + 0.15}]
}

# --------------------------------------------------------------------------
# Device table checks
# --------------------------------------------------------------------------

set table {}
foreach {name kind w l ng drain gate source body} $devices {
    dict set table $name [dict create kind $kind w $w l $l ng $ng \
        drain $drain gate $gate source $source body $body fingers 0 drawn_w 0.0]
}

proc unit_of {token well} {
    global table
    set parts [split $token :]
    if {[lindex $parts 0] eq "dummy"} {
        lassign $parts - name fingers
        set dummy 1
    } else {
        lassign $parts name fingers
        set dummy 0
    }
    if {![dict exists $table $name]} { fail "unit $token names no device" }
    set device [dict get $table $name]
    set finger_w [expr {[dict get $device w] / double([dict get $device ng])}]
    if {$dummy} {
        set nets [list $well $well $well]
    } else {
        if {[dict get $device body] ne $well} {
            fail "$name has body [dict get $device body] but sits in a $well ring"
        }
        set nets [list [dict get $device drain] [dict get $device gate] [dict get $device source]]
    }
    return [dict create name $name dummy $dummy fingers $fingers kind [dict get $device kind] \
        w $finger_w l [dict get $device l] drain [lindex $nets 0] gate [lindex $nets 1] \
        source [lindex $nets 2]]
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# Sources sit on even contact columns and drains on odd ones. Each row's
# gate nets get Metal3 straps above it and its source and drain nets
# straps below it; every strap runs right to its net's Metal4 trunk.

set trunks {}
set straps {}
set cursor 0.0
set count 0
set previous ""

foreach spec $rows {
    lassign $spec kind well tokens
    if {$count > 0} {
        set cursor [expr {$previous eq "$kind $well" ? $ring_y1 - 1.0 : $ring_y1 - 4.7}]
    }
    set units {}
    foreach token $tokens { lappend units [unit_of $token $well] }

    # strap nets
    set gate_nets {}
    set channel_nets [list $well]
    set widest 0.0
    foreach unit $units {
        if {[lsearch -exact $gate_nets [dict get $unit gate]] < 0} {
            lappend gate_nets [dict get $unit gate]
        }
        foreach key {source drain} {
            set net [dict get $unit $key]
            if {[lsearch -exact $channel_nets $net] < 0} { lappend channel_nets $net }
        }
        set widest [expr {max($widest, [dict get $unit w])}]
    }

    # vertical plan, all gates on one line
    set ring_y2 $cursor
    set first_gate_strap [expr {$ring_y2 - 2.1}]
    set last_gate_strap [expr {$first_gate_strap - ([llength $gate_nets] - 1) * 1.0}]
    set gate_y [expr {$last_gate_strap - 1.6}]
    set lowest [expr {$gate_y - 0.22 - $widest}]
    set first_channel [expr {$lowest - 1.0}]
    set last_channel [expr {$first_channel - ([llength $channel_nets] - 1) * 1.0}]
    set ring_y1 [expr {$last_channel - 1.6}]

    set levels {}
    foreach net $gate_nets i [lsearch -all $gate_nets *] {
        dict set levels gate:$net [expr {$first_gate_strap - $i * 1.0}]
    }
    foreach net $channel_nets i [lsearch -all $channel_nets *] {
        dict set levels $net [expr {$first_channel - $i * 1.0}]
    }

    # units left to right
    set x 0.0
    set margin [expr {$kind eq "p" ? 0.62 : 0.18}]
    set model [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set gap [expr {$kind eq "p" ? 0.3 : 1.0}]
    foreach unit $units {
        incr count
        set name [dict get $unit name]
        set inst [expr {[dict get $unit dummy] ? "dummy_$count" : "${name}_$count"}]
        set w [dict get $unit w]
        set l [dict get $unit l]
        set nf [dict get $unit fingers]
        set bottom [expr {$gate_y - 0.22 - $w}]
        lassign [place $inst $model $x [expr {$bottom - $margin}] \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0] bbox made
        lassign $bbox x1 y1 x2 y2
        if {![dict get $unit dummy]} {
            dict set table $name fingers [expr {[dict get $table $name fingers] + $nf}]
            dict set table $name drawn_w \
                [expr {[dict get $table $name drawn_w] + [dict get $made w] * [dict get $made nf]}]
        }

        # contact columns down to their straps
        set pitch [expr {$l + 0.38}]
        set centre [expr {($x1 + $x2) / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set column [expr {$centre + ($i - $nf / 2.0) * $pitch}]
            set net [dict get $unit [expr {$i % 2 ? "drain" : "source"}]]
            set y [dict get $levels $net]
            rect metal2 [expr {$column - 0.1}] [expr {$y - 0.2}] [expr {$column + 0.1}] [expr {$bottom + 0.2}]
            rect via2 [expr {$column - 0.1}] [expr {$y - 0.15}] [expr {$column + 0.1}] [expr {$y + 0.15}]
            # a narrow finger's contact column is under the Metal1 area rule
            if {$w < 1.0} {
                rect metal1 [expr {$column - 0.1}] [expr {$bottom - 0.4}] [expr {$column + 0.1}] [expr {$bottom + 0.1}]
            }
        }

        # gate pads joined above the fingers, then up to the gate strap
        set first_column [expr {$centre - $nf / 2.0 * $pitch}]
        for {set i 0} {$i < $nf} {incr i} {
            set left [expr {$first_column + $i * $pitch + 0.3}]
            set right [expr {$first_column + ($i + 1) * $pitch - 0.3}]
            rect metal2 $left [expr {$gate_y - 0.1}] $right [expr {$gate_y + 0.6}]
        }
        set last_column [expr {$first_column + $nf * $pitch}]
        rect metal2 [expr {$first_column + 0.3}] [expr {$gate_y + 0.5}] [expr {$last_column - 0.3}] [expr {$gate_y + 1.0}]
        set y [dict get $levels gate:[dict get $unit gate]]
        rect metal2 [expr {$centre - 0.1}] [expr {$gate_y + 0.5}] [expr {$centre + 0.1}] [expr {$y + 0.2}]
        rect via2 [expr {$centre - 0.1}] [expr {$y - 0.15}] [expr {$centre + 0.1}] [expr {$y + 0.15}]

        set x [expr {$x2 + $gap}]
    }

    # tie ring and well
    set ring_x1 -2.2
    set ring_x2 [expr {$x - $gap + 1.6}]
    set tap [expr {$kind eq "p" ? "hvns" : "hvps"}]
    ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2
    tie [expr {$ring_x2 - 0.3}] [dict get $levels $well]
    if {$kind eq "p"} {
        set top [expr {$previous eq "$kind $well" ? $ring_y2 + 1.0 : $ring_y2 + 0.7}]
        rect nwell [expr {$ring_x1 - 0.7}] [expr {$ring_y1 - 0.7}] [expr {$ring_x2 + 0.7}] $top
    }

    foreach {key y} $levels {
        set net [lindex [split $key :] end]
        lappend straps [list $net $y [expr {$ring_x1 + 1.5}] [expr {$ring_x2 + 1.0}]]
    }
    set previous "$kind $well"
}
set floor $ring_y1

# --------------------------------------------------------------------------
# Read-back totals
# --------------------------------------------------------------------------

dict for {name device} $table {
    dict with device {
        if {$fingers != $ng} { fail "$name drawn with $fingers fingers, not $ng" }
        if {abs($drawn_w - $w) > 1e-3} { fail "$name drawn $drawn_w um wide, not $w" }
        puts "drawn $name $kind w=$drawn_w l=$l fingers=$fingers"
    }
}

# --------------------------------------------------------------------------
# Trunks, straps and ports
# --------------------------------------------------------------------------
# The Metal4 trunks run over the rows from the left, port trunks first, so
# a strap reaches past its row's ring only where its trunk lies further
# right.

foreach net {vin vss ref fb gate ibias_n ibias_p sense range_h range_l boost_h boost_l} {
    trunk $net
}
set field_x 0.0
set reach {}
foreach strap $straps {
    lassign $strap net y x1 x2
    set t [expr {$field_x + [trunk $net]}]
    rect metal3 $x1 [expr {$y - 0.25}] [expr {max($x2, $t + 0.5)}] [expr {$y + 0.25}]
    rect via3 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.15}] [expr {$y + 0.15}]
}

# --------------------------------------------------------------------------
# Pull-up gate capacitor, below the rows
# --------------------------------------------------------------------------
# The bottom plate reaches its trunk through a Metal5 tab below the MIM,
# and the top plate climbs to TopMetal2 and comes down beside the cap.

lassign $capacitor cap_name cap_top cap_bottom cap_side
set cap_y [expr {$floor - 8.0 - $cap_side}]
lassign [place $cap_name cap_cmim $field_x $cap_y w $cap_side l $cap_side] cap_box
lassign $cap_box cx1 cy1 cx2 cy2
set cap_cx [expr {($cx1 + $cx2) / 2.0}]
set cap_cy [expr {($cy1 + $cy2) / 2.0}]

set t [expr {$field_x + [trunk $cap_bottom]}]
set tab_y [expr {$cy1 - 2.0}]
rect metal5 [expr {$t - 1.0}] [expr {$tab_y - 1.0}] [expr {$t + 1.0}] [expr {$cy1 + 0.5}]
rect via4 [expr {$t - 0.25}] [expr {$tab_y - 0.25}] [expr {$t + 0.25}] [expr {$tab_y + 0.25}]
dict set reach $cap_bottom [expr {$tab_y - 1.0}]

set t [expr {$field_x + [trunk $cap_top]}]
if {$t < $cx2 + 2.0} { fail "the $cap_top trunk runs over $cap_name" }
set y $cap_cy
rect via6 [expr {$cap_cx - 1.5}] [expr {$y - 1.5}] [expr {$cap_cx + 1.5}] [expr {$y + 1.5}]
rect via4 [expr {$t - 0.25}] [expr {$y - 0.25}] [expr {$t + 0.25}] [expr {$y + 0.25}]
rect metal5 [expr {$t - 0.5}] [expr {$y - 0.5}] [expr {$t + 1.5}] [expr {$y + 0.5}]
rect via5 [expr {$t + 0.55}] [expr {$y - 0.45}] [expr {$t + 1.45}] [expr {$y + 0.45}]
rect metal6 $t [expr {$y - 1.5}] [expr {$t + 5.0}] [expr {$y + 1.5}]
rect via6 [expr {$t + 2.5}] [expr {$y - 1.0}] [expr {$t + 4.5}] [expr {$y + 1.0}]
rect metal7 [expr {$cap_cx - 2.0}] [expr {$y - 2.0}] [expr {$t + 5.0}] [expr {$y + 2.0}]
dict set reach $cap_top [expr {$y - 1.0}]

# Inner nets keep their trunks between their own straps, because a trunk
# over the whole height couples every neighbour into nets that swing rail
# to rail (over_g).
set ports {vin vss ref fb gate ibias_n ibias_p sense range_h range_l boost_h boost_l}
set span {}
foreach strap $straps {
    lassign $strap net y
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
set top 1.0
dict for {net offset} $trunks {
    set t [expr {$field_x + $offset}]
    if {[lsearch -exact $ports $net] >= 0} {
        set bottom [expr {[dict exists $reach $net] ? [dict get $reach $net] : $floor - 1.0}]
        set high $top
    } else {
        lassign [dict get $span $net] low high
        set bottom [expr {[dict exists $reach $net] ? min([dict get $reach $net], $low) : $low}]
        set bottom [expr {$bottom - 0.5}]
        set high [expr {$high + 0.5}]
    }
    rect metal4 [expr {$t - 0.5}] $bottom [expr {$t + 0.5}] $high
}
foreach net $ports number {1 2 3 4 5 6 7 8 9 10 11 12} {
    set t [expr {$field_x + [trunk $net]}]
    box values [expr {$t - 0.5}] [expr {$top - 1.0}] [expr {$t + 0.5}] $top
    label $net c metal4
    port make $number
}

select top cell
writeall force
quit -noprompt
