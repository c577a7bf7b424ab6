# ==============================================================================
# ammportfile_array.tcl  drawn 16 x 16 array with dummy ring
# ==============================================================================

set netlist [file normalize $::env(BITCELL_NETLIST)]
cd $::env(LAYOUT_OUT)

# ------------------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------------------

# Magic's internal grid here is 5 nm.
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc um {units} { return [expr {$units / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# li to metal1 contact with its landing
proc mcon {x y} {
    centred locali $x $y 0.17 0.17
    centred mcon   $x $y 0.17 0.17
    centred metal1 $x $y 0.23 0.29
}

# poly to li contact, landed on metal1 where asked
proc polystack {x y {land 1}} {
    centred poly     $x $y 0.27 0.35
    centred polycont $x $y 0.17 0.17
    centred locali   $x $y 0.17 0.35
    if {$land} { mcon $x $y }
}

# metal1 to metal2 via with landings
proc via1 {x y} {
    centred metal1 $x $y 0.32 0.32
    centred via1   $x $y 0.26 0.26
    centred metal2 $x $y 0.32 0.32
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
        dict set sizes $name [list $model $w $l]
    }
}
close $handle

foreach name {N1 N2 NA NR NRA P1 P2 PR} {
    if {![dict exists $sizes $name]} {
        puts stderr "device $name not found in $netlist"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Device cells and their geometry
# ------------------------------------------------------------------------------

# Every device is one finger with its gate contacts left off, because the
# gates are joined and contacted in the cell's own poly between the bands.
# A turned device is rotated by 90 degrees, its diffusions below and above
# its gate.
proc device {name {turned 0}} {
    global sizes
    lassign [dict get $sizes $name] model w l
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
                  guard 0 topc 0 botc 0 full_metal 0 \
                  viasrc 0 viadrn 0 viagate 0]
    load $cell
    save $cell

    # Magic saves a cell on the 10 nm grid when it fits, so the file's own
    # scale is read rather than assumed.
    set geometry [dict create cell $cell]
    set layer ""
    set scale 2
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        lassign [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $scale}}] x0 y0 x1 y1
        if {$turned} {
            lassign [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] x0 y0 x1 y1
        }
        set r [list $x0 $y0 $x1 $y1]
        switch -regexp -- $layer {
            {^checkpaint$} { }
            {^nwell$}      { dict lappend geometry well $r }
            {^(n|p)mos}    { dict set geometry gate $r
                             dict lappend geometry diff $r
                             dict lappend geometry core $r }
            {^(n|p)diffc$} { dict lappend geometry contacts $r
                             dict lappend geometry diff $r
                             dict lappend geometry core $r }
            {^(n|p)diff$}  { dict lappend geometry diff $r
                             dict lappend geometry core $r }
            default        { dict lappend geometry core $r }
        }
    }
    close $handle

    dict set geometry turned $turned
    dict set geometry core [extent [dict get $geometry core]]
    dict set geometry diff [extent [dict get $geometry diff]]
    dict set geometry contacts [lsort -integer -index [expr {$turned ? 1 : 0}] \
                                    [dict get $geometry contacts]]
    if {[dict exists $geometry well]} {
        dict set geometry well [extent [dict get $geometry well]]
    }
    return $geometry
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# N2 is long and narrow, so it stands on its side beside its gate riser.
foreach name {N1 N2 NA NR NRA P1 P2 PR} {
    set geometry($name) [device $name [expr {$name eq "N2"}]]
}

# ------------------------------------------------------------------------------
# Floorplan of one cell
# ------------------------------------------------------------------------------

# Slots from left to right, NMOS below and PMOS above, with the nets of the
# left and right diffusion of each device (bottom and top for the turned
# N2). The gate net of a slot is joined in poly across the gap between the
# bands.
set slots {
    {NA  {}  WBL Q    {}    {}   WWL}
    {N2  P2  VSS Q    Q     VDD  QB}
    {N1  P1  VSS QB   VDD   QB   Q}
    {NR  PR  VSS RD   VDDV  RD   QB}
    {NRA {}  RD  RBL  {}    {}   RWL}
}

# The edge leaves room for a VSS shield between the RBL tracks of a
# mirrored pair.
set edge     0.30
set slot_gap 0.45

# Horizontal rows, in um from the VSS edge
set y_rwl   0.56
set y_wwl   1.04
set n_base  [expr {$y_wwl + 0.40}]

proc diff_height {name} {
    global geometry
    lassign [dict get $geometry($name) diff] x0 y0 x1 y1
    return [um [expr {$y1 - $y0}]]
}

set n_width 0.0
foreach name {N1 N2 NA NR NRA} {
    set n_width [expr {max($n_width, [diff_height $name])}]
}
set n_top   [expr {$n_base + $n_width}]
set y_rd    [expr {$n_top + 0.30}]
set y_qb    [expr {$y_rd + 0.46}]
set y_q     [expr {$y_qb + 0.46}]
set p_base  [expr {$y_q + 0.42}]
set p_width 0.0
foreach name {P1 P2 PR} {
    set p_width [expr {max($p_width, [diff_height $name])}]
}
set p_top   [expr {$p_base + $p_width}]
set y_vddv  [expr {$p_top + 0.35}]
set height  [expr {$y_vddv + 0.56}]
array set trunk_y [list Q $y_q QB $y_qb RD $y_rd]

# Gate centre to the core edges of a device, in um
proc reach {name} {
    global geometry
    lassign [dict get $geometry($name) gate] gx0 gy0 gx1 gy1
    lassign [dict get $geometry($name) core] cx0 cy0 cx1 cy1
    set centre [expr {($gx0 + $gx1) / 2.0}]
    return [list [um [expr {$centre - $cx0}]] [um [expr {$cx1 - $centre}]]]
}

# A turned NMOS has its gate riser on its right, at the PMOS gate's width,
# and the PMOS above stands on that riser.
proc pmos_offset {nname pname} {
    global geometry
    if {$pname eq "" || ![dict get $geometry($nname) turned]} { return 0.0 }
    lassign [dict get $geometry($nname) gate] gx0 gy0 gx1 gy1
    lassign [dict get $geometry($pname) gate] px0 py0 px1 py1
    return [um [expr {($gx1 - $gx0) / 2.0 + [u 0.08] + ($px1 - $px0) / 2.0}]]
}

set x $edge
set centres {}
foreach slot $slots {
    lassign $slot nname pname
    set offset [pmos_offset $nname $pname]
    lassign [reach $nname] left right
    if {$pname ne ""} {
        lassign [reach $pname] a b
        set left [expr {max($left, $a - $offset)}]
        set right [expr {max($right, $b + $offset)}]
    }
    set centre [expr {$x + $left}]
    lappend centres $centre
    set x [expr {$centre + $right + $slot_gap}]
}
set width [expr {$x - $slot_gap + $edge}]

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

load ammportfile_bitcell
cellname writeable ammportfile_bitcell true
box values 0 0 0 0

# Place a device with its gate centred on x and its diffusion starting at
# base; returns the two contacts as {x y0 y1} in um.
proc place {name x base} {
    global geometry
    lassign [dict get $geometry($name) gate] gx0 gy0 gx1 gy1
    lassign [dict get $geometry($name) diff] dx0 dy0 dx1 dy1
    set dx [expr {[u $x] - ($gx0 + $gx1) / 2}]
    set dy [expr {[u $base] - $dy0}]
    set orient [expr {[dict get $geometry($name) turned] ? "90" : "0"}]
    getcell [dict get $geometry($name) cell] $orient child 0 0 parent $dx $dy
    set contacts {}
    foreach c [dict get $geometry($name) contacts] {
        lassign $c x0 y0 x1 y1
        lappend contacts [list [um [expr {($x0 + $x1) / 2 + $dx}]] \
                               [um [expr {$y0 + $dy}]] [um [expr {$y1 + $dy}]]]
    }
    set gate [list [um [expr {$gx0 + $dx}]] [um [expr {$gy0 + $dy}]] \
                   [um [expr {$gx1 + $dx}]] [um [expr {$gy1 + $dy}]]]
    return [list $contacts $gate]
}

set taps [dict create]
proc tap {net x y} {
    global taps
    dict lappend taps $net [list $x $y]
}

# Vertical li from a contact to a row, landed by mcon there unless shared
proc riser {net contact y} {
    lassign $contact x y0 y1
    if {$y < $y0} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $y1
    } else {
        rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    tap $net $x $y
}

set bitline_x [dict create]
foreach slot $slots centre $centres {
    lassign $slot nname pname nleft nright pleft pright gnet

    # NMOS and its diffusion nets
    lassign [place $nname $centre $n_base] ncontacts ngate
    foreach contact $ncontacts net [list $nleft $nright] {
        lassign $contact cx cy0 cy1
        switch -- $net {
            VSS     { riser VSS $contact 0.0 }
            WBL -
            RBL     { set mid [expr {($cy0 + $cy1) / 2.0}]
                      mcon $cx $mid
                      centred metal1 $cx $mid 0.32 0.40
                      via1 $cx $mid
                      dict set bitline_x $net $cx }
            default { riser $net $contact $trunk_y($net) }
        }
    }

    # PMOS and its diffusion nets
    set pgate {}
    set pcontacts {}
    if {$pname ne ""} {
        set offset [pmos_offset $nname $pname]
        lassign [place $pname [expr {$centre + $offset}] $p_base] pcontacts pgate
        foreach contact $pcontacts net [list $pleft $pright] {
            switch -- $net {
                VDD     { riser VDD $contact $height }
                VDDV    { riser VDDV $contact $y_vddv }
                default { riser $net $contact $trunk_y($net) }
            }
        }
    }

    # Gate poly and its contact
    lassign $ngate gx0 gy0 gx1 gy1
    if {$pgate eq ""} {
        set row [expr {$gnet eq "WWL" ? $y_wwl : $y_rwl}]
        rect poly $gx0 $row $gx1 $gy0
        polystack [expr {($gx0 + $gx1) / 2.0}] $row
    } else {
        lassign $pgate px0 py0 px1 py1
        if {[dict get $geometry($nname) turned]} {
            # Riser beside the turned gate, from its endcap up
            set rx0 $px0; set rx1 $px1
            rect poly $rx0 $gy0 $rx1 $py0
            rect poly $gx1 $gy0 $rx0 $gy1
        } else {
            set rx0 [expr {max($gx0, $px0)}]; set rx1 [expr {min($gx1, $px1)}]
            if {$rx1 - $rx0 < 0.1499} {
                set rx0 [expr {min($gx0, $px0)}]; set rx1 [expr {max($gx1, $px1)}]
            }
            rect poly $rx0 $gy1 $rx1 $py0
        }
        set row $trunk_y($gnet)

        # Keep the contact clear of any li that passes the row on the right.
        set contact_x [expr {($rx0 + $rx1) / 2.0}]
        foreach contact [concat $ncontacts $pcontacts] net [list $nleft $nright $pleft $pright] {
            lassign $contact cx cy0 cy1
            if {$cx > $contact_x && $net ne $gnet && $net ni {VSS VDD VDDV WBL RBL}} {
                set top [expr {$cy1 > $row ? $cy1 : $trunk_y($net)}]
                set bottom [expr {$cy0 < $row ? $cy0 : $trunk_y($net)}]
                if {$bottom <= $row + 0.35 && $top >= $row - 0.35} {
                    set contact_x [expr {min($contact_x, $cx - 0.085 - 0.17 - 0.085)}]
                }
            }
        }
        # The pad's poly reaches up to the PMOS endcap, to leave no notch
        # under it.
        rect poly [expr {min($contact_x - 0.135, $rx0, $px0)}] [expr {$row - 0.175}] \
                  [expr {max($contact_x + 0.135, $rx1, $px1)}] [expr {max($row + 0.175, $py0 - 0.13)}]
        polystack $contact_x $row 0
        tap $gnet $contact_x $row
    }
}

# Trunks of the inner nets on metal1, with close contacts merged in li
dict for {net points} $taps {
    if {$net ni {Q QB RD}} continue
    set row $trunk_y($net)
    set xs [lsort -real [lmap p $points {lindex $p 0}]]
    set cluster [list [lindex $xs 0]]
    foreach x [concat [lrange $xs 1 end] 1e9] {
        if {$x - [lindex $cluster end] < 0.45} {
            lappend cluster $x
            continue
        }
        set a [lindex $cluster 0]; set b [lindex $cluster end]
        rect locali [expr {$a - 0.085}] [expr {$row - 0.085}] [expr {$b + 0.085}] [expr {$row + 0.085}]
        mcon [expr {($a + $b) / 2.0}] $row
        set cluster [list $x]
    }
    rect metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$row - 0.145}] \
                [expr {[lindex $xs end] + 0.145}] [expr {$row + 0.145}]
    set trunk_x($net) [lindex $xs 0]
}

# Supply landings
foreach net {VSS VDD VDDV} {
    foreach point [dict get $taps $net] {
        mcon {*}$point
    }
}

# Horizontal lines: rails shared with the mirrored neighbour, wordlines, VDDV
rect metal1 0 -0.24 $width 0.24
rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
foreach y [list $y_rwl $y_wwl] {
    rect metal1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
}
rect metal1 0 [expr {$y_vddv - 0.16}] $width [expr {$y_vddv + 0.16}]

# Vertical bit lines and the VSS shield between them
set x_wbl [dict get $bitline_x WBL]
set x_rbl [dict get $bitline_x RBL]
set x_shield [lindex $centres 2]
foreach x [list $x_wbl $x_shield $x_rbl] {
    rect metal2 [expr {$x - 0.07}] -0.2 [expr {$x + 0.07}] [expr {$height + 0.2}]
}
via1 $x_shield 0.0

save ammportfile_bitcell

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
        set flip [expr {$column % 2}]
    }
    lappend placed [list $column $x $flip]
    set x [expr {$x + $width}]
}
set array_width $x
set array_height [expr {$rows * $height}]

# Cells: odd rows flipped upside down, odd columns of a pair flipped sideways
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
set well_bottom 1e9
foreach name {P1 P2 PR} {
    lassign [dict get $geometry($name) well] wx0 wy0
    lassign [dict get $geometry($name) gate] gx0 gy0
    set well_bottom [expr {min($well_bottom, $p_base - [um [expr {$gy0 - $wy0}]])}]
}
for {set b 0} {$b <= $rows} {incr b} {
    set y [expr {$b * $height}]
    rect metal1 0 [expr {$y - 0.24}] $array_width [expr {$y + 0.24}]
    if {$b % 2} {
        set well_reach [expr {$height - $well_bottom}]
        rect nwell 0 [expr {$y - $well_reach}] $array_width [expr {$y + $well_reach}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r $y_vddv]
    rect metal1 0 [expr {$y - 0.16}] $array_width [expr {$y + 0.16}]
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
    if {$name eq "tap" || $name eq "D" || $flip} continue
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
            via1 $xs [row_y $r $y_rwl]
            via1 $xs [row_y $r $y_wwl]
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
# The dummy rows' latches are alike in the netlist, so their nodes carry
# labels that let the match name them and the access bench set them.
foreach column $placed {
    lassign $column name x0 flip
    if {$name eq "tap" || $name eq "D"} continue
    foreach r [list 0 [expr {$rows - 1}]] side {bottom top} {
        foreach net {Q QB} {
            set x [column_x $x0 $flip $trunk_x($net)]
            set y [row_y $r $trunk_y($net)]
            centred metal1 $x $y 0.29 0.29
            box values [u [expr {$x - 0.145}]] [u [expr {$y - 0.145}]] \
                       [u [expr {$x + 0.145}]] [u [expr {$y + 0.145}]]
            label xd${side}c${name}_[string tolower $net] c metal1
        }
    }
}

port_label VSS  metal1 [expr {$array_width / 2.0}] 0.0 1.0 0.48
port_label VDD  metal1 [expr {$array_width / 2.0}] $height 1.0 0.48
port_label VDDV metal1 [expr {$array_width / 2.0}] [row_y 0 $y_vddv] 1.0 0.32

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
