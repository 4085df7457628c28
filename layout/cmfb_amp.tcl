# cmfb_amp: sense network, degenerated pair, diode loads and tail

namespace eval cmfb_amp {
    # drawing helpers, in um
    proc u {v} {return [expr {round($v * 200)}]i}

    proc at {x1 y1 x2 y2} {
        box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
            [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    }

    proc area {layer x1 y1 x2 y2} {
        at $x1 $y1 $x2 $y2
        paint $layer
    }

    # a wire between two points on one axis, square ends
    proc wire {layer width x1 y1 x2 y2} {
        set h [expr {$width / 2.0}]
        area $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }

    # the kit's via procs add the metal enclosures
    proc via {kind x y} {
        set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::${kind}_draw
    }

    # via1 at x1 y1, via2 at x2 y2, joined on m2
    proc stack {x1 y1 x2 y2} {
        via via1 $x1 $y1
        wire m2 0.26 $x1 $y1 $x2 $y2
        via via2 $x2 $y2
    }

    # a source or dummy strip's m1 carried on to its ring bar
    proc strip {x y1 y2} {
        area m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }

    proc pin {name layer x1 y1 x2 y2} {
        area $layer $x1 $y1 $x2 $y2
        label $name c $layer
    }

    # a generator device with its origin at x y
    proc device {inst x y type args} {
        set flip [dict exists $args sideways]
        dict unset args sideways
        box values 0 0 0 0
        magic::gencell sky130::$type $inst {*}$args
        select cell $inst
        if {$flip} {sideways}
        lassign [select bbox] x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        move to [expr {round($x * 200) - ($x2 - $x1) / 2}]i [expr {round($y * 200) - ($y2 - $y1) / 2}]i
        select clear
    }
}

proc cmfb_amp::draw {} {
    load cmfb_amp
    set units [lindex [units] 0]
    units internal

    # sense array
    # 42 strips at 0.83 um: a dummy at each end, then P (even j) and N (odd j)
    # alternated. P runs left to right from SP, N right to left from SN, so the
    # array is mirror-symmetric about x = 18.02 and both chains end at CM.
    set ax 18.02
    set ay 27.91
    device sense $ax $ay sky130_fd_pr__res_high_po_0p35 l 50 nx 42 guard 1 viagr 100
    set strip {}
    for {set i 0} {$i < 42} {incr i} {lappend strip [expr {$ax + ($i - 20.5) * 0.83}]}

    # series links, two m2 tracks at each end
    set top(P) 54.35
    set top(N) 53.45
    set bottom(P) 1.45
    set bottom(N) 2.35
    for {set k 0} {$k < 10} {incr k} {
        link $strip [expr {4 * $k + 1}] [expr {4 * $k + 3}] $top(P)
        link $strip [expr {4 * $k + 2}] [expr {4 * $k + 4}] $top(N)
        if {$k < 9} {
            link $strip [expr {4 * $k + 3}] [expr {4 * $k + 5}] $bottom(P)
            link $strip [expr {4 * $k + 4}] [expr {4 * $k + 6}] $bottom(N)
        }
    }

    # dummy strips to the ring
    foreach i {0 41} side {0.2 35.84} {
        set x [lindex $strip $i]
        area li $side 1.6 $x 2.0
        area li $side 53.8 $x 54.2
    }

    # sense capacitors over the array, top plates outward
    device cp 8.155 10.0 sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85
    device cn 27.885 10.0 sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85 sideways 1

    # SP, SN and CM at the bottom ends, mirrored
    foreach side {SP SN} input {1 40} output {2 39} {
        set x [lindex $strip $input]
        set mirror [expr {$side eq "SN" ? -1 : 1}]
        stack $x 1.45 $x 2.3
        wire m2 0.26 $x 0.13 $x 1.45
        via via3 $x 2.75
        area m3 [expr {$x - 0.21}] 2.2 [expr {$x + 0.21}] 2.91
        wire m4 0.4 $x 2.75 $x 6.0
        wire m4 0.4 $x 6.0 [expr {$x + 1.4 * $mirror}] 6.0
        pin $side m2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.6

        set x [lindex $strip $output]
        stack $x 1.3 $x 2.2
        area m3 [expr {$x - 0.19}] 1.5 [expr {$x + 0.19}] 2.2
    }

    # CM under the plates to the centre and on to the column
    # Other m3 keeps 1.2 um from a bottom plate (capm.2b), so the plates are
    # joined only between their inner sides.
    wire m3 0.3 [lindex $strip 2] 1.5 36.9 1.5
    wire m3 0.4 $ax 1.5 $ax 10.0
    area m3 14.0 9.5 22.04 10.5

    # transistor column
    set xc 43.7
    set rows {2.77 7.78 12.79}
    set yp 22.4
    set yd 34.3
    set yt 46.5

    # diode loads: dummy, X, VCTL, dummy with X and VCTL swapped in the middle row
    # The rows sit 5.01 um apart so that each shares a ring side with the next.
    foreach y $rows n {0 1 2} {
        device load$n $xc $y sky130_fd_pr__pfet_01v8_lvt w 3.7 l 2 nf 4 doverlap 0 \
            guard 1 topc 1 botc 0 viagb 100
        foreach k {0 1 2 3} {
            set x [expr {$xc + ($k - 1.5) * 2.86}]
            area m1 [expr {$x + 0.5}] [expr {$y + 1.47}] [expr {$x + 1.26}] [expr {$y + 2.105}]
            strip [expr {$x - 1.145}] [expr {$y - 2.45}] [expr {$y - 2.0}]
        }
        foreach x {-3.145 5.435} {
            strip [expr {$xc + $x}] [expr {$y - 2.45}] [expr {$y - 2.0}]
        }
    }
    set xx [expr {$xc - 1.43}]
    set xv [expr {$xc + 1.43}]
    foreach y [list [lindex $rows 0] [lindex $rows 2]] {
        track $y [expr {$xc - 0.285}] $xx
        track $y [expr {$xc + 2.575}] $xv
    }
    set y [lindex $rows 1]
    track [expr {$y + 0.6}] [expr {$xc - 0.285}] $xv
    track [expr {$y - 0.6}] [expr {$xc + 2.575}] $xx
    area m1 [expr {$xc + 5.75}] 0.15 [expr {$xc + 5.98}] 10.4
    pin VDD m1 [expr {$xc - 5.98}] 0.15 [expr {$xc + 5.98}] 0.38

    # input pair: dummy, A, B, B, A, dummy; A is xm1 (gate CM), B is xm2 (gate VREF)
    device pair $xc $yp sky130_fd_pr__nfet_01v8_lvt w 8 l 1 nf 6 doverlap 0 \
        guard 1 topc 1 botc 0 viagb 100
    foreach k {0 5} {
        set x [expr {$xc + ($k - 2.5) * 1.86}]
        area m1 [expr {$x + 0.2}] [expr {$yp + 3.645}] [expr {$x + 0.76}] [expr {$yp + 4.235}]
        foreach s {-0.645 0.645} {
            strip [expr {$x + $s}] [expr {$yp - 4.6}] [expr {$yp - 4.1}]
        }
    }
    set finger {}
    for {set k 0} {$k < 6} {incr k} {lappend finger [expr {$xc + ($k - 2.5) * 1.86}]}
    track [expr {$yp - 3.0}] [list [expr {[lindex $finger 1] + 0.645}] [expr {[lindex $finger 4] + 0.645}]] $xx
    track [expr {$yp - 2.0}] [list [expr {[lindex $finger 2] + 0.645}] [expr {[lindex $finger 3] + 0.645}]] $xv
    set xd1 [expr {$xc - 0.945}]
    set xd2 [expr {$xc + 0.6}]
    track [expr {$yp + 2.5}] [list [expr {[lindex $finger 1] - 0.645}] [expr {[lindex $finger 4] - 0.645}]] $xd1
    track [expr {$yp + 1.2}] [list [expr {[lindex $finger 2] - 0.645}] [expr {[lindex $finger 3] - 0.645}]] $xd2
    wire m3 0.4 $xx [lindex $rows 0] $xx [expr {$yp - 3.0}]
    wire m3 0.4 $xv [lindex $rows 0] $xv [expr {$yp - 2.0}]
    pin VCTL m3 [expr {$xv - 0.2}] 16.0 [expr {$xv + 0.2}] 17.0

    # pair gates: VREF bar on the B pads, CM track over the top ring side
    area m1 [expr {[lindex $finger 2] - 0.48}] [expr {$yp + 4.005}] [expr {[lindex $finger 3] + 0.48}] [expr {$yp + 4.235}]
    stack [expr {$xc + 1.2}] [expr {$yp + 4.2}] [expr {$xc + 1.65}] [expr {$yp + 4.2}]
    wire m3 0.3 [expr {$xc + 1.65}] [expr {$yp + 4.2}] [expr {$xc + 6.4}] [expr {$yp + 4.2}]
    pin VREF m3 [expr {$xc + 5.8}] [expr {$yp + 4.05}] [expr {$xc + 6.4}] [expr {$yp + 4.35}]
    foreach k {1 4} {
        set x [lindex $finger $k]
        area m1 [expr {$x - 0.18}] [expr {$yp + 4.005}] [expr {$x + 0.18}] [expr {$yp + 4.88}]
        via via1 $x [expr {$yp + 4.75}]
    }
    set xcm [expr {$xc - 6.8}]
    wire m2 0.26 $xcm [expr {$yp + 4.75}] [lindex $finger 4] [expr {$yp + 4.75}]
    via via2 $xcm [expr {$yp + 4.75}]
    wire m3 0.4 $xcm [expr {$yp + 4.75}] $xcm 1.5

    # degeneration: dummy, xra, xrb, dummy
    device degen $xc $yd sky130_fd_pr__res_high_po_1p41 l 4 nx 4 guard 1 viagl 100
    foreach x {-4.1 3.3} {
        area li [expr {$xc + $x}] [expr {$yd - 3.2}] [expr {$xc + $x + 0.8}] [expr {$yd - 2.8}]
        area li [expr {$xc + $x}] [expr {$yd + 2.8}] [expr {$xc + $x + 0.8}] [expr {$yd + 3.2}]
    }
    foreach x [list $xd1 $xd2] start [list [expr {$yp + 2.5}] [expr {$yp + 1.2}]] {
        stack $x [expr {$yd - 2.6}] $x [expr {$yd - 3.4}]
        wire m3 0.4 $x $start $x [expr {$yd - 3.4}]
    }
    area m1 [expr {$xc - 0.4}] [expr {$yd + 2.8}] [expr {$xc + 0.4}] [expr {$yd + 3.3}]
    stack $xc [expr {$yd + 3.05}] $xc [expr {$yd + 3.7}]

    # tail: sources to the bottom bar, drains on one track to the degeneration
    device tail $xc $yt sky130_fd_pr__nfet_01v8 w 8 l 1 nf 5 guard 1 topc 1 botc 0 viagb 100
    foreach x {-3.225 -0.645 1.935} {
        strip [expr {$xc + $x}] [expr {$yt - 4.6}] [expr {$yt - 4.1}]
    }
    track [expr {$yt - 2.0}] [list [expr {$xc - 1.935}] [expr {$xc + 0.645}] [expr {$xc + 3.225}]] $xc
    wire m3 0.4 $xc [expr {$yd + 3.7}] $xc [expr {$yt - 2.0}]
    pin VBN m1 [expr {$xc - 3.06}] [expr {$yt + 4.005}] [expr {$xc + 3.06}] [expr {$yt + 4.4}]

    # substrate ties: array ring to the column's rings
    foreach y [list [expr {$yp - 4.63}] $yd [expr {$yt - 4.63}]] x {38.0 39.6 40.1} {
        area m1 35.7 [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    }
    pin VSS m1 35.7 [expr {$yd - 0.115}] 39.6 [expr {$yd + 0.115}]
    units $units
}

# via1 on each strip of one net at y, an m2 track across them and via2 at x
proc cmfb_amp::track {y strips x} {
    foreach s $strips {via via1 $s $y}
    set all [concat $strips $x]
    wire m2 0.38 [tcl::mathfunc::min {*}$all] $y [tcl::mathfunc::max {*}$all] $y
    via via2 $x $y
}

# strips i and j of the sense array joined on m2 at y
proc cmfb_amp::link {strip i j y} {
    set x1 [lindex $strip $i]
    set x2 [lindex $strip $j]
    via via1 $x1 $y
    via via1 $x2 $y
    wire m2 0.26 $x1 $y $x2 $y
}

cmfb_amp::draw
