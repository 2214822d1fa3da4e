# ==========================================================================
# error_amplifier.tcl  folded-cascode error amplifier layout
# ==========================================================================

drc off
cellname rename (UNNAMED) error_amplifier

# Magic extracts no well junction, so the wells bench adds them from this list
set well_list [open error_amplifier.wells w]

# --------------------------------------------------------------------------
# Devices, as in the schematic
# --------------------------------------------------------------------------
# name  kind  W (um)  L (um)  ng  drain  gate  source  body

set devices {
    MPB   p  15   2     3   ibias_n         ibias_n      vin             vin
    MBCN  p  2.5  2     1   bias_cn         ibias_n      vin             vin
    MDCN  n  0.5  18    1   bias_cn         bias_cn      vss             vss
    MDCP  p  0.5  6     1   bias_cp         bias_cp      vin             vin
    MBCP  n  1    10    1   bias_cp         ibias_p      vss             vss
    MNB   n  6    10    3   ibias_p         ibias_p      vss             vss
    MSD   n  40   4     8   sense           sense        vss             vss
    MSN   n  40   4     8   sense_p         sense        vss             vss
    MSP   p  80   2     16  sense_p         sense_p      vin             vin
    MTPL  p  20   4     4   top_l           mirror       vin             vin
    MCPL  p  40   1     8   mirror          bias_cp      top_l           vin
    MCNL  n  20   1     4   mirror          bias_cn      fold_l          vss
    MTPR  p  20   4     4   top_r           mirror       vin             vin
    MCPR  p  40   1     8   gate            bias_cp      top_r           vin
    MCNR  n  20   1     4   gate            bias_cn      fold_r          vss
    MTS   p  80   2     16  tail            sense_p      vin             vin
    MT1   p  75   2     15  tail            ibias_n      vin             vin
    MSWT  p  40   0.45  8   tail_switch     range_l      vin             vin
    MT2   p  75   2     15  tail            ibias_n      tail_switch     vin
    MSWB  p  40   0.45  8   boost_switch    boost_l      vin             vin
    MT3   p  150  2     30  tail            ibias_n      boost_switch    vin
    M1    p  200  2     40  fold_l          fb           tail            tail
    M2    p  200  2     40  fold_r          ref          tail            tail
    MS1L  n  30   10    15  fold_l          ibias_p      vss             vss
    MS2L  n  30   10    15  fold_l          ibias_p      sink_switch_l   vss
    MSWL  n  16   0.45  4   sink_switch_l   range_h      vss             vss
    MS3L  n  60   10    30  fold_l          ibias_p      boost_switch_l  vss
    MSBL  n  16   0.45  4   boost_switch_l  boost_h      vss             vss
    MSSL  n  40   4     8   fold_l          sense        vss             vss
    MS1R  n  30   10    15  fold_r          ibias_p      vss             vss
    MS2R  n  30   10    15  fold_r          ibias_p      sink_switch_r   vss
    MSWR  n  16   0.45  4   sink_switch_r   range_h      vss             vss
    MS3R  n  60   10    30  fold_r          ibias_p      boost_switch_r  vss
    MSBR  n  16   0.45  4   boost_switch_r  boost_h      vss             vss
    MSSR  n  40   4     8   fold_r          sense        vss             vss
    MPU   p  40   0.45  8   gate            pullup_g     vin             vin
    MRT   p  15   2     3   release_s       ibias_n      vin             vin
    MRI   p  5    4     1   pullup_g        ref          release_s       release_s
    MRK   n  3    10    2   pullup_g        ibias_p      vss             vss
    MKS   n  2    0.45  1   pullup_g        bias_absent  vss             vss
    MHP   p  1    1     1   pullup_n        pullup_g     vin             vin
    MHN   n  1    1     1   pullup_n        pullup_g     vss             vss
    MHK   n  2    10    1   pullup_g        ibias_p      hold            vss
    MHS   n  1    0.45  1   hold            pullup_n     vss             vss
    MAP   p  0.3  40    1   bias_absent     ibias_p      vin             vin
    MAN   n  2    1     1   bias_absent     ibias_p      vss             vss
    MOT   p  15   2     3   over_tail       ibias_n      vin             vin
    MOA   p  18   2     9   over_a          fb           over_tail       over_tail
    MOB   p  18   2     9   over_b          ref          over_tail       over_tail
    MODA  n  2    4     1   over_a          over_a       vss             vss
    MOSA  n  3    10    3   over_a          ibias_p      vss             vss
    MOSB  n  3    10    3   over_b          ibias_p      vss             vss
    MODB  n  2    4     1   over_b          over_b       vss             vss
    MOX   n  16   4     8   over_g          over_b       vss             vss
    MOK   p  7.5  2     1   over_g          ibias_n      vin             vin
    MDB   p  1.5  2     1   dv              ibias_n      vin             vin
    MDD   n  1    0.5   1   dv              dv           vss             vss
    MDM   n  5    0.5   5   dm              dv           vss             vss
    MDS   p  15   2     3   dm              ibias_n      vin             vin
    MDP   p  2    0.5   1   dm              dm           vin             vin
    MDQ   p  20   0.5   4   dq              dm           vin             vin
    MDW   p  2    0.45  1   gate            over_g       dq              vin
    MUB   p  7.5  2     3   du              ibias_n      vin             vin
    MUD   n  2    2     1   du              du           vss             vss
    MUM   n  12   2     6   um              du           vss             vss
    MUS   p  35   2     7   um              ibias_n      usup            vin
    MUSV  p  4    0.45  1   usup            range_l      vin             vin
    MUP   n  2    0.5   1   um              um           vss             vss
    MUQ   n  30   0.5   6   gate            um           uq              vss
    MUSW  n  8    0.45  2   uq              range_h      vss             vss
    MURB  p  1.5  2     1   uc2             ibias_n      vin             vin
    MUR2  n  1    0.5   1   uc2             uc2          uc1             vss
    MUR1  n  1    0.5   1   uc1             uc1          vss             vss
    MUC   n  1    2     1   vin             uc2          du              vss
    MDQH  p  80   0.5   16  dq              dm           dqs             vin
    MDSW  p  16   0.45  4   dqs             range_l      vin             vin
}

# --------------------------------------------------------------------------
# Capacitors, as in the schematic
# --------------------------------------------------------------------------
# name  top plate  bottom plate  side (um)

set capacitors {
    C6   pullup_g  vss   12
    CF   du        vin   20
    CU   du        vout  27.86
    CU2  du        vout  27.86
    CD2  dv        vout  27.86
    CD1  dv        vout  27.86
}

# --------------------------------------------------------------------------
# Rows, top to bottom
# --------------------------------------------------------------------------
# A row is KIND WELL PLACE UNITS, then optionally the order of its straps
# above the units (gates) and below them (sources and drains), top first.
# Nets left out of an order follow in the order they are met, a dash keeps
# a level empty, and a net named twice gets a second strap as a shield.
# Contacts on the well net go straight to the ring's rails.
#
# Each row is one tie ring around its units. A unit is DEVICE:FINGERS, or
# dummy:DEVICE:FINGERS for a dummy with that device's finger size and every
# terminal on the ring's net. Rows of the same kind and well net that
# follow each other sit 1 um apart and share one NWell. Main rows start at
# the left edge under the trunk field. Input rows stand right of the field,
# against the input channel, so that no trunk runs over them.

set rows {
    {p vin       main  {dummy:MTPL:1 MTPL:1 MTPR:1 MTPL:1 MTPR:1 MTPR:1 MTPL:1 MTPR:1 MTPL:1 dummy:MTPL:1 MDCP:1}}
    {p vin       main  {dummy:MCPL:1 MCPL:2 MCPR:2 MCPL:2 MCPR:2 MCPR:2 MCPL:2 MCPR:2 MCPL:2 dummy:MCPL:1}}
    {p vin       main  {MSWT:8 MSWB:8 MPU:8 MHP:1 MAP:1}}
    {p vin       main  {dummy:MT3:1 MT3:3 MT1:3 MT3:3 MT2:3 MT3:3 MPB:3 MT3:3 MT2:3 MT3:3 MT1:3 MT3:3 dummy:MT3:1}}
    {p vin       main  {dummy:MT3:1 MT1:3 MT3:3 MT2:3 MT3:3 MT1:3 MRT:3 MT1:3 MT3:3 MT2:3 MT3:3 MT2:3 dummy:MT3:1}}
    {p vin       main  {dummy:MSP:1 MSP:4 MTS:4 MTS:4 MSP:4 MSP:4 MTS:4 MTS:4 MSP:4 dummy:MSP:1 MBCN:1}}
    {p release_s input {MRI:1}}
    {p vin       main  {MOT:3 MOK:1}}
    {p vin       main  {MDB:1 MDS:3 MUB:3 MUS:7 MURB:1 MUSV:1}}
    {p vin       main  {dummy:MDQ:1 MDQ:1 MDQH:4 MDQ:1 MDQH:4 MDP:1 MDQH:4 MDQ:1 MDQH:4 MDQ:1 dummy:MDQ:1 MDSW:4 MDW:1}}
    {p over_tail input {dummy:MOA:1 MOA:1 MOB:1 MOA:1 MOB:1 MOB:1 MOA:1 MOA:1 MOB:1 MOB:1 dummy:MOA:1 MOA:1 MOB:1 MOA:1 MOA:1 MOB:1 MOB:1 MOA:1 MOA:1 MOB:1 dummy:MOA:1}
        {fb - - ref}}
    {p tail      input {dummy:M1:1 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 dummy:M1:1}
        {fb - - ref} {fold_l - - fold_r}}
    {p tail      input {dummy:M1:1 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 M2:4 M1:4 dummy:M1:1}
        {ref - - fb} {fold_r - - fold_l}}
    {n vss       main  {dummy:MCNL:1 MCNL:1 MCNR:1 MCNL:1 MCNR:1 MCNR:1 MCNL:1 MCNR:1 MCNL:1 dummy:MCNL:1 MSWL:4 MSWR:4 MSBL:4 MSBR:4}
        {} {fold_l - - fold_r - gate - mirror}}
    {n vss       main  {dummy:MOSA:1 MOSA:1 MOSB:1 MOSB:1 dummy:MOSA:1 MOSA:1 MOSA:1 MOSB:1 dummy:MOSA:1 dummy:MODA:1 MODA:1 MODB:1 dummy:MODA:1 MOX:8}}
    {n vss       main  {dummy:MDM:1 MDM:2 MDD:1 MDM:3 dummy:MDM:1 dummy:MUM:1 MUM:3 MUD:1 MUM:3 dummy:MUM:1 MUR1:1 MUR2:1 MUC:1}}
    {n vss       main  {dummy:MUQ:1 MUQ:3 MUP:1 MUQ:3 dummy:MUQ:1 MUSW:2}}
    {n vss       main  {dummy:MS1L:1 MS1L:5 MS1R:5 MS1L:5 dummy:MS1L:1} {} {fold_l - - fold_r -}}
    {n vss       main  {dummy:MS1L:1 MS1R:5 MS1L:5 MS1R:5 dummy:MS1L:1} {} {fold_r - - fold_l -}}
    {n vss       main  {dummy:MS1L:1 MS2L:5 MS2R:5 MS2L:5 dummy:MS1L:1} {} {fold_l - - fold_r -}}
    {n vss       main  {dummy:MS1L:1 MS2R:5 MS2L:5 MS2R:5 dummy:MS1L:1} {} {fold_r - - fold_l -}}
    {n vss       main  {dummy:MS1L:1 MS3L:5 MS3R:5 MS3L:5 dummy:MS1L:1} {} {fold_l - - fold_r -}}
    {n vss       main  {dummy:MS1L:1 MS3R:5 MS3L:5 MS3R:5 dummy:MS1L:1} {} {fold_r - - fold_l -}}
    {n vss       main  {dummy:MS1L:1 MS3L:5 MS3R:5 MS3L:5 dummy:MS1L:1} {} {fold_l - - fold_r -}}
    {n vss       main  {dummy:MS1L:1 MS3R:5 MS3L:5 MS3R:5 dummy:MS1L:1} {} {fold_r - - fold_l -}}
    {n vss       main  {dummy:MSD:1 MSD:2 MSN:2 MSSL:2 MSSR:2 MSSR:2 MSSL:2 MSN:2 MSD:2 dummy:MSD:1} {} {fold_l - - fold_r -}}
    {n vss       main  {dummy:MSD:1 MSD:2 MSN:2 MSSL:2 MSSR:2 MSSR:2 MSSL:2 MSN:2 MSD:2 dummy:MSD:1} {} {fold_r - - fold_l -}}
    {n vss       main  {MNB:3 MRK:2 MHK:1 MBCP:1 MDCN:1 MKS:1 MAN:1 MHN:1 MHS:1}}
}

# --------------------------------------------------------------------------
# Trunk order, left to right
# --------------------------------------------------------------------------
# The field holds the Metal4 trunks over the main rows. The input channel
# at the right holds fb and ref on either side of a ground shield, with
# nothing else beside them on their way down to the pair. Nets that leave
# the input rows sit at the field's right end. A net named again is a
# shield and runs as far as its neighbours. Nets not listed here are added
# at the field's right end, and listed nets that no row uses are skipped.

set field {
    gate vin over_g ibias_n range_l boost_l tail_switch boost_switch top_l
    top_r mirror bias_cp bias_cn sense_p sense ibias_p range_h boost_h
    pullup_n bias_absent du vout um uc2 uc1 dm dv sink_switch_l
    sink_switch_r boost_switch_l boost_switch_r vss fold_l vss fold_r vss
    tail pullup_g release_s
    over_tail over_b over_a
}
set channel {fb vss ref}
set ports   {vin vss ref fb gate ibias_n ibias_p sense range_h range_l boost_h boost_l vout}

set field_pitch   2.0
set channel_pitch 3.0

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
    set definition [instance list celldef]
    set made [cellname property $definition parameters]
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

    # The generator names a cell by a weak hash of its parameters and draws
    # over any cell already holding that name, so each one is renamed after
    # its instance before the next is made.
    cellname rename $definition ${device}_$inst
    return [list $bbox $made]
}

# Width of a generated MOS cell, used to stand input rows against the
# channel before they are placed. Every input unit is checked against it.
proc unit_width {kind l nf} {
    expr {$nf * ($l + 0.38) + ($kind eq "p" ? 1.54 : 0.84)}
}

proc row_width {kind units} {
    set gap [expr {$kind eq "p" ? 0.3 : 1.0}]
    set width [expr {-$gap}]
    foreach unit $units {
        set width [expr {$width + [unit_width $kind [dict get $unit l] [dict get $unit fingers]] + $gap}]
    }
    return $width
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

# Metal3 rail over a ring's band, tied down with cuts along its length
proc rail {x1 y x2} {
    rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
}

# a Metal2 riser landing on a Metal3 strap through two cuts
proc drop {x y} {
    rect via2 [expr {$x - 0.35}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
}

# a strap landing on its trunk through four cuts
proc land {t y} {
    rect metal3 [expr {$t - 0.5}] [expr {$y - 0.47}] [expr {$t + 0.5}] [expr {$y + 0.47}]
    rect via3 [expr {$t - 0.4}] [expr {$y - 0.4}] [expr {$t + 0.4}] [expr {$y + 0.4}]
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

# Listed nets come first where the row has them, then the rest as met. A
# dash keeps a level empty, and the well net listed is a shield.
proc arrange {nets order well} {
    set levels {}
    foreach net $order {
        if {$net eq "-" || $net eq $well || [lsearch -exact $nets $net] >= 0} { lappend levels $net }
    }
    foreach net $nets {
        if {[lsearch -exact $levels $net] < 0} { lappend levels $net }
    }
    return $levels
}

# Gate and channel strap levels of a row, top first in each. Contacts on
# the well net go to the ring's rails and need no level.
proc row_levels {units well above below} {
    set gate_nets {}
    set channel_nets {}
    foreach unit $units {
        set net [dict get $unit gate]
        if {$net ne $well && [lsearch -exact $gate_nets $net] < 0} { lappend gate_nets $net }
        foreach key {source drain} {
            set net [dict get $unit $key]
            if {$net ne $well && [lsearch -exact $channel_nets $net] < 0} { lappend channel_nets $net }
        }
    }
    return [list [arrange $gate_nets $above $well] [arrange $channel_nets $below $well]]
}

# --------------------------------------------------------------------------
# Trunk positions
# --------------------------------------------------------------------------
# A net gets a trunk when it is a port or has more than one strap level,
# so a diode whose net stays in one row still has its gate strap joined.

set rows_of {}
set column_width 0.0
foreach spec $rows {
    lassign $spec kind well where tokens above below
    set units {}
    foreach token $tokens { lappend units [unit_of $token $well] }
    lassign [row_levels $units $well $above $below] gate_levels channel_levels
    foreach net [lsort -unique $gate_levels] {
        if {$net ne "-"} { dict lappend rows_of $net gate:$spec }
    }
    foreach net [lsort -unique [concat $channel_levels $well]] {
        if {$net ne "-"} { dict lappend rows_of $net $spec }
    }
    if {$where eq "input"} {
        set column_width [expr {max($column_width, [row_width $kind $units])}]
    }
}
foreach {name top bottom side} $capacitors {
    dict set cap_table $name [dict create top $top bottom $bottom side $side]
    foreach net [list $top $bottom] { dict lappend rows_of $net $name }
}

proc wants_trunk {net} {
    global rows_of ports
    expr {[lsearch -exact $ports $net] >= 0 || \
        ([dict exists $rows_of $net] && [llength [dict get $rows_of $net]] > 1)}
}

set order {}
foreach net $field {
    if {[wants_trunk $net]} { lappend order $net }
}
dict for {net -} $rows_of {
    if {[lsearch -exact $order $net] < 0 && [lsearch -exact $channel $net] < 0 && [wants_trunk $net]} {
        lappend order $net
    }
}

# trunks as {net x group}, in drawing order
set trunks {}
set x 0.0
foreach net $order {
    lappend trunks [list $net $x field]
    set x [expr {$x + $field_pitch}]
}
set field_right [expr {$x - $field_pitch + 0.5}]
set column_left [expr {$field_right + 1.0 + 2.9}]
set column_right [expr {$column_left + $column_width}]
set x [expr {$column_right + 4.0}]
foreach net $channel {
    lappend trunks [list $net $x channel]
    set x [expr {$x + $channel_pitch}]
}

proc trunks_of {net} {
    global trunks
    set xs {}
    foreach trunk $trunks {
        lassign $trunk name x
        if {$name eq $net} { lappend xs $x }
    }
    return $xs
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------
# Sources sit on even contact columns and drains on odd ones. Each row's
# gate nets get Metal3 straps above it and its source and drain nets
# straps below it, and the ring's top and bottom bands carry rails of its
# well net. Straps run from their contacts to their net's nearest trunk.

set straps {}
set cursor 0.0
set count 0
set previous ""
set first_n_rail ""

foreach spec $rows {
    lassign $spec kind well where tokens above below
    if {$count > 0} {
        set cursor [expr {$previous eq "$kind $well" ? $ring_y1 - 1.0 : $ring_y1 - 4.7}]
    }
    set units {}
    foreach token $tokens { lappend units [unit_of $token $well] }
    lassign [row_levels $units $well $above $below] gate_levels channel_levels
    set widest 0.0
    foreach unit $units { set widest [expr {max($widest, [dict get $unit w])}] }

    # vertical plan, all gates on one line
    set ring_y2 $cursor
    set first_gate_strap [expr {$ring_y2 - 2.1}]
    set last_gate_strap [expr {$first_gate_strap - ([llength $gate_levels] - 1) * 1.0}]
    set gate_y [expr {$last_gate_strap - 1.6}]
    set lowest [expr {$gate_y - 0.22 - $widest}]
    set first_channel [expr {$lowest - 1.0}]
    set last_channel [expr {$first_channel - ([llength $channel_levels] - 1) * 1.0}]
    set ring_y1 [expr {$last_channel - 1.6}]

    set top_rail [expr {$ring_y2 - 0.3}]
    set bottom_rail [expr {$ring_y1 + 0.3}]

    # the first strap of a net takes its contacts, and every strap is kept
    set levels [dict create gate:$well $top_rail $well $bottom_rail]
    set row_straps {}
    foreach net $gate_levels i [lsearch -all $gate_levels *] {
        set y [expr {$first_gate_strap - $i * 1.0}]
        if {$net eq "-"} continue
        if {![dict exists $levels gate:$net]} { dict set levels gate:$net $y }
        lappend row_straps [list gate:$net $y]
    }
    foreach net $channel_levels i [lsearch -all $channel_levels *] {
        set y [expr {$first_channel - $i * 1.0}]
        if {$net eq "-"} continue
        if {![dict exists $levels $net]} { dict set levels $net $y }
        lappend row_straps [list $net $y]
    }
    set reach {}

    # units left to right
    set margin [expr {$kind eq "p" ? 0.62 : 0.18}]
    set model [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set gap [expr {$kind eq "p" ? 0.3 : 1.0}]
    set x [expr {$where eq "input" ? $column_right - [row_width $kind $units] : 0.0}]
    set row_x1 $x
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
        if {$where eq "input" && abs(($x2 - $x1) - [unit_width $kind $l $nf]) > 1e-3} {
            fail "$inst is [expr {$x2 - $x1}] um wide, not [unit_width $kind $l $nf]"
        }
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
            drop $column $y
            dict lappend reach $net $column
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
        set gate_net [dict get $unit gate]
        set y [dict get $levels gate:$gate_net]
        rect metal2 [expr {$centre - 0.1}] [expr {$gate_y + 0.5}] [expr {$centre + 0.1}] [expr {$y + 0.2}]
        drop $centre $y
        dict lappend reach gate:$gate_net $centre

        set x [expr {$x2 + $gap}]
    }

    # tie ring, rails and well
    set ring_x1 [expr {$row_x1 - 2.2}]
    set ring_x2 [expr {$x - $gap + 1.6}]
    set tap [expr {$kind eq "p" ? "hvns" : "hvps"}]
    ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2
    rail $ring_x1 $top_rail $ring_x2
    rail $ring_x1 $bottom_rail $ring_x2

    # only the bottom rail reaches out to a trunk beyond the ring
    lappend straps [list $well $top_rail $ring_x1 $ring_x2 0]
    lappend straps [list $well $bottom_rail $ring_x1 $ring_x2]
    if {$kind eq "n" && $first_n_rail eq ""} {
        set first_n_rail [list $top_rail $ring_x2]
    }
    if {$kind eq "p"} {
        set top [expr {$previous eq "$kind $well" ? $ring_y2 + 1.0 : $ring_y2 + 0.7}]
        rect nwell [expr {$ring_x1 - 0.7}] [expr {$ring_y1 - 0.7}] [expr {$ring_x2 + 0.7}] $top
        puts $well_list "$well [expr {$ring_x1 - 0.7}] [expr {$ring_y1 - 0.7}] [expr {$ring_x2 + 0.7}] $top"
    }

    # straps span their contacts, and shields span the row
    foreach strap $row_straps {
        lassign $strap key y
        set net [lindex [split $key :] end]
        if {[dict exists $reach $key] && [dict get $levels $key] == $y} {
            set xs [dict get $reach $key]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
        } else {
            set x1 [expr {$ring_x1 + 1.0}]
            set x2 [expr {$ring_x2 - 1.0}]
        }
        lappend straps [list $net $y $x1 $x2]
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
# Shield tie
# --------------------------------------------------------------------------
# The channel's ground shields reach no ground strap of their own, so the
# top rail of the first NMOS row runs on to them.

if {[lsearch -exact $channel vss] >= 0} {
    lassign $first_n_rail y x1
    set x2 [expr {[lindex [lindex $trunks end] 1] + 0.5}]
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    lappend straps [list vss $y $x1 $x2]
}

# --------------------------------------------------------------------------
# Straps and landings
# --------------------------------------------------------------------------
# A strap reaches its net's nearest trunk and lands on every trunk of its
# net that it crosses. A top rail lands only where a trunk crosses it.

set landings {}
foreach strap $straps {
    lassign $strap net y x1 x2 reaches
    set nearest ""
    foreach t [expr {$reaches ne "0" ? [trunks_of $net] : {}}] {
        set distance [expr {$t < $x1 ? $x1 - $t : ($t > $x2 ? $t - $x2 : 0.0)}]
        if {$nearest eq "" || $distance < $best} {
            set nearest $t
            set best $distance
        }
    }
    if {$nearest ne ""} {
        set x1 [expr {min($x1, $nearest - 0.5)}]
        set x2 [expr {max($x2, $nearest + 0.5)}]
    }
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach trunk $trunks i [lsearch -all $trunks *] {
        lassign $trunk name t
        if {$name ne $net || $t - 0.5 < $x1 || $t + 0.5 > $x2} continue
        land $t $y
        dict lappend landings $i [expr {$y - 0.5}] [expr {$y + 0.5}]
    }
}

# --------------------------------------------------------------------------
# Slope capacitors, below the rows
# --------------------------------------------------------------------------
# CF, CU, CU2, CD2 and CD1 stand left to right from the first vin trunk, tops
# level. Bottom plates on one net are joined in Metal5 across the gaps, and
# top plates on one net by a TopMetal2 bar. The dv bar runs high and the du
# bar low, so only the du climb to its trunk has a bar to keep clear of.

proc trunk_index {net t} {
    global trunks
    return [lsearch -exact -index 1 -real $trunks $t]
}

# TopMetal2 down to a trunk through Metal5, with the via stack right of it
proc top_landing {t y} {
    rect via6   [expr {$t + 3.3}] [expr {$y - 1.95}] [expr {$t + 7.2}] [expr {$y + 1.95}]
    rect metal6 [expr {$t + 0.4}] [expr {$y - 2.5}]  [expr {$t + 7.5}] [expr {$y + 2.5}]
    rect via5   [expr {$t + 0.9}] [expr {$y - 0.75}] [expr {$t + 2.4}] [expr {$y + 0.75}]
    rect metal5 [expr {$t - 0.5}] [expr {$y - 1.0}]  [expr {$t + 2.5}] [expr {$y + 1.0}]
    rect via4   [expr {$t - 0.4}] [expr {$y - 0.4}]  [expr {$t + 0.4}] [expr {$y + 0.4}]
}

set slope_caps     {CF CU CU2 CD2 CD1}
set slope_top      [expr {$floor - 19.0}]
set bottom_landing [expr {$slope_top + 2.0}]
set plate_landing  [expr {$slope_top + 7.0}]
set bar_y          [dict create dv [expr {$slope_top - 6.0}] du [expr {$slope_top - 15.0}]]

set x [expr {[lindex [trunks_of vin] 0] - 2.0}]
set slope_floor $slope_top
set previous ""
foreach name $slope_caps {
    dict with cap_table $name {
        set body [expr {$side + 1.2}]
        lassign [place $name cap_cmim $x [expr {$slope_top - $body}] w $side l $side] box
    }
    lassign $box cx1 cy1 cx2 cy2
    if {abs($cy2 - $slope_top) > 1e-3} { fail "$name top edge at $cy2, not $slope_top" }
    dict set cap_table $name box $box
    set slope_floor [expr {min($slope_floor, $cy1)}]
    if {$previous ne "" && [dict get $cap_table $previous bottom] eq [dict get $cap_table $name bottom]} {
        rect metal5 [expr {$left_x2 - 0.5}] [expr {$slope_top - 5.0}] [expr {$cx1 + 0.5}] [expr {$slope_top - 1.0}]
    }
    set left_x2 $cx2
    set previous $name
    set x [expr {$cx2 + 4.0}]
}

# bottom plates up to a trunk that crosses one of them
foreach net [lsort -unique [lmap name $slope_caps {dict get $cap_table $name bottom}]] {
    set tab ""
    foreach name $slope_caps {
        if {[dict get $cap_table $name bottom] ne $net} continue
        lassign [dict get $cap_table $name box] cx1 cy1 cx2 cy2
        foreach t [trunks_of $net] {
            if {$t > $cx1 + 1.5 && $t < $cx2 - 1.5 && $tab eq ""} { set tab $t }
        }
    }
    if {$tab eq ""} { fail "no $net trunk crosses its slope capacitors" }
    rect metal5 [expr {$tab - 1.0}] [expr {$slope_top - 1.0}] [expr {$tab + 1.0}] [expr {$bottom_landing + 1.0}]
    rect via4 [expr {$tab - 0.4}] [expr {$bottom_landing - 0.4}] [expr {$tab + 0.4}] [expr {$bottom_landing + 0.4}]
    dict lappend landings [trunk_index $net $tab] [expr {$bottom_landing - 1.0}]
}

# top plates, bar, climb and landing
set bars {}
foreach net {dv du} {
    set t [lindex [trunks_of $net] 0]
    set y [dict get $bar_y $net]
    set x1 [expr {$t + 0.4}]
    set x2 [expr {$t + 7.5}]
    foreach name $slope_caps {
        if {[dict get $cap_table $name top] ne $net} continue
        lassign [dict get $cap_table $name box] cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2.0}]
        rect via6 [expr {$cx - 1.95}] [expr {$y - 1.95}] [expr {$cx + 1.95}] [expr {$y + 1.95}]
        set x1 [expr {min($x1, $cx - 2.5)}]
        set x2 [expr {max($x2, $cx + 2.5)}]
    }
    foreach {other ox1 ox2} $bars {
        if {$t + 7.5 > $ox1 - 2.0 && $t + 0.4 < $ox2 + 2.0} { fail "the $net climb crosses the $other bar" }
    }
    rect metal7 $x1 [expr {$y - 2.5}] $x2 [expr {$y + 2.5}]
    rect metal7 [expr {$t + 0.4}] [expr {$y - 2.5}] [expr {$t + 7.5}] [expr {$plate_landing + 2.5}]
    top_landing $t $plate_landing
    dict lappend landings [trunk_index $net $t] [expr {$plate_landing - 1.0}]
    lappend bars $net $x1 $x2
}

# --------------------------------------------------------------------------
# Pull-up gate capacitor, below the slope capacitors
# --------------------------------------------------------------------------
# The bottom plate reaches a ground trunk under the cap through a Metal5
# tab, and the top plate climbs to TopMetal2 and comes down beside the cap.

dict with cap_table C6 {
    set t [lindex [trunks_of $top] 0]
    set cap_y [expr {$slope_floor - 8.0 - $side}]
    lassign [place C6 cap_cmim [expr {$t - 4.0 - $side}] $cap_y w $side l $side] cap_box
    set cap_top $top
    set cap_bottom $bottom
}
lassign $cap_box cx1 cy1 cx2 cy2
set cap_cx [expr {($cx1 + $cx2) / 2.0}]
set cap_cy [expr {($cy1 + $cy2) / 2.0}]
if {$t < $cx2 + 2.0} { fail "the $cap_top trunk runs over C6" }

set y $cap_cy
rect via6 [expr {$cap_cx - 1.95}] [expr {$y - 1.95}] [expr {$cap_cx + 1.95}] [expr {$y + 1.95}]
top_landing $t $y
rect metal7 [expr {$cap_cx - 2.5}] [expr {$y - 2.5}] [expr {$t + 7.5}] [expr {$y + 2.5}]
dict lappend landings [trunk_index $cap_top $t] [expr {$y - 1.0}]

set tab ""
foreach candidate [trunks_of $cap_bottom] {
    if {$candidate < $cx1 + 1.0 || $candidate > $cx2 - 1.0} continue
    if {$tab eq "" || abs($candidate - $cap_cx) < abs($tab - $cap_cx)} { set tab $candidate }
}
if {$tab eq ""} { fail "no $cap_bottom trunk runs under C6" }
set tab_y [expr {$cy1 - 2.0}]
rect metal5 [expr {$tab - 1.0}] [expr {$tab_y - 1.0}] [expr {$tab + 1.0}] [expr {$cy1 + 0.5}]
rect via4 [expr {$tab - 0.4}] [expr {$tab_y - 0.4}] [expr {$tab + 0.4}] [expr {$tab_y + 0.4}]
dict lappend landings [trunk_index $cap_bottom $tab] [expr {$tab_y - 1.0}]

# --------------------------------------------------------------------------
# Trunks and ports
# --------------------------------------------------------------------------
# A port's first trunk runs from its lowest landing up to the block's top
# edge, an inner net's between its own landings, and a shield as far as its
# neighbours and its own landings.

set top 1.0
set spans {}
set seen {}
foreach trunk $trunks i [lsearch -all $trunks *] {
    lassign $trunk net t
    if {![dict exists $landings $i]} {
        if {[lsearch -exact $seen $net] < 0} { fail "the $net trunk has no landing" }
        continue
    }
    set ys [dict get $landings $i]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[lsearch -exact $seen $net] < 0} {
        if {[lsearch -exact $ports $net] >= 0} { set high $top }
        dict set spans $i [list $low $high]
    }
    lappend seen $net
}
set seen {}
foreach trunk $trunks i [lsearch -all $trunks *] {
    lassign $trunk net t
    if {[lsearch -exact $seen $net] >= 0} {
        set ys [expr {[dict exists $landings $i] ? [dict get $landings $i] : {}}]
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set other [lindex $trunks $j]
            if {[lindex $other 2] eq [lindex $trunk 2] && [dict exists $spans $j]} {
                lappend ys {*}[dict get $spans $j]
            }
        }
        if {[llength $ys] == 0} { fail "the $net shield at $t has no neighbour" }
        dict set spans $i [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    lappend seen $net
}
dict for {i span} $spans {
    lassign [lindex $trunks $i] net t
    lassign $span low high
    rect metal4 [expr {$t - 0.5}] $low [expr {$t + 0.5}] $high
}

foreach net $ports number [lsearch -all $ports *] {
    set t [lindex [trunks_of $net] 0]
    box values [expr {$t - 0.5}] [expr {$top - 1.0}] [expr {$t + 0.5}] $top
    label $net c metal4
    port make [expr {$number + 1}]
}

close $well_list
select top cell
writeall force
quit -noprompt
