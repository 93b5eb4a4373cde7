# ==============================================================================
# draw_array.tcl  Riesine string and tap switch array layout
# ==============================================================================
# Run inside Magic with the sky130A rc file. Writes riesine_array.mag, its
# subcells and riesine_array.gds into $ARRAY_OUT (default build/array).

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

set units     1000
set taps      33
set cols      50
set rows      20
set pitch_x   6.21
set pitch_y   8.18

# unit pad and track geometry, from the generator's 5.73 um unit
set pad_half  2.845
set pad_in    1.725
set pad_out   3.77
set track_gap 0.6
set tracks    3

# side tracks for the row-to-row links
set left_inner  -10.0
set left_outer  -11.0
set right_inner [expr {$cols * $pitch_x + 3.8}]
set right_outer [expr {$cols * $pitch_x + 4.8}]

# switch row and power-down switch
set vss_y      -13.0
set nfet_y     -14.6
set pfet_y     -18.0
set vdd_y      -19.6
set bottom_y   -20.6
set switch_x   -24.5
set switch_y   {-7.5 -14.5}
set left_edge  -38.9
set right_edge [expr {$right_outer + 1.0}]
set top_edge   [expr {$rows * $pitch_y + 3.83}]

set out_dir [expr {[info exists env(ARRAY_OUT)] ? $env(ARRAY_OUT) : "build/array"}]
file mkdir $out_dir
cd $out_dir

# Magic would load an earlier drawing from the folder and paint over it.
foreach old [glob -nocomplain riesine_array*.mag riesine_array.gds] {file delete $old}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y {height 0.26}} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - $height / 2}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + $height / 2}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc hwire {layer x1 x2 y {width 0.26}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.38}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Tap and substrate strips: diffusion, contacts, local interconnect and metal1.
proc strip {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc vstrip {diff cont x y1 y2} {
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.165}] [expr {$y1 + 0.1}] [expr {$x + 0.165}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

proc device {cell generator parameters} {
    cellname create $cell
    pushstack $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    popstack
}

# Gate contacts on one end only keep the source and drain free to run
# towards the other device of the gate.
device riesine_array_unit sky130_fd_pr__res_high_po_5p73 {l 3.5 guard 0}
device riesine_array_tgn  sky130_fd_pr__nfet_01v8_lvt   {w 0.42 l 0.15 guard 0 botc 0}
device riesine_array_tgp  sky130_fd_pr__pfet_01v8_lvt   {w 1 l 0.35 guard 0 topc 0}
device riesine_array_pd   sky130_fd_pr__pfet_01v8       {w 5 l 0.15 nf 48 guard 0}

load riesine_array -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# String order
# ------------------------------------------------------------------------------
# The first 500 units climb the even rows and the last 500 come down the odd
# rows, each row a serpentine. The two halves of the string interleave row by
# row, so a gradient across the rows moves tap k and tap 32 - k together.

proc unit_place {unit} {
    global cols units
    set half [expr {$units / 2}]
    if {$unit < $half} {
        set pass [expr {$unit / $cols}]
        set row [expr {2 * $pass}]
        set step [expr {$unit % $cols}]
    } else {
        set pass [expr {($unit - $half) / $cols}]
        set row [expr {19 - 2 * $pass}]
        set step [expr {($unit - $half) % $cols}]
    }
    set col [expr {$pass % 2 == 0 ? $step : $cols - 1 - $step}]
    return [list $row $col $step]
}

proc col_x {col} {
    global pitch_x
    return [expr {$col * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc gap_x {gap} {
    global pitch_x
    return [expr {($gap + 0.5) * $pitch_x}]
}

# Bands are the pad rows at each end of a unit row, named row,side. Each
# band holds three metal2 tracks inside its pads.
proc track_y {band track} {
    global pad_in pad_out track_gap
    lassign [split $band ,] row side
    if {$side eq "top"} {
        return [expr {[row_y $row] + $pad_in + 0.42 + $track * $track_gap}]
    }
    return [expr {[row_y $row] - $pad_out + 0.42 + $track * $track_gap}]
}

# A free track in a band for a metal2 run from x1 to x2.
proc take_track {band x1 x2} {
    global used tracks
    set low [expr {min($x1, $x2) - 0.6}]
    set high [expr {max($x1, $x2) + 0.6}]
    for {set track 0} {$track < $tracks} {incr track} {
        set key $band,$track
        set free 1
        if {[info exists used($key)]} {
            foreach span $used($key) {
                lassign $span start end
                if {$low < $end && $high > $start} {set free 0}
            }
        }
        if {$free} {
            lappend used($key) [list $low $high]
            return [track_y $band $track]
        }
    }
    error "no free track in band $band for $x1 to $x2"
}

# ------------------------------------------------------------------------------
# Units and dummies
# ------------------------------------------------------------------------------

for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        place riesine_array_unit [col_x $col] [row_y $row]
    }
}

# serpentine links inside a row
for {set unit 0} {$unit < $units - 1} {incr unit} {
    lassign [unit_place $unit] row col step
    lassign [unit_place [expr {$unit + 1}]] next_row next_col
    if {$row != $next_row} continue
    set left [expr {min($col, $next_col)}]
    set y [expr {$step % 2 == 0 ? [row_y $row] + $pad_in : [row_y $row] - $pad_out}]
    rect m1 [expr {[col_x $left] + $pad_half}] $y \
        [expr {[col_x [expr {$left + 1}]] - $pad_half}] [expr {$y + $pad_out - $pad_in}]
}

# Dummies: every pad of the ring is joined to its neighbours and to vss.
foreach row [list -1 $rows] {
    foreach y [list [expr {[row_y $row] + $pad_in}] [expr {[row_y $row] - $pad_out}]] {
        rect m1 [expr {[col_x -1] - $pad_half}] $y [expr {[col_x $cols] + $pad_half}] \
            [expr {$y + $pad_out - $pad_in}]
    }
}
foreach col [list -1 $cols] {
    set edge [expr {$col < 0 ? [col_x $col] - $pad_half : [col_x $col] + $pad_half - 0.5}]
    rect m1 $edge [expr {$vss_y - 0.2}] [expr {$edge + 0.5}] [expr {[row_y $rows] + $pad_out}]
}
for {set col 0} {$col < $cols} {incr col} {
    set x [col_x $col]
    rect m1 [expr {$x - 0.25}] [expr {$vss_y}] [expr {$x + 0.25}] [expr {[row_y -1] - $pad_out}]
}

# ------------------------------------------------------------------------------
# String nodes
# ------------------------------------------------------------------------------
# Node n lies after n units. Inside a row it is the pad link over a column
# gap; at a row end it is the pad of the row's last unit.

proc node_place {node} {
    global units
    if {$node == 0} {
        return [list [col_x 0] 0,bot 0]
    }
    lassign [unit_place [expr {$node - 1}]] row col step
    if {$node == $units} {
        return [list [col_x $col] $row,bot [expr {$col == 0 ? 0 : $col - 1}]]
    }
    lassign [unit_place $node] next_row next_col
    if {$row != $next_row} {
        return [list [col_x $col] $row,bot [expr {$col == 0 ? 0 : $col - 1}]]
    }
    set gap [expr {min($col, $next_col)}]
    set side [expr {$step % 2 == 0 ? "top" : "bot"}]
    return [list [gap_x $gap] $row,$side $gap]
}

# ------------------------------------------------------------------------------
# Row-to-row links
# ------------------------------------------------------------------------------
# Links that climb use the inner side track and links that descend the outer
# one, because their spans overlap by one row.

proc side_link {track_x band_from band_to pad_x} {
    set y_from [take_track $band_from $pad_x $track_x]
    set y_to [take_track $band_to $pad_x $track_x]
    foreach y [list $y_from $y_to] {
        via1 $pad_x $y
        hwire m2 $pad_x $track_x $y
        via2 $track_x $y
    }
    vwire m3 $track_x $y_from $y_to
}

set half [expr {$units / 2}]
for {set pass 0} {$pass < $units / $cols - 1} {incr pass} {
    set last [expr {($pass + 1) * $cols - 1}]
    lassign [unit_place $last] row col
    lassign [unit_place [expr {$last + 1}]] next_row
    set right [expr {$col == $cols - 1}]
    if {$last < $half - 1} {
        set track [expr {$right ? $right_inner : $left_inner}]
    } elseif {$last == $half - 1} {
        set track $left_inner
    } else {
        set track [expr {$right ? $right_outer : $left_outer}]
    }
    side_link $track $row,bot $next_row,bot [col_x $col]
}

# ------------------------------------------------------------------------------
# Tap gaps
# ------------------------------------------------------------------------------
# Each tap drops to its switch on metal3 down a column gap of its own. A tap
# whose gap is taken moves to the nearest free one along its band.

set tap_gap {}
set taken {}
for {set k 0} {$k < $taps} {incr k} {
    set node [expr {round($units / 2 * (1 - cos(acos(-1) * $k / ($taps - 1))))}]
    lassign [node_place $node] x band natural
    set best -1
    for {set gap 0} {$gap < $cols - 1} {incr gap} {
        if {[lsearch $taken $gap] >= 0} continue
        if {$best < 0 || abs($gap - $natural) < abs($best - $natural)} {set best $gap}
    }
    lappend taken $best
    lappend tap_gap $best
    set tap_node($k) [list $x $band $best]
}

# ends of the string: refl to the left edge, the top node to the switch
lassign [node_place 0] refl_x refl_band
set refl_y [take_track $refl_band $left_edge $refl_x]
via1 $refl_x $refl_y
hwire m2 $left_edge $refl_x $refl_y
pin refl 5 m2 $left_edge [expr {$refl_y - 0.13}] [expr {$left_edge + 0.5}] [expr {$refl_y + 0.13}]

lassign [node_place $units] top_x top_band
set top_y [take_track $top_band $top_x $left_outer]
via1 $top_x $top_y
hwire m2 $top_x $left_outer $top_y
via2 $left_outer $top_y

set switch_rail_y [list]
foreach y $switch_y {lappend switch_rail_y [expr {$y - 1.3}]}
vwire m3 $left_outer [lindex $switch_rail_y end] $top_y

# tap runs down to the switch row
set tap_land [expr {$nfet_y - 0.9}]
for {set k 0} {$k < $taps} {incr k} {
    lassign $tap_node($k) x band gap
    set gx [gap_x $gap]
    set y [take_track $band $x $gx]
    via1 $x $y
    if {abs($x - $gx) > 0.01} {hwire m2 $x $gx $y}
    via2 $gx $y
    vwire m3 $gx $tap_land $y
}

# ------------------------------------------------------------------------------
# Tap switches
# ------------------------------------------------------------------------------
# Each gate sits one micron right of its tap's gap. The nfet's gate goes to
# sel on the right and the pfet's to seln on the left, both on metal3 to the
# bottom edge.

set dac_y [expr {$nfet_y - 1.6}]
set pfet_gate_y [expr {$pfet_y - 0.64}]
set sel_index 7
for {set k 0} {$k < $taps} {incr k} {
    set gx [gap_x [lindex $tap_gap $k]]
    set x [expr {$gx + 1.0}]
    place riesine_array_tgn $x $nfet_y
    place riesine_array_tgp $x $pfet_y

    # tap side and dac side joined between the devices
    rect m1 [expr {$x - 0.6}] [expr {$nfet_y + 0.055}] [expr {$x - 0.105}] [expr {$pfet_y + 0.48}]
    rect m1 [expr {$x + 0.105}] [expr {$nfet_y + 0.055}] [expr {$x + 0.6}] [expr {$pfet_y + 0.48}]
    via2 $gx $tap_land
    via1 $gx $tap_land
    hwire m1 $gx [expr {$x - 0.3}] $tap_land
    via1 [expr {$x + 0.35}] $dac_y

    # sel on the nfet gate
    rect m1 [expr {$x - 0.145}] [expr {$nfet_y + 0.215}] [expr {$x + 2.33}] [expr {$nfet_y + 0.445}]
    via1 [expr {$x + 2.2}] [expr {$nfet_y + 0.33}]
    via2 [expr {$x + 2.2}] [expr {$nfet_y + 0.33}]
    vwire m3 [expr {$x + 2.2}] $bottom_y [expr {$nfet_y + 0.33}]
    pin sel$k [expr {$sel_index + $k}] m3 [expr {$x + 2.01}] $bottom_y [expr {$x + 2.39}] [expr {$bottom_y + 0.4}]

    # seln on the pfet gate
    rect m1 [expr {$x - 2.13}] [expr {$pfet_y - 0.755}] [expr {$x + 0.155}] [expr {$pfet_y - 0.525}]
    via1 [expr {$x - 2.0}] $pfet_gate_y
    via2 [expr {$x - 2.0}] $pfet_gate_y
    vwire m3 [expr {$x - 2.0}] $bottom_y $pfet_gate_y
    pin seln$k [expr {$sel_index + $taps + $k}] m3 [expr {$x - 2.19}] $bottom_y [expr {$x - 1.81}] [expr {$bottom_y + 0.4}]
}

# dac bus, substrate strip under the string and n-well strip of the pfets
set bus_left [expr {[gap_x [tcl::mathfunc::min {*}$tap_gap]] - 1.0}]
rect m2 $bus_left [expr {$dac_y - 0.2}] $right_edge [expr {$dac_y + 0.2}]
pin dac 6 m2 [expr {$right_edge - 0.5}] [expr {$dac_y - 0.2}] $right_edge [expr {$dac_y + 0.2}]

strip psd psc -9.3 [expr {[col_x $cols] + 2.9}] $vss_y
rect m1 [expr {[col_x $cols] + 2.8}] [expr {$vss_y - 0.2}] $right_edge [expr {$vss_y + 0.2}]
pin vss 2 m1 [expr {$right_edge - 0.5}] [expr {$vss_y - 0.2}] $right_edge [expr {$vss_y + 0.2}]

rect nwell -8.3 [expr {$vdd_y - 0.5}] [expr {$right_edge - 0.2}] [expr {$nfet_y - 2.2}]
strip nsd nsc -8.0 [expr {$right_edge - 0.5}] $vdd_y
rect m1 [expr {$right_edge - 0.6}] [expr {$vdd_y - 0.2}] $right_edge [expr {$vdd_y + 0.2}]
pin vdd 1 m1 [expr {$right_edge - 0.5}] [expr {$vdd_y - 0.2}] $right_edge [expr {$vdd_y + 0.2}]

# ------------------------------------------------------------------------------
# Power-down switch
# ------------------------------------------------------------------------------
# Two 48-finger devices. Even strips are refh and take their vias in the upper
# half, odd strips are the top node and take theirs in the lower half, so a
# strip widened for a via always faces a narrow one.

set gate_x [expr {$switch_x + 13.0}]
foreach y $switch_y {
    place riesine_array_pd $switch_x $y
    for {set strip 0} {$strip <= 48} {incr strip} {
        set x [expr {$switch_x + ($strip - 24) * 0.48}]
        if {$strip % 2 == 0} {
            via1 $x [expr {$y + 1.3}] 2.0
        } else {
            via1 $x [expr {$y - 1.3}] 2.0
        }
    }
    rect m2 [expr {$switch_x - 13.45}] [expr {$y + 0.25}] [expr {$switch_x + 12.55}] [expr {$y + 2.35}]
    rect m2 [expr {$switch_x - 11.17}] [expr {$y - 2.35}] [expr {$left_outer + 0.19}] [expr {$y - 0.25}]
    via2 $left_outer [expr {$y - 1.3}]

    # gate pads alternate top and bottom
    rect m1 [expr {$switch_x - 10.945}] [expr {$y + 2.705}] [expr {$gate_x + 0.25}] [expr {$y + 2.935}]
    rect m1 [expr {$switch_x - 11.425}] [expr {$y - 2.935}] [expr {$gate_x + 0.25}] [expr {$y - 2.705}]
    via1 [expr {$switch_x - 13.2}] [expr {$y + 1.3}]

    # second well tap between the gate rails, within latch-up reach of every finger
    vstrip nsd nsc [expr {$switch_x + 12.3}] [expr {$y - 2.5}] [expr {$y + 2.5}]
    via1 [expr {$switch_x + 12.3}] [expr {$y + 1.3}]
}
set switch_top [expr {[lindex $switch_y 0] + 2.935}]
set switch_bottom [expr {[lindex $switch_y end] - 3.0}]
rect m1 $gate_x $bottom_y [expr {$gate_x + 0.25}] $switch_top
pin pd 3 m1 $gate_x $bottom_y [expr {$gate_x + 0.25}] [expr {$bottom_y + 0.5}]

# n-well on refh with its tap down the left side
rect nwell [expr {$switch_x - 13.9}] $switch_bottom [expr {$switch_x + 12.75}] [expr {$switch_top + 0.065}]
vstrip nsd nsc [expr {$switch_x - 13.2}] [expr {$switch_bottom + 0.6}] [expr {$switch_top - 0.6}]
rect m2 [expr {$switch_x - 13.4}] [expr {[lindex $switch_y end] + 0.25}] [expr {$switch_x - 13.0}] [expr {[lindex $switch_y 0] + 2.35}]
set refh_y [expr {[lindex $switch_y 0] + 1.3}]
rect m2 $left_edge [expr {$refh_y - 0.2}] [expr {$switch_x - 13.2}] [expr {$refh_y + 0.2}]
pin refh 4 m2 $left_edge [expr {$refh_y - 0.2}] [expr {$left_edge + 0.5}] [expr {$refh_y + 0.2}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write riesine_array.gds
puts "riesine_array: [expr {($right_edge - $left_edge)}] um by [expr {$top_edge - $bottom_y}] um"
quit -noprompt
