# device sizes: name, model, finger width, length, fingers, drain, gate, source
# a resistor lists its two terminals as drain and source, and the kit draws high-po resistors
# at fixed widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um)
set devices {
    xbias_diode         nfet_01v8        9.5   1     8  ib        ib        vss
    xbias_source_sink   nfet_01v8        9.5   1     2  pbias     ib        vss
    xbias2_sink         nfet_01v8        9.5   1     2  pbias2    ib        vss
    xtail1a             nfet_01v8        11.5  1     4  source1a  ib        vss
    xtail1b             nfet_01v8        11.5  1     4  source1b  ib        vss
    xtail2ma            nfet_01v8        10.45 1     4  source2ma ib        vss
    xtail2mb            nfet_01v8        10.45 1     4  source2mb ib        vss
    xtail2pa            nfet_01v8        10.45 1     4  source2pa ib        vss
    xtail2pb            nfet_01v8        10.45 1     4  source2pb ib        vss
    xmirror1_diode      nfet_01v8        2     4     2  mirror1   mirror1   vss
    xmirror1_out        nfet_01v8        2     4     2  z         mirror1   vss
    xmirror2m_diode     nfet_01v8        2     4     2  mirror2m  mirror2m  vss
    xmirror2m_out       nfet_01v8        2     4     2  xm        mirror2m  vss
    xmirror2p_diode     nfet_01v8        1     4     2  mirror2p  mirror2p  vss
    xmirror2p_out       nfet_01v8        1     4     2  xp        mirror2p  vss
    xin1                nfet_01v8_lvt    2.5   2     2  z         vin       source1a
    xref1               nfet_01v8_lvt    2.5   2     2  mirror1   vcm       source1b
    xin2m               nfet_01v8_lvt    2.3   2     2  xm        z         source2ma
    xref2m              nfet_01v8_lvt    2.3   2     2  mirror2m  vcm       source2mb
    xin2p               nfet_01v8_lvt    2.3   2     2  mirror2p  z         source2pa
    xref2p              nfet_01v8_lvt    2.3   2     2  xp        vcm       source2pb
    xdegen1             res_high_po_0p69 0.69  21.76 1  source1a  -         source1b
    xdegen2m            res_high_po_0p69 0.69  23.83 1  source2ma -         source2mb
    xdegen2p            res_high_po_0p69 0.69  23.83 1  source2pa -         source2pb
    xbias_source_diode  pfet_01v8        6.8   4     1  pbias     pbias     vdd
    xbias2_diode        pfet_01v8        6.8   4     2  pbias2    pbias2    vdd
    xsource1z           pfet_01v8        17.3  4     2  z         pbias     vdd
    xsource1f           pfet_01v8        17.3  4     2  mirror1   pbias     vdd
    xsource2mz          pfet_01v8        15.7  4     2  xm        pbias     vdd
    xsource2mf          pfet_01v8        15.7  4     2  mirror2m  pbias     vdd
    xsource2pz          pfet_01v8        15.7  4     4  xp        pbias2    vdd
    xsource2pf          pfet_01v8        15.7  4     4  mirror2p  pbias2    vdd
    xswitch5            pfet_01v8_lvt    5     0.35  4  plate5    gate      vin
    xswitch6            pfet_01v8_lvt    5     0.35  4  plate6    gate      vin
    xswitch7            pfet_01v8_lvt    5     0.35  4  plate7    gate      vin
    xkeeper5            nfet_01v8_lvt    0.42  0.5   1  plate5    gate      z
    xkeeper6            nfet_01v8_lvt    0.42  0.5   1  plate6    gate      z
    xkeeper7            nfet_01v8_lvt    0.42  0.5   1  plate7    gate      z
    xsel_down           nfet_01v8_lvt    1     0.5   1  gate      sel       vss
    xsel_up1            pfet_01v8        0.42  8     1  pullup1   sel       vdd
    xsel_up2            pfet_01v8        0.42  8     1  pullup2   sel       pullup1
    xsel_up3            pfet_01v8        0.42  8     1  pullup3   sel       pullup2
    xsel_up4            pfet_01v8        0.42  8     1  gate      sel       pullup3
    xgate_filter        nfet_01v8        10    5     6  vss       gate      vss
}

# bodies other than the rails; the switches' n-well rides on vin
set bodies {xswitch5 vin xswitch6 vin xswitch7 vin}

# rows from the bottom: fingers a unit, then the units from the left, dummies as d
set rows {
    {1 xgate_filter xgate_filter xgate_filter xgate_filter xgate_filter xgate_filter}
    {1 d xkeeper5 xkeeper6 xkeeper7 xsel_down d}
    {2 d xswitch5 xswitch6 xswitch7 xswitch7 xswitch6 xswitch5 d}
    {1 d xsel_up1 xsel_up2 xsel_up3 xsel_up4 d}
    {1 d xbias_diode xtail1a xtail1b xbias_diode xbias_source_sink xbias2_sink xbias_diode xtail1a xtail1b xbias_diode
       xbias_diode xtail1b xtail1a xbias_diode xbias2_sink xbias_source_sink xbias_diode xtail1b xtail1a xbias_diode d}
    {1 d xtail2ma xtail2mb xtail2pa xtail2pb xtail2ma xtail2mb xtail2pa xtail2pb
       xtail2pb xtail2pa xtail2mb xtail2ma xtail2pb xtail2pa xtail2mb xtail2ma d}
    {1 d xmirror1_diode xmirror1_out xmirror1_out xmirror1_diode
       xmirror2m_diode xmirror2m_out xmirror2m_out xmirror2m_diode d}
    {1 d xmirror2p_diode xmirror2p_out xmirror2p_out xmirror2p_diode d}
    {1 d xin1 xref1 xref1 xin1 d xin2m xref2m xref2m xin2m d xin2p xref2p xref2p xin2p d}
    {1 d xdegen1 xdegen2m xdegen2p d}
    {1 d xsource1z xsource1f xbias2_diode xbias_source_diode xbias2_diode xsource1f xsource1z d}
    {1 d xsource2mz xsource2mf xsource2pz xsource2pf xsource2pz xsource2pf
       xsource2pf xsource2pz xsource2pf xsource2pz xsource2mf xsource2mz d}
}

# the cell to draw (apf, or a section's apf_a or apf_b, which differ in their capacitor units only)
set cell_name [expr {[info exists ::env(APF_CELL)] ? $::env(APF_CELL) : "apf"}]

# allpass capacitor units, their sizes read from the cell's schematic, and the nets of their plates
proc unit_side {schematic device} {
    if {![regexp -line "^$device \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1 w=(\\S+) l=(\\S+)" $schematic -> w l] || $w != $l} {
        error "$device: no square mim unit in the schematic"
    }
    return $w
}
set handle [open circuit/$cell_name.spice]
set schematic [read $handle]
close $handle
set capacitor [list w [unit_side $schematic xcap1] l [unit_side $schematic xcap1] nx 1 ny 4]
set switched [list w [unit_side $schematic xcap5] l [unit_side $schematic xcap5] nx 1 ny 3]
set switched_plates {plate5 plate6 plate7}
set top_plate z
set bottom_plate vin

set ports {vin vcm z xm xp ib vdd vss sel}

# drawing pitches in um
set unit_gap 0.7
set ring_margin 1.2
set track_pitch 0.7
set trunk_pitch 1.0
set row_gap 2.0

drc off
file mkdir build/layout/$cell_name
cd build/layout/$cell_name

proc internal {x} { return [expr {int(round($x * 200.0))}]i }

proc paint_box {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via_at {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
    sky130::${kind}_draw
}

# contacts of a generated device, read back from its saved cell
proc read_rects {cell} {
    set layer ""
    set scale 100.0
    set rects [dict create]
    set handle [open $cell.mag r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set scale [expr {100.0 * $den / $num}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v / $scale}}]
        }
    }
    close $handle
    return $rects
}

proc body_of {name model} {
    global bodies
    if {[dict exists $bodies $name]} { return [dict get $bodies $name] }
    return [expr {[string match p* $model] ? "vdd" : "vss"}]
}

proc device_geometry {cell} {
    set rects [read_rects $cell]
    set contacts [dict get $rects viali]

    # gate contacts sit on poly, and a resistor's upper contact stands in for them
    set gates {}
    set stripes {}
    if {[dict exists $rects polycont]} {
        set polycont [dict get $rects polycont]
        foreach r $contacts {
            if {[lsearch -exact $polycont $r] >= 0} { lappend gates $r } else { lappend stripes $r }
        }
    } else {
        set contacts [lsort -real -index 1 $contacts]
        set stripes [lrange $contacts 0 0]
        set gates [lrange $contacts end end]
    }
    set gates [lsort -real -index 0 $gates]
    set stripes [lsort -real -index 0 $stripes]

    # metal of each contact
    set metal [dict get $rects metal1]
    set grown {}
    foreach group [list $stripes $gates] {
        set out {}
        foreach c $group {
            lassign $c cx1 cy1 cx2 cy2
            set box [list $cx1 $cy1 $cx2 $cy2]
            foreach m $metal {
                lassign $m mx1 my1 mx2 my2
                if {$mx2 >= $cx1 && $mx1 <= $cx2 && $my2 >= $cy1 && $my1 <= $cy2} {
                    lassign $box bx1 by1 bx2 by2
                    set box [list [expr {min($bx1, $mx1)}] [expr {min($by1, $my1)}] \
                                 [expr {max($bx2, $mx2)}] [expr {max($by2, $my2)}]]
                }
            }
            lappend out $box
        }
        lappend grown $out
    }

    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer in {nwell checkpaint}} continue
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [dict create stripes [lindex $grown 0] gates [lindex $grown 1] \
        bbox [list $x1 $y1 $x2 $y2]]
}

# generated devices
set cells [dict create]
proc device_cell {model w l nf} {
    global cells
    set key "$model $w $l $nf"
    if {![dict exists $cells $key]} {
        if {[string match res_* $model]} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model l $l guard 0]
        } else {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                w $w l $l nf $nf guard 0 topc 1 botc 0]
        }
        writeall force $cell
        dict set cells $key [list $cell [device_geometry $cell]]
    }
    return [dict get $cells $key]
}

set device_table [dict create]
foreach {name model w l fingers drain gate source} $devices {
    if {abs($w * 100 - round($w * 100)) > 1e-6} { error "$name: finger width $w is off the 10 nm grid" }
    dict set device_table $name [dict create model $model w $w l $l fingers $fingers \
        drain $drain gate $gate source $source]
}

set drawn [dict create]
foreach row $rows {
    set per_unit [lindex $row 0]
    foreach token [lrange $row 1 end] {
        if {$token ne "d"} { dict incr drawn $token $per_unit }
    }
}
dict for {name info} $device_table {
    set count [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}]
    if {$count != [dict get $info fingers]} {
        error "$name: [dict get $info fingers] fingers listed, $count drawn"
    }
}

load $cell_name
box values 0i 0i 0i 0i

# connection points: net -> list of {metal 2 track y, x}
set tracks [dict create]
set row_right 0
set base 0.0

foreach row $rows {
    # units and their nets, each dummy a copy of its neighbour on the rail
    set per_unit [lindex $row 0]
    set tokens [lrange $row 1 end]
    set units {}
    set model ""
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $tokens $i]
        if {$token eq "d"} {
            set neighbour [lindex $tokens [expr {$i == 0 ? 1 : $i - 1}]]
            set info [dict get $device_table $neighbour]
            set rail [body_of $neighbour [dict get $info model]]
            set info [dict merge $info [dict create drain $rail gate $rail source $rail]]
        } else {
            set info [dict get $device_table $token]
        }
        if {$model eq ""} { set model [dict get $info model] }
        if {[dict get $info model] ne $model} { error "row mixes $model and [dict get $info model]" }
        lassign [device_cell $model [dict get $info w] [dict get $info l] $per_unit] cell geometry

        # a resistor's upper contact takes the first terminal, the lower one the second
        if {[string match res_* $model]} {
            set info [dict merge $info [dict create gate [dict get $info drain]]]
        }
        lappend units [list $token $info $cell $geometry]
    }
    set pmos [string match p* $model]
    set rail [body_of [lindex $units 0 0] $model]
    if {[lindex $units 0 0] eq "d"} { set rail [body_of [lindex $units 1 0] $model] }

    set gate_nets {}
    set diffusion_nets {}
    set drop 0.0
    set rise 0.0
    foreach unit $units {
        lassign $unit token info cell geometry
        if {[lsearch $gate_nets [dict get $info gate]] < 0} { lappend gate_nets [dict get $info gate] }
        set terminals [expr {[string match res_* $model] ? {source} : {source drain}}]
        foreach net [lmap terminal $terminals {dict get $info $terminal}] {
            if {[lsearch $diffusion_nets $net] < 0} { lappend diffusion_nets $net }
        }
        set top [lindex [dict get $geometry stripes] 0 3]
        set bottom [lindex [dict get $geometry stripes] 0 1]
        set drop [expr {max($drop, $top - $bottom)}]
        set rise [expr {max($rise, [lindex [dict get $geometry bbox] 3] - $top)}]
    }

    # vertical plan: ring, diffusion tracks, devices, gate tracks, ring
    set ring_bottom $base
    set first_track [expr {$base + $ring_margin}]
    set stripe_line [expr {$first_track + ([llength $diffusion_nets] - 1) * $track_pitch + 0.8 + $drop}]
    set gate_track [expr {$stripe_line + $rise + 0.8}]
    set ring_top [expr {$gate_track + ([llength $gate_nets] - 1) * $track_pitch + $ring_margin}]

    set x [expr {$ring_margin + 0.3}]
    foreach unit $units {
        lassign $unit token info cell geometry
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set stripes [dict get $geometry stripes]
        set ox [expr {$x - $bx1}]
        set oy [expr {$stripe_line - [lindex $stripes 0 3]}]
        getcell $cell child 0 0 parent [internal $ox] [internal $oy]

        # gate bar and riser
        set gates [dict get $geometry gates]
        set gx1 [expr {$ox + [lindex $gates 0 0]}]
        set gx2 [expr {$ox + [lindex $gates end 2]}]
        set gy1 [expr {$oy + [lindex $gates 0 1]}]
        set gy2 [expr {$oy + [lindex $gates 0 3]}]
        paint_box m1 $gx1 $gy1 $gx2 $gy2
        set net [dict get $info gate]
        set ty [expr {$gate_track + [lsearch $gate_nets $net] * $track_pitch}]
        set cx [expr {($gx1 + $gx2) / 2.0}]
        paint_box m1 [expr {$cx - 0.13}] $gy1 [expr {$cx + 0.13}] $ty
        via_at via1 $cx $ty 0.26
        dict lappend tracks $net [list $ty $cx]

        # source and drain stripes down to their tracks
        set k 0
        foreach s $stripes {
            lassign $s sx1 sy1 sx2 sy2
            set net [dict get $info [expr {$k % 2 == 0 ? "source" : "drain"}]]
            set ty [expr {$first_track + [lsearch $diffusion_nets $net] * $track_pitch}]
            set cx [expr {$ox + ($sx1 + $sx2) / 2.0}]
            paint_box m1 [expr {$ox + $sx1}] $ty [expr {$ox + $sx2}] [expr {$oy + $sy2}]
            via_at via1 $cx $ty 0.26
            dict lappend tracks $net [list $ty $cx]
            incr k
        }
        set x [expr {$x + $bx2 - $bx1 + $unit_gap}]
    }
    set ring_right [expr {$x - $unit_gap + $ring_margin + 0.3}]
    set row_right [expr {max($row_right, $ring_right)}]

    # guard ring, tied along its bottom side
    box values 0i [internal $ring_bottom] [internal $ring_right] [internal $ring_top]
    if {$pmos} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    box values [internal 0.5] [internal [expr {$ring_bottom - 0.085}]] \
        [internal [expr {$ring_right - 0.5}]] [internal [expr {$ring_bottom + 0.085}]]
    sky130::mcon_draw
    box values [internal 0.5] [internal [expr {$ring_bottom - 0.13}]] \
        [internal [expr {$ring_right - 0.5}]] [internal [expr {$ring_bottom + 0.13}]]
    sky130::via1_draw
    dict lappend tracks $rail [list $ring_bottom 0.5]

    set base [expr {$ring_top + $row_gap + ($pmos ? 0.6 : 0.0)}]
}
set block_top $base

# trunks on metal 3
# the bottom plate's trunk is the outermost, so its metal 3 strap to the array crosses no other trunk
set nets [lsort [dict keys $tracks]]
set order {}
foreach net $nets {
    set ys [lsort -unique -real [lmap point [dict get $tracks $net] {lindex $point 0}]]
    if {[llength $ys] > 1 || $net in $ports} {
        if {$net ni [list $top_plate $bottom_plate] && $net ni $switched_plates} { lappend order $net }
    }
}
lappend order $top_plate $bottom_plate
set channel [expr {$row_right + 1.5}]
set trunk_x [dict create]
set k 0
foreach net $order {
    dict set trunk_x $net [expr {$channel + $k * $trunk_pitch}]
    incr k
}

set trunk_span [dict create]

# capacitor array east of the trunks
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$capacitor bconnect 0 tconnect 1]
writeall force $cap_cell
set cap_rects [read_rects $cap_cell]
load $cell_name
set plate [list 1e9 1e9 -1e9 -1e9]
foreach r [dict get $cap_rects metal3] {
    lassign $r a b c d
    lassign $plate p1 p2 p3 p4
    set plate [list [expr {min($p1, $a)}] [expr {min($p2, $b)}] [expr {max($p3, $c)}] [expr {max($p4, $d)}]]
}
lassign $plate p1 p2 p3 p4
set bottom_x [dict get $trunk_x $bottom_plate]
set cx [expr {$bottom_x + 3.0 - $p1}]
set cy [expr {$block_top / 2.0}]
getcell $cap_cell child 0 0 parent [internal $cx] [internal $cy]

# the generator leaves the bottom plates apart, so metal 3 is painted over the whole array to join them
paint_box m3 [expr {$cx + $p1}] [expr {$cy + $p2}] [expr {$cx + $p3}] [expr {$cy + $p4}]
paint_box m3 [expr {$bottom_x - 0.2}] [expr {$cy - 1.0}] [expr {$cx + $p1}] [expr {$cy + 1.0}]
dict lappend trunk_span $bottom_plate $cy

# switched units in a column of their own east of the fixed ones, tops level with theirs
set switched_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$switched bconnect 0 tconnect 1]
writeall force $switched_cell
set switched_rects [read_rects $switched_cell]
load $cell_name
set splate [list 1e9 1e9 -1e9 -1e9]
foreach r [dict get $switched_rects metal3] {
    lassign $r a b c d
    lassign $splate q1 q2 q3 q4
    set splate [list [expr {min($q1, $a)}] [expr {min($q2, $b)}] [expr {max($q3, $c)}] [expr {max($q4, $d)}]]
}
lassign $splate q1 q2 q3 q4
set sx [expr {$cx + $p3 + 2.0 - $q1}]
set sy [expr {$cy + $p4 - $q4}]
getcell $switched_cell child 0 0 parent [internal $sx] [internal $sy]

# plate trunks east of the column, the lowest unit's nearest so that no strap crosses a trunk
set unit_ys [lsort -real -decreasing [lmap r [dict get $switched_rects mimcapcontact] \
    {expr {$sy + ([lindex $r 1] + [lindex $r 3]) / 2.0}}]]
set k 0
foreach net [lreverse $switched_plates] y [lreverse $unit_ys] {
    set x [expr {$sx + $q3 + 1.5 + $k * $trunk_pitch}]
    dict set trunk_x $net $x
    paint_box m3 [expr {$sx + $q3 - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 1.0}]
    dict lappend trunk_span $net $y
    incr k
}

# metal 2 tracks
dict for {net points} $tracks {
    set by_y [dict create]
    foreach point $points {
        lassign $point y x
        dict lappend by_y $y $x
    }
    dict for {y xs} $by_y {
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {[dict exists $trunk_x $net]} {
            set tx [dict get $trunk_x $net]
            set x2 [expr {$tx + 0.2}]
            via_at via2 $tx $y 0.28
            dict lappend trunk_span $net $y
        }
        paint_box m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }
}

# top plate stubs of both columns joined above them, then west to their trunk
set stubs {}
foreach r [dict get $cap_rects metal4] {
    lassign $r a b c d
    if {$d > $p4 + 0.05} { lappend stubs $r }
}
set bar_y1 [expr {$cy + [lindex $stubs 0 3]}]
set bar_y2 [expr {$bar_y1 + 0.6}]
set switched_stubs {}
foreach r [dict get $switched_rects metal4] {
    lassign $r a b c d
    if {$d > $q4 + 0.05} { lappend switched_stubs $r }
}
set bar_x2 [expr {$sx + [tcl::mathfunc::max {*}[lmap r $switched_stubs {lindex $r 2}]]}]
set stub_top [expr {$sy + [lindex $switched_stubs 0 3]}]
if {abs($stub_top - $bar_y1) > 0.001} { error "the top plate stubs of the two columns end at $bar_y1 and $stub_top" }
set top_x [dict get $trunk_x $top_plate]
paint_box m4 [expr {$top_x - 0.3}] $bar_y1 $bar_x2 $bar_y2
via_at via3 $top_x [expr {($bar_y1 + $bar_y2) / 2.0}] 0.32
dict lappend trunk_span $top_plate [expr {($bar_y1 + $bar_y2) / 2.0}]

dict for {net ys} $trunk_span {
    set x [dict get $trunk_x $net]
    set ys [lsort -real $ys]
    paint_box m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# port labels on the trunks
set index 1
foreach net $ports {
    set x [dict get $trunk_x $net]
    set y [lindex [lsort -real [dict get $trunk_span $net]] end]
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.3}]]
    label $net c metal3
    port make $index
    incr index
}

# plate nets named for the benches
foreach net $switched_plates {
    set x [dict get $trunk_x $net]
    set y [lindex [lsort -real [dict get $trunk_span $net]] end]
    box values [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.3}]]
    label $net c metal3
}

select top cell
set area [box values]
puts "$cell_name bounding box [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] x [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}] um"
drc on
drc check
drc catchup
puts "magic drc count: [drc listall count total]"
save $cell_name
gds write $cell_name.gds
file copy -force $cell_name.gds ../$cell_name.gds
quit -noprompt
