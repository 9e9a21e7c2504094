set build build/layout
file mkdir $build
source layout/lib.tcl
cellname rename (UNNAMED) bank_c2
snap internal

# sizes as in cells/bank_c2.spice
set unit 8.1
set finger 4.0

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

# the lines wait on a provisional channel until c0 is placed above the array
channel array 0 1 0
lassign [switched_array u $unit $finger 0 0 $layout array] pitch_x pitch_y top
set right [expr {10 * $pitch_x}]

# CHANNELS AND ROWS
dict set width VSS 2.5
dict set width VDD 1.0
set tracks [dict create]
set channels [dict create]
set y0 [expr {$top + 0.5}]
channel c0 $y0 1 16 0.8
set rowa [expr {$y0 + 16 + 13}]
channel c1 [expr {$rowa + 13}] 1 34
set rowb [expr {$rowa + 13 + 34 + 14}]
channel c2 [expr {$rowb + 14}] 1 32
set pins [lmap pn $pins { lreplace $pn 3 3 c0 }]
# bias tracks nearest the array, so the lines' drops are short, and VSS between them and the gate tracks
foreach net {BP4 BP3 BP2 BP1 BP0 VSS G4 G3 G2 G1 G0} { dict lappend tracks c0 $net }

# BIAS ROW
# One resistor sits over each column's plate, clear of the lines' drops in the gaps. The plate-bias
# resistors are over the columns that hold their bits, so the bias tracks stay short.
set plate [expr {$pitch_x - $gap_width}]
foreach {name l a b j} {rg_4 20 G4 GD4 0 rg_3 20 G3 GD3 1 rg_2 20 G2 GD2 2 rb_3 80 BP3 X3 3 rb_1 80 BP1 X1 4
                        rb_0 80 BP0 X0 5 rb_2 80 BP2 X2 6 rb_4 80 BP4 X4 7 rg_1 20 G1 GD1 8 rg_0 20 G0 GD0 9} {
    res $name [expr {$j * $pitch_x + $plate / 2.0}] $rowa $l $a $b c0 c1
}

# DRIVER ROW
set x 2.0
tap p $x $rowb VSS c1
set x [expr {$x + 1.4}]
array set n2 {4 2 3 2 2 0.84 1 0.84 0 0.84}
array set p2 {4 4 3 4 2 1.68 1 1.68 0 1.68}
foreach k {4 3 2 1 0} {
    mos mn1_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 VSS B$k NB$k c1 c2
    set x [expr {$x + 1.2}]
    mos mn2_$k sky130_fd_pr__nfet_01v8 $x $rowb $n2($k) 0.15 VSS NB$k GD$k c1 c2
    set x [expr {$x + 1.2}]
    mos mu_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 X$k NB$k VH c1 c2
    set x [expr {$x + 1.2}]
    mos md_$k sky130_fd_pr__nfet_01v8 $x $rowb 0.42 0.15 VSS GD$k X$k c1 c2
    set x [expr {$x + 1.2}]
}
tap p $x $rowb VSS c1
set x [expr {$x + 1.6}]
mos mf sky130_fd_pr__nfet_01v8 $x $rowb 4 0.5 VH VHG VDD c1 c2
set x [expr {$x + 7.0}]
# VHG hold capacitor
mos mch sky130_fd_pr__nfet_01v8 $x $rowb 10 10 VSS VHG VSS c1 c2
set x [expr {$x + 8.0}]
tap p $x $rowb VSS c1
set x [expr {$x + 2.5}]

# pfets in one well at VDD
set wx1 [expr {$x - 1.2}]
tap n $x $rowb VDD c1
set x [expr {$x + 1.4}]
foreach k {4 3 2 1 0} {
    mos mp1_$k sky130_fd_pr__pfet_01v8 $x $rowb 0.84 0.15 VDD B$k NB$k c1 c2
    set x [expr {$x + 1.3}]
    mos mp2_$k sky130_fd_pr__pfet_01v8 $x $rowb $p2($k) 0.15 VDD NB$k GD$k c1 c2
    set x [expr {$x + 1.3}]
}
p nwell $wx1 [expr {$rowb - 3.2}] [expr {$x - 0.5}] [expr {$rowb + 3.0}]
set x [expr {$x + 2.0}]

# bias divider and follower bleed
foreach {name l a b} {rh1 227 VHG VDD rh2 371 VSS VHG rf 299 VSS VH} {
    set x [expr {$x + [res_width $l] / 2.0}]
    res $name $x $rowb $l $a $b c1 c2
    set x [expr {$x + [res_width $l] / 2.0 + 1.0}]
}

# ROUTING AND PORTS
route -1.0
foreach net {VSS VDD B4 B3 B2 B1 B0} { port_label $net }
lassign $out_pin ox oy
box [expr {round(($ox - 0.5) * $um)}] [expr {round(($oy - 0.5) * $um)}] \
    [expr {round(($ox + 0.5) * $um)}] [expr {round(($oy + 0.5) * $um)}]
label OUT c metal5
port make

select top cell
drc catchup
puts "DRC [drc listall count total]"
gds write $build/bank_c2.gds
quit -noprompt
