* Known-answer case for meas/netlist.py: a leaf cell with an inner subcircuit, inline
* comments and a continuation line, placed by a top level.
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15   $ inline comment: pull-up
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; another comment
.ends inv
.subckt leafcell VDD VSS IN OUT
X1 IN mid VDD VSS inv
XM2 OUT mid VSS
+ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XR1 OUT VDD VSS sky130_fd_pr__res_high_po_0p35 l=10   $ not a MOS device
.ends leafcell
.subckt other VDD VSS P
XM9 P P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt topcell VDD VSS IN OUT
xa VDD VSS IN n1 leafcell
xb VDD VSS n1 other
.ends topcell
