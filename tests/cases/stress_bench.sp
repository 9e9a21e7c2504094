stress snippet case: the leaf cell of stress_cells.spice on resistor stand-ins for its devices
* Each device is 1 kOhm from drain to source, so x1.xa.mid sits at VDD/2 = 0.9 V and x1.n1
* at 0 V. IN (the devices' gates) idles at 1 V and makes one excursion to {vpk} at {tpk}.
.param vpk=3.0 tpk=5n
.include stress_cells.spice
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
R1 d s 1k
RG g s 1G
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
R1 d s 1k
RG g s 1G
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b sub l=1
R1 a b 1G
.ends
VDD vdd 0 1.8
VIN in 0 PWL(0 1 {tpk-1n} 1 {tpk} {vpk} {tpk+1n} 1 10n 1)
x1 vdd 0 in out topcell
.include snippet.inc
.control
set num_threads=1
tran 10p 10n
.endc
.include snippet.ctl
.control
echo "vstress_v = $&vstress"
echo "vstress_device = $&vstress_k"
echo "vstress_pair = $&vstress_pair"
echo "vstress_ns = $&vstress_ns"
echo "vstress at: $vstress_dev V$vstress_terms"
.endc
.end
