.subckt bias_dac VDD VSS HI LO B3 B2 B1 B0 OUT

* feed, 54.7 kOhm (17 uA at 1.8 V into the replica)
xrf HI x VSS sky130_fd_pr__res_high_po_0p35 l=54

* REPLICAS
* They have the stage devices' L, and about 35 uA/um puts them near VT + 0.15 V. Only one
* conducts, the nfet when LO is VSS and the pfet when LO is VDD.
xmrn x x LO VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp x x LO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRING
* OUT is LO plus (Rb0 + code r) / (Rb0 + 15 r) of the replica's gate voltage, with
* r = 5.33 kOhm and Rb0 = 120 kOhm. Bit k high shorts the segment 2^k r above OUT, and bit k
* low the matching segment below OUT, so the string's total and its current stay fixed.
xrt3 x t3 VSS sky130_fd_pr__res_high_po_0p35 l=41.9
xrt2 t3 t2 VSS sky130_fd_pr__res_high_po_0p35 l=20.46
xrt1 t2 t1 VSS sky130_fd_pr__res_high_po_0p35 l=9.76
xrt0 t1 OUT VSS sky130_fd_pr__res_high_po_0p35 l=4.39
xrb0 OUT m1 VSS sky130_fd_pr__res_high_po_0p35 l=4.39
xrb1 m1 m2 VSS sky130_fd_pr__res_high_po_0p35 l=9.76
xrb2 m2 m3 VSS sky130_fd_pr__res_high_po_0p35 l=20.46
xrb3 m3 m4 VSS sky130_fd_pr__res_high_po_0p35 l=41.9
xrbf m4 LO VSS sky130_fd_pr__res_high_po_0p35 l=119.6

* BIT INVERTERS
xmi0p B0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi0n B0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p B1b B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n B1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p B2b B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n B2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p B3b B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n B3b B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SHORTING GATES
* These are low-VT devices, because at ss_cold the string sits near mid-rail, where standard
* nfet and pfet gates both stay off and the codes lose their order.
xmt0n t1 B0 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt0p t1 B0b OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1n t2 B1 t1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1p t2 B1b t1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2n t3 B2 t2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2p t3 B2b t2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3n x B3 t3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3p x B3b t3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0n OUT B0b m1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb0p OUT B0 m1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1n m1 B1b m2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1p m1 B1 m2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2n m2 B2b m3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2p m2 B2 m3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3n m3 B3b m4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3p m3 B3 m4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

CwOUT OUT VSS 5f  $ estimated wire load
.ends bias_dac
