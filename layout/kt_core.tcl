# kt_core layout, drawn in Magic with the kit's device generators

set build build/layout

# stage 1: MOS widths are per finger, a piece has nf fingers, a pair side has its pieces
set pair_w 10
set pair_l 1.5
set pair_nf 5
set pair_pieces 2
set tail1_w 8
set tail1_l 2
set tail1_nf 2
set tail1_count 4
set load_w 2.85
set load_l 63.4
set load_segments 2

# stage 2
set tail2_w 8
set tail2_l 2
set tail2_nf 2
set tail2_count 5
set pair2_w 10
set pair2_l 6
set pair2_nf 5
set pair2_pieces 6
set mirror_w 10
set mirror_l 8
set mirror_nf 5
set mirror_pieces 2
set cc_side 21
set cc_columns 3
set cc_rows 3
set rz_w 1.41
set rz_l 19.8
set rz_segments 1

# trim DAC: unit stack, active array, steering and inverters
set unit_w 4
set unit_l 20
set unit_stack 3
set dac_columns 4
set dac_rows 16
set bits 6
set switch_w 1
set switch_l 0.15
set inverter_pw 1
set inverter_nw 0.5
set inverter_l 0.15

# feedback network
set rf_w 1.41
set rf_l 140.5
set rf_segments 6
set cf_side 27.2
set cf_columns 1
set cf_rows 2

# wiring grid
set pitch 0.5
set margin 0.5
set spine_pitch 1.0
set gap 2.0
set block_gap 6.0
set globals {vdd vss inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb a b}
set ports {vdd vss inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb}

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

# res_high_po comes in five drawn widths, each a model of its own
proc hipo {w} { return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] }

# drawing primitives
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m3 pad of 0.5 um for met3.6 at a via2 and via3 stack
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vstub {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# device cells and the geometry read back from their .mag
proc generate {type args} {
    global build geometry made
    set key "$type $args"
    if {[info exists made($key)]} { return $made($key) }
    box 0 0 0 0
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $cell
    cellname filepath $cell $build
    save
    load kt_core
    set made($key) $cell
    set shapes [read_mag $build/$cell.mag]
    dict set shapes tapped [expr {"viagl" in $args}]
    set geometry($cell) $shapes
    return $cell
}

proc read_mag {path} {
    set layer ""
    set shapes [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set shapes bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $shapes
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# outline of a placed cell: the generator's bbox, or a MIM array's plates with room for its strap
proc outline {cell} {
    global geometry
    set shapes $geometry($cell)
    if {[dict exists $shapes bbox] && ![dict exists $shapes mimcap]} { return [dict get $shapes bbox] }
    lassign [extent [concat [dict get $shapes metal3] [dict get $shapes metal4]]] x1 y1 x2 y2
    return [list $x1 $y1 $x2 [expr {$y2 + 1.2}]]
}

# contacts of a MOS or resistor cell: ring (left tap column), and the rest
proc contacts {cell} {
    global geometry
    set vias [dict get $geometry($cell) viali]
    lassign [extent $vias] left
    set tapped [dict get $geometry($cell) tapped]
    set ring {}
    set rest {}
    foreach r $vias {
        if {$tapped && abs([lindex $r 0] - $left) < 0.001} { lappend ring $r } else { lappend rest $r }
    }
    return [list $ring [lsort -real -index 0 $rest]]
}

# channels: m2 tracks, one per net, between device rows
proc channel {nets} {
    global cursor_y pitch margin channels track
    set id [llength $channels]
    lappend channels $id
    set track($id) [dict create]
    if {[llength $nets] == 0} {
        set cursor_y [expr {$cursor_y - $margin}]
        return $id
    }
    set y [expr {$cursor_y - $margin}]
    foreach net $nets {
        dict set track($id) $net $y
        set y [expr {$y - $pitch}]
    }
    set cursor_y [expr {$y + $pitch - $margin}]
    return $id
}

proc attach {id net x} {
    global track taps
    lappend taps($id,$net) $x
    return [dict get $track($id) $net]
}

# a stub on m1 from a device contact to its track
proc drop {id net x from} {
    if {$net eq ""} { return }
    set y [attach $id $net $x]
    set end [expr {$y < $from ? $y - 0.16 : $y + 0.16}]
    vstub metal1 $x $from $end
    via1 $x $y
}

# a row of devices: {mos CELL GATE STRIPES RING}, {res CELL TOPS BOTTOMS RING}, {mim CELL TOP BOTTOM}
proc row {items {tiled 0}} {
    global cursor_y block_x block_right gap
    set above {}
    set below {}
    set height 0
    foreach item $items {
        lassign $item kind cell first second ring
        switch $kind {
            mos { set up [list $first]; set down [concat $second [list $ring]] }
            res { set up $first; set down [concat $second [list $ring]] }
            mim { set up [list $first $second]; set down {} }
        }
        foreach net $up { if {$net ne "" && $net ni $above} { lappend above $net } }
        foreach net $down { if {$net ne "" && $net ni $below} { lappend below $net } }
        lassign [outline $cell] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set top [channel $above]
    set middle [expr {$cursor_y - $height / 2.0}]
    set cursor_y [expr {$cursor_y - $height}]
    set bottom [channel $below]

    set x $block_x
    foreach item $items {
        lassign $item kind cell first second ring
        lassign [outline $cell] x1 y1 x2 y2
        set ox [expr {$x - $x1}]
        set oy [expr {$middle - ($y1 + $y2) / 2.0}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        $kind $cell $ox $oy $top $bottom $first $second $ring
        set x [expr {$x + $x2 - $x1 + ($tiled ? 0 : $gap)}]
    }
    set block_right [expr {max($block_right, $x)}]
}

proc mos {cell ox oy top bottom gate stripes ring} {
    lassign [contacts $cell] rings rest
    set pads {}
    set index 0
    foreach r $rest {
        lassign $r x1 y1 x2 y2
        if {$y1 > 0} { lappend pads $r; continue }
        drop $bottom [lindex $stripes $index] [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 + 0.1}]
        incr index
    }
    if {$index != [llength $stripes]} { error "$cell has $index stripes, [llength $stripes] nets given" }
    lassign [extent $pads] x1 y1 x2 y2
    rect metal1 [expr {$ox + $x1 - 0.06}] [expr {$oy + $y1 - 0.03}] [expr {$ox + $x2 + 0.06}] [expr {$oy + $y2 + 0.03}]
    set middle [lindex $pads [expr {[llength $pads] / 2}]]
    drop $top $gate [expr {$ox + ([lindex $middle 0] + [lindex $middle 2]) / 2}] [expr {$oy + $y2 - 0.05}]
    if {[llength $rings]} {
        lassign [extent $rings] x1 y1 x2 y2
        drop $bottom $ring [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 + 0.1}]
    }
}

proc res {cell ox oy top bottom tops bottoms ring} {
    lassign [contacts $cell] rings rest
    set upper 0
    set lower 0
    foreach r $rest {
        lassign $r x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2}]
        if {$y1 > 0} {
            drop $top [lindex $tops $upper] $x [expr {$oy + $y2 - 0.1}]
            incr upper
        } else {
            drop $bottom [lindex $bottoms $lower] $x [expr {$oy + $y1 + 0.1}]
            incr lower
        }
    }
    lassign [extent $rings] x1 y1 x2 y2
    drop $bottom $ring [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 + 0.1}]
}

# MIM array: bottom plates joined on m3, top plates on an m4 strap above the array
proc mim {cell ox oy top bottom plate_top plate_bottom unused} {
    global geometry
    set shapes $geometry($cell)
    lassign [extent [dict get $shapes metal3]] x1 y1 x2 y2
    rect metal3 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    set plate_y2 [expr {$oy + $y2}]
    set plate_x2 [expr {$ox + $x2}]
    set m4_top [lindex [extent [dict get $shapes metal4]] 3]
    set strap_y [expr {$oy + $m4_top + 0.45}]
    set stubs {}
    foreach r [dict get $shapes metal4] {
        lassign $r a b c d
        if {abs($d - $m4_top) > 0.001} { continue }
        set plate 0
        foreach v [dict get $shapes via3] {
            if {[lindex $v 0] < $c && [lindex $v 2] > $a} { set plate 1 }
        }
        if {!$plate} { lappend stubs [list [expr {$ox + $a}] [expr {$ox + $c}]] }
    }
    set stubs [lsort -real -index 0 $stubs]
    foreach s $stubs {
        rect metal4 [lindex $s 0] [expr {$oy + $m4_top - 0.05}] [lindex $s 1] [expr {$strap_y + 0.4}]
    }
    set xt [expr {([lindex $stubs 0 0] + [lindex $stubs 0 1]) / 2}]
    rect metal4 [lindex $stubs 0 0] $strap_y [lindex $stubs end 1] [expr {$strap_y + 0.4}]
    set y [attach $top $plate_top $xt]
    vstub metal4 $xt $strap_y [expr {$y + 0.2}] 0.2
    via3 $xt $y
    via2 $xt $y
    set xb [expr {$plate_x2 - 1.0}]
    set y [attach $top $plate_bottom $xb]
    vstub metal3 $xb [expr {$plate_y2 - 0.5}] [expr {$y + 0.2}] 0.2
    via2 $xb $y
}

# blocks: rows go down from y = 0, spines on m3 at the right join the tracks
proc start_block {} {
    global channels block_right block_x cursor_y
    set channels {}
    set cursor_y 0
    set block_right $block_x
}

proc finish_block {} {
    global channels track taps block_right block_x spine_pitch globals spines block_gap
    set nets {}
    foreach id $channels {
        foreach net [dict keys $track($id)] {
            if {[info exists taps($id,$net)]} { dict lappend nets $net $id }
        }
    }
    set x [expr {$block_right + $spine_pitch}]
    foreach net [dict keys $nets] {
        set ids [dict get $nets $net]
        set spine [expr {[llength $ids] > 1 || $net in $globals}]
        set low 1e9
        foreach id $ids {
            set y [dict get $track($id) $net]
            set xs $taps($id,$net)
            if {$spine} { lappend xs $x; set low [expr {min($low, $y)}]; via2 $x $y }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            rect metal2 [expr {$x1 - 0.3}] [expr {$y - 0.13}] [expr {$x2 + 0.3}] [expr {$y + 0.13}]
            unset taps($id,$net)
        }
        if {!$spine} { continue }
        set high [expr {[llength $ids] > 1 ? [dict get $track([lindex $ids 0]) $net] : $low}]
        if {$net in $globals} {
            lappend spines($net) [list $x $low]
        } else {
            vstub metal3 $x $low $high 0.2
        }
        set x [expr {$x + $spine_pitch}]
    }
    set block_x [expr {$x + $block_gap}]
}

# global channel above the blocks, with the port labels
proc finish_top {} {
    global globals spines margin pitch ports
    set y $margin
    foreach net $globals {
        if {![info exists spines($net)]} { continue }
        set xs {}
        foreach s $spines($net) {
            lassign $s x low
            vstub metal3 $x $low $y 0.2
            via2 $x $y
            lappend xs $x
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        if {$net in $ports} {
            box [um $x1] [um [expr {$y - 0.13}]] [um [expr {$x1 + 0.5}]] [um [expr {$y + 0.13}]]
            label $net c metal2
            port make
        }
        set y [expr {$y + $pitch}]
    }
}

# stripe nets of a MOS piece: sources on even stripes, drains on odd ones
proc fingers {nf source drain} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $drain : $source}] }
    return $nets
}

# common-centroid rows of pieces: A B B A / B A A B, dummies at both ends
proc centroid {pieces a b dummy} {
    set rows {}
    foreach flip {0 1} {
        set items [list $dummy]
        for {set k 0} {$k < $pieces} {incr k} {
            set first [expr {($k % 4 == 0 || $k % 4 == 3) ^ $flip}]
            lappend items [expr {$first ? $a : $b}]
        }
        lappend items $dummy
        lappend rows $items
    }
    return $rows
}

# series chain of resistor segments, ends alternating so each inner node stays in one channel
proc chain {tops bottoms start end segments name} {
    upvar $tops up $bottoms down
    set nodes [list $start]
    for {set k 1} {$k < $segments} {incr k} { lappend nodes $name$k }
    lappend nodes $end
    for {set k 0} {$k < $segments} {incr k} {
        set one [lindex $nodes $k]
        set two [lindex $nodes [expr {$k + 1}]]
        if {$k % 2} { lappend up $two; lappend down $one } else { lappend up $one; lappend down $two }
    }
}

# series resistor segments from one net to another, with a dummy at each end
proc resistor_row {w l segments from to name} {
    set tops {vss}
    set bottoms {vss}
    chain tops bottoms $from $to $segments $name
    lappend tops vss
    lappend bottoms vss
    row [list [list res [generate [hipo $w] w $w l $l nx [expr {$segments + 2}] viagl 100] $tops $bottoms vss]]
}

# tail units in one row, the first one tying the well
proc tail_row {w l nf count net} {
    global pfet
    set tail [generate $pfet w $w l $l nf $nf botc 0]
    set tail_tap [generate $pfet w $w l $l nf $nf botc 0 viagl 100]
    set items [list [list mos $tail_tap vbp [fingers $nf vdd $net] vdd]]
    for {set k 1} {$k < $count} {incr k} { lappend items [list mos $tail vbp [fingers $nf vdd $net] {}] }
    row $items 1
}

load kt_core
file mkdir $build
set block_x 0

# stage 1
start_block
tail_row $tail1_w $tail1_l $tail1_nf $tail1_count tail

set piece [generate $pfet_lvt w $pair_w l $pair_l nf $pair_nf botc 0]
set dummy [generate $pfet_lvt w $pair_w l $pair_l nf 1 botc 0 viagl 100]
foreach items [centroid $pair_pieces \
        [list mos $piece inn [fingers $pair_nf tail a] {}] \
        [list mos $piece inp [fingers $pair_nf tail b] {}] \
        [list mos $dummy tail {tail tail} tail]] {
    row $items 1
}

set tops {vss}
set bottoms {vss}
set order {}
for {set k 0} {$k < $load_segments} {incr k} {
    set first [expr {$k % 4 == 0 || $k % 4 == 3}]
    lappend order {*}[expr {$first ? {a b} : {b a}}]
}
set upper(a) {}; set lower(a) {}; set upper(b) {}; set lower(b) {}
chain upper(a) lower(a) a vss $load_segments ra
chain upper(b) lower(b) b vss $load_segments rb
set count(a) 0; set count(b) 0
foreach side $order {
    lappend tops [lindex $upper($side) $count($side)]
    lappend bottoms [lindex $lower($side) $count($side)]
    incr count($side)
}
lappend tops vss
lappend bottoms vss
set loads [generate [hipo $load_w] w $load_w l $load_l nx [expr {2 * $load_segments + 2}] viagl 100]
row [list [list res $loads $tops $bottoms vss]]
finish_block

# stage 2 with Cc and Rz
start_block
tail_row $tail2_w $tail2_l $tail2_nf $tail2_count tail2

set piece [generate $pfet_lvt w $pair2_w l $pair2_l nf $pair2_nf botc 0]
set dummy [generate $pfet_lvt w $pair2_w l $pair2_l nf 1 botc 0 viagl 100]
foreach items [centroid $pair2_pieces \
        [list mos $piece a [fingers $pair2_nf tail2 mirror] {}] \
        [list mos $piece b [fingers $pair2_nf tail2 out] {}] \
        [list mos $dummy vdd {vdd vdd} vdd]] {
    row $items 1
}

set piece [generate $nfet_lvt w $mirror_w l $mirror_l nf $mirror_nf botc 0]
set dummy [generate $nfet_lvt w $mirror_w l $mirror_l nf 1 botc 0 viagl 100]
set items [lindex [centroid [expr {2 * $mirror_pieces}] \
        [list mos $piece mirror [fingers $mirror_nf vss mirror] {}] \
        [list mos $piece mirror [fingers $mirror_nf vss out] {}] \
        [list mos $dummy vss {vss vss} vss]] 0]
row $items 1

resistor_row $rz_w $rz_l $rz_segments b zero rz

row [list [list mim [generate $mim w $cc_side l $cc_side nx $cc_columns ny $cc_rows] out zero]]
finish_block

# trim DAC: unit array with a ring of dummy units, then steering and inverters
start_block
set columns [expr {$dac_columns + 2}]
set rows [expr {$dac_rows + 2}]
set unit [generate $pfet w $unit_w l $unit_l nf $unit_stack botc 0]
set unit_tap [generate $pfet w $unit_w l $unit_l nf $unit_stack botc 0 viagl 100]

# Sites come in pairs mirrored about the centre. The bits of pair k, lowest first, pick the
# row and column of its upper site in turn, with the lowest bit on the checkerboard parity, so
# each weight spreads evenly. Pair k takes bit bits-1-tz(k), and pair 0, next to the centre,
# holds bit 0 and the half-step unit.
if {$dac_rows * $dac_columns != 1 << $bits} { error "the DAC array must hold 2^$bits units" }
proc log2 {n} { set b 0; while {(1 << $b) < $n} { incr b }; return $b }
set half_rows [expr {$dac_rows / 2}]
set row_bits [log2 $half_rows]
set column_bits [log2 $dac_columns]
set slots {}
for {set b 0} {$b < max($row_bits, $column_bits)} {incr b} {
    if {$b < $row_bits} { lappend slots [list row $b] }
    if {$b < $column_bits} { lappend slots [list column $b] }
}
for {set k 0} {$k < $half_rows * $dac_columns} {incr k} {
    set place(row) 0
    set place(column) 0
    set index 0
    foreach slot $slots {
        lassign $slot axis b
        set place($axis) [expr {$place($axis) | ((($k >> $index) & 1) << $b)}]
        incr index
    }
    if {$row_bits && $column_bits} { set place(row) [expr {$place(row) ^ ($place(column) & 1)}] }
    set r [expr {$half_rows - 1 - $place(row)}]
    set c [expr {($place(column) + $dac_columns / 2 - 1) % $dac_columns}]
    set one [expr {$r * $dac_columns + $c}]
    set two [expr {($dac_rows - 1 - $r) * $dac_columns + $dac_columns - 1 - $c}]
    if {$k == 0} {
        set drain($one) unit0
        set drain($two) unit_half
        continue
    }
    set zeros 0
    while {!(($k >> $zeros) & 1)} { incr zeros }
    set drain($one) unit[expr {$bits - 1 - $zeros}]
    set drain($two) $drain($one)
}

set off [lrepeat [expr {$unit_stack + 1}] vdd]
for {set r 0} {$r < $rows} {incr r} {
    set items [list [list mos $unit_tap vdd $off vdd]]
    for {set c 1} {$c < $columns} {incr c} {
        set site [expr {($r - 1) * $dac_columns + $c - 1}]
        if {$r == 0 || $r == $rows - 1 || $c == $columns - 1} {
            lappend items [list mos $unit vdd $off {}]
        } else {
            lappend items [list mos $unit vbdac [concat vdd [lrepeat [expr {$unit_stack - 1}] {}] $drain($site)] {}]
        }
    }
    row $items 1
}

set switch [generate $nfet w $switch_w l $switch_l botc 0 viagl 100]
set items {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend items [list mos $switch steer_a$bit [list a unit$bit] vss]
    lappend items [list mos $switch steer_b$bit [list b unit$bit] vss]
}
lappend items [list mos $switch half_b {b unit_half} vss]
lappend items [list mos $switch half_dump {vss unit_half} vss]

set up [generate $pfet w $inverter_pw l $inverter_l botc 0 viagl 100]
set down [generate $nfet w $inverter_nw l $inverter_l botc 0 viagl 100]
foreach input {t0 t1 t2 t3 t4 t5 cal on} {
    lappend items [list mos $up $input [list vdd ${input}_b] vdd]
    lappend items [list mos $down $input [list vss ${input}_b] vss]
}
row $items

# steering gates: t and on for a, not t and on for b, each a NOR of the inverted inputs
proc nor {first second output} {
    global up down
    return [list \
        [list mos $up $first [list vdd ${output}_mid] vdd] \
        [list mos $up $second [list ${output}_mid $output] vdd] \
        [list mos $down $first [list vss $output] vss] \
        [list mos $down $second [list vss $output] vss]]
}
set items {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend items {*}[nor t${bit}_b on_b steer_a$bit]
    lappend items {*}[nor t$bit on_b steer_b$bit]
}
lappend items {*}[nor cal_b on_b half_b]
lappend items {*}[nor cal on_b half_dump]
row $items
finish_block

# feedback network
start_block
resistor_row $rf_w $rf_l $rf_segments out fb rf
row [list [list mim [generate $mim w $cf_side l $cf_side nx $cf_columns ny $cf_rows] out fb]]
finish_block

finish_top
cellname filepath kt_core $build
save
gds write $build/kt_core.gds
quit -noprompt
