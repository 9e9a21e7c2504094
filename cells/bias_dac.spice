.subckt bias_dac VDD VSS HI LO B3 B2 B1 B0 OUT

* FEED CURRENT
* A beta multiplier, an 8:1 pair over 7.7 kOhm, sets about 10 uA a branch, near n*UT*ln(8)/R,
* so the feed does not follow VDD. It runs whenever VDD is up, with no enable, because the
* stage holds VBN and VBP on its decaps through EN edges and needs them there.
* The code step rests on this current, 2% sigma under mismatch. Pair units of w=40 gave 1.5%,
* but left the loop 300 ns to settle after its start-up kick.
xmb1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2a c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2b c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2c c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2d c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2e c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2f c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2g c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2h c a rs VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs rs VSS VSS sky130_fd_pr__res_high_po_1p41 l=32.2
xmp1 c c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 a c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 nb c VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* su stays high until nb rises, and kicks the loop out of its zero-current state.
xmsu1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 su nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmst c su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEED TO THE STRING
* Twice the branch current, 20 uA, so that the stage's 1 pF decaps charge within about 100 ns
* of power-up. Both have their sources on HI, so only one conducts: the pfet sources into the
* string when HI is VDD (N DAC), and the nfet sinks from it when HI is VSS (P DAC).
xmfp tp c HI VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfn tp nb HI VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICAS
* They have the stage devices' L, and run in weak inversion, about 0.15 V (N) and 0.1 V (P)
* below VT at tt. Their area holds the VT mismatch near 1.5 mV. Only one conducts, the nfet when
* LO is VSS and the pfet when LO is VDD.
xmrn x x LO VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmrp x x LO VDD sky130_fd_pr__pfet_01v8 w=352 l=0.15 ad=102.08 as=102.08 pd=704.58 ps=704.58

* STRING
* The whole feed runs through the string into the replica, so OUT is the replica's gate
* voltage plus code x 20 uA x r (r = 1 kOhm, 20 mV a code). The step is about n*UT*ln(8) times a
* resistor ratio and rises with temperature, as the replica's distance below VT does.
* Bit k high shorts the segment 2^k r above OUT, and bit k low the matching segment below
* OUT, so the string's total stays fixed.
xrt3 tp t3 VSS sky130_fd_pr__res_high_po_1p41 l=33.53
xrt2 t3 t2 VSS sky130_fd_pr__res_high_po_1p41 l=16.16
xrt1 t2 t1 VSS sky130_fd_pr__res_high_po_1p41 l=7.48
xrt0 t1 OUT VSS sky130_fd_pr__res_high_po_1p41 l=3.13
xrb0 OUT m1 VSS sky130_fd_pr__res_high_po_1p41 l=3.13
xrb1 m1 m2 VSS sky130_fd_pr__res_high_po_1p41 l=7.48
xrb2 m2 m3 VSS sky130_fd_pr__res_high_po_1p41 l=16.16
xrb3 m3 x VSS sky130_fd_pr__res_high_po_1p41 l=33.53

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
xmt0n t1 B0 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt0p t1 B0b OUT VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt1n t2 B1 t1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt1p t2 B1b t1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt2n t3 B2 t2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt2p t3 B2b t2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt3n tp B3 t3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt3p tp B3b t3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb0n OUT B0b m1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb0p OUT B0 m1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb1n m1 B1b m2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb1p m1 B1 m2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb2n m2 B2b m3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb2p m2 B2 m3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmb3n m3 B3b x VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb3p m3 B3 x VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOADS (ESTIMATED)
CwOUT OUT VSS 5f
Cwc c VSS 3f
Cwa a VSS 3f
Cwnb nb VSS 3f
.ends bias_dac
