set build build/layout
file mkdir $build
source layout/lib.tcl
set link_pitch 1.0
cellname rename (UNNAMED) pa_stage
snap internal

# sizes as in cells/pa_stage.spice
set wo 4.0
set legs_n 16
set legs_p 80

# CHANNELS
dict set width VSS 2.0
dict set width VDDPA 2.0
dict set width D 2.0
dict set width sn 1.0
dict set width sp 1.0
set yn 0.0                      ;# NMOS output row
set yp [expr {$yn + 17.0}]      ;# PMOS output row
channel gate_n [expr {$yn - 3.0}] -1 10
channel mid [expr {$yn + 3.0}] 1 12.0 0.75
channel gate_p [expr {$yp + 3.4}] 1 17
set ys [expr {$yp + 3.4 + 17 + 4.0}]
channel small [expr {$ys + 24.0}] 1 13
foreach net {cgn gn INN VSS VBN enb VDDPA} { dict lappend tracks gate_n $net }
foreach net {sn VSS D VDDPA sp} { dict lappend tracks mid $net }
foreach net {gp cgp VDDPA VSS INP bn VBN bp VBP enb enbb ens cgn} { dict lappend tracks gate_p $net }

# the next x at or after x where a drop at offset from it lands on phase, modulo step
proc align {x offset phase step} {
    return [expr {$phase - $offset + $step * ceil(($x + $offset - $phase) / $step - 1e-6)}]
}

# OUTPUT ROWS
# Each device alternates with its cascode in mirrored pairs, so neighbouring strips share a net and
# the source, inner node and drain strips run VSS sn D sn VSS across the NMOS (alike for the PMOS).
# The two cascodes of a group share one drain strip, which halves the drain junction at D. They
# sit one contact pitch apart and their gate contacts are joined in poly and local interconnect.
proc output_row {prefix gen x0 y n rail inner g cg side} {
    for {set k 0} {$k < $n} {incr k} {
        set b [expr {$x0 + 4 * ($k / 4)}]
        switch [expr {$k % 4}] {
            0 { leg ${prefix}_$k $gen $b $y $::wo 0.15 $rail $g $inner mid gate_$side $::dir }
            1 { leg ${prefix}k_$k $gen [expr {$b + 1.28}] $y $::wo 0.15 $inner $cg D mid gate_$side $::dir }
            2 {
                set r [leg ${prefix}k_$k $gen [expr {$b + 1.72}] $y $::wo 0.15 D $cg $inner mid gate_$side $::dir]
                set pad [lindex [dict get $r polycont] 0]
                p poly [expr {$b + 1.28}] [expr {[lindex $pad 1] - 0.08}] [expr {$b + 1.72}] [expr {[lindex $pad 3] + 0.08}]
                p li [expr {$b + 1.28}] [lindex $pad 1] [expr {$b + 1.72}] [lindex $pad 3]
            }
            3 { leg ${prefix}_$k $gen [expr {$b + 3}] $y $::wo 0.15 $inner $g $rail mid gate_$side $::dir }
        }
    }
}
set xp 2.0
set xn [expr {$xp + ($legs_p - $legs_n) / 2}]
set dir up
output_row mn sky130_fd_pr__nfet_01v8 $xn $yn $legs_n VSS sn gn cgn n
set dir down
output_row mp sky130_fd_pr__pfet_01v8 $xp $yp $legs_p VDDPA sp gp cgp p
p nwell [expr {$xp - 0.6}] [expr {$yp - 2.5}] [expr {$xp + $legs_p - 0.4}] [expr {$yp + 2.5}]

# guard rings, joined to their rails between the mirrored pairs
set xn2 [expr {$xn + $legs_n - 1}]
set xp2 [expr {$xp + $legs_p - 1}]
set bars [list]
for {set k 4} {$k < $legs_n} {incr k 4} { lappend bars [expr {$xn + $k - 0.5}] }
ring p [expr {$xn - 1.0}] [expr {$yn - 3.0}] [expr {$xn2 + 1.0}] [expr {$yn + 2.9}] VSS mid \
    [list [expr {$xn - 1.0}] [expr {$xn2 + 1.0}]] top $bars
set bars [list]
for {set k 4} {$k < $legs_p} {incr k 4} { lappend bars [expr {$xp + $k - 0.5}] }
ring n [expr {$xp - 1.0}] [expr {$yp - 2.9}] [expr {$xp2 + 1.0}] [expr {$yp + 2.85}] VDDPA mid \
    [list [expr {$xp - 1.0}] [expr {$xp2 + 1.0}]] bottom $bars

# COUPLING AND DECOUPLING, UNDER THE NMOS
set yc [expr {$yn - 3.0 - 10 - 14.0}]
mim xccg 14.0 $yc 20 cgn VDDPA gate_n
mim xccn [expr {$xn + 4.58}] [expr {$yn - 3.0 - 10 - 6.7}] 7 gn INN gate_n
mim xcdn 64.0 $yc 22 VBN VSS gate_n
mim xced 84.0 [expr {$yn - 3.0 - 10 - 4.0}] 4 enb VSS gate_n

# NMOS clamp and gate-bias resistor beside the coupling capacitor, so that gn stays in its own channel
channel bot [expr {$yn - 3.0 - 10 - 26.0}] -1 2.5
foreach net {enb bn} { dict lappend tracks bot $net }
set x [align [expr {$xn + 10.0}] 0.22 0.5 1.0]
tap p [expr {$x - 1.2}] [expr {$yn - 16.5}] VSS gate_n
leg xmcn sky130_fd_pr__nfet_01v8 $x [expr {$yn - 16.5}] 1 0.15 VSS enb gn gate_n bot up
set x [align [expr {$x + 2.0}] 0 0.5 1.0]
res xrbn $x [expr {$yn - 3.0 - 10 - 1.5 - 10.2}] 16 bn gn bot gate_n

# SWITCHES, CLAMPS AND THEIR CONTROL
# Drops to gp and cgp pass between the PMOS gate drops at half-micron offsets, and those to gp only
# between two gp legs.
set x 2.0
tap p $x $ys VSS gate_p
set x [expr {$x + 1.4}]
foreach {name gen w l s g d} {
    xmsn sky130_fd_pr__nfet_01v8_lvt 2 0.15 VBN EN bn
    xmsp_0 sky130_fd_pr__nfet_01v8_lvt 4 0.15 VBP EN bp
    xmsp_1 sky130_fd_pr__nfet_01v8_lvt 4 0.15 bp EN VBP
    xmsp_2 sky130_fd_pr__nfet_01v8_lvt 4 0.15 VBP EN bp
    xmin sky130_fd_pr__nfet_01v8 2 0.15 cgp EN enb
    xmjn sky130_fd_pr__nfet_01v8 1 0.15 cgp enb enbb
    xmfn sky130_fd_pr__nfet_01v8 1 0.15 cgp EN ens} {
    if {$s eq "cgp"} { set x [align $x -0.22 0.5 1.0] }
    mos $name $gen $x $ys $w $l $s $g $d gate_p small
    set x [expr {$x + 1.2}]
}
tap p [expr {$x + 0.2}] $ys VSS gate_p
set x [expr {$x + 2.8}]
set wx1 [expr {$x - 1.2}]
tap n $x $ys VDDPA gate_p
set x [expr {$x + 1.5}]
foreach {name gen w l s g d} {
    xmsq_0 sky130_fd_pr__pfet_01v8_lvt 4 0.35 VBP ens bp
    xmsq_1 sky130_fd_pr__pfet_01v8_lvt 4 0.35 bp ens VBP
    xmsq_2 sky130_fd_pr__pfet_01v8_lvt 4 0.35 VBP ens bp
    xmcp sky130_fd_pr__pfet_01v8 4 0.15 VDDPA enbb gp
    xmip sky130_fd_pr__pfet_01v8 0.42 0.5 cgn EN enb
    xmjp sky130_fd_pr__pfet_01v8 2 0.15 cgn enb enbb
    xmfp sky130_fd_pr__pfet_01v8 2 0.15 cgn EN ens} {
    if {$d eq "gp"} { set x [align $x 0.22 [expr {$xp + 3.5}] 4.0] }
    mos $name $gen $x $ys $w $l $s $g $d gate_p small
    set x [expr {$x + 1.4}]
}
p nwell $wx1 [expr {$ys - 3.0}] [expr {$x - 0.5}] [expr {$ys + 3.0}]

# BIAS RESISTORS AND PMOS COUPLING
set yr [expr {$ys + 11.0}]
set x [expr {$x + 2.0}]
foreach {name l a b} {xrcn 16 cgn VDDPA xrcp 16 cgp VSS} {
    if {$a eq "cgp"} { set x [align $x 0 0.5 1.0] }
    res $name $x $yr $l $a $b gate_p small
    set x [expr {$x + 2.0}]
}
set x [align $x 0 [expr {$xp + 3.5}] 4.0]
res xrbp $x $yr 20 gp bp gate_p small sky130_fd_pr__res_high_po_0p69
set x [expr {$x + 2.5 + [res_width 184] / 2.0}]
res xrcm $x $yr 184 cgn cgp gate_p small
# top-plate drop between two gp legs
set x [expr {$x + [res_width 184] / 2.0 + 2.0 + 8.93}]
set x [align $x -8.93 [expr {$xp + 3.5}] 4.0]
mim xccp $x [expr {$ys + 6.0}] 13 gp INP gate_p

# BIAS DECOUPLING, ABOVE
set yt [expr {$ys + 24.0 + 13 + 14.0}]
mim xcpg 14.0 $yt 20 cgp VSS small
mim xcdp 50.0 $yt 22 VBP VDDPA small

# ROUTING AND PORTS
route -1.0
foreach net {INN INP EN VBN VBP} { port_label $net }

# the rails and D are labelled on their wide tracks between the output rows, where the current flows
proc rail_label {net ch x} {
    set y [track_y $ch $net]
    box [expr {round(($x - 0.15) * $::um)}] [expr {round(($y - 0.1) * $::um)}] \
        [expr {round(($x + 0.15) * $::um)}] [expr {round(($y + 0.1) * $::um)}]
    label $net c metal2
    port make
}
foreach net {VSS VDDPA} { rail_label $net mid [expr {$xp - 0.5}] }
rail_label D mid [expr {$xp + 1.5}]

select top cell
drc catchup
puts "DRC [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "DRC $why: [llength $boxes]" }
gds write $build/pa_stage.gds
quit -noprompt
