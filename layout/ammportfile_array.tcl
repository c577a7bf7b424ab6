# ==============================================================================
# ammportfile_array.tcl  compact 16 x 16 array with dummy ring
# ==============================================================================

set netlist [file normalize $::env(BITCELL_NETLIST)]
cd $::env(LAYOUT_OUT)

# ------------------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------------------

# Coordinates go to Magic in um, because its box takes lambda (10 nm) and
# the cell is drawn on the 5 nm grid.
proc u {um} { return [format %.3fum $um] }
proc snap {um} { return [expr {round($um * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc mcon {x y} {
    centred mcon   $x $y 0.17 0.17
    centred metal1 $x $y 0.29 0.23
}

proc via1 {x y} {
    centred metal1 $x $y 0.32 0.32
    centred via1   $x $y 0.26 0.26
    centred metal2 $x $y 0.32 0.32
}

# Poly contact with its pad; the li runs along x or y past the cut
proc polycont {x y li} {
    centred poly     $x $y 0.27 0.33
    centred polycont $x $y 0.17 0.17
    if {$li eq "x"} {
        centred locali $x $y 0.33 0.17
    } else {
        centred locali $x $y 0.17 0.33
    }
}

# Column of diffusion contacts from y0 to y1 with its li
proc contacts {type x y0 y1 {li_below 0.08} {li_above 0.08}} {
    rect $type $x $y0 [expr {$x + 0.17}] $y1
    rect locali $x [expr {$y0 - $li_below}] [expr {$x + 0.17}] [expr {$y1 + $li_above}]
}

# ------------------------------------------------------------------------------
# Device sizes from the netlisted cell
# ------------------------------------------------------------------------------

set sizes [dict create]
set handle [open $netlist]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+(.*)$} \
            $line -> name model params]} {
        regexp -nocase {\mw=([0-9.eE+-]+)} $params -> w
        regexp -nocase {\ml=([0-9.eE+-]+)} $params -> l
        set m 1
        regexp -nocase {\mm=([0-9]+)} $params -> m
        dict set sizes $name [list $model $w $l $m]
    }
}
close $handle

# Fingers of each device, its m in the netlist, and the threshold flavour
# its layout must match
set drawn {
    N1  2 sky130_fd_pr__nfet_01v8_lvt
    NA  2 sky130_fd_pr__nfet_01v8_lvt
    NRA 1 sky130_fd_pr__nfet_01v8_lvt
    NR  1 sky130_fd_pr__nfet_01v8
    N2  1 sky130_fd_pr__nfet_01v8
    PR  2 sky130_fd_pr__pfet_01v8
    P1  1 sky130_fd_pr__pfet_01v8_hvt
    P2  1 sky130_fd_pr__pfet_01v8
}
foreach {name fingers model} $drawn {
    if {![dict exists $sizes $name]} {
        puts stderr "device $name not found in $netlist"
        exit 1
    }
    lassign [dict get $sizes $name] found w l m
    if {$found ne $model} {
        puts stderr "device $name is $found, the layout draws $model"
        exit 1
    }
    if {$m != $fingers} {
        puts stderr "device $name has m=$m, the layout draws $fingers fingers"
        exit 1
    }
    set W($name) [snap $w]
    set L($name) $l
}
if {$W(P1) != $W(P2)} {
    puts stderr "P1 and P2 share one diffusion and must be equally wide"
    exit 1
}

# ------------------------------------------------------------------------------
# Rules used by the floorplan (um)
# ------------------------------------------------------------------------------

set cut       0.17
set to_gate   0.055
set diff_end  0.06
set diff_gap  0.27
set poly_diff 0.075
set endcap    0.13
set vt_gap    0.415
set hvt_gap   0.36
set pc_diff   0.19
set pc_pdiff  0.235
set li_gap    0.17

proc max {args} { return [tcl::mathfunc::max {*}$args] }

# ------------------------------------------------------------------------------
# NMOS row along x
# ------------------------------------------------------------------------------

# Read side first (RBL on the pair's inner edge), then the latch's QB-side
# pull-downs, the long N2 on its side, and the write access device.
set x_read   0.135
set c_rbl    [expr {$x_read + $diff_end}]
set g_nra    [expr {$c_rbl + $cut + $to_gate}]
set c_rd     [expr {$g_nra + $L(NRA) + $to_gate}]
set g_nr     [max [expr {$c_rd + $cut + $to_gate}] [expr {$g_nra + $L(NRA) + $vt_gap}]]
set x_step   [expr {$g_nr + $L(NR) + $poly_diff}]
set c_vss1   [max [expr {$x_step + 0.04}] [expr {$g_nr + $L(NR) + $to_gate}]]
set g_n1a    [max [expr {$c_vss1 + $cut + $to_gate}] [expr {$g_nr + $L(NR) + $vt_gap}]]
set c_qb     [expr {$g_n1a + $L(N1) + $to_gate}]
set g_n1b    [expr {$c_qb + $cut + $to_gate}]
set c_vss2   [expr {$g_n1b + $L(N1) + $to_gate}]
set x_read_end [expr {$c_vss2 + $cut + $diff_end}]

set x_n2     [expr {$x_read_end + $diff_gap}]
set x_n2_end [expr {$x_n2 + $W(N2)}]
set x_riser  [expr {$x_n2_end + $poly_diff}]

set x_write  [max [expr {$x_n2_end + $diff_gap}] [expr {$x_riser + 0.15 + $poly_diff}]]
set c_q1     [expr {$x_write + $diff_end}]
set g_naa    [expr {$c_q1 + $cut + $to_gate}]
set c_wbl    [expr {$g_naa + $L(NA) + $to_gate}]
set g_nab    [expr {$c_wbl + $cut + $to_gate}]
set c_q2     [expr {$g_nab + $L(NA) + $to_gate}]
set x_write_end [expr {$c_q2 + $cut + $diff_end}]
set width    [snap [expr {$x_write_end + $diff_gap / 2.0}]]

# ------------------------------------------------------------------------------
# PMOS row along x
# ------------------------------------------------------------------------------

# P1 stands on N1b's poly and drains into QB straight above N1's QB contact.
set c_prd1   [expr {$x_read + $diff_end}]
set g_pra    [expr {$c_prd1 + $cut + $to_gate}]
set c_vddv   [expr {$g_pra + $L(PR) + $to_gate}]
set g_prb    [expr {$c_vddv + $cut + $to_gate}]
set c_prd2   [expr {$g_prb + $L(PR) + $to_gate}]
set x_pr_end [expr {$c_prd2 + $cut + $diff_end}]

set x_latch  [expr {$c_qb - $diff_end}]
set g_p1     $g_n1b
set c_vdd    [expr {$g_p1 + $L(P1) + $to_gate}]
set g_p2     [max [expr {$c_vdd + $cut + $to_gate}] [expr {$g_p1 + $L(P1) + $hvt_gap}]]
set c_pq     [expr {$g_p2 + $L(P2) + $to_gate}]
set x_latch_end [expr {$c_pq + $cut + $diff_end}]
if {$x_latch - $x_pr_end < $diff_gap || $x_latch_end > $width - $diff_gap / 2.0} {
    puts stderr "PMOS row does not fit the cell"
    exit 1
}

# ------------------------------------------------------------------------------
# Rows along y
# ------------------------------------------------------------------------------

# Every NMOS device is aligned to the top of the row, next to the gap where
# the gates are contacted.
set y_nmos_bottom 0.24
set y_nmos   [expr {$y_nmos_bottom + [max $W(N1) $W(NA) $W(NRA) $W(NR)]}]
set y_wwl    [expr {$y_nmos + $pc_diff + $cut / 2.0}]
set y_rwl    [expr {$y_wwl + 0.385}]

# N2 shares its source contact on the VSS rail with the mirrored row and
# drains into the Q trunk.
set y_n2_gate 0.14
set y_trunk  [max [expr {$y_wwl + $cut / 2.0 + $li_gap}] [expr {$y_n2_gate + $L(N2) + $to_gate}]]
set y_n2_top [expr {$y_trunk + $cut + $diff_end}]

set y_link   [max [expr {$y_n2_top + $pc_diff + $cut / 2.0}] [expr {$y_rwl + 0.37}]]
set y_pmos   [snap [max [expr {$y_link + $cut / 2.0 + $pc_pdiff}] [expr {$y_n2_top + 0.34 + 0.18}]]]
set y_well   [expr {$y_n2_top + 0.34}]
set y_rd     [expr {$y_rwl + $cut / 2.0 + $li_gap}]
set y_bar    [expr {$y_pmos - $poly_diff - 0.15}]

set height   [expr {ceil(100 * [max [expr {$y_pmos + $W(PR) + $endcap + 0.105}] \
                                     [expr {$y_pmos + $W(P1) + $endcap + 0.105}]]) / 100.0}]
set y_vddv   [snap [expr {($y_link + 0.115 + $height - 0.24) / 2.0}]]
set y_bitline 1.2

set x_rbl    [expr {$c_rbl + $cut / 2.0 + 0.17}]
set x_wbl    [expr {$c_wbl + $cut / 2.0}]
set x_shield [expr {$x_wbl - 0.48}]

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

load ammportfile_bitcell
cellname writeable ammportfile_bitcell true
box values 0 0 0 0

# Diffusions
set y_nra [expr {$y_nmos - $W(NRA)}]
set y_nr  [expr {$y_nmos - $W(NR)}]
set y_n1  [expr {$y_nmos - $W(N1)}]
set y_na  [expr {$y_nmos - $W(NA)}]
rect ndiff $x_read $y_nra [expr {$c_rd + $cut + 0.04}] $y_nmos
rect ndiff $x_read $y_nr $x_step $y_nmos
rect ndiff $x_step $y_n1 $x_read_end $y_nmos
rect ndiff $x_n2 [expr {-$cut / 2.0 - $diff_end}] $x_n2_end $y_n2_top
rect ndiff $x_write $y_na $x_write_end $y_nmos
rect pdiff $x_read $y_pmos $x_pr_end [expr {$y_pmos + $W(PR)}]
rect pdiff $x_latch $y_pmos $x_latch_end [expr {$y_pmos + $W(P1)}]
rect nwell -0.2 $y_well [expr {$width + 0.2}] $height

# Gates and their poly
set top_nmos [expr {$y_nmos + $endcap}]
rect poly $g_nra [expr {$y_nra - $endcap}] [expr {$g_nra + $L(NRA)}] [expr {$y_rwl + 0.165}]
rect poly $g_nr  [expr {$y_nr - $endcap}]  [expr {$g_nr + $L(NR)}]   [expr {$y_bar + 0.15}]
rect poly $g_n1a [expr {$y_n1 - $endcap}]  [expr {$g_n1a + $L(N1)}]  [expr {$y_nmos + $poly_diff + 0.15}]
rect poly $g_n1b [expr {$y_n1 - $endcap}]  [expr {$g_n1b + $L(N1)}]  $y_pmos
rect poly $g_n1a [expr {$y_nmos + $poly_diff}] [expr {$g_n1b + $L(N1)}] [expr {$y_nmos + $poly_diff + 0.15}]
rect poly $g_naa [expr {$y_na - $endcap}]  [expr {$g_naa + $L(NA)}]  [expr {$y_nmos + $poly_diff + 0.15}]
rect poly $g_nab [expr {$y_na - $endcap}]  [expr {$g_nab + $L(NA)}]  [expr {$y_nmos + $poly_diff + 0.15}]
rect poly $g_naa [expr {$y_nmos + $poly_diff}] [expr {$g_nab + $L(NA)}] [expr {$y_nmos + $poly_diff + 0.15}]

# N2 on its side, its gate brought up beside the drain to P2
rect poly [expr {$x_n2 - $endcap}] $y_n2_gate [expr {$x_riser + 0.15}] [expr {$y_n2_gate + $L(N2)}]
rect poly $x_riser $y_n2_gate [expr {$x_riser + 0.15}] [expr {$y_link + 0.165}]

rect poly $g_pra [expr {$y_bar}] [expr {$g_pra + $L(PR)}] [expr {$y_pmos + $W(PR) + $endcap}]
rect poly $g_prb [expr {$y_bar}] [expr {$g_prb + $L(PR)}] [expr {$y_pmos + $W(PR) + $endcap}]
rect poly $g_pra $y_bar [expr {$g_nr + $L(NR)}] [expr {$y_bar + 0.15}]
rect poly $g_p1 [expr {$y_pmos - $endcap}] [expr {$g_p1 + $L(P1)}] [expr {$y_pmos + $W(P1) + $endcap}]
rect poly $g_p2 [expr {$y_link - 0.165}] [expr {$g_p2 + $L(P2)}] [expr {$y_pmos + $W(P2) + $endcap}]
rect poly $g_p2 [expr {$y_link - 0.165}] [expr {$x_riser + 0.15}] [expr {$y_link + 0.165}]

# Threshold flavours on the gates
rect nmoslvt $g_nra $y_nra [expr {$g_nra + $L(NRA)}] $y_nmos
rect nmoslvt $g_n1a $y_n1 [expr {$g_n1a + $L(N1)}] $y_nmos
rect nmoslvt $g_n1b $y_n1 [expr {$g_n1b + $L(N1)}] $y_nmos
rect nmoslvt $g_naa $y_na [expr {$g_naa + $L(NA)}] $y_nmos
rect nmoslvt $g_nab $y_na [expr {$g_nab + $L(NA)}] $y_nmos
rect pmoshvt $g_p1 $y_pmos [expr {$g_p1 + $L(P1)}] [expr {$y_pmos + $W(P1)}]

# Gate contacts
set x_pc_nra [expr {$g_nra - 0.05 - $cut / 2.0}]
polycont $x_pc_nra $y_rwl x
set x_pc_qb  [expr {$g_nr + $L(NR) + 0.05 + $cut / 2.0}]
set y_pc_qb  [expr {$y_nmos + $poly_diff + 0.15 + 0.21 + 0.08 + $cut / 2.0}]
rect poly [expr {$g_nr + $L(NR)}] [expr {$y_pc_qb - 0.165}] $x_pc_qb [expr {$y_pc_qb + 0.165}]
polycont $x_pc_qb $y_pc_qb x
set x_pc_q   [expr {$c_qb + $cut + $li_gap + $cut / 2.0}]
set y_pc_q   [expr {$y_trunk + $cut / 2.0}]
polycont $x_pc_q $y_pc_q y
set x_pc_wwl [expr {$c_wbl + $cut / 2.0}]
polycont $x_pc_wwl $y_wwl x
set x_pc_p2  [expr {$c_pq - $li_gap - $cut / 2.0}]
polycont $x_pc_p2 $y_link y

# Diffusion contacts
set n_nra [list [expr {$y_nra + $diff_end}] [expr {$y_nmos - $diff_end}]]
set n_n1  [list [expr {$y_n1 + $diff_end}] [expr {$y_nmos - $diff_end}]]
set n_na  [list [expr {$y_na + $diff_end}] [expr {$y_nmos - $diff_end}]]
set p_pr  [list [expr {$y_pmos + $diff_end}] [expr {$y_pmos + $W(PR) - $diff_end}]]
set p_lat [list [expr {$y_pmos + $diff_end}] [expr {$y_pmos + $W(P1) - $diff_end}]]
set top_n1 [expr {[lindex $n_n1 1] + 0.08}]

contacts ndiffc $c_rbl {*}$n_nra
contacts ndiffc $c_rd  {*}$n_nra 0.08 [expr {$y_rd + $cut - [lindex $n_nra 1]}]
contacts ndiffc $c_vss1 {*}$n_n1 [expr {[lindex $n_n1 0] + $cut / 2.0}]
contacts ndiffc $c_qb  {*}$n_n1 0.08 [expr {[lindex $p_lat 1] - [lindex $n_n1 1] + 0.08}]
contacts ndiffc $c_vss2 {*}$n_n1 [expr {[lindex $n_n1 0] + $cut / 2.0}]
contacts ndiffc $c_q1  {*}$n_na 0.08 [expr {$y_trunk + $cut - [lindex $n_na 1]}]
contacts ndiffc $c_wbl {*}$n_na
contacts ndiffc $c_q2  {*}$n_na 0.08 [expr {$y_trunk + $cut - [lindex $n_na 1]}]
set x_n2_cut [expr {($x_n2 + $x_n2_end - $cut) / 2.0}]
contacts ndiffc $x_n2_cut [expr {-$cut / 2.0}] [expr {$cut / 2.0}]
rect ndiffc $x_n2_cut $y_trunk [expr {$x_n2_cut + $cut}] [expr {$y_trunk + $cut}]

contacts pdiffc $c_prd1 {*}$p_pr [expr {[lindex $p_pr 0] - $y_rd}]
contacts pdiffc $c_vddv {*}$p_pr
contacts pdiffc $c_prd2 {*}$p_pr [expr {[lindex $p_pr 0] - $y_rd}]
rect pdiffc $c_qb [lindex $p_lat 0] [expr {$c_qb + $cut}] [lindex $p_lat 1]
contacts pdiffc $c_vdd {*}$p_lat 0.08 [expr {$height + $cut / 2.0 - [lindex $p_lat 1]}]
contacts pdiffc $c_pq  {*}$p_lat [expr {[lindex $p_lat 0] - $y_trunk}]

# li trunks of Q, QB and RD in the gap
rect locali [expr {$x_pc_q - $cut / 2.0}] $y_trunk [expr {$c_q2 + $cut}] [expr {$y_trunk + $cut}]
rect locali $x_pc_qb [expr {$y_pc_qb - $cut / 2.0}] $c_qb [expr {$y_pc_qb + $cut / 2.0}]
rect locali $c_prd1 $y_rd [expr {$c_prd2 + $cut}] [expr {$y_rd + $cut}]

# Supply, bit-line and wordline landings
foreach x [list [expr {$c_vss1 + $cut / 2.0}] [expr {$c_vss2 + $cut / 2.0}] [expr {$x_n2_cut + $cut / 2.0}]] {
    mcon $x 0.0
}
mcon [expr {$c_vdd + $cut / 2.0}] $height
mcon [expr {$c_vddv + $cut / 2.0}] $y_vddv
mcon $x_pc_wwl $y_wwl
mcon $x_pc_nra $y_rwl
mcon [expr {$c_rbl + $cut / 2.0}] $y_bitline
rect metal1 [expr {$c_rbl + $cut / 2.0 - 0.115}] [expr {$y_bitline - 0.145}] $x_rbl [expr {$y_bitline + 0.145}]
via1 $x_rbl $y_bitline
mcon $x_wbl $y_bitline
via1 $x_wbl $y_bitline

# QB to the gates of N2 and P2 on metal1
mcon [expr {$c_qb + $cut / 2.0}] $y_link
mcon $x_pc_p2 $y_link
rect metal1 [expr {$c_qb + $cut / 2.0 - 0.145}] [expr {$y_link - 0.115}] \
            [expr {$x_pc_p2 + 0.145}] [expr {$y_link + 0.115}]

# Horizontal lines: rails shared with the mirrored neighbour, wordlines, VDDV
rect metal1 0 -0.24 $width 0.24
rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
foreach y [list $y_wwl $y_rwl $y_vddv] {
    rect metal1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
}

# Vertical bit lines and the VSS shield between them
foreach x [list $x_wbl $x_shield $x_rbl] {
    rect metal2 [expr {$x - 0.07}] -0.2 [expr {$x + 0.07}] [expr {$height + 0.2}]
}
via1 $x_shield 0.0

save ammportfile_bitcell

# Points of the latch nodes that the dummy rows' labels name, on the Q trunk
# in li and the QB link in metal1
set label_at(Q)  [list locali [expr {$c_q2 + $cut / 2.0}] [expr {$y_trunk + $cut / 2.0}]]
set label_at(QB) [list metal1 [expr {($c_qb + $cut / 2.0 + $x_pc_p2) / 2.0}] $y_link]

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

set rows       18
set tap_width  1.2

# Columns from left to right: a tap column, the left dummy, a tap column,
# then groups of bit columns between tap columns, the right dummy and a last
# tap column. A group holds four bit columns where every diffusion then stays
# within the 15 um latch-up distance of a tap, and two where the cell has
# grown too wide for that.
set group [expr {2 * $width + $tap_width / 2.0 < 14.8 ? 4 : 2}]
set columns {tap D tap}
for {set c 0} {$c < 16} {incr c} {
    lappend columns $c
    if {($c + 1) % $group == 0} { lappend columns tap }
}
lappend columns D tap

load ammportfile_array
box values 0 0 0 0

set x 0.0
set placed {}
set dummy_count 0
foreach column $columns {
    if {$column eq "tap"} {
        lappend placed [list tap $x]
        set x [expr {$x + $tap_width}]
        continue
    }
    if {$column eq "D"} {
        set flip [expr {$dummy_count == 1}]
        incr dummy_count
    } else {
        set flip [expr {1 - $column % 2}]
    }
    lappend placed [list $column $x $flip]
    set x [expr {$x + $width}]
}
set array_width $x
set array_height [expr {$rows * $height}]

# Cells: odd rows flipped upside down, and the left column of each pair
# flipped sideways, so that the two RBL tracks of a pair face each other
foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap"} continue
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $height}]
        set orient [expr {$r % 2 ? ($flip ? "180" : "v") : ($flip ? "h" : "0")}]
        set px [expr {$flip ? $x0 + $width : $x0}]
        set py [expr {$r % 2 ? $y0 + $height : $y0}]
        getcell ammportfile_bitcell $orient child 0 0 parent [u $px] [u $py]
    }
}

# Cell-relative x of a column's vertical line
proc column_x {x0 flip x} {
    global width
    return [expr {$flip ? $x0 + $width - $x : $x0 + $x}]
}
# Cell-relative y of row r
proc row_y {r y} {
    global height
    return [expr {$r % 2 ? ($r + 1) * $height - $y : $r * $height + $y}]
}

# Rails, VDDV and n-wells over the whole width, tap columns included
set well_reach [expr {$height - $y_well}]
for {set b 0} {$b <= $rows} {incr b} {
    set y [expr {$b * $height}]
    rect metal1 0 [expr {$y - 0.24}] $array_width [expr {$y + 0.24}]
    if {$b % 2} {
        rect nwell 0 [expr {$y - $well_reach}] $array_width [expr {$y + $well_reach}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r $y_vddv]
    rect metal1 0 [expr {$y - 0.115}] $array_width [expr {$y + 0.115}]
}

# Wordlines through the tap columns between real cells. The tap columns next
# to the dummy columns stay open, so the dummies' segments are cut off.
set first_real [lindex [lsearch -all -index 0 -inline $placed 0] 0 1]
set last_real [expr {[lindex [lsearch -all -index 0 -inline $placed 15] 0 1] + $width}]
for {set r 1} {$r < $rows - 1} {incr r} {
    foreach y [list $y_rwl $y_wwl] {
        set y [row_y $r $y]
        rect metal1 $first_real [expr {$y - 0.115}] $last_real [expr {$y + 0.115}]
    }
}

# Taps: p-taps on the VSS rails and n-taps on the VDD rails
foreach column $placed {
    lassign $column name x0
    if {$name ne "tap"} continue
    set xc [expr {$x0 + $tap_width / 2.0}]
    for {set b 0} {$b <= $rows} {incr b} {
        set y [expr {$b * $height}]
        if {$b % 2} {
            centred nsubdiff $xc $y 0.41 0.41
            centred nsubdiffcont $xc $y 0.17 0.17
        } else {
            centred psubdiff $xc $y 0.41 0.41
            centred psubdiffcont $xc $y 0.17 0.17
        }
        centred locali $xc $y 0.17 0.41
        centred mcon $xc $y 0.17 0.17
    }
}

# VDD and VDDV straps on metal2 in every tap column
foreach column $placed {
    lassign $column name x0
    if {$name ne "tap"} continue
    set x_vdd  [expr {$x0 + 0.37}]
    set x_vddv [expr {$x0 + $tap_width - 0.37}]
    foreach x [list $x_vdd $x_vddv] {
        rect metal2 [expr {$x - 0.16}] -0.16 [expr {$x + 0.16}] [expr {$array_height + 0.16}]
    }
    for {set b 1} {$b <= $rows} {incr b 2} {
        via1 $x_vdd [expr {$b * $height}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        via1 $x_vddv [row_y $r $y_vddv]
    }
}

# VSS shield between the RBL tracks of each mirrored pair, landed on every
# VSS rail by a via as narrow as the gap allows
foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap" || $name eq "D" || !$flip} continue
    set x [expr {$x0 + $width}]
    rect metal2 [expr {$x - 0.07}] -0.16 [expr {$x + 0.07}] [expr {$array_height + 0.16}]
    for {set b 0} {$b <= $rows} {incr b 2} {
        set y [expr {$b * $height}]
        centred via1   $x $y 0.26 0.26
        centred metal2 $x $y 0.26 0.32
    }
}

# Dummy ring: wordlines of the dummy rows and of the dummy columns, and the
# dummy columns' bit lines, tied to the VSS shield and rails
foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap"} continue
    set xs [column_x $x0 $flip $x_shield]
    for {set r 0} {$r < $rows} {incr r} {
        if {$name eq "D" || $r == 0 || $r == $rows - 1} {
            set ya [row_y $r $y_wwl]
            set yb [row_y $r $y_rwl]
            foreach layer {metal1 metal2} {
                rect $layer [expr {$xs - 0.16}] [expr {min($ya, $yb) - 0.16}] \
                            [expr {$xs + 0.16}] [expr {max($ya, $yb) + 0.16}]
            }
            via1 $xs $ya
            via1 $xs $yb
        }
    }
    if {$name eq "D"} {
        foreach xb [list $x_wbl $x_rbl] {
            via1 [column_x $x0 $flip $xb] 0.0
            via1 [column_x $x0 $flip $xb] $array_height
        }
    }
}

# ------------------------------------------------------------------------------
# Port labels on metal
# ------------------------------------------------------------------------------

proc port_label {name layer x y w h} {
    centred $layer $x $y $w $h
    box values [u [expr {$x - $w / 2.0}]] [u [expr {$y - $h / 2.0}]] \
               [u [expr {$x + $w / 2.0}]] [u [expr {$y + $h / 2.0}]]
    label $name c $layer
}

foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap" || $name eq "D"} continue
    port_label WBL$name metal2 [column_x $x0 $flip $x_wbl] [expr {$height / 2.0}] 0.32 0.6
    port_label RBL$name metal2 [column_x $x0 $flip $x_rbl] [expr {$height / 2.0}] 0.32 0.6
}
for {set r 1} {$r < $rows - 1} {incr r} {
    set k [expr {$r - 1}]
    port_label WWL$k metal1 [expr {$first_real + 0.4}] [row_y $r $y_wwl] 0.6 0.23
    port_label RWL$k metal1 [expr {$first_real + 0.4}] [row_y $r $y_rwl] 0.6 0.23
}
# The dummies' latches are alike in the netlist, so their nodes carry
# labels that let the match name them and the benches set them.
proc latch_labels {prefix x0 flip r} {
    global label_at
    foreach net {Q QB} {
        lassign $label_at($net) layer x y
        set x [column_x $x0 $flip $x]
        set y [row_y $r $y]
        box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] \
                   [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
        label ${prefix}_[string tolower $net] c $layer
    }
}
set dummy_sides {left right}
set dummy_count 0
foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap"} continue
    if {$name eq "D"} {
        set side [lindex $dummy_sides $dummy_count]
        incr dummy_count
        for {set r 0} {$r < $rows} {incr r} {
            latch_labels xd${side}r$r $x0 $flip $r
        }
        continue
    }
    foreach r [list 0 [expr {$rows - 1}]] side {bottom top} {
        latch_labels xd${side}c$name $x0 $flip $r
    }
}

port_label VSS  metal1 [expr {$array_width / 2.0}] 0.0 1.0 0.48
port_label VDD  metal1 [expr {$array_width / 2.0}] $height 1.0 0.48
port_label VDDV metal1 [expr {$array_width / 2.0}] [row_y 0 $y_vddv] 1.0 0.23

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save ammportfile_array
gds write ammportfile_array

set handle [open ammportfile_array.size w]
puts $handle [format "cell_um     %.3f %.3f" $width $height]
puts $handle [format "array_um    %.3f %.3f" $array_width $array_height]
puts $handle [format "um2_per_bit %.1f" [expr {$array_width * $array_height / 256.0}]]
close $handle

quit -noprompt
