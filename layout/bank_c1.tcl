set build build/layout
file mkdir $build
source layout/lib.tcl
set link_pitch 1.6
set riser_pitch 1.0
cellname rename (UNNAMED) bank_c1
snap internal

# sizes as in cells/bank_c1.spice
set unit 2.1
set fixed 12.4

# UNIT ARRAY
# Bit 4 on the checkerboard, the other bits point-symmetric about the centre, dummies around
set core {
    {BP4 BP3 BP4 BP2 BP4 BP3 BP4 BP3}
    {BP3 BP4 BP1 BP4 BP0 BP4 BP2 BP4}
    {BP4 BP2 BP4 dummy BP4 BP1 BP4 BP3}
    {BP3 BP4 BP3 BP4 BP2 BP4 BP3 BP4}
}
set ring [lrepeat 10 dummy]
set layout [list $ring]
foreach r $core { lappend layout [list dummy {*}$r dummy] }
lappend layout $ring

# the risers wait on a provisional channel until c0 is placed above the array
channel array 0 1 0
lassign [mim_array u $unit 0 0 $layout array 0] pitch_x pitch_y
set top [expr {6 * $pitch_y}]
set right [expr {10 * $pitch_x}]
lassign $mim_top spine_x

# CHANNELS
dict set width OUT 2.5
dict set width BP4 0.8
dict set width BP3 0.6
dict set width VSS 0.6
set tracks [dict create]
set channels [dict create]
set y0 [expr {$top + 0.5}]
channel c0 $y0 1 17 0.7
set rowa [expr {$y0 + 17 + 3}]
channel c1a [expr {$rowa + 3}] 1 5
channel c1 [expr {$rowa + 9}] 1 34
set rowb [expr {$rowa + 9 + 34 + 14}]
channel c2 [expr {$rowb + 14}] 1 32
set pins [lmap pn $pins { lreplace $pn 3 3 c0 }]
# bottom plates nearest the array, the switch sources nearest the switches
foreach net {VSS BP0 SH0 BP1 SH1 BP2 SH2 BP3 SH3 BP4 OUT} { dict lappend tracks c0 $net }
foreach net {SH0 SH1 SH2 SH3} { dict set width $net 0.3 }

# FIXED MIM
# right of the array, its bottom plate rising on metal3 to the OUT track and its top plate meeting D on metal5
set fx [expr {$right + 2.0}]
set probe [device cf sky130_fd_pr__cap_mim_m3_1 0 0 w $fixed l $fixed]
select cell cf
delete
set m3 [dict get $probe metal3]
set fx1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]]
set fx2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]]
set fy1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]]
set fy2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]
set ftop [lindex [dict get $probe mimcapcontact] 0]
set cx [expr {$fx - $fx1}]
set cy [expr {$top - 1.5 - $fy2}]
device cf sky130_fd_pr__cap_mim_m3_1 $cx $cy w $fixed l $fixed
set vt [expr {[lindex $ftop 3] + $cy + 0.15}]
set tx1 [expr {[lindex $ftop 0] + $cx + 0.2}]
set tx2 [expr {[lindex $ftop 2] + $cx - 0.2}]
p m4 $tx1 [expr {$vt - 0.3}] $tx2 [expr {$vt + 1.28}]
p via4 [expr {$tx1 + 0.1}] $vt [expr {$tx2 - 0.1}] [expr {$vt + 1.18}]
p m5 [expr {$spine_x - 2.0}] [expr {$vt - 0.7}] [expr {$tx2 + 0.05}] [expr {$vt + 1.88}]
# bottom plate on metal3 beside the plate's right edge, down onto the OUT track
set ox1 [expr {$fx2 + $cx}]
set out_y [track_y c0 OUT]
p m3 [expr {$ox1 - 0.5}] [expr {$fy1 + $cy}] [expr {$ox1 + 2.0}] [expr {$out_y + 1.25}]
p via2 [expr {$ox1 + 0.2}] [expr {$out_y - 1.0}] [expr {$ox1 + 1.8}] [expr {$out_y + 1.0}]
p m2 [expr {$ox1 - 0.1}] [expr {$out_y - 1.25}] [expr {$ox1 + 2.1}] [expr {$out_y + 1.25}]
pin [expr {$ox1 + 1.0}] [expr {$out_y + 0.5}] OUT c0

# SWITCH ROW
# 3.2 um of switch a unit, one finger each, with substrate taps between groups
set x [expr {$ox1 + 4.0}]
set f 0
foreach k {4 3 2 1 0} {
    for {set i 0} {$i < 1 << $k} {incr i} {
        if {$f % 8 == 0} {
            tap p $x [expr {$rowa - 2.4}] VSS c0
            set x [expr {$x + 1.4}]
        }
        mos ms${k}_$i sky130_fd_pr__nfet_01v8 $x $rowa 3.2 0.15 OUT G$k BP$k c0 c1a
        set x [expr {$x + 1.2}]
        incr f
    }
}
tap p $x [expr {$rowa - 2.4}] VSS c0
shields 0.5 [track_y c0 BP4] c0 [list [expr {$ox1 + 3.0}] [expr {$x + 1.5}]]

# DRIVER ROW
# the plate-bias resistors first, next to the links, so the bottom-plate nets stay short
set x 2.0
foreach k {4 3 2 1 0} {
    set x [expr {$x + [res_width 100] / 2.0}]
    res rb_$k $x $rowb 100 BP$k X$k c1 c2
    set x [expr {$x + [res_width 100] / 2.0 + 1.0}]
}
tap p $x $rowb VSS c1
set x [expr {$x + 1.4}]
foreach k {4 3 2 1 0} {
    mos mn1_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 VSS B$k NB$k c1 c2
    set x [expr {$x + 1.2}]
    mos mn2_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 VSS NB$k GD$k c1 c2
    set x [expr {$x + 1.2}]
    mos mu_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 X$k NB$k VH c1 c2
    set x [expr {$x + 1.2}]
    mos md_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 VSS GD$k X$k c1 c2
    set x [expr {$x + 1.2}]
}
tap p $x $rowb VSS c1
set x [expr {$x + 7.0}]
# hold capacitors of VG and VH, two tall fingers each, with a substrate tap between the pairs for the
# latch-up distance
foreach net {VG VH} {
    if {$net eq "VH"} {
        tap p $x $rowb VSS c1
        set x [expr {$x + 7.0}]
    }
    mos mc[string tolower $net]_0 sky130_fd_pr__nfet_01v8 $x $rowb 24 10 VSS $net VSS c1 c2
    set x [expr {$x + 12.0}]
    mos mc[string tolower $net]_1 sky130_fd_pr__nfet_01v8 $x $rowb 24 10 VSS $net VSS c1 c2
    set x [expr {$x + 8.0}]
}
tap p $x $rowb VSS c1
set x [expr {$x + 2.5}]

# input inverters in a well at VDD, gate drivers in a well at VG
foreach {group body} {mp1 VDD mp2 VG} {
    set wx1 [expr {$x - 1.2}]
    tap n $x $rowb $body c1
    set x [expr {$x + 1.4}]
    foreach k {4 3 2 1 0} {
        if {$group eq "mp1"} {
            mos mp1_$k sky130_fd_pr__pfet_01v8 $x $rowb 0.84 0.15 VDD B$k NB$k c1 c2
        } else {
            mos mp2_$k sky130_fd_pr__pfet_01v8 $x $rowb 0.84 0.15 VG NB$k GD$k c1 c2
        }
        set x [expr {$x + 1.3}]
    }
    p nwell $wx1 [expr {$rowb - 1.5}] [expr {$x - 0.5}] [expr {$rowb + 1.5}]
    set x [expr {$x + 3.0}]
}

# resistors
set resistors [list]
foreach k {4 3 2 1 0} { lappend resistors rg_$k 40 G$k GD$k }
foreach {name l a b} [concat $resistors {rsa 26 VG VDD rsb 43 VH VG rsc 50 VSS VH}] {
    set x [expr {$x + [res_width $l] / 2.0}]
    res $name $x $rowb $l $a $b c1 c2
    set x [expr {$x + [res_width $l] / 2.0 + 1.0}]
}

# ROUTING AND PORTS
route -1.0
foreach net {VSS VDD B4 B3 B2 B1 B0} { port_label $net }
box [expr {round(($tx1 + 1.0) * $um)}] [expr {round(($vt + 0.2) * $um)}] \
    [expr {round(($tx1 + 2.0) * $um)}] [expr {round(($vt + 1.0) * $um)}]
label D c metal5
port make
box [expr {round(($ox1 + 0.5) * $um)}] [expr {round(($fy1 + $cy + 0.5) * $um)}] \
    [expr {round(($ox1 + 1.5) * $um)}] [expr {round(($fy1 + $cy + 1.5) * $um)}]
label OUT c metal3
port make

select top cell
drc catchup
puts "DRC [drc listall count total]"
gds write $build/bank_c1.gds
quit -noprompt
