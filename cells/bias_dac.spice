* bias_dac: 4-bit gate-bias DAC of the DAHPA output stage (used twice: N and P).
* A res_high_po string hangs across a diode-connected replica of the stage device, fed
* from a resistor, so OUT is a fixed fraction of the replica's gate-source voltage and
* follows VT over process and temperature. The replica runs at a fixed current density
* that puts it near VT + 0.15 V; OUT spans 0.60 to 1.00 of it (about VT - 0.2 V to
* VT + 0.15 V) in 16 equal steps of about 23 mV.
* The fraction is set by shorting binary-weighted segments, not by a tap tree: the string
* is Rt (above OUT, toward the replica's gate) in series with Rb (below OUT, toward LO),
*   Rt = (15 - code) r        (segment 2^k r shorted when Bk = 1)
*   Rb = Rb0 + code r         (segment 2^k r shorted when Bk = 0)
* so Rt + Rb = Rb0 + 15 r is constant (the string's current does not move with the code)
* and OUT = LO + (Rb0 + code r) / (Rb0 + 15 r) (X - LO), linear in the code.
* Eight transmission gates and four inverters do what a 16-tap tree does with 60 devices.
* Ports: VDD VSS HI LO B3 B2 B1 B0 OUT
*  HI  : far end of the feed resistor. N DAC: VDD. P DAC: VSS.
*  LO  : rail of the replica and of the string. N DAC: VSS. P DAC: VDD.
*        The cell holds an nfet and a pfet replica on LO; the one whose source LO is
*        (VSS for N, VDD for P) conducts, the other sits with Vgs = 0.
*  B3..B0 : code, logic levels. Code 15 = strongest stage drive (N: highest VBN;
*        P: lowest VBP), code 0 = weakest.
*  OUT : to pa_stage VBN or VBP; no DC load (it feeds a bias resistor and a decap).
*        Source resistance about 50 kOhm (Rt parallel Rb).
* res_high_po 0.35 um wide: about 995 ohm per um of length plus 0.96 kOhm of heads.
* Supply current about 21 uA with its replica. L = 0.15 um throughout, like the stage.
.subckt bias_dac VDD VSS HI LO B3 B2 B1 B0 OUT

* feed, about 54.7 kOhm: 17 uA (N) or 14 uA (P) at 1.8 V into the replica
xrf HI x VSS sky130_fd_pr__res_high_po_0p35 l=54

* replicas (one finger of the stage devices' L; width sets the current density, about
* 35 uA/um, near VT + 0.15 V)
xmrn x x LO VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp x x LO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* string: r = 5.33 kOhm, Rb0 = 120 kOhm (0.60 of the total 200 kOhm), 4 to 6 uA
xrt3 x t3 VSS sky130_fd_pr__res_high_po_0p35 l=41.9
xrt2 t3 t2 VSS sky130_fd_pr__res_high_po_0p35 l=20.46
xrt1 t2 t1 VSS sky130_fd_pr__res_high_po_0p35 l=9.76
xrt0 t1 OUT VSS sky130_fd_pr__res_high_po_0p35 l=4.39
xrb0 OUT m1 VSS sky130_fd_pr__res_high_po_0p35 l=4.39
xrb1 m1 m2 VSS sky130_fd_pr__res_high_po_0p35 l=9.76
xrb2 m2 m3 VSS sky130_fd_pr__res_high_po_0p35 l=20.46
xrb3 m3 m4 VSS sky130_fd_pr__res_high_po_0p35 l=41.9
xrbf m4 LO VSS sky130_fd_pr__res_high_po_0p35 l=119.6

* bit inverters (minimum size: codes are static)
xmi0p B0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi0n B0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p B1b B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n B1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p B2b B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n B2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p B3b B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3n B3b B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shorting gates: nfet 4 um, pfet 8 um, about 0.5 to 1 kOhm on at 0.5 to 1.3 V (the P
* DAC's string sits at 0.8 to 1.3 V, where the pfets carry it). A shorted segment keeps
* Ron in parallel; top and bottom gates are complementary, so the residue is nearly
* constant over the codes (about 1% of the replica voltage).
xmt0n t1 B0 OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt0p t1 B0b OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1n t2 B1 t1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1p t2 B1b t1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2n t3 B2 t2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2p t3 B2b t2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3n x B3 t3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3p x B3b t3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb0n OUT B0b m1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb0p OUT B0 m1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1n m1 B1b m2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1p m1 B1 m2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2n m2 B2b m3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2p m2 B2 m3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3n m3 B3b m4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3p m3 B3 m4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load: the output net (string, two gates, the route to pa_stage)
CwOUT OUT VSS 5f
.ends bias_dac
