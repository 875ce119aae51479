# GM1 and GM2 with their source resistors and tails, for Magic with the sky130A tech
# run from the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc gm_core.tcl

drc off
units internal
snap internal
cellname rename (UNNAMED) gm_core
edit

# placement frame: local x, y map to ox + x, oy + sy * y
set ox 0
set oy 0
set sy 1

proc um {value} {
    return [format %.3fum $value]
}

proc r {layer x1 y1 x2 y2} {
    global ox oy sy
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    box [um [expr {$ox + $x1}]] [um [expr {min($ya, $yb)}]] [um [expr {$ox + $x2}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc frame {x y {dir 1}} {
    global ox oy sy
    set ox $x
    set oy $y
    set sy $dir
}

# m1 stub from a device contact to an m2 track, with its via
proc stub {x1 x2 yfrom track} {
    global oy sy
    lassign [lsort -real [list [expr {$sy * ([lindex $track 0] - $oy)}] [expr {$sy * ([lindex $track 1] - $oy)}]]] t1 t2
    if {$t1 < $yfrom} {
        r m1 $x1 $t1 $x2 $yfrom
    } else {
        r m1 $x1 $yfrom $x2 $t2
    }
    r via1 $x1 [expr {$t1 + 0.05}] $x2 [expr {$t2 - 0.05}]
}

# m2 track across the cell, with the port label at its left end when given
set left -13.6
set right 86.0
proc track {y1 y2 {port ""}} {
    global left right
    frame 0 0
    r m2 $left $y1 $right $y2
    if {$port ne ""} {
        r m2 $left $y1 [expr {$left + 1.0}] $y2
        label $port center metal2
    }
    return [list $y1 $y2]
}

# channel of m3 columns on the left, one a net
proc column {index} {
    return [list [expr {-1.8 - 1.4 * $index}] [expr {-1.2 - 1.4 * $index}]]
}

proc join_tracks {index port args} {
    lassign [column $index] x1 x2
    frame 0 0
    set ys {}
    foreach track $args {
        lappend ys {*}$track
        r via2 [expr {$x1 + 0.05}] [expr {[lindex $track 0] + 0.05}] [expr {$x2 - 0.05}] [expr {[lindex $track 1] - 0.05}]
    }
    set top [tcl::mathfunc::max {*}$ys]
    r m3 $x1 [tcl::mathfunc::min {*}$ys] $x2 $top
    if {$port ne ""} {
        r m3 $x1 [expr {$top - 1.0}] $x2 $top
        label $port center metal3
    }
}

# tails: pfet_01v8 W = 10 L = 4 fingers, two a unit (S G D G), one diffusion a row
set tail_w 10.0
set tail_l 4.0
set tail_units {tail1 tail2 tail2 tail1 tail1 tail2 tail2 tail1}
set tail_end 84.9

proc tail_row {x y dir units tracks} {
    global tail_w tail_l tail_end
    frame $x $y $dir
    set w $tail_w
    set pitch [expr {$tail_l + 0.7}]

    r pdiff 0 0 $tail_end $w
    r nsd 0 -0.86 $tail_end -0.3
    r nsc 0.12 -0.665 [expr {$tail_end - 0.12}] -0.495
    r li 0.04 -0.745 [expr {$tail_end - 0.04}] -0.415

    # end strips and dummy gates, all at vdd
    foreach {edge gate pad} [list 0.06 0.5 2.5 [expr {$tail_end - 0.23}] [expr {$tail_end - 4.5}] [expr {$tail_end - 2.5}]] {
        r pdc $edge 0.06 [expr {$edge + 0.17}] [expr {$w - 0.06}]
        r li $edge -0.7 [expr {$edge + 0.17}] [expr {$w + 0.615}]
        r pfet $gate 0 [expr {$gate + $tail_l}] $w
        r poly $gate -0.13 [expr {$gate + $tail_l}] 0
        r poly $gate $w [expr {$gate + $tail_l}] [expr {$w + 0.7}]
        r pc [expr {$pad - 0.085}] [expr {$w + 0.365}] [expr {$pad + 0.085}] [expr {$w + 0.535}]
        r li [expr {min($edge, $pad - 0.165)}] [expr {$w + 0.285}] [expr {max($edge + 0.17, $pad + 0.165)}] [expr {$w + 0.615}]
    }

    # gate bar of the real fingers
    set first [expr {4.5 + 0.7}]
    set last [expr {4.5 + 16 * $pitch}]
    r poly $first [expr {$w + 0.2}] $last [expr {$w + 0.7}]

    for {set k 0} {$k <= 16} {incr k} {
        set c [expr {4.85 + $pitch * $k}]
        r pdc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$w - 0.06}]
        r mcon [expr {$c - 0.085}] 0.1 [expr {$c + 0.085}] [expr {$w - 0.1}]
        r m1 [expr {$c - 0.145}] 0.05 [expr {$c + 0.145}] [expr {$w - 0.05}]
        if {$k < 16} {
            set g [expr {$c + 0.35}]
            r pfet $g 0 [expr {$g + $tail_l}] $w
            r poly $g -0.13 [expr {$g + $tail_l}] 0
            r poly $g $w [expr {$g + $tail_l}] [expr {$w + 0.7}]
        }
        if {$k % 2 == 0} {
            r li [expr {$c - 0.085}] -0.7 [expr {$c + 0.085}] [expr {$w + 0.02}]
            stub [expr {$c - 0.145}] [expr {$c + 0.145}] 0.05 [dict get $tracks vdd]
        } else {
            set net [lindex $units [expr {$k / 2}]]
            r li [expr {$c - 0.085}] -0.02 [expr {$c + 0.085}] [expr {$w + 0.02}]
            stub [expr {$c - 0.145}] [expr {$c + 0.145}] 0.05 [dict get $tracks $net]
            r pc [expr {$c - 0.085}] [expr {$w + 0.365}] [expr {$c + 0.085}] [expr {$w + 0.535}]
            r li [expr {$c - 0.165}] [expr {$w + 0.285}] [expr {$c + 0.165}] [expr {$w + 0.615}]
            r mcon [expr {$c - 0.085}] [expr {$w + 0.365}] [expr {$c + 0.085}] [expr {$w + 0.535}]
            stub [expr {$c - 0.145}] [expr {$c + 0.145}] [expr {$w + 0.305}] [dict get $tracks ptail]
        }
    }
}

# input unit: pfet_01v8_lvt W = 7.5 L = 2, two fingers (S G D G S) in its own n-well tied to its source
proc input_unit {x y dir gate source drain tracks} {
    frame $x $y $dir
    r nwell -0.18 -1.04 5.88 7.68
    r pdiff 0 0 5.7 7.5
    r nsd 0 -0.86 5.7 -0.3
    r nsc 0.12 -0.665 5.58 -0.495
    r li 0.04 -0.745 5.66 -0.415
    foreach g {0.5 3.2} {
        r pfetlvt $g 0 [expr {$g + 2.0}] 7.5
        r poly $g -0.13 [expr {$g + 2.0}] 0
        r poly $g 7.5 [expr {$g + 2.0}] 8.2
    }
    r poly 0.5 7.7 5.2 8.2
    foreach {x1 x2 m1a m1b} {0.06 0.23 0.0 0.29  2.765 2.935 2.705 2.995  5.47 5.64 5.41 5.7} {
        r pdc $x1 0.06 $x2 7.44
        r mcon $x1 0.1 $x2 7.4
        r m1 $m1a 0.05 $m1b 7.45
    }
    r li 0.06 -0.7 0.23 7.52
    r li 2.765 -0.02 2.935 7.52
    r li 5.47 -0.7 5.64 7.52

    # gate contact over the first finger, or the second in a flipped row, so that
    # the stubs of two rows never share a column over the gate tracks
    set gx [expr {$dir == 1 ? 1.5 : 4.2}]
    r pc [expr {$gx - 0.085}] 7.865 [expr {$gx + 0.085}] 8.035
    r li [expr {$gx - 0.165}] 7.785 [expr {$gx + 0.165}] 8.115
    r mcon [expr {$gx - 0.085}] 7.865 [expr {$gx + 0.085}] 8.035
    if {$source eq "vdd"} {
        # dummy: gate, drain, source and well on vdd
        r m1 [expr {min($gx - 0.145, 2.705)}] 7.45 [expr {max($gx + 0.145, 2.995)}] 8.095
        stub 0.0 0.29 0.05 [dict get $tracks vdd]
        stub 2.705 2.995 0.05 [dict get $tracks vdd]
    } else {
        stub [expr {$gx - 0.145}] [expr {$gx + 0.145}] 7.805 [dict get $tracks $gate]
        stub 0.0 0.29 0.05 [dict get $tracks $source]
        stub 2.705 2.995 0.05 [dict get $tracks $drain]
    }
}

# res_high_po unit, W = 2.85, body drawn 0.16 um short of the extracted L
proc resistor {x y length} {
    frame $x $y
    set top [expr {4.32 + $length - 0.16}]
    r xpc 0 0 2.85 2.16
    r xhrpoly 0 2.16 2.85 [expr {$top - 2.16}]
    r xpc 0 [expr {$top - 2.16}] 2.85 $top
    foreach base [list 0 [expr {$top - 2.16}]] {
        r mcon 0.08 [expr {$base + 0.085}] 2.77 [expr {$base + 2.075}]
        r m1 0.02 [expr {$base + 0.055}] 2.83 [expr {$base + 2.105}]
    }
    return $top
}

# ports that ride on m2 tracks
set tail_low [dict create vdd [track -1.7 -1.3] tail1 [track -2.5 -2.1] tail2 [track -3.3 -2.9]]
set ptail [track 11.2 11.6 ptail]
set tail_high [dict create vdd [track 24.3 24.7] tail1 [track 25.1 25.5] tail2 [track 25.9 26.3]]

# tail block: two rows, A B B A and B A A B, one n-well at vdd
frame 0 0
r nwell -0.18 -1.04 [expr {$tail_end + 0.18}] 23.84
tail_row 0 0 1 $tail_units [dict merge $tail_low [dict create ptail $ptail]]
tail_row 0 22.8 -1 {tail2 tail1 tail1 tail2 tail2 tail1 tail1 tail2} [dict merge $tail_high [dict create ptail $ptail]]

# source resistors: dummy, Rsa1, Rsa2, Rsb2, Rsb1, dummy, in a p-tap ring on vss
set res_x 32.7
set res_y 28.0
set res_pitch 3.33
set res_nets {vss sa1 sa2 sb2 sb1 vss}
set res_tails {vss tail1 tail2 tail2 tail1 vss}
set res_stubs {0 0.77 1.14 1.61 1.98 0}
set vss [track 26.9 27.4 vss]

set input_y 46.2
set input_low [dict create]
set input_high [dict create]
set k 0
foreach net {vdd sa1 sb1 sa2 sb2 oa ob} {
    dict set input_low $net [track [expr {$input_y - 1.7 - 0.8 * $k}] [expr {$input_y - 1.3 - 0.8 * $k}]]
    incr k
}

for {set i 0} {$i < 6} {incr i} {
    set x [expr {$res_x + $res_pitch * $i}]
    set top [resistor $x $res_y 5.76]
    set net [lindex $res_nets $i]
    if {$net eq "vss"} {
        # dummies: both ends tied to the ring in li
        set side [expr {$i == 0 ? -0.9 : 3.7}]
        frame $x $res_y
        r li [expr {min(0.1, $side)}] 0.1 [expr {max(2.75, $side)}] 2.06
        r li [expr {min(0.1, $side)}] [expr {$top - 2.06}] [expr {max(2.75, $side)}] [expr {$top - 0.1}]
        continue
    }
    set s [lindex $res_stubs $i]
    frame $x $res_y
    stub $s [expr {$s + 0.3}] [expr {$top - 1.0}] [dict get $input_low $net]
    stub $s [expr {$s + 0.3}] 1.0 [dict get $tail_high [lindex $res_tails $i]]
}

# p-tap ring around the resistors, tied to the vss track under its lower side
frame 0 0
set ring_x1 [expr {$res_x - 1.1}]
set ring_x2 [expr {$res_x + 5 * $res_pitch + 2.85 + 1.1}]
set ring_y1 [expr {$res_y - 1.1}]
set ring_y2 [expr {$res_y + 9.92 + 1.1}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.5}] \
        $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.5}] $ring_y2 \
        [expr {$ring_x2 - 0.5}] $ring_y1 $ring_x2 $ring_y2] {
    r psd $x1 $y1 $x2 $y2
    r psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    r li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}
foreach x [list [expr {$res_x + 0.8}] [expr {$res_x + 5 * $res_pitch + 1.8}]] {
    r mcon $x [expr {$ring_y1 + 0.165}] [expr {$x + 0.17}] [expr {$ring_y1 + 0.335}]
    r m1 [expr {$x - 0.06}] [lindex $vss 0] [expr {$x + 0.23}] [lindex $vss 1]
    r via1 [expr {$x - 0.06}] [expr {[lindex $vss 0] + 0.05}] [expr {$x + 0.23}] [expr {[lindex $vss 1] - 0.05}]
}

# input pairs: A = M1a, B = M1b, C = M2a, D = M2b
# rows A B C D D C B A and C D A B B A D C, so all four share one centroid
set devices [dict create \
    A {in1p sa1 oa} B {in1n sb1 ob} C {in2p sa2 ob} D {in2n sb2 oa} X {vdd vdd vdd}]
set input_x 6.3
set input_pitch 7.4
set gates [dict create]
set k 0
foreach net {in1p in1n in2p in2n} {
    dict set gates $net [track [expr {$input_y + 8.8 + 0.8 * $k}] [expr {$input_y + 9.2 + 0.8 * $k}] $net]
    incr k
}
set input_y1 [expr {$input_y + 20.4}]
set k 0
foreach net {vdd sa1 sb1 sa2 sb2 oa ob} {
    dict set input_high $net [track [expr {$input_y1 + 1.3 + 0.8 * $k}] [expr {$input_y1 + 1.7 + 0.8 * $k}]]
    incr k
}

foreach {row y dir tracks} [list {X A B C D D C B A X} $input_y 1 $input_low \
        {X C D A B B A D C X} $input_y1 -1 $input_high] {
    set column 0
    foreach unit $row {
        lassign [dict get $devices $unit] gate source drain
        input_unit [expr {$input_x + $input_pitch * $column}] $y $dir $gate $source $drain [dict merge $tracks $gates]
        incr column
    }
}

# channel: join the lower and upper tracks of each net
join_tracks 0 vdd [dict get $tail_low vdd] [dict get $tail_high vdd] [dict get $input_low vdd] [dict get $input_high vdd]
set k 1
foreach net {sa1 sb1 sa2 sb2 oa ob} {
    join_tracks $k [expr {$net in {oa ob} ? $net : ""}] [dict get $input_low $net] [dict get $input_high $net]
    incr k
}
join_tracks 7 "" [dict get $tail_low tail1] [dict get $tail_high tail1]
join_tracks 8 "" [dict get $tail_low tail2] [dict get $tail_high tail2]

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write gm_core
quit -noprompt
