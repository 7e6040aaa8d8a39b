# SIZES
# Read from the schematic. Each transistor finger and each resistor copy is one unit, and the units
# of every device are placed in mirrored order along its row, so every device's centroid sits at the
# row's centre and ML1 to ML4 see the same gradients.
set schematic [open cells/ml_quad.sp]
set netlist [read $schematic]
close $schematic
proc size {name model} {
    global netlist
    if {![regexp -line "^$name \[^\n\]* w=(\\S+) l=(\\S+) (?:nf|m)=(\\d+)" $netlist -> w l units]} {
        error "no $name with w, l and nf or m in cells/ml_quad.sp"
    }
    if {$model == "res"} {
        if {$w != 1.41} {error "$name: the resistor rows are drawn at w=1.41 only"}
        return [list $model $w $l $units]
    }
    return [list $model [expr {double($w) / $units}] $l $units]
}
set tail [size xmt1a sky130_fd_pr__nfet_01v8]
set lower [size xml1a sky130_fd_pr__nfet_01v8_lvt]
set quad [size xmq1a sky130_fd_pr__nfet_01v8_lvt]
set degeneration [size xrdeg1 res]
set load [size xrl1p res]
set dummies 2

# GRID
set track_pitch 0.7
set column_pitch 0.8
set unit_gap 0.34
set resistor_gap 1.6
set margin 1.6

drc off
snap internal
cellname rename (UNNAMED) ml_quad

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc mirrored {devices units} {
    set order {}
    for {set pass 0} {$pass < $units} {incr pass} {
        if {$pass % 2 == 0} {set order [concat $order $devices]} else {set order [concat $order [lreverse $devices]]}
    }
    return $order
}

# ROWS
# A unit is {up_left up_right down}: source, drain and gate of a transistor, or top, top and bottom
# of a resistor. Rows run from the tails at the bottom to the loads at the top.
proc row {kind devices} {
    global dummies
    lassign $kind model w l units
    set order [mirrored $devices $units]
    set end [lrepeat $dummies {vss vss vss}]
    if {$model == "res"} {set end [lrepeat $dummies {vss vss vss}]}
    return [list $kind [concat $end $order $end]]
}

set rows {}
lappend rows [row $tail {{vss s1a tail} {vss s1b tail} {vss s2a tail} {vss s2b tail} {vss s3a tail} {vss s3b tail} {vss s4a tail} {vss s4b tail}}]
lappend rows [row $degeneration {{s1a s1a s1b} {s2a s2a s2b} {s3a s3a s3b} {s4a s4a s4b}}]
lappend rows [row $lower {{s1a d1a fi_p} {s1b d1b fi_n} {s2a d2a fi_p} {s2b d2b fi_n} {s3a d3a fq_p} {s3b d3b fq_n} {s4a d4a fq_p} {s4b d4b fq_n}}]
lappend rows [row $quad {{d1a b1_n gi_p} {d1a b1_p gi_n} {d1b b1_p gi_p} {d1b b1_n gi_n}
                         {d2a b2_n gq_p} {d2a b2_p gq_n} {d2b b2_p gq_p} {d2b b2_n gq_n}
                         {d3a b3_n gi_p} {d3a b3_p gi_n} {d3b b3_p gi_p} {d3b b3_n gi_n}
                         {d4a b4_n gq_p} {d4a b4_p gq_n} {d4b b4_p gq_p} {d4b b4_n gq_n}}]
lappend rows [row $load {{vdd vdd b1_p} {vdd vdd b1_n} {vdd vdd b2_p} {vdd vdd b2_n} {vdd vdd b3_p} {vdd vdd b3_n} {vdd vdd b4_p} {vdd vdd b4_n}}]

# CHANNELS
# Channel k lies below row k. Its lower tracks take the nets that row k-1 sends up, its upper tracks
# those that row k sends down, so no two vertical lines of a channel share a height.
proc unique {items} {
    set seen {}
    foreach item $items {if {[lsearch -exact $seen $item] < 0} {lappend seen $item}}
    return $seen
}
# Signal tracks follow this order, each with a vss track on either side. The two pins of each
# mixer sit at mirrored places in every channel, so each mixer's pins see the same wiring on average,
# and no two signal tracks run side by side.
set order {vdd tail fi_p fq_p fq_n fi_n gi_p gq_p gq_n gi_n s1a s2a s3a s4a s4b s3b s2b s1b
           d1a d2a d3a d4a d4b d3b d2b d1b b1_p b2_p b3_p b4_p b4_n b3_n b2_n b1_n}
proc ordered {nets} {
    global order
    set found {}
    foreach net $order {if {[lsearch -exact $nets $net] >= 0} {lappend found $net}}
    return $found
}
set count [llength $rows]
for {set k 0} {$k <= $count} {incr k} {
    set up {}
    set down {}
    if {$k > 0} {foreach unit [lindex $rows [expr {$k - 1}] 1] {lappend up [lindex $unit 0] [lindex $unit 1]}}
    if {$k < $count} {
        foreach unit [lindex $rows $k 1] {lappend down [lindex $unit 2]}
        if {[lindex $rows $k 0 0] != "res"} {lappend down vss}
    }
    set channel_up($k) [ordered $up]
    set channel_down($k) [ordered $down]
}

# PLACEMENT
set y 0.0
set east 0.0
set terminals {}
for {set k 0} {$k <= $count} {incr k} {
    set base [expr {$y + $margin}]
    set nets [concat $channel_up($k) $channel_down($k)]
    set shields($k) {}
    for {set index 0} {$index <= 2 * [llength $nets]} {incr index 2} {lappend shields($k) [expr {$base + $index * $track_pitch}]}
    set index 1
    foreach half {up down} {
        foreach net [set channel_${half}($k)] {
            set track($k,$half,$net) [expr {$base + $index * $track_pitch}]
            incr index 2
        }
    }
    set track($k,up,vss) [lindex $shields($k) 0]
    set track($k,down,vss) [lindex $shields($k) end]
    set y [expr {[lindex $shields($k) end] + $margin}]
    if {$k == $count} {break}

    lassign [lindex $rows $k] kind units
    lassign $kind model w l
    set x 0.0
    set top $y
    set number 0
    foreach unit $units {
        lassign $unit up_left up_right down
        set instance r${k}_[incr number]
        box ${x}um ${y}um ${x}um ${y}um
        if {$model == "res"} {
            set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
            dict set p l $l
            dict set p guard 0
            magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $instance {*}$p
            set height [expr {$l + 4.16}]
            set centre [expr {$x + 0.705}]
            set middle [expr {$y + $height / 2.0}]
            via via1 $centre [expr {$middle + $l / 2.0 + 1.0}]
            via via1 $centre [expr {$middle - $l / 2.0 - 1.0}]
            lappend terminals [list $k up $up_left $centre [expr {$middle + $l / 2.0 + 1.0}]]
            lappend terminals [list $k down $down $centre [expr {$middle - $l / 2.0 - 1.0}]]
            set x [expr {$x + 1.41 + $resistor_gap}]
        } else {
            set p [sky130::${model}_defaults]
            dict set p w $w
            dict set p l $l
            dict set p guard 0
            dict set p topc 0
            magic::gencell sky130::$model $instance {*}$p
            set height [expr {$w + 0.57}]
            set width [expr {$l + 0.58}]
            set centre [expr {$x + $width / 2.0}]
            set diff_top [expr {$y + $height - 0.13}]
            set offset [expr {$l / 2.0 + 0.145}]
            # Source and drain vias are staggered, because their metal1 strips lie only 0.44 um apart.
            set left [expr {$centre - $offset}]
            set right [expr {$centre + $offset}]
            rect m1 [expr {$left - 0.115}] [expr {$diff_top - 0.1}] [expr {$left + 0.115}] [expr {$diff_top + 0.4}]
            rect m1 [expr {$right - 0.115}] [expr {$diff_top - 0.1}] [expr {$right + 0.115}] [expr {$diff_top + 1.1}]
            via via1 $left [expr {$diff_top + 0.25}]
            via via1 $right [expr {$diff_top + 0.95}]
            lappend terminals [list $k up $up_left $left [expr {$diff_top + 0.25}]]
            lappend terminals [list $k up $up_right $right [expr {$diff_top + 0.95}]]
            set pad [expr {$y + 0.05}]
            rect m1 [expr {$centre - 0.145}] [expr {$pad - 0.45}] [expr {$centre + 0.145}] [expr {$pad + 0.2}]
            via via1 $centre [expr {$pad - 0.3}]
            lappend terminals [list $k down $down $centre [expr {$pad - 0.3}]]
            set x [expr {$x + $width + $unit_gap}]
        }
        if {$y + $height > $top} {set top [expr {$y + $height}]}
    }
    # Substrate taps under every transistor row, tied to vss at the row's left end.
    if {$model != "res"} {
        set tap [expr {$y - 1.0}]
        box -0.6um [expr {$tap - 0.09}]um [expr {$x}]um [expr {$tap + 0.09}]um
        sky130::subconn_draw
        for {set tx -0.5} {$tx < $x - 0.3} {set tx [expr {$tx + 0.5}]} {
            box ${tx}um [expr {$tap - 0.085}]um [expr {$tx + 0.17}]um [expr {$tap + 0.085}]um
            paint mcon
        }
        rect m1 -0.6 [expr {$tap - 0.15}] $x [expr {$tap + 0.15}]
        via via1 -0.3 $tap
        lappend terminals [list $k down vss -0.3 $tap]
    }
    set y [expr {$top + 1.2}]
}
set height $y

# VERTICAL LINES
# Metal2 runs from each terminal to its net's track in the channel.
foreach terminal $terminals {
    lassign $terminal k direction net x from
    set channel [expr {$direction == "up" ? $k + 1 : $k}]
    set to $track($channel,$direction,$net)
    rect m2 [expr {$x - 0.14}] [expr {min($from, $to) - 0.14}] [expr {$x + 0.14}] [expr {max($from, $to) + 0.14}]
    via via2 $x $to
    if {$x > $east} {set east $x}
}

# NET COLUMNS AND TRACKS
# Each net has a metal4 column on the left that ties its tracks together. Every metal3 track runs the
# whole width, so all tracks of a channel have the same length.
set index 0
set guards {}
foreach net $order {
    lappend guards [expr {-2.0 - $index * $column_pitch}]
    set column($net) [expr {-2.0 - ($index + 1) * $column_pitch}]
    incr index 2
}
lappend guards [expr {-2.0 - $index * $column_pitch}]
set column(vss) [lindex $guards 0]
set west [expr {[lindex $guards end] - 0.4}]
foreach name [array names track] {
    lassign [split $name ,] channel direction net
    lappend levels($net) $track($name)
}
for {set k 0} {$k <= $count} {incr k} {lappend levels(vss) {*}$shields($k)}
foreach net [array names levels] {
    set levels($net) [lsort -real -unique $levels($net)]
    foreach ty $levels($net) {
        rect m3 $west [expr {$ty - 0.17}] [expr {$east + 0.4}] [expr {$ty + 0.17}]
        via via3 $column($net) $ty
    }
    set low [lindex $levels($net) 0]
    set high [lindex $levels($net) end]
    rect m4 [expr {$column($net) - 0.165}] [expr {$low - 0.4}] [expr {$column($net) + 0.165}] [expr {$high + 0.4}]
}

# GUARD COLUMNS
# A vss column on either side of every signal column keeps the long columns of I and Q nets apart.
foreach gx $guards {
    foreach ty $levels(vss) {via via3 $gx $ty}
    rect m4 [expr {$gx - 0.165}] [expr {[lindex $levels(vss) 0] - 0.4}] [expr {$gx + 0.165}] [expr {[lindex $levels(vss) end] + 0.4}]
}

# PORTS
set index 0
foreach net {vdd vss fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n} {
    set ty [lindex $levels($net) 0]
    box [expr {$column($net) - 0.165}]um [expr {$ty - 0.165}]um [expr {$column($net) + 0.165}]um [expr {$ty + 0.165}]um
    label $net FreeSans 0.3um 0 0 0 c metal4
    port make [incr index]
}

select top cell
puts "ml_quad bbox [box values]"
file mkdir build/layout
cd build/layout
writeall force
gds write ml_quad.gds
quit -noprompt
