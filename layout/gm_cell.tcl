# gm_cell: degenerated transconductor, kit generators and hand-drawn wiring

namespace eval gm {
    variable device
    variable track
    variable line
}

# Geometry helpers, um on the 5 nm grid

proc gm::at {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc gm::rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# A via1 on a 0.23 um diffusion column needs the column widened above and below it
proc gm::via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    }
}

proc gm::vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Horizontal wire between two via centres, 0.2 um past each
proc gm::hline {layer x1 x2 y height} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $height / 2.0}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + $height / 2.0}]
}

proc gm::pin {net layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $net c $layer
}

# The generator places a device by its bounding box; we place it by its origin instead.
proc gm::generate {name type args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc gm::put {name def x y orient} {
    getcell $def $orient child 0 0 parent [at $x] [at $y]
    identify $name
}

proc gm::place {name type x y orient args} {
    put $name [generate $name $type {*}$args] $x $y $orient
}

# Bounding box in um of one layer of a generated cell
proc gm::measure {def layer} {
    set here [cellname list self]
    load $def
    select top cell
    select area $layer
    set bbox [lmap value [select bbox] {magic::i2u $value}]
    select clear
    load $here
    return $bbox
}

# Tap strip on the given diffusion rectangle, with local interconnect and metal 1 over all of it
proc gm::tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set contact [list [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set contact [list [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect ${kind}subdiffcont {*}$contact
    rect locali $x1 $y1 $x2 $y2
    rect mcon {*}$contact
    rect metal1 $x1 $y1 $x2 $y2
}

proc gm::ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# MOSFET rows: one generator device, fingers wired by hand

# A device with gate pads on one side only is not centred on its diffusion, so we measure
# the generated cell and put the diffusion centre at y.
proc gm::mos {name type x y w l nf gate_side args} {
    variable device
    if {$gate_side > 0} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set def [generate $name $type w $w l $l nf $nf guard 0 {*}$contacts {*}$args]
    set diffusion [measure $def [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]]
    set pads [measure $def polycont]
    set origin_y [expr {$y - ([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0}]
    put $name $def $x $origin_y 0
    set low [expr {$origin_y + [lindex $pads 1] - 0.03}]
    set high [expr {$origin_y + [lindex $pads 3] + 0.03}]
    if {$gate_side > 0} {
        set near $low
        set far $high
    } else {
        set near $high
        set far $low
    }
    set device($name) [dict create x $x y $y w $w l $l nf $nf side $gate_side \
        edge [expr {$y + $gate_side * $w / 2.0}] near $near far $far]
}

proc gm::param {name key} {
    variable device
    dict get $device($name) $key
}

# Diffusion column k and the gate pad of finger i; the generator puts columns l + 0.29 um apart
proc gm::column {name k} {
    set nf [param $name nf]
    set l [param $name l]
    expr {[param $name x] - ($nf * $l + ($nf + 1) * 0.29) / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gm::pad_left {name i} {
    expr {[column $name $i] + 0.165}
}

proc gm::pad_right {name i} {
    expr {[column $name $i] + 0.125 + [param $name l]}
}

proc gm::pad_centre {name i} {
    expr {([pad_left $name $i] + [pad_right $name $i]) / 2.0}
}

# Gate straps reach 0.16 um past the pads, room for a via
proc gm::strap_far {name} {
    expr {[param $name far] + [param $name side] * 0.16}
}

proc gm::gate_level {name} {
    expr {([param $name near] + [strap_far $name]) / 2.0}
}

proc gm::gate_strap {name first last} {
    rect metal1 [pad_left $name $first] [param $name near] [pad_right $name $last] [strap_far $name]
}

# Gate line on metal 2 from a finger's pad to x_end
proc gm::gate_line {name finger x_end} {
    set x [pad_centre $name $finger]
    set level [gate_level $name]
    via via1 $x $level
    hline metal2 $x $x_end $level 0.4
    return $level
}

# Dummy finger i: its gate pad joined to its diffusion column k
proc gm::tie_gate {name i k} {
    set x [column $name $k]
    rect metal1 [expr {$x - 0.115}] [param $name edge] [expr {$x + 0.115}] [param $name far]
    rect metal1 [expr {min($x - 0.115, [pad_left $name $i])}] [param $name near] \
        [expr {max($x + 0.115, [pad_right $name $i])}] [param $name far]
}

# Columns on the rail net run on to the rail at rail_y; the others drop a via onto their
# net's strap (net -> {offset height}), which runs on to the net's vertical line.
proc gm::wire_columns {name nets rail rail_y straps} {
    variable line
    set y [param $name y]
    set half [expr {[param $name w] / 2.0}]
    set reach [dict create]
    set k 0
    foreach net $nets {
        set x [column $name $k]
        if {$net eq $rail} {
            set from [expr {$rail_y > $y ? $y + $half : $y - $half}]
            rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $rail_y
        } elseif {[dict exists $straps $net]} {
            via via1 $x [expr {$y + [lindex [dict get $straps $net] 0]}]
            dict lappend reach $net $x
        }
        incr k
    }
    dict for {net xs} $reach {
        lassign [dict get $straps $net] offset height
        set level [expr {$y + $offset}]
        set x [dict get $line $net]
        lappend xs $x
        hline metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $level $height
        via via2 $x $level
    }
}

# Lone dummy: both columns and the gate on the rail
proc gm::dummy {name type x y w l gate_side rail rail_y} {
    mos $name $type $x $y $w $l 1 $gate_side
    tie_gate $name 0 0
    tie_gate $name 0 1
    wire_columns $name [list $rail $rail] $rail $rail_y {}
}

proc gm::line_pin {net y} {
    variable line
    set x [dict get $line $net]
    pin $net metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 1.0}]
}

# Floorplan

cellname create gm_cell
load gm_cell
namespace eval gm {
    set nmos_top 46.6
    set tail_y 5.0
    set res_y 15.0
    set pair_bottom_y 27.6
    set pair_top_y 38.6
    set nwell_bottom 47.1
    set load_rows {50.3 56.2 62.1}
    set nwell_top 65.8

    # vertical metal 3 lines beside the pair
    set line [dict create OUTN -6.2 S1 -7.0 INP -7.8 OUTP 6.2 S2 7.0 INN 7.8]
}

# Substrate and well taps
namespace eval gm {
    ring p -17.2 0 17.2 $nmos_top
    tap p -17.2 9.9 17.2 10.4
    tap p -17.2 19.6 17.2 20.1
    pin VSS metal1 -1 0 1 0.5

    rect nwell -12.9 $nwell_bottom 12.9 $nwell_top
    ring n -12.6 47.35 12.6 65.55
    tap n -12.6 53.25 12.6 53.75
    tap n -12.6 59.15 12.6 59.65
    pin VDD metal1 -1 65.05 1 65.55
}

# Split tails
# Drains at the 12 even columns alternate S1 S2, so each tail gets 11 fingers (an end
# column carries one finger). The end columns are drains, so the dummies get their own
# diffusion instead of sharing it.
namespace eval gm {
    mos tail sky130_fd_pr__nfet_01v8 0 $tail_y 8 1 22 1
    set nets {}
    for {set k 0} {$k <= 22} {incr k} {
        lappend nets [expr {$k % 2 ? "VSS" : ($k % 4 ? "S2" : "S1")}]
    }
    wire_columns tail $nets VSS 0.25 {S1 {1.0 0.8} S2 {-1.0 0.8}}
    gate_strap tail 0 21
    set level [gate_line tail 0 -17.0]
    pin VBN metal2 -17.2 [expr {$level - 0.2}] -16.7 [expr {$level + 0.2}]

    dummy tail_dummy_left sky130_fd_pr__nfet_01v8 -15.425 $tail_y 8 1 1 VSS 0.25
    dummy tail_dummy_right sky130_fd_pr__nfet_01v8 15.425 $tail_y 8 1 1 VSS 0.25
}

# Degeneration
# Each half is two series segments, bars R1 R2 R1 R2 from left to right. The segments are
# 3.62 um long: each has its own contact heads, so two of them match one 8.5 um bar.
namespace eval gm {
    set res_length 3.62
    place degeneration sky130_fd_pr__res_high_po_2p85 0 $res_y 0 l $res_length nx 4 guard 0
    lassign {-4.995 -1.665 1.665 4.995} bar0 bar1 bar2 bar3
    set head_top [expr {$res_y + $res_length / 2 + 1.09}]

    foreach {bar net} [list $bar0 S1 $bar3 S2] {
        via via1 $bar $head_top
        hline metal2 $bar [dict get $line $net] $head_top 0.6
        via via2 [dict get $line $net] $head_top
    }
    rect metal1 -0.5 [expr {$head_top - 0.4}] 0.5 [expr {$head_top + 0.4}]

    # bottom links, R1 then R2
    set head_bottom [expr {$res_y - $res_length / 2}]
    foreach {left right level} [list $bar0 $bar2 [expr {$head_bottom - 0.49}] \
                                    $bar1 $bar3 [expr {$head_bottom - 1.59}]] {
        via via1 $left $level
        via via1 $right $level
        hline metal2 $left $right $level 0.6
    }
}

# Phase-trim capacitors
# Mirror images about the axis, bottom-plate vias outward, so each top plate leaves
# straight towards the opposite source line on metal 4.
namespace eval gm {
    place xc1 sky130_fd_pr__cap_mim_m3_1 -10.4 $res_y h w 2 l 2
    place xc2 sky130_fd_pr__cap_mim_m3_1 10.4 $res_y 0 w 2 l 2
    foreach {side top} {-1 S2 1 S1} {
        rect metal3 [expr {$side * 8.6}] [expr {$res_y - 1.7}] [expr {$side * 6.8}] [expr {$res_y + 1.7}]
        set level [expr {$res_y - $side * 0.7}]
        hline metal4 [expr {$side * 9.7}] [dict get $line $top] $level 0.8
        via via3 [dict get $line $top] $level
    }
}

# Input pair, common centroid: xm1a xm2a over xm2b xm1b
namespace eval gm {
    set quadrant_x 1.735
    set dummy_x 4.56
    foreach {name x y side} [list \
            xm1a -$quadrant_x $pair_top_y 1 xm2a $quadrant_x $pair_top_y 1 \
            xm2b -$quadrant_x $pair_bottom_y -1 xm1b $quadrant_x $pair_bottom_y -1] {
        mos $name sky130_fd_pr__nfet_01v8_lvt $x $y 10 1 2 $side
    }

    # gate tracks, two on the gate side of each row, each across both quadrants
    foreach {row y side} [list top $pair_top_y 1 bottom $pair_bottom_y -1] {
        foreach {net offset} {INP 6.2 INN 7.0} {
            set track($row,$net) [expr {$y + $side * $offset}]
            set x [dict get $line $net]
            hline metal2 $x [expr {$x < 0 ? 3.1 : -3.1}] $track($row,$net) 0.4
            via via2 $x $track($row,$net)
        }
    }

    set top_straps {OUTN {3.75 0.8} OUTP {1.25 0.8} S1 {-1.25 0.8} S2 {-3.75 0.8}}
    set bottom_straps {OUTP {3.75 0.8} OUTN {1.25 0.8} S2 {-1.25 0.8} S1 {-3.75 0.8}}
    wire_columns xm1a {S1 OUTN S1} {} 0 $top_straps
    wire_columns xm2a {S2 OUTP S2} {} 0 $top_straps
    wire_columns xm2b {S2 OUTP S2} {} 0 $bottom_straps
    wire_columns xm1b {S1 OUTN S1} {} 0 $bottom_straps

    foreach {name x y side rail_y} [list \
            pair_dummy_top_left -$dummy_x $pair_top_y 1 46.3 \
            pair_dummy_top_right $dummy_x $pair_top_y 1 46.3 \
            pair_dummy_bottom_left -$dummy_x $pair_bottom_y -1 19.9 \
            pair_dummy_bottom_right $dummy_x $pair_bottom_y -1 19.9] {
        dummy $name sky130_fd_pr__nfet_01v8_lvt $x $y 10 1 $side VSS $rail_y
    }
}

# One quadrant's gate: both pads strapped, then a riser to the track of the chosen input
proc gm::pair_gate {name net} {
    variable track
    set row [expr {[param $name side] > 0 ? "top" : "bottom"}]
    set x [param $name x]
    set level $track($row,$net)
    gate_strap $name 0 1
    rect metal1 [expr {$x - 0.2}] [param $name near] [expr {$x + 0.2}] \
        [expr {$level + [param $name side] * 0.2}]
    via via1 $x $level
}

# Quadrant gates
gm::pair_gate xm1a INP
gm::pair_gate xm2a INN
gm::pair_gate xm2b INN
gm::pair_gate xm1b INP

# Source, input and output lines
namespace eval gm {
    foreach {source input output} {S1 INP OUTN S2 INN OUTP} {
        vline metal3 [dict get $line $source] [expr {$tail_y - 1.4}] [expr {$pair_top_y - 0.85}]
        line_pin $source 22
        vline metal3 [dict get $line $input] [expr {$pair_bottom_y - 7.3}] [expr {$pair_top_y + 7.3}]
        line_pin $input 33
        vline metal3 [dict get $line $output] [expr {$pair_bottom_y + 0.75}] [expr {[lindex $load_rows 2] + 1.3}]
        line_pin $output 46.5
    }
}

# Loads
# Fixed loads as two rows of 8 fingers with the outer fingers as dummies in the same
# diffusion; drains alternate between the outputs, swapped in the second row.
namespace eval gm {
    foreach {name y first second} [list \
            fixed_a [lindex $load_rows 0] OUTN OUTP fixed_b [lindex $load_rows 1] OUTP OUTN] {
        mos $name sky130_fd_pr__pfet_01v8_lvt 0 $y 4 2 10 1
        wire_columns $name [list VDD VDD $first VDD $second VDD $first VDD $second VDD VDD] \
            VDD [expr {$y - 2.7}] [list $first {0.9 0.6} $second {-0.9 0.6}]
        tie_gate $name 0 0
        tie_gate $name 9 10
        gate_strap $name 1 8
        via via2 -13.5 [gate_line $name 1 -13.5]
    }
    vline metal3 -13.5 [expr {[gate_level fixed_a] - 0.3}] [expr {[gate_level fixed_b] + 0.3}]
    pin VBP metal3 -13.7 [expr {[gate_level fixed_a] + 1}] -13.3 [expr {[gate_level fixed_a] + 2}]

    # steered loads: drains at the ends, so the dummies stand apart
    set y [lindex $load_rows 2]
    mos steered sky130_fd_pr__pfet_01v8_lvt 0 $y 4 2 6 1
    wire_columns steered {OUTN VDD OUTP VDD OUTN VDD OUTP} VDD [expr {$y - 2.7}] {OUTN {0.9 0.6} OUTP {-0.9 0.6}}
    gate_strap steered 0 5
    set level [gate_line steered 5 13.5]
    pin VCTL metal2 13.2 [expr {$level - 0.2}] 13.7 [expr {$level + 0.2}]
    dummy steered_dummy_left sky130_fd_pr__pfet_01v8_lvt -8.605 $y 4 2 1 VDD [expr {$y - 2.7}]
    dummy steered_dummy_right sky130_fd_pr__pfet_01v8_lvt 8.605 $y 4 2 1 VDD [expr {$y - 2.7}]
}

select top cell
