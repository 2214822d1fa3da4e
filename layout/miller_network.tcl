# ==========================================================================
# miller_network.tcl  Miller capacitor array and Rz layout
# ==========================================================================

drc off
cellname rename (UNNAMED) miller_network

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
            puts stderr "miller_network: $inst $key $asked became $got"
            exit 1
        }
    }
    set bbox [box values]
    select clear
    return $bbox
}

# --------------------------------------------------------------------------
# Cc array, 3 columns by 4 rows
# --------------------------------------------------------------------------
# The 1 um gap keeps neighbouring TopMetal1 plates above their 1.64 um
# spacing. Bottom plates are joined by one Metal5 sheet under the array.

set unit  27.86
set side  29.06
set pitch 30.06
set columns 3
set rows 4
set right [expr {($columns - 1) * $pitch + $side}]
set top   [expr {($rows - 1) * $pitch + $side}]

set index 1
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place C$index cap_cmim [expr {$column * $pitch}] [expr {$row * $pitch}] \
            w $unit l $unit
        incr index
    }
}
rect metal5 0 0 $right $top

# top plates through TopVia2 to one TopMetal2 comb
set bus_left  -12.0
set bus_right -8.0
for {set row 0} {$row < $rows} {incr row} {
    set cy [expr {$row * $pitch + $side / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$column * $pitch + $side / 2.0}]
        rect via6 [expr {$cx - 1.95}] [expr {$cy - 1.95}] [expr {$cx + 1.95}] [expr {$cy + 1.95}]
    }
    rect metal7 $bus_left [expr {$cy - 2.45}] [expr {$right - 12.0}] [expr {$cy + 2.45}]
}
set first_cy [expr {$side / 2.0}]
set last_cy  [expr {($rows - 1) * $pitch + $side / 2.0}]

# --------------------------------------------------------------------------
# Rz, two straight rsil pieces beside the array
# --------------------------------------------------------------------------

set rz_bottom 5.0
set near [place R1 rsil -16.0 $rz_bottom w 0.5 l 100 bar 0 guard 0]
set far  [place R2 rsil -20.0 $rz_bottom w 0.5 l 100 bar 0 guard 0]

lassign $near n_x1 n_y1 n_x2 n_y2
lassign $far  f_x1 f_y1 f_x2 f_y2
set n_cx [expr {($n_x1 + $n_x2) / 2.0}]
set f_cx [expr {($f_x1 + $f_x2) / 2.0}]
set pad_top    [expr {$n_y2 - 0.15}]
set pad_bottom [expr {$n_y1 + 0.15}]

# series link at the bottom on Metal2
rect metal2 [expr {$f_cx - 0.4}] [expr {$pad_bottom - 0.4}] [expr {$n_cx + 0.4}] [expr {$pad_bottom + 0.4}]

# gate end of R2
rect metal2 [expr {$f_cx - 0.4}] [expr {$pad_top - 0.4}] [expr {$f_cx + 0.4}] [expr {$pad_top + 2.0}]

# R1 top to the comb, a via staircase from Metal2 up to TopMetal2
set y [expr {$pad_top + 3.0}]
rect metal2 [expr {$n_cx - 0.4}] [expr {$pad_top - 0.4}] [expr {$n_cx + 0.4}] [expr {$y + 0.5}]
rect via2   [expr {$n_cx - 0.35}] [expr {$y - 0.35}] [expr {$n_cx + 0.35}] [expr {$y + 0.35}]
rect metal3 [expr {$n_cx - 0.4}] [expr {$y - 0.4}] [expr {$n_cx + 2.4}] [expr {$y + 0.4}]
set x [expr {$n_cx + 2.0}]
rect via3   [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 2.4}] [expr {$y + 0.4}]
set x [expr {$x + 2.0}]
rect via4   [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
rect metal5 [expr {$x - 0.5}] [expr {$y - 1.0}] [expr {$x + 2.5}] [expr {$y + 1.0}]
rect via5   [expr {$x + 0.9}] [expr {$y - 0.75}] [expr {$x + 2.4}] [expr {$y + 0.75}]
rect metal6 [expr {$x + 0.4}] [expr {$y - 2.5}] [expr {$x + 7.5}] [expr {$y + 2.5}]
rect via6   [expr {$x + 3.3}] [expr {$y - 1.95}] [expr {$x + 7.2}] [expr {$y + 1.95}]
set x [expr {$x + 5.25}]
rect metal7 [expr {$x - 2.45}] [expr {$first_cy - 2.45}] [expr {$x + 2.45}] [expr {$y + 2.45}]

# --------------------------------------------------------------------------
# Substrate tie around Rz
# --------------------------------------------------------------------------
# The ring holds the substrate under both rsil pieces at vss, 2 um clear
# of the strips, and carries the vss port.

set tie_x1 [expr {$f_x1 - 2.6}]
set tie_x2 [expr {$n_x2 + 2.6}]
set tie_y1 [expr {$n_y1 - 2.6}]
set tie_y2 [expr {$n_y2 + 2.6}]
set band 0.6
foreach side [list \
    [list $tie_x1 $tie_y1 $tie_x2 [expr {$tie_y1 + $band}]] \
    [list $tie_x1 [expr {$tie_y2 - $band}] $tie_x2 $tie_y2] \
    [list $tie_x1 $tie_y1 [expr {$tie_x1 + $band}] $tie_y2] \
    [list [expr {$tie_x2 - $band}] $tie_y1 $tie_x2 $tie_y2]] {
    lassign $side a b c d
    rect metal1 $a $b $c $d
    rect psd $a $b $c $d
    rect psc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
}

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

box values [expr {$f_cx - 0.4}] [expr {$pad_top + 1.2}] [expr {$f_cx + 0.4}] [expr {$pad_top + 2.0}]
label gate c metal2
port make 2
box values [expr {$right / 2.0 - 1.0}] 1.0 [expr {$right / 2.0 + 1.0}] 2.0
label vout c metal5
port make 1
box values [expr {$tie_x1 + 1.0}] $tie_y1 [expr {$tie_x1 + 3.0}] [expr {$tie_y1 + $band}]
label vss c metal1
port make 3

select top cell
writeall force
quit -noprompt
