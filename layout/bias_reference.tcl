# ==========================================================================
# bias_reference.tcl  beta multiplier bias reference layout
# ==========================================================================

drc off
cellname rename (UNNAMED) bias_reference

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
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
            puts stderr "bias_reference: $inst $key $asked became $got"
            exit 1
        }
    }
    set bbox [box values]
    select clear
    return $bbox
}

# Contact columns of a generated MOS, from its box. Fingers sit at a pitch
# of l + 0.38 um around the cell centre; the PMOS box includes 0.62 um of
# NWell below the diffusion.
proc mos {inst device x y w l nf} {
    lassign [place $inst $device $x $y w $w l $l nf $nf m 1 guard 0 topc 1 botc 0] \
        x1 y1 x2 y2
    set pitch [expr {$l + 0.38}]
    set centre [expr {($x1 + $x2) / 2.0}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$centre + ($i - $nf / 2.0) * $pitch}]
    }
    set margin [expr {$device eq "sg13_hv_pmos" ? 0.62 : 0.18}]
    set bottom [expr {$y1 + $margin}]
    return [dict create columns $columns bottom $bottom \
        gate [expr {$bottom + $w + 0.22}] left $x1 right $x2 top $y2 base $y1]
}

# width of a generated MOS cell, as the kit's generator draws it
proc unit_width {kind l nf} {
    expr {$nf * ($l + 0.38) + ($kind eq "p" ? 1.54 : 0.84)}
}

proc strap {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# contact column down to a Metal3 strap, landing on two cuts
proc drop {x bottom y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$bottom + 0.2}]
    rect metal1 [expr {$x - 0.1}] [expr {$bottom - 0.4}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    rect via2 [expr {$x - 0.35}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
}

# gate pads joined by a Metal2 strip above them, led to the net's trunk
proc gates {device net} {
    set columns [dict get $device columns]
    set gate [dict get $device gate]
    for {set i 0} {$i < [llength $columns] - 1} {incr i} {
        set left [expr {[lindex $columns $i] + 0.3}]
        set right [expr {[lindex $columns [expr {$i + 1}]] - 0.3}]
        rect metal2 $left [expr {$gate - 0.1}] $right [expr {$gate + 0.6}]
    }
    set x1 [expr {[lindex $columns 0] + 0.3}]
    set y [expr {$gate + 0.75}]
    set t [trunk $net]
    rect metal2 $x1 [expr {$y - 0.25}] [expr {$t - 1.1}] [expr {$y + 0.25}]
    rect via2 [expr {$t - 1.85}] [expr {$y - 0.15}] [expr {$t - 1.15}] [expr {$y + 0.15}]
    strap $y [expr {$t - 1.95}] [expr {$t + 0.5}]
    land $net $y
}

proc trunk {net} {
    global trunks
    return [dict get $trunks $net]
}

# Metal3 to the net's Metal4 trunk through four cuts
proc land {net y} {
    set t [trunk $net]
    rect metal3 [expr {$t - 0.5}] [expr {$y - 0.47}] [expr {$t + 0.5}] [expr {$y + 0.47}]
    rect via3 [expr {$t - 0.4}] [expr {$y - 0.4}] [expr {$t + 0.4}] [expr {$y + 0.4}]
}

# one strap a net, every listed column dropped onto it
proc straps {device bindings y0} {
    set columns [dict get $device columns]
    set bottom [dict get $device bottom]
    set y $y0
    set levels {}
    foreach {net indices} $bindings {
        set xs {}
        foreach i $indices {
            set x [lindex $columns $i]
            drop $x $bottom $y
            lappend xs $x
        }
        dict set levels $net $y
        set y [expr {$y - 1.0}]
    }
    return $levels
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

# Tie ring with Metal3 rails over its top and bottom bands, cut down to
# the ring along their whole length and run on to the net's trunk.
proc tie_ring {kind net x1 y1 x2 y2} {
    ring $kind $x1 $y1 $x2 $y2
    foreach y [list [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]] {
        rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
        rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
        strap $y $x2 [expr {[trunk $net] + 0.5}]
        land $net $y
    }
}

# End dummy of one finger with every terminal on its ring's net. Its
# contact columns drop to the net's strap, and a Metal2 jumper joins its
# gate pad to the first column, below the gate strip of the row.
proc dummy {inst device x y w l strap_y} {
    set unit [mos $inst $device $x $y $w $l 1]
    lassign [dict get $unit columns] first second
    set bottom [dict get $unit bottom]
    set gate [dict get $unit gate]
    foreach column [list $first $second] { drop $column $bottom $strap_y }
    rect metal2 [expr {$first - 0.1}] [expr {$bottom + $w - 0.5}] [expr {$first + 0.4}] [expr {$gate + 0.1}]
    return $unit
}

# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------
# Every net that leaves a row runs on its own vertical Metal4 trunk at the
# right, so rows need only horizontal Metal3 straps and Metal2 drops.

set trunk_x 188.0
set trunks {}
foreach net {vss vin pgate ngate startup ibias_p ibias_n} {
    dict set trunks $net $trunk_x
    set trunk_x [expr {$trunk_x + 2.0}]
}

# --------------------------------------------------------------------------
# PMOS mirror, one 12-finger device between end dummies
# --------------------------------------------------------------------------
# Sources on the even columns, drain columns C A B B A C between them:
# M1 (A) and M2 (B) share a centroid and M5 (C) sits outside. Each is
# 4 fingers of 4 um.

set p_dummy [unit_width p 8 1]
set mp [mos MP sg13_hv_pmos [expr {$p_dummy + 0.3}] 0 4 8 12]
gates $mp pgate
set p_top [expr {[dict get $mp gate] + 1.0}]
set p_straps [straps $mp {ngate {3 9} pgate {5 7} ibias_p {1 11} vin {0 2 4 6 8 10 12}} \
    [expr {[dict get $mp bottom] - 1.0}]]
set y_vin [dict get $p_straps vin]
dummy MPD1 sg13_hv_pmos 0 0 4 8 $y_vin
set right_dummy [dummy MPD2 sg13_hv_pmos [expr {[dict get $mp right] + 0.3}] 0 4 8 $y_vin]
set mp_right [dict get $right_dummy right]

# start-up pull-up, gate on vss
set gate7 [expr {$y_vin - 1.75}]
set m7 [mos M7 sg13_hv_pmos 0 [expr {$gate7 - 0.52 - 0.62}] 0.3 80 1]
gates $m7 vss
set m7_straps [straps $m7 {startup {0} vin {1}} [expr {[dict get $m7 bottom] - 1.0}]]
set p_bottom [expr {[dict get $m7_straps vin] - 0.25}]

# n-tap ring on vin, NWell over all
set ring_x1 -2.2
set ring_x2 [expr {$mp_right + 1.6}]
set ring_y1 [expr {$p_bottom - 1.6}]
set ring_y2 [expr {$p_top + 1.6}]
rect nwell [expr {$ring_x1 - 0.7}] [expr {$ring_y1 - 0.7}] [expr {$ring_x2 + 0.7}] [expr {$ring_y2 + 0.7}]
tie_ring hvns vin $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach {net y} [concat $p_straps $m7_straps] {
    strap $y [expr {$ring_x1 + 1.5}] [expr {[trunk $net] + 0.5}]
    land $net $y
}
set p_floor [expr {$ring_y1 - 0.7}]

# --------------------------------------------------------------------------
# NMOS 1:8 pair, nine 4-finger units between end dummies
# --------------------------------------------------------------------------
# M3 in the middle, four M4 units on each side; each unit is 4 x 8 um.

set n1_gate_top [expr {$p_floor - 4.0}]
set unit_base [expr {$n1_gate_top - 1.0 - 0.22 - 8.0 - 0.18}]
set n_dummy [unit_width n 4 1]
set x [expr {$n_dummy + 0.46}]
set units {}
for {set u 0} {$u < 9} {incr u} {
    set name [expr {$u == 4 ? "M3" : "M4_$u"}]
    lappend units [mos $name sg13_hv_nmos $x $unit_base 8 4 4]
    set x [expr {$x + 18.82}]
}
set first [lindex $units 0]
set last [lindex $units end]
set n1_right [dict get $last right]
set columns {}
foreach unit $units { lappend columns {*}[dict get $unit columns] }
dict set first columns $columns
gates $first ngate

set n1_bottom [dict get $first bottom]
set y [expr {$n1_bottom - 1.0}]
set n1_straps [dict create pgate $y rtop [expr {$y - 1.0}] vss [expr {$y - 2.0}] ngate [expr {$y - 3.0}]]
foreach unit $units u {0 1 2 3 4 5 6 7 8} {
    set c [dict get $unit columns]
    if {$u == 4} {
        set d ngate
        set s vss
    } else {
        set d pgate
        set s rtop
    }
    foreach i {0 2 4} { drop [lindex $c $i] $n1_bottom [dict get $n1_straps $d] }
    foreach i {1 3} { drop [lindex $c $i] $n1_bottom [dict get $n1_straps $s] }
}
dummy M4D1 sg13_hv_nmos 0 $unit_base 8 4 [dict get $n1_straps vss]
set right_dummy [dummy M4D2 sg13_hv_nmos [expr {[dict get $last right] + 0.46 + 0.27}] $unit_base 8 4 \
    [dict get $n1_straps vss]]
set n1_right [dict get $right_dummy right]

# --------------------------------------------------------------------------
# Resistor, four 31.8 um rppd strips in series, a dummy at each side
# --------------------------------------------------------------------------

set r_top_pad [expr {[dict get $n1_straps ngate] - 2.0}]
set strips {}
set x -16.0
for {set i 0} {$i < 6} {incr i} {
    set name [expr {$i == 0 || $i == 5 ? "RD$i" : "R$i"}]
    lassign [place $name rppd $x [expr {$r_top_pad - 32.51}] w 0.5 l 31.8 bar 0 guard 0] \
        rx1 ry1 rx2 ry2
    lappend strips [list [expr {($rx1 + $rx2) / 2.0}] [expr {$ry1 + 0.15}] [expr {$ry2 - 0.15}]]
    set x [expr {$x + 2.0}]
}
proc pad {strip end} {
    lassign $strip x bottom top
    set y [expr {$end eq "top" ? $top : $bottom}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    return [list $x $y]
}
proc link {a b end} {
    lassign [pad $a $end] xa y
    lassign [pad $b $end] xb y
    rect metal2 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
}
proc riser {strip y} {
    lassign [pad $strip top] x top
    rect metal2 [expr {$x - 0.15}] [expr {$top - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.35}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
}
link [lindex $strips 1] [lindex $strips 2] bottom
link [lindex $strips 2] [lindex $strips 3] top
link [lindex $strips 3] [lindex $strips 4] bottom
foreach i {0 5} {
    lassign [lindex $strips $i] x bottom top
    rect metal2 [expr {$x - 0.18}] [expr {$bottom - 0.2}] [expr {$x + 0.18}] [expr {$top + 0.2}]
}
riser [lindex $strips 1] [dict get $n1_straps rtop]
foreach i {0 4 5} { riser [lindex $strips $i] [dict get $n1_straps vss] }
set r_left [expr {[lindex [lindex $strips 0] 0] - 0.5}]

# substrate ring and straps of the pair
set ring_x1 -2.2
set ring_x2 [expr {$n1_right + 1.6}]
set ring_y1 [expr {[dict get $n1_straps ngate] - 1.6}]
set ring_y2 [expr {$n1_gate_top + 1.6}]
tie_ring hvps vss $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach {net y} $n1_straps {
    set left [expr {$net eq "rtop" || $net eq "vss" ? $r_left : $ring_x1 + 1.5}]
    set right [expr {$net eq "rtop" ? $n1_right : [trunk $net] + 0.5}]
    strap $y $left $right
    if {$net ne "rtop"} { land $net $y }
}
set n1_floor $ring_y1

# --------------------------------------------------------------------------
# Output sink and start-up devices
# --------------------------------------------------------------------------

set n2_gate_top [expr {$n1_floor - 2.5}]
set base [expr {$n2_gate_top - 1.0 - 0.22 - 8.0 - 0.18}]
set m6 [mos M6 sg13_hv_nmos 0 $base 8 4 4]
set m8 [mos M8 sg13_hv_nmos 20.0 $base 8 4 1]
set m9 [mos M9 sg13_hv_nmos 27.0 [expr {$base + 0.0}] 1 1 1]
set pair $m6
dict set pair columns [concat [dict get $m6 columns] [dict get $m8 columns]]
gates $pair ngate
gates $m9 startup

set n2_bottom [dict get $m6 bottom]
set y [expr {$n2_bottom - 1.0}]
set n2_straps [dict create ibias_n $y startup [expr {$y - 1.0}] pgate [expr {$y - 2.0}] vss [expr {$y - 3.0}]]
set c [dict get $m6 columns]
foreach i {0 2 4} { drop [lindex $c $i] $n2_bottom [dict get $n2_straps ibias_n] }
foreach i {1 3} { drop [lindex $c $i] $n2_bottom [dict get $n2_straps vss] }
set c [dict get $m8 columns]
drop [lindex $c 0] $n2_bottom [dict get $n2_straps startup]
drop [lindex $c 1] $n2_bottom [dict get $n2_straps vss]
set c [dict get $m9 columns]
drop [lindex $c 0] [dict get $m9 bottom] [dict get $n2_straps pgate]
drop [lindex $c 1] [dict get $m9 bottom] [dict get $n2_straps vss]

set ring_x1 -2.2
set ring_x2 [expr {[dict get $m9 right] + 1.6}]
set ring_y1 [expr {[dict get $n2_straps vss] - 1.6}]
set ring_y2 [expr {$n2_gate_top + 1.6}]
tie_ring hvps vss $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach {net y} $n2_straps {
    strap $y [expr {$ring_x1 + 1.5}] [expr {[trunk $net] + 0.5}]
    land $net $y
}
set n2_floor [expr {min($ring_y1, [lindex [lindex $strips 0] 1] - 1.0)}]

# --------------------------------------------------------------------------
# Trunks and ports
# --------------------------------------------------------------------------

set top [expr {$p_top + 3.0}]
foreach net [dict keys $trunks] {
    set t [trunk $net]
    rect metal4 [expr {$t - 0.5}] [expr {$n2_floor - 1.0}] [expr {$t + 0.5}] $top
}
foreach net {vin vss ibias_n ibias_p} number {1 2 3 4} {
    set t [trunk $net]
    box values [expr {$t - 0.5}] [expr {$top - 1.0}] [expr {$t + 0.5}] $top
    label $net c metal4
    port make $number
}

select top cell
writeall force
quit -noprompt
