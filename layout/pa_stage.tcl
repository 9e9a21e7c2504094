set build build/layout
file mkdir $build
source layout/lib.tcl
set link_pitch 1.0
cellname rename (UNNAMED) pa_stage
snap internal

# sizes as in cells/pa_stage.spice
set units_n 4                   ;# pairs of 4 um stacks, 32 um
set units_p 14                  ;# 112 um

# CHANNELS
dict set width VSS 2.0
dict set width VDDPA 2.0
dict set width D 2.0
set yn 0.0                      ;# NMOS output row
set yp [expr {$yn + 17.0}]      ;# PMOS output row
channel gate_n [expr {$yn - 3.0}] -1 10
channel mid [expr {$yn + 3.0}] 1 12.0 0.75
channel gate_p [expr {$yp + 3.4}] 1 17
set ys [expr {$yp + 3.4 + 17 + 4.0}]
channel small [expr {$ys + 24.0}] 1 13
foreach net {cgn gn INN VSS VBN enb VDDPA} { dict lappend tracks gate_n $net }
foreach net {cgn VSS D VDDPA cgp} { dict lappend tracks mid $net }
foreach net {gp cgp VDDPA VSS INP bn VBN bp VBP enb enbb ens cgn} { dict lappend tracks gate_p $net }

# the next x at or after x where a drop at offset from it lands on phase, modulo step
proc align {x offset phase step} {
    return [expr {$phase - $offset + $step * ceil(($x + $offset - $phase) / $step - 1e-6)}]
}

# OUTPUT ROWS
# Each 4 um finger is a stack of the device and its cascode on one diffusion. The inner node between
# the two gates is left uncontacted, so it carries 0.23 um of junction and no metal. Strips run
# rail, G, inner, K, D, K, inner, G, rail across a unit of two stacks, and neighbouring stacks share
# their contacted strips. The device gates join on a poly comb on the far side of the row and the
# cascode gates on one on the near side, where the drops of the rail and D strips cross it on metal1.
# A unit is 1.64 um wide, so the drops of rail, cascode gate and D sit 0.41 um apart.
set unit 1.64
proc strip {kind x y1 y2} {
    p ${kind}diffc [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    p li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    p mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    p m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# a poly comb from xa to xb, 0.33 um wide from y0 away from the row (dir), strapped on local interconnect
proc comb {xa xb y0 dir} {
    set yc [expr {$y0 + $dir * 0.165}]
    p poly $xa [expr {$yc - 0.165}] $xb [expr {$yc + 0.165}]
    p polycont [expr {$xa + 0.08}] [expr {$yc - 0.085}] [expr {$xb - 0.08}] [expr {$yc + 0.085}]
    p li $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
    return $yc
}

# a drop from a comb at yc, leaving it in direction dir
proc comb_drop {x yc dir net ch} {
    p mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    pin $x [expr {$yc - $dir * 0.145}] $net $ch
}

proc stack_row {kind x0 y units rail g cg near far ring_y} {
    set w 2.0                                           ;# half the finger width
    set s [expr {$kind eq "n" ? 1 : -1}]          ;# towards the near side
    set mos [expr {$kind eq "n" ? "nmos" : "pmos"}]
    set x1 [expr {$x0 + $units * $::unit}]
    p ${kind}diff [expr {$x0 - 0.145}] [expr {$y - $w}] [expr {$x1 + 0.145}] [expr {$y + $w}]
    set yn [expr {$y + $s * $w}]
    set yf [expr {$y - $s * $w}]
    for {set u 0} {$u < $units} {incr u} {
        set b [expr {$x0 + $u * $::unit}]
        foreach dx {0.22 1.42} {
            set gx [expr {$b + $dx}]
            p $mos [expr {$gx - 0.075}] [expr {$y - $w}] [expr {$gx + 0.075}] [expr {$y + $w}]
            p poly [expr {$gx - 0.075}] $yn [expr {$gx + 0.075}] [expr {$yn + $s * 0.13}]
            p poly [expr {$gx - 0.075}] $yf [expr {$gx + 0.075}] [expr {$yf - $s * 0.34}]
        }
        foreach dx {0.60 1.04} {
            set gx [expr {$b + $dx}]
            p $mos [expr {$gx - 0.075}] [expr {$y - $w}] [expr {$gx + 0.075}] [expr {$y + $w}]
            p poly [expr {$gx - 0.075}] $yf [expr {$gx + 0.075}] [expr {$yf - $s * 0.13}]
            p poly [expr {$gx - 0.075}] $yn [expr {$gx + 0.075}] [expr {$yn + $s * 0.34}]
        }
    }
    set ycn [comb [expr {$x0 + 0.2}] [expr {$x1 - 0.2}] [expr {$yn + $s * 0.34}] $s]
    set ycf [comb [expr {$x0 + 0.145}] [expr {$x1 - 0.145}] [expr {$yf - $s * 0.34}] [expr {-$s}]]
    for {set u 0} {$u <= $units} {incr u} {
        set b [expr {$x0 + $u * $::unit}]
        foreach {dx net} [list 0 $rail 0.82 D] {
            set x [expr {$b + $dx}]
            if {$x > $x1} break
            strip $kind $x [expr {$y - $w}] [expr {$y + $w}]
            pin $x [expr {$yn - $s * 0.1}] $net $near
            if {$x > $x0 && $x < $x1} { comb_drop $x $ycf [expr {-$s}] $g $far }
        }
        # the rail drop picks up the guard ring where it crosses it
        p mcon [expr {$b - 0.085}] [expr {$ring_y - 0.085}] [expr {$b + 0.085}] [expr {$ring_y + 0.085}]
        if {$u < $units} {
            foreach dx {0.41 1.23} { comb_drop [expr {$b + $dx}] $ycn $s $cg $near }
        }
    }
}

set xn 34.0
set xp [expr {$xn + ($units_n - $units_p) * $unit / 2}]
set xn2 [expr {$xn + $units_n * $unit}]
set xp2 [expr {$xp + $units_p * $unit}]
stack_row n $xn $yn $units_n VSS gn cgn mid gate_n [expr {$yn + 3.2}]
stack_row p $xp $yp $units_p VDDPA gp cgp mid gate_p [expr {$yp - 3.2}]

# guard rings, joined to their rails by the rail drops
ring p [expr {$xn - 1.0}] [expr {$yn - 3.2}] [expr {$xn2 + 1.0}] [expr {$yn + 3.2}] VSS mid \
    [list [expr {$xn - 1.0}] [expr {$xn2 + 1.0}]] top
ring n [expr {$xp - 1.0}] [expr {$yp - 3.2}] [expr {$xp2 + 1.0}] [expr {$yp + 3.2}] VDDPA mid \
    [list [expr {$xp - 1.0}] [expr {$xp2 + 1.0}]] bottom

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
# The PMOS gate drops reach only the gp track, the first of gate_p. Drops from above to gp land on
# the same 0.82 um grid, so that the two never pass closer than the metal1 spacing.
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
    if {$d eq "gp"} { set x [align $x 0.22 $xp [expr {$unit / 2}]] }
    mos $name $gen $x $ys $w $l $s $g $d gate_p small
    set x [expr {$x + 1.4}]
}
p nwell $wx1 [expr {$ys - 3.0}] [expr {$x - 0.5}] [expr {$ys + 3.0}]

# BIAS RESISTORS AND PMOS COUPLING
set yr [expr {$ys + 11.0}]
set x [expr {$x + 2.0}]
foreach {name l a b} {xrcn 16 cgn VDDPA xrcp 16 cgp VSS} {
    res $name $x $yr $l $a $b gate_p small
    set x [expr {$x + 2.0}]
}
set x [align $x 0 $xp [expr {$unit / 2}]]
res xrbp $x $yr 20 gp bp gate_p small sky130_fd_pr__res_high_po_0p69
set x [expr {$x + 2.5 + [res_width 184] / 2.0}]
res xrcm $x $yr 184 cgn cgp gate_p small
set x [expr {$x + [res_width 184] / 2.0 + 2.0 + 8.93}]
set x [align $x -8.93 $xp [expr {$unit / 2}]]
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
