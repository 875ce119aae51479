# RF/RG string, level-shift sinks and their swap, for Magic with the sky130A tech
# run from the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc rstring.tcl

drc off
units internal
snap internal
cellname rename (UNNAMED) rstring
edit

set ox 0
set oy 0

proc um {value} {
    return [format %.3fum $value]
}

proc r {layer x1 y1 x2 y2} {
    global ox oy
    box [um [expr {$ox + min($x1, $x2)}]] [um [expr {$oy + min($y1, $y2)}]] \
        [um [expr {$ox + max($x1, $x2)}]] [um [expr {$oy + max($y1, $y2)}]]
    paint $layer
}

proc frame {x y} {
    global ox oy
    set ox $x
    set oy $y
}

proc labelled {layer x1 y1 x2 y2 name} {
    r $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# array of res_high_po units, W = 2.85, L = 7.5 (body drawn 0.16 um short)
set pitch 3.33
set unit_h 11.66
set row_pitch 12.66
set columns 35
set rows 9
set band_top 9.5

proc unit_x {column} {
    global pitch
    return [expr {$pitch * $column}]
}

proc unit_y {row} {
    global row_pitch
    return [expr {$row_pitch * $row}]
}

proc resistor {column row} {
    global unit_h
    frame [unit_x $column] [unit_y $row]
    r xpc 0 0 2.85 2.16
    r xhrpoly 0 2.16 2.85 [expr {$unit_h - 2.16}]
    r xpc 0 [expr {$unit_h - 2.16}] 2.85 $unit_h
    foreach base [list 0 [expr {$unit_h - 2.16}]] {
        r mcon 0.08 [expr {$base + 0.085}] 2.77 [expr {$base + 2.075}]
        r m1 0.02 [expr {$base + 0.055}] 2.83 [expr {$base + 2.105}]
    }
    frame 0 0
}

# m1 link between the pads of two neighbouring units, at the top or bottom end
proc link {column row end} {
    global band_top
    set base [expr {[unit_y $row] + ($end eq "top" ? $band_top + 0.3 : 0.3)}]
    r m1 [expr {[unit_x $column] + 2.83}] $base [expr {[unit_x [expr {$column + 1}]] + 0.02}] [expr {$base + 1.45}]
}

# via1 from a unit's pad to an m2 track that runs over it
proc tap {column track} {
    lassign $track y1 y2
    set x [unit_x $column]
    r via1 [expr {$x + 1.1}] [expr {$y1 + 0.05}] [expr {$x + 1.75}] [expr {$y2 - 0.05}]
}

# m2 slot over a pad band: slot 0, 1 or 2 from the band's lower edge
proc slot {row end index} {
    global band_top
    set base [expr {[unit_y $row] + ($end eq "top" ? $band_top : 0.0) + 0.15 + 0.7 * $index}]
    return [list $base [expr {$base + 0.4}]]
}

# m3 column with via2 at each m2 track it joins
proc column {x tracks {extra {}}} {
    set ys $extra
    foreach track $tracks {
        lassign $track y1 y2
        r via2 [expr {$x + 0.05}] [expr {$y1 + 0.05}] [expr {$x + 0.55}] [expr {$y2 - 0.05}]
        lappend ys $y1 $y2
    }
    r m3 $x [tcl::mathfunc::min {*}$ys] [expr {$x + 0.6}] [tcl::mathfunc::max {*}$ys]
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        resistor $column $row
    }
}

# rows from the bottom: dummies, RF p, RF n, RF n, taps and RG, RF p, RF p, RF n, dummies
# p rows at -3, +1, +2 and n rows at -2, -1, +3 about the centre row, so both
# halves of RF share the centroid of the array
set last [expr {$columns - 2}]
foreach row {1 2 3 5 6 7} {
    for {set column 1} {$column < $last} {incr column} {
        link $column $row [expr {($column - 1) % 2 == 0 ? "bottom" : "top"}]
    }
}

# centre row: strands of three (A of RF p's taps, B of RF n's) and RG units g (p), h (n)
#   A B A B g h h g . g h h g B A B A
set centre_row 4
set tracks [dict create \
    t100p [slot $centre_row top 0] t100n [slot $centre_row top 1] centre [slot $centre_row top 2] \
    t400p [slot $centre_row bottom 0] t400n [slot $centre_row bottom 2]]
set column 1
foreach part {A B A B g h h g . g h h g B A B A} {
    switch $part {
        A - B {
            set side [expr {$part eq "A" ? "p" : "n"}]
            tap $column [dict get $tracks t100$side]
            link $column $centre_row bottom
            link [expr {$column + 1}] $centre_row top
            tap [expr {$column + 2}] [dict get $tracks t400$side]
            incr column 3
        }
        g - h {
            set side [expr {$part eq "g" ? "p" : "n"}]
            tap $column [dict get $tracks centre]
            tap $column [dict get $tracks t400$side]
            incr column
        }
        . {
            incr column
        }
    }
}

# dummies: the outer rows, the outer columns and the middle of the centre row, all on vss in li
set ring_x1 -1.1
set ring_x2 [expr {[unit_x [expr {$columns - 1}]] + 2.85 + 1.1}]
set ring_y1 -1.1
set ring_y2 [expr {[unit_y [expr {$rows - 1}]] + $unit_h + 1.1}]
foreach row [list 0 [expr {$rows - 1}]] {
    foreach base [list 0 [expr {$unit_h - 2.16}]] {
        set y [expr {[unit_y $row] + $base}]
        r li [expr {$ring_x1 + 0.2}] [expr {$y + 0.1}] [expr {$ring_x2 - 0.2}] [expr {$y + 2.06}]
    }
}
for {set row 1} {$row < $rows - 1} {incr row} {
    foreach base [list 0 [expr {$unit_h - 2.16}]] {
        set y [expr {[unit_y $row] + $base}]
        r li [expr {$ring_x1 + 0.2}] [expr {$y + 0.1}] 2.75 [expr {$y + 2.06}]
        r li [expr {[unit_x [expr {$columns - 1}]] + 0.1}] [expr {$y + 0.1}] [expr {$ring_x2 - 0.2}] [expr {$y + 2.06}]
    }
}

# p-tap ring
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.5}] \
        $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.5}] $ring_y2 \
        [expr {$ring_x2 - 0.5}] $ring_y1 $ring_x2 $ring_y2] {
    r psd $x1 $y1 $x2 $y2
    r psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    r li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# row ends: RF p runs outp, row 1 left to right, row 5 right to left, row 6 left to right, t100p;
# RF n runs outn, row 7 left to right, row 3 right to left, row 2 left to right, t100n
set left_edge -10.0
set right_edge 125.0
proc column_x {side index} {
    global ring_x2
    if {$side eq "left"} {
        return [expr {-2.8 - 1.4 * $index}]
    }
    return [expr {$ring_x2 + 1.0 + 1.4 * $index}]
}

proc row_end {row side} {
    global last
    if {$side eq "left"} {
        set track [slot $row top 1]
        tap 1 $track
        r m2 [column_x left 4] [lindex $track 0] [expr {[unit_x 1] + 2.0}] [lindex $track 1]
    } else {
        set track [slot $row bottom 1]
        tap $last $track
        r m2 [expr {[unit_x $last] + 0.9}] [lindex $track 0] [expr {[column_x right 3] + 0.6}] [lindex $track 1]
    }
    return $track
}

foreach {row net} {1 outp 7 outn} {
    set end($net) [row_end $row left]
}
column [column_x left 1] [list [row_end 5 left] [row_end 6 left]]
column [column_x left 2] [list [row_end 3 left] [row_end 2 left]]
column [column_x right 0] [list [row_end 1 right] [row_end 5 right]]
column [column_x right 1] [list [row_end 7 right] [row_end 3 right]]

# taps' tracks run out to the left edge, where they are labelled
foreach net {t100p t100n centre t400p t400n} {
    lassign [dict get $tracks $net] y1 y2
    r m2 $left_edge $y1 [expr {[column_x right 3] + 0.6}] $y2
    labelled m2 $left_edge $y1 [expr {$left_edge + 1.0}] $y2 $net
}

# level shift: inverters for chop, the sink swap, and the matched sinks Mls1 and Mls2
set ls_x 84.0
set ls_y -9.7
set ls_tracks [dict create]
set k 0
foreach net {vss vdd k1 k2 t100p t100n chop_b chop_t} {
    dict set ls_tracks $net [list [expr {$ls_y - 1.7 - 0.8 * $k}] [expr {$ls_y - 1.3 - 0.8 * $k}]]
    incr k
}
set k 0
foreach net {nls chop chop_b chop_t} {
    dict set ls_tracks ${net}_gate [list [expr {$ls_y + 5.2 + 0.8 * $k}] [expr {$ls_y + 5.6 + 0.8 * $k}]]
    incr k
}
dict for {net track} $ls_tracks {
    lassign $track y1 y2
    r m2 [expr {$ls_x - 6.0}] $y1 $right_edge $y2
}
foreach net {vss vdd nls chop} {
    set key [expr {$net in {nls chop} ? "${net}_gate" : $net}]
    lassign [dict get $ls_tracks $key] y1 y2
    labelled m2 [expr {$right_edge - 1.0}] $y1 $right_edge $y2 $net
}

proc stub {x1 x2 yfrom track} {
    lassign $track t1 t2
    if {$t1 < $yfrom} {
        r m1 $x1 $t1 $x2 $yfrom
    } else {
        r m1 $x1 $yfrom $x2 $t2
    }
    r via1 $x1 [expr {$t1 + 0.05}] $x2 [expr {$t2 - 0.05}]
}

# one MOS device: source left of the gate unless flipped, drain right; bodies through the tap row
proc device {type g w l source drain gate {flipped 0}} {
    global ls_x ls_y ls_tracks
    frame $ls_x $ls_y
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set channel [expr {$type eq "n" ? "nfet" : "pfet"}]
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    r $diff [expr {$g - 0.5}] 0 [expr {$g + $l + 0.5}] $w
    r $channel $g 0 [expr {$g + $l}] $w
    r poly $g -0.13 [expr {$g + $l}] 0
    r poly $g $w [expr {$g + $l}] [expr {$w + 0.15}]
    set gc [expr {$g + $l / 2.0}]
    r poly [expr {min($g, $gc - 0.25)}] [expr {$w + 0.15}] [expr {max($g + $l, $gc + 0.25)}] [expr {$w + 0.65}]
    r pc [expr {$gc - 0.085}] [expr {$w + 0.315}] [expr {$gc + 0.085}] [expr {$w + 0.485}]
    r li [expr {$gc - 0.165}] [expr {$w + 0.235}] [expr {$gc + 0.165}] [expr {$w + 0.565}]
    r mcon [expr {$gc - 0.085}] [expr {$w + 0.315}] [expr {$gc + 0.085}] [expr {$w + 0.485}]
    set left [list [expr {$g - 0.44}] $source]
    set right [list [expr {$g + $l + 0.27}] $drain]
    if {$flipped} {
        set left [list [expr {$g - 0.44}] $drain]
        set right [list [expr {$g + $l + 0.27}] $source]
    }
    foreach side [list $left $right] {
        lassign $side x net
        r $contact $x 0.06 [expr {$x + 0.17}] [expr {$w - 0.06}]
        r mcon $x 0.1 [expr {$x + 0.17}] [expr {$w - 0.1}]
        r m1 [expr {$x - 0.06}] 0.05 [expr {$x + 0.23}] [expr {$w - 0.05}]
        r li $x [expr {$net eq $rail ? -0.7 : -0.02}] [expr {$x + 0.17}] [expr {$w + 0.02}]
        stub [expr {$x - 0.06}] [expr {$x + 0.23}] 0.05 [ls_local [dict get $ls_tracks $net]]
    }
    stub [expr {$gc - 0.145}] [expr {$gc + 0.145}] [expr {$w + 0.255}] [ls_local [dict get $ls_tracks ${gate}_gate]]
    frame 0 0
}

proc ls_local {track} {
    global ls_y
    return [list [expr {[lindex $track 0] - $ls_y}] [expr {[lindex $track 1] - $ls_y}]]
}

# taps under the devices: n-tap in the inverters' n-well, p-tap under the n devices
frame $ls_x $ls_y
r nwell 0.0 -1.04 4.2 4.9
r nsd 0.5 -0.86 3.65 -0.3
r nsc 0.62 -0.665 3.53 -0.495
r li 0.54 -0.745 3.61 -0.415
r psd 6.0 -0.86 31.5 -0.3
r psc 6.12 -0.665 31.38 -0.495
r li 6.04 -0.745 31.46 -0.415
frame 0 0

device p 1.0 2 0.15 vdd chop_b chop
device p 3.0 4 0.15 vdd chop_t chop_b
device n 7.0 1 0.15 vss chop_b chop
device n 9.0 2 0.15 vss chop_t chop_b
device n 11.0 1 0.15 k1 t100p chop_b
device n 13.0 1 0.15 k2 t100p chop_t
device n 15.0 1 0.15 k2 t100n chop_b
device n 17.0 1 0.15 k1 t100n chop_t

# matched sinks, mirrored about their shared source, with a dummy poly line at each side
device n 20.0 1 4.0 vss k1 nls 1
device n 25.5 1 4.0 vss k2 nls
frame $ls_x $ls_y
r poly 18.5 -0.13 19.0 1.13
r poly 30.5 -0.13 31.0 1.13
frame 0 0

# joins: chop_b and chop_t as gates and as outputs, t100p and t100n from the array
set x [expr {$ls_x - 2.0}]
column $x [list [dict get $ls_tracks chop_b] [dict get $ls_tracks chop_b_gate]]
column [expr {$x - 1.4}] [list [dict get $ls_tracks chop_t] [dict get $ls_tracks chop_t_gate]]
column [column_x right 2] [list [row_end 6 right] [dict get $tracks t100p] [dict get $ls_tracks t100p]]
column [column_x right 3] [list [row_end 2 right] [dict get $tracks t100n] [dict get $ls_tracks t100n]]

# ring to the vss track, clear of the devices
set x [expr {$ls_x - 4.0}]
r mcon $x [expr {$ring_y1 + 0.165}] [expr {$x + 0.17}] [expr {$ring_y1 + 0.335}]
r m1 [expr {$x - 0.06}] [lindex [dict get $ls_tracks vss] 0] [expr {$x + 0.23}] [expr {$ring_y1 + 0.395}]
r via1 [expr {$x - 0.06}] [expr {[lindex [dict get $ls_tracks vss] 0] + 0.05}] [expr {$x + 0.23}] [expr {[lindex [dict get $ls_tracks vss] 1] - 0.05}]

# the centre row's middle dummy: both pads joined in m1, then down to vss in m3
set x [unit_x 17]
set track [slot $centre_row bottom 1]
set vss_track [dict get $ls_tracks vss]
r m1 [expr {$x + 1.1}] [unit_y $centre_row] [expr {$x + 1.75}] [expr {[unit_y $centre_row] + $unit_h}]
tap 17 $track
r m2 [expr {$x + 0.9}] [lindex $track 0] [expr {$x + 1.95}] [lindex $track 1]
r m2 [expr {$x + 0.9}] [lindex $vss_track 0] [expr {$ls_x - 6.0}] [lindex $vss_track 1]
column [expr {$x + 1.125}] [list $track $vss_track]

# feedback capacitors above the array: top plates outp and outn, bottom plates centre
set cap_y [expr {$ring_y2 + 3.0}]
set cap_size 32.0
foreach {net x} {outp 10.0 outn 60.0} {
    r m3 [expr {$x - 0.2}] [expr {$cap_y - 0.2}] [expr {$x + $cap_size + 0.2}] [expr {$cap_y + $cap_size + 0.2}]
    r mimcap $x $cap_y [expr {$x + $cap_size}] [expr {$cap_y + $cap_size}]
    r mimcc [expr {$x + 0.2}] [expr {$cap_y + 0.2}] [expr {$x + $cap_size - 0.2}] [expr {$cap_y + $cap_size - 0.2}]
    r m4 [expr {$x + 0.195}] [expr {$cap_y + 0.195}] [expr {$x + $cap_size - 0.195}] [expr {$cap_y + $cap_size - 0.195}]
}
r m3 [expr {10.0 + $cap_size}] $cap_y 60.0 [expr {$cap_y + 1.0}]

# centre up to the bottom plates in m3
set x [column_x left 3]
column $x [list [dict get $tracks centre]] [list [expr {$cap_y + 1.0}]]
r m3 $x $cap_y 10.0 [expr {$cap_y + 1.0}]

# outp and outn leave their columns in m4, below the plates' m3 strip
set top_y [expr {$ring_y2 + 1.0}]
foreach {net index y} [list outp 0 [expr {$cap_y + 16.0}] outn 4 [expr {$cap_y + $cap_size + 1.5}]] {
    set x [column_x left $index]
    column $x [list $end($net)] [list [expr {$top_y + 0.6}]]
    r via3 [expr {$x + 0.05}] [expr {$top_y + 0.05}] [expr {$x + 0.55}] [expr {$top_y + 0.55}]
    r m4 $x $top_y [expr {$x + 0.6}] [expr {$y + 1.0}]
    labelled m3 $x [expr {[lindex $end($net) 0]}] [expr {$x + 0.6}] [expr {[lindex $end($net) 1]}] $net
}
r m4 [column_x left 0] [expr {$cap_y + 16.0}] 12.0 [expr {$cap_y + 17.0}]
r m4 [column_x left 4] [expr {$cap_y + $cap_size + 1.5}] 62.0 [expr {$cap_y + $cap_size + 2.5}]
r m4 61.0 [expr {$cap_y + $cap_size - 1.0}] 62.0 [expr {$cap_y + $cap_size + 2.5}]

select top cell
drc on
box -20um -30um 140um 170um
drc check
drc catchup
puts "magic drc: [drc list count total]"
gds write rstring
quit -noprompt
