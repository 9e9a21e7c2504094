set um 200.0   ;# internal units a micron

proc p {layer x1 y1 x2 y2} {
    box [expr {round($x1 * $::um)}] [expr {round($y1 * $::um)}] \
        [expr {round($x2 * $::um)}] [expr {round($y2 * $::um)}]
    paint $layer
}

# rect list of one layer of a generated cell, in um about its origin
proc child_rects {def} {
    set dir $::build/cells
    file mkdir $dir
    set here [pwd]
    cd $dir
    writeall force $def
    cd $here
    set f [open $dir/$def.mag]
    set rects [dict create]
    set layer ""
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a / $::um}] [expr {$b / $::um}] \
                                          [expr {$c / $::um}] [expr {$d / $::um}]]
        }
    }
    close $f
    return $rects
}

# place a generated device with its origin at (x, y) um, and return its rects shifted there
proc device {name gen x y args} {
    incr ::devices
    set park [expr {round(-(2000 + 40 * $::devices) * $::um)}]
    box $park $park $park $park
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [expr {round($x * $::um)}] [expr {round($y * $::um)}]
    identify $name
    select clear
    if {![dict exists $::geometry $def]} {
        dict set ::geometry $def [child_rects $def]
    }
    set shifted [dict create]
    dict for {layer list} [dict get $::geometry $def] {
        foreach r $list {
            lassign $r a b c d
            dict lappend shifted $layer [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
    }
    return $shifted
}

proc centre_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }

# ROWS AND CHANNELS
# A channel holds one metal2 track a net. A pin {x y net channel} gets a metal1 drop from (x, y) to
# the net's track in that channel.
set geometry [dict create]
set devices 0
set link_pitch 0.8     ;# links and risers sit apart, to keep the bottom-plate nets from coupling
set riser_pitch 0.7
set keepout [list]

# the next x at or after x where a device of half-width hw clears every riser
proc clear {x hw} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach k $::keepout {
            lassign $k a b
            if {$x + $hw > $a && $x - $hw < $b} { set x [expr {$b + $hw}]; set moved 1 }
        }
    }
    return $x
}
set channels [dict create]     ;# channel -> {y0 dir height gap}
set tracks [dict create]       ;# channel -> ordered list of nets
set width [dict create]        ;# net -> track width
set pins [list]

proc channel {name y0 dir height {gap 0.5}} {
    dict set ::channels $name [list $y0 $dir $height $gap]
    dict set ::tracks $name [list]
}

proc track_width {net} {
    if {[dict exists $::width $net]} { return [dict get $::width $net] }
    return 0.4
}

proc track_y {ch net} {
    lassign [dict get $::channels $ch] y0 dir height gap
    set y $y0
    foreach n [dict get $::tracks $ch] {
        set w [track_width $n]
        if {$n eq $net} { return [expr {$y + $dir * $w / 2.0}] }
        set y [expr {$y + $dir * ($w + $gap)}]
    }
    error "net $net has no track in channel $ch"
}

proc pin {x y net ch} {
    if {[lsearch -exact [dict get $::tracks $ch] $net] < 0} {
        dict lappend ::tracks $ch $net
    }
    lappend ::pins [list $x $y $net $ch]
}

# a MOS of one finger, its diffusion strips dropped to the channel below and its gate to the one above
proc mos {name gen x y w l s g d below above args} {
    set r [device $name $gen $x $y w $w l $l nf 1 guard 0 topc 1 botc 0 {*}$args]
    set strips [list]
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $r $layer]} { lappend strips {*}[dict get $r $layer] }
    }
    set strips [lsort -real -index 0 $strips]
    foreach strip $strips net [list $s $d] {
        pin [centre_x $strip] [expr {[lindex $strip 1] + 0.1}] $net $below
    }
    set gate [lindex [dict get $r polycont] 0]
    pin [centre_x $gate] [lindex $gate 1] $g $above
    return $r
}

# a res_high_po of 0.35 um in straight segments of equal length, joined at alternate ends, with the
# first bottom end to the channel below and the last top end to the one above
set res_pitch 1.0
proc res_segments {total} {
    set n [expr {max(1, int(ceil($total / 24.0)))}]
    if {$n % 2 == 0} { incr n }
    return $n
}

proc res_width {total} {
    return [expr {([res_segments $total] - 1) * $::res_pitch + 0.6}]
}

proc res {name x y total a b below above {gen sky130_fd_pr__res_high_po_0p35}} {
    set n [res_segments $total]
    # whole-micron segments, because the extraction rounds a segment down to whole microns
    set base [expr {int($total) / $n}]
    set extra [expr {int($total) - $n * $base}]
    set x0 [expr {$x - ($n - 1) * $::res_pitch / 2.0}]
    set last {}
    for {set i 0} {$i < $n} {incr i} {
        set xi [expr {$x0 + $i * $::res_pitch}]
        set seg [expr {$base + ($i < $extra ? 1 : 0)}]
        set r [device ${name}_$i $gen $xi $y l $seg guard 0]
        set ends [lsort -real -index 1 [dict get $r xpolycontact]]
        if {$i == 0} {
            pin [centre_x [lindex $ends 0]] [lindex $ends 0 3] $a $below
        }
        if {$i == $n - 1} {
            pin [centre_x [lindex $ends 1]] [lindex $ends 1 1] $b $above
        }
        if {$last ne {}} {
            # odd joints at the top, even at the bottom
            set e [expr {$i % 2 ? 1 : 0}]
            set ys [lindex $ends $e]
            set ym [expr {$e ? [lindex $ys 3] - 0.4 : [lindex $ys 1] + 0.4}]
            p m1 [expr {$xi - $::res_pitch - 0.125}] [expr {$ym - 0.2}] [expr {$xi + 0.125}] [expr {$ym + 0.2}]
        }
        set last $r
    }
}

# substrate or well tap, a square of tap diffusion with its contact, dropped to the channel below
proc tap {kind x y net below} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    p $d [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    p $c [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    p li [expr {$x - 0.1}] [expr {$y - 0.19}] [expr {$x + 0.1}] [expr {$y + 0.19}]
    p mcon [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    p m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    pin $x $y $net $below
}

proc via1 {x y} {
    p via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    p via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# draw every drop, every track, and the links of nets with tracks in more than one channel
proc route {xlink} {
    dict for {ch nets} $::tracks {
        lassign [dict get $::channels $ch] y0 dir height gap
        set used 0
        foreach n $nets { set used [expr {$used + [track_width $n] + $gap}] }
        puts "channel $ch: $used of $height um"
        if {$used > $height} { error "channel $ch needs $used um, has $height" }
    }
    # drops of different nets that meet in x and overlap in y would short
    set drops [list]
    foreach pn $::pins {
        lassign $pn x y net ch
        set ty [track_y $ch $net]
        # shield tracks are VSS
        set tie [expr {[string match SH* $net] ? "VSS" : $net}]
        lappend drops [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $tie]
    }
    set drops [lsort -real -index 0 $drops]
    set n [llength $drops]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $drops $i] xa ya1 ya2 na
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            lassign [lindex $drops $k] xb yb1 yb2 nb
            if {$xb - $xa >= 0.4} break
            if {$na ne $nb && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                error "drops of $na and $nb meet at x $xa"
            }
        }
    }
    set span [dict create]
    foreach pn $::pins {
        lassign $pn x y net ch
        set ty [track_y $ch $net]
        set w [track_width $net]
        set y2 [expr {$ty > $y ? $ty + $w / 2.0 : $ty - $w / 2.0}]
        p m1 [expr {$x - 0.13}] [expr {min($y, $y2)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
        via1 $x $ty
        dict lappend span "$ch $net" $x
    }
    set links [dict create]
    dict for {key xs} $span {
        lassign $key ch net
        dict lappend links $net $ch
    }
    set xl $xlink
    dict for {net chs} $links {
        if {[llength $chs] > 1} {
            set ys [list]
            foreach ch $chs {
                set ty [track_y $ch $net]
                lappend ys $ty
                dict lappend span "$ch $net" $xl
                via1 $xl $ty
            }
            p m1 [expr {$xl - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
                 [expr {$xl + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
            set xl [expr {$xl - $::link_pitch}]
        }
    }
    dict for {key xs} $span {
        lassign $key ch net
        set ty [track_y $ch $net]
        set w [track_width $net]
        p m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $w / 2.0}] \
             [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $w / 2.0}]
        dict set ::track_span $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $ty]
    }
}
set track_span [dict create]

# a port label on metal2 at the left end of the net's track
proc port_label {net} {
    lassign [dict get $::track_span $net] x y
    box [expr {round($x * $::um)}] [expr {round(($y - 0.1) * $::um)}] \
        [expr {round(($x + 0.3) * $::um)}] [expr {round(($y + 0.1) * $::um)}]
    label $net c metal2
    port make
}

# metal1 shields at VSS between neighbouring risers, from the array floor up to ytop, where they drop
# onto the VSS track. They also hold the shield tracks (SH...) between the bottom-plate tracks at VSS.
# Risers and tracks of different bits would otherwise couple along their whole run.
set risers [dict create]
proc shields {y0 ytop ch {extra {}}} {
    set lines $extra
    dict for {j xs} $::risers {
        set xs [lsort -real $xs]
        for {set k 1} {$k < [llength $xs]} {incr k} {
            lappend lines [expr {([lindex $xs [expr {$k - 1}]] + [lindex $xs $k]) / 2.0}]
        }
    }
    set sh [lsearch -all -inline -glob [dict get $::tracks $ch] SH*]
    foreach xm $lines {
        if {[lsearch -exact $extra $xm] < 0} {
            p m1 [expr {$xm - 0.13}] $y0 [expr {$xm + 0.13}] $ytop
        }
        foreach net [concat VSS $sh] { pin $xm $ytop $net $ch }
    }
}

# MIM ARRAY
# Units sit on a grid from (x0, y0), rows upwards, and cell(i, j) names the bottom-plate net ("dummy"
# for the ring). Each unit's bottom plate drops through via2 and via1 to a metal1 riser at its own x,
# which climbs to the channel above the array. The top plates join on metal5 strips.
proc mim_array {prefix w x0 y0 layout above {ring_risers 1}} {
    set rows [llength $layout]
    set cols [llength [lindex $layout 0]]
    set probe [device ${prefix}_probe sky130_fd_pr__cap_mim_m3_1 0 0 w $w l $w wmin 1 lmin 1]
    select cell ${prefix}_probe
    delete
    set m3 [dict get $probe metal3]
    set xs [list]; set ys [list]
    foreach r $m3 { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    set bx1 [tcl::mathfunc::min {*}$xs]; set bx2 [tcl::mathfunc::max {*}$xs]
    set by1 [tcl::mathfunc::min {*}$ys]; set by2 [tcl::mathfunc::max {*}$ys]
    # the risers run in the gap beside each column, clear of the other units' plates
    set pitch_x [expr {$bx2 - $bx1 + 1.2 + $rows * $::riser_pitch}]
    set pitch_y [expr {$by2 - $by1 + 1.5}]
    set capm [dict get $probe mimcap]
    set cx2 [tcl::mathfunc::max {*}[lmap r $capm {lindex $r 2}]]
    set top [dict get $probe mimcapcontact]
    set top [lindex $top 0]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set net [lindex $layout [expr {$rows - 1 - $i}] $j]
            set ux [expr {$x0 + $j * $pitch_x - $bx1}]
            set uy [expr {$y0 + $i * $pitch_y - $by1}]
            device ${prefix}_${i}_$j sky130_fd_pr__cap_mim_m3_1 $ux $uy w $w l $w wmin 1 lmin 1]
            # top plate up to metal5
            set tx [expr {[centre_x $top] + $ux}]
            set ty [expr {([lindex $top 1] + [lindex $top 3]) / 2.0 + $uy}]
            if {$net eq "dummy"} {
                # plates shorted, the bottom-plate strip of metal4 joined to the top plate
                p m4 [expr {[lindex $top 2] + $ux}] [expr {$ty - 0.3}] [expr {$bx2 - 0.1 + $ux}] [expr {$ty + 0.3}]
                set net VSS
                if {!$ring_risers} {
                    # dummies joined on metal3, one riser for the ring
                    set right [expr {$j + 1 < $cols && [lindex $layout [expr {$rows - 1 - $i}] [expr {$j + 1}]] eq "dummy"}]
                    set up [expr {$i + 1 < $rows && [lindex $layout [expr {$rows - 2 - $i}] $j] eq "dummy"}]
                    set left [expr {$j > 0 && [lindex $layout [expr {$rows - 1 - $i}] [expr {$j - 1}]] eq "dummy"}]
                    set down [expr {$i > 0 && [lindex $layout [expr {$rows - $i}] $j] eq "dummy"}]
                    if {$right} {
                        p m3 [expr {$bx2 + $ux - 0.1}] [expr {$uy - 0.5}] [expr {$pitch_x + $bx1 + $ux + 0.1}] [expr {$uy + 0.5}]
                    }
                    if {$up} {
                        p m3 [expr {$ux - 0.5}] [expr {$by2 + $uy - 0.1}] [expr {$ux + 0.5}] [expr {$pitch_y + $by1 + $uy + 0.1}]
                    }
                    set alone [expr {!($right || $up || $left || $down)}]
                    if {!$alone && !($i == $rows - 1 && $j == 0)} continue
                }
            } else {
                # via4 just above the plate, because Magic stacks no via4 on the MIM contact
                set vt [expr {[lindex $top 3] + $uy + 0.15}]
                p m4 [expr {$tx - 0.69}] [expr {$vt - 0.3}] [expr {$tx + 0.69}] [expr {$vt + 1.28}]
                p via4 [expr {$tx - 0.59}] $vt [expr {$tx + 0.59}] [expr {$vt + 1.18}]
            }
            # bottom plate through via2 beside the plate and a metal2 jog to this unit's riser
            set vx [expr {$cx2 + $ux + 0.4}]
            set vy $uy
            set rx [expr {$x0 + $j * $pitch_x + $bx2 - $bx1 + 0.6 + $::riser_pitch * $i}]
            via2 $vx $vy
            p m2 [expr {min($vx, $rx) - 0.2}] [expr {$vy - 0.2}] [expr {max($vx, $rx) + 0.2}] [expr {$vy + 0.2}]
            via1 $rx $vy
            pin $rx [expr {$vy - 0.16}] $net $above
            lappend ::keepout [list [expr {$rx - 0.6}] [expr {$rx + 0.6}]]
            dict lappend ::risers $j $rx
        }
    }
    # metal5 strips along the rows and one spine at the right
    set xr [expr {$x0 + $cols * $pitch_x}]
    for {set i 0} {$i < $rows} {incr i} {
        if {[lsort -unique [lindex $layout [expr {$rows - 1 - $i}]]] eq "dummy"} continue
        set ty [expr {$y0 + $i * $pitch_y - $by1 + [lindex $top 3] + 0.74}]
        set x1 [expr {$x0 + [lindex $top 0] - $bx1 - 0.5}]
        p m5 $x1 [expr {$ty - 1.0}] $xr [expr {$ty + 1.0}]
    }
    set ::mim_top [list $xr $y0 [expr {$y0 + $rows * $pitch_y}]]
    p m5 [expr {$xr - 2.0}] [expr {$y0}] $xr [expr {$y0 + $rows * $pitch_y - 1.5}]
    return [list $pitch_x $pitch_y $bx1 $by1 $bx2 $by2]
}

# SWITCHED MIM ARRAY
# Each unit's switch stands in the gap right of its own plate, so a bottom plate is the plate, a via
# stack, a few um of stub and the bit's thin bias line. Each gap holds, left to right: the switch
# (two fingers, drain in the middle), the VSS line, the plate-bias lines and the gate lines of the
# bits in that column. Lines run on metal2 and stubs on metal1. Every line climbs to the channel
# above the array, and dummies join VSS.
set gap_lines 3        ;# gate and bias lines a gap holds, per kind

# via1 with square landings, for stubs and lines too narrow to enclose it
proc via12 {x y} {
    p m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    p m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}

proc switched_array {prefix w finger x0 y0 layout above} {
    set rows [llength $layout]
    set cols [llength [lindex $layout 0]]
    set probe [device ${prefix}_probe sky130_fd_pr__cap_mim_m3_1 0 0 w $w l $w wmin 1 lmin 1]
    select cell ${prefix}_probe
    delete
    set m3 [dict get $probe metal3]
    set bx1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]]
    set bx2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]]
    set by1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]]
    set by2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]
    set cx2 [tcl::mathfunc::max {*}[lmap r [dict get $probe mimcap] {lindex $r 2}]]
    set top [lindex [dict get $probe mimcapcontact] 0]

    # offsets in the gap from the plate's right edge
    set dx 1.0                                  ;# switch centre
    set vx1 [expr {$dx + 1.45}]                 ;# VSS line
    set vx2 [expr {$dx + 2.95}]
    set bx [expr {$vx2 + 0.9}]                  ;# first bias line, nearest its stubs
    set gx [expr {$bx + 1.0 * ($::gap_lines - 1) + 0.9}]   ;# first gate line
    set gapw [expr {$gx + 0.8 * ($::gap_lines - 1) + 1.15}]
    set pitch_x [expr {$bx2 - $bx1 + $gapw}]
    set ::gap_width $gapw
    set pitch_y [expr {$by2 - $by1 + 1.5}]
    set ytop [expr {$y0 + $rows * $pitch_y}]
    set ybot [expr {$y0 - 1.0}]

    for {set j 0} {$j < $cols} {incr j} {
        set xe [expr {$x0 + $j * $pitch_x + $bx2 - $bx1}]
        set xd [expr {$xe + $dx}]
        # bits of this column, in order of first appearance
        set bits [list]
        for {set i 0} {$i < $rows} {incr i} {
            set net [lindex $layout [expr {$rows - 1 - $i}] $j]
            if {$net ne "dummy" && [lsearch -exact $bits $net] < 0} { lappend bits $net }
        }
        if {[llength $bits] > $::gap_lines} { error "column $j holds [llength $bits] bits" }
        set low [dict create]
        for {set i 0} {$i < $rows} {incr i} {
            set net [lindex $layout [expr {$rows - 1 - $i}] $j]
            set ux [expr {$x0 + $j * $pitch_x - $bx1}]
            set uy [expr {$y0 + $i * $pitch_y - $by1}]
            device ${prefix}_${i}_$j sky130_fd_pr__cap_mim_m3_1 $ux $uy w $w l $w wmin 1 lmin 1
            set tx [expr {[centre_x $top] + $ux}]
            set ty [expr {([lindex $top 1] + [lindex $top 3]) / 2.0 + $uy}]
            set vx [expr {$cx2 + $ux + 0.4}]
            if {$net eq "dummy"} {
                # plates shorted, bottom plate to the VSS line
                p m4 [expr {[lindex $top 2] + $ux}] [expr {$ty - 0.3}] [expr {$bx2 - 0.1 + $ux}] [expr {$ty + 0.3}]
                via2 $vx $uy
                p m2 [expr {$vx - 0.2}] [expr {$uy - 0.2}] [expr {$xe + $vx1 + 0.1}] [expr {$uy + 0.2}]
                continue
            }
            # top plate up to metal5
            set vt [expr {[lindex $top 3] + $uy + 0.15}]
            p m4 [expr {$tx - 0.69}] [expr {$vt - 0.3}] [expr {$tx + 0.69}] [expr {$vt + 1.28}]
            p via4 [expr {$tx - 0.59}] $vt [expr {$tx + 0.59}] [expr {$vt + 1.18}]

            # switch, both gates joined by poly at the top and the gate taken from the top contact
            set r [device ${prefix}_s${i}_$j sky130_fd_pr__nfet_01v8 $xd $uy w $finger l 0.15 nf 2 guard 0 topc 1 botc 0]
            set strips [lsort -real -index 0 [dict get $r ndiffc]]
            set gates [lsort -real -decreasing -index 3 [dict get $r polycont]]
            set gate [lindex $gates 0]
            # the lower contact's landing alone is under the metal1 minimum area
            foreach g [lrange $gates 1 end] {
                p m1 [expr {[lindex $g 0] - 0.06}] [expr {[lindex $g 1] - 0.13}] [expr {[lindex $g 2] + 0.06}] [expr {[lindex $g 3] + 0.03}]
            }
            set fingers [lsort -real -index 0 [lmap q [dict get $r nmos] {list [lindex $q 0] [lindex $q 2] [lindex $q 3]}]]
            set gy1 [lindex $fingers 0 2]
            set px2 [expr {max([lindex $fingers end 1], [lindex $gate 2] + 0.08)}]
            p poly [lindex $fingers 0 0] [expr {$gy1 + 0.11}] $px2 [expr {[lindex $gate 3] + 0.08}]

            # bottom plate through via2 on the plate, then metal2 over the left source to the drain
            # and past the right source
            set xs1 [centre_x [lindex $strips 0]]
            set xdr [centre_x [lindex $strips 1]]
            set xs2 [centre_x [lindex $strips 2]]
            set yb [expr {$uy + 0.5}]
            set xo [expr {$xs2 + 0.5}]
            via2 $vx $yb
            p m2 [expr {$vx - 0.2}] [expr {$yb - 0.2}] [expr {$xo + 0.13}] [expr {$yb + 0.2}]
            via12 $xdr $yb
            via12 $xo $yb

            # sources strapped on metal2 to the VSS line, with a substrate tap under the line. The strap
            # stays a third of the finger below the centre, clear of the lower gate contact.
            set ys [expr {$uy - $finger / 3.0}]
            via12 $xs1 $ys
            via12 $xs2 $ys
            p m2 [expr {$xs1 - 0.13}] [expr {$ys - 0.2}] [expr {$xe + $vx1 + 0.1}] [expr {$ys + 0.2}]
            set tx0 [expr {$xe + ($vx1 + $vx2) / 2.0}]
            p psd [expr {$tx0 - 0.3}] [expr {$ys - 0.3}] [expr {$tx0 + 0.3}] [expr {$ys + 0.3}]
            p psc [expr {$tx0 - 0.1}] [expr {$ys - 0.1}] [expr {$tx0 + 0.1}] [expr {$ys + 0.1}]
            p li [expr {$tx0 - 0.1}] [expr {$ys - 0.19}] [expr {$tx0 + 0.1}] [expr {$ys + 0.19}]
            p mcon [expr {$tx0 - 0.1}] [expr {$ys - 0.1}] [expr {$tx0 + 0.1}] [expr {$ys + 0.1}]
            p m1 [expr {$tx0 - 0.13}] [expr {$ys - 0.2}] [expr {$tx0 + 0.13}] [expr {$ys + 0.2}]
            via12 $tx0 $ys

            # stubs on metal1 to this bit's gate and bias lines
            set slot [lsearch -exact $bits $net]
            set k [string range $net 2 end]
            set xg [expr {$xe + $gx + 0.8 * $slot}]
            set xb [expr {$xe + $bx + 1.0 * $slot}]
            set gm [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
            p m1 [lindex $gate 0] [expr {$gm - 0.115}] [expr {$xg + 0.13}] [expr {$gm + 0.115}]
            via12 $xg $gm
            p m1 [expr {$xo - 0.13}] [expr {$yb - 0.13}] [expr {$xb + 0.13}] [expr {$yb + 0.13}]
            via12 $xb $yb
            foreach {line x y} [list G$k $xg $gm $net $xb $yb] {
                if {![dict exists $low $line] || [lindex [dict get $low $line] 1] > $y} {
                    dict set low $line [list $x $y]
                }
            }
        }
        # VSS line over the whole height, gate and bias lines from their lowest stub, all up to the channel
        p m2 [expr {$xe + $vx1}] $ybot [expr {$xe + $vx2}] $ytop
        set xv [expr {$xe + ($vx1 + $vx2) / 2.0}]
        via12 $xv $ytop
        pin $xv $ytop VSS $above
        dict for {line xy} $low {
            lassign $xy x y
            p m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $ytop
            via12 $x $ytop
            pin $x $ytop $line $above
        }
    }
    # VSS lines joined under the array
    p m2 [expr {$x0 + $bx2 - $bx1 + $vx1}] [expr {$ybot - 0.6}] [expr {$x0 + ($cols - 1) * $pitch_x + $bx2 - $bx1 + $vx2}] $ybot

    # top plates joined on metal5 of the least width, in a strip down each column and one along the top
    # row of units out to the right edge. Every um of it loads OUT.
    set units [list]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            if {[lindex $layout [expr {$rows - 1 - $i}] $j] ne "dummy"} { lappend units [list $i $j] }
        }
    }
    set imin [tcl::mathfunc::min {*}[lmap u $units {lindex $u 0}]]
    set imax [tcl::mathfunc::max {*}[lmap u $units {lindex $u 0}]]
    set jmin [tcl::mathfunc::min {*}[lmap u $units {lindex $u 1}]]
    set xr [expr {$x0 + $cols * $pitch_x}]
    set ty0 [expr {$y0 + $imin * $pitch_y - $by1 + [lindex $top 3] + 0.74}]
    set ty1 [expr {$y0 + $imax * $pitch_y - $by1 + [lindex $top 3] + 0.74}]
    foreach j [lsort -unique -integer [lmap u $units {lindex $u 1}]] {
        set tx [expr {$x0 + $j * $pitch_x - $bx1 + [centre_x $top]}]
        p m5 [expr {$tx - 0.8}] [expr {$ty0 - 0.8}] [expr {$tx + 0.8}] [expr {$ty1 + 0.8}]
    }
    set tx [expr {$x0 + $jmin * $pitch_x - $bx1 + [centre_x $top]}]
    p m5 [expr {$tx - 0.8}] [expr {$ty1 - 0.8}] $xr [expr {$ty1 + 0.8}]
    set ::out_pin [list [expr {$xr - 1.0}] $ty1]
    return [list $pitch_x $pitch_y $ytop]
}

# LEGS, RINGS AND SINGLE MIMS
# a MOS of one finger whose diffusion strips go to channel sd and gate to channel g. Side "up" puts sd
# above the device and the gate contact below, and "down" the reverse.
proc leg {name gen x y w l s g d sd gch side args} {
    if {$side eq "up"} { set c {topc 0 botc 1} } else { set c {topc 1 botc 0} }
    set r [device $name $gen $x $y w $w l $l nf 1 guard 0 {*}$c {*}$args]
    set strips [list]
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $r $layer]} { lappend strips {*}[dict get $r $layer] }
    }
    set strips [lsort -real -index 0 $strips]
    foreach strip $strips net [list $s $d] {
        set ys [expr {$side eq "up" ? [lindex $strip 3] - 0.1 : [lindex $strip 1] + 0.1}]
        pin [centre_x $strip] $ys $net $sd
    }
    set gate [lindex [dict get $r polycont] 0]
    pin [centre_x $gate] [expr {$side eq "up" ? [lindex $gate 3] : [lindex $gate 1]}] $g $gch
    return $r
}

# a tap ring on the rectangle's centre line, with metal1 landings at xs on its edge nearest the channel.
# A bar at each of bars joins the ring to the two drops of its net either side, 0.56 um apart.
# Kind n also draws its well.
proc ring {kind x1 y1 x2 y2 net ch xs edge {bars {}}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    foreach {a b e f} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        p $d [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$e + 0.3}] [expr {$f + 0.3}]
        p $c [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$e + 0.1}] [expr {$f + 0.1}]
        p li [expr {$a - 0.19}] [expr {$b - 0.19}] [expr {$e + 0.19}] [expr {$f + 0.19}]
    }
    if {$kind eq "n"} { p nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}] }
    set y [expr {$edge eq "top" ? $y2 : $y1}]
    foreach x $xs {
        p mcon [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        p m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        pin $x $y $net $ch
    }
    foreach x $bars {
        p mcon [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        p m1 [expr {$x - 0.41}] [expr {$y - 0.2}] [expr {$x + 0.41}] [expr {$y + 0.2}]
    }
}

# a via stack from metal1 to metal3, or to metal4 with top set
proc via_stack {x y top} {
    p m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    p m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    if {$top} {
        p m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        p via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        p m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# a lone MIM with its origin at (x, y), both plates dropped to channel ch, the top plate through a
# metal4 strip to a stack left of the bottom plate and the bottom plate through a stack right of the capacitor
proc mim {name x y w top bottom ch} {
    set r [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w wmin 1 lmin 1]
    set m3 [dict get $r metal3]
    set bx1 [tcl::mathfunc::min {*}[lmap q $m3 {lindex $q 0}]]
    set cx2 [tcl::mathfunc::max {*}[lmap q [dict get $r mimcap] {lindex $q 2}]]
    set contact [lindex [dict get $r mimcapcontact] 0]
    set ty [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    # clear of the plate by the rule for wide metal3 beside a MIM
    set xa [expr {$bx1 - 1.5}]
    p m4 [expr {$xa - 0.25}] [expr {$ty - 0.5}] [expr {[lindex $contact 0] + 0.5}] [expr {$ty + 0.5}]
    via_stack $xa $ty 1
    pin $xa $ty $top $ch
    set xb [expr {$cx2 + 0.4}]
    via_stack $xb $ty 0
    pin $xb $ty $bottom $ch
    return $r
}
