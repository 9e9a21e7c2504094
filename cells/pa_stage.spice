* CASCODE STACKS
* A 4 um finger of an output device and its cascode in series on one diffusion. The inner node i
* is 0.23 um of uncontacted diffusion, and neighbouring stacks share their contacted strips.
.subckt pa_stage_nstack D CG G S
xm i G S S sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.46 as=0.58 pd=4.23 ps=4.29
xk D CG i S sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.46 pd=4.29 ps=4.23
.ends pa_stage_nstack

.subckt pa_stage_pstack D CG G S
xm i G S S sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.46 as=0.58 pd=4.23 ps=4.29
xk D CG i S sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.46 pd=4.29 ps=4.23
.ends pa_stage_pstack

.subckt pa_stage VDDPA VSS INN INP EN VBN VBP D

* OUTPUT STACKS
* The PMOS is 3.5 times the NMOS (112 um against 32 um), which puts VM at 0.46 to 0.49 VDD at the
* bias DACs' default codes. At five times, VM sat at 0.53 to 0.56 VDD, and the PMOS inner node's
* charge and the overlap of the two stacks cost 1.5 to 3.5 points of efficiency.
* Each stack is drawn apart, with its own inner node.
xsn D cgn gn VSS pa_stage_nstack m=8
xsp D cgp gp VDDPA pa_stage_pstack m=28

* CASCODE GATES
* The cascode gates sit 0.15 V inside the rails. D passes a rail by up to 0.1 V when it
* clips, and the excess then lands on the cascode's own Vgd and not across a device.
* divider (0.083 and 0.917 of VDDPA, 8 uA)
xrcn VDDPA cgn VSS sky130_fd_pr__res_high_po_0p35 l=16
xrcm cgn cgp VSS sky130_fd_pr__res_high_po_0p35 l=184
xrcp cgp VSS VSS sky130_fd_pr__res_high_po_0p35 l=16
xccg cgn VDDPA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcpg cgp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* COUPLING CAPACITORS
* Bottom plates are on the drives. NMOS 0.1 pF and PMOS 0.35 pF are about 0.85 and 2 times
* their gates' capacitance in inversion. The NMOS side is the weak one at ss_hot, where a
* 58 fF cap left VM at 0.6 VDD and the drawn stage 2 points short of efficiency.
xccn gn INN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp gp INP sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* GATE BIAS
* 18 kOhm and 10 kOhm from the DACs give high passes of 80 and 27 MHz. The switches open
* the path while EN is low, so that the clamps do not drain the DACs and VBN and VBP stay
* at their running values. The switches are low-VT, with a transmission gate on VBP,
* because a standard nfet at VBP is barely on at ss_cold and rectifies the gate's swing.
xmsn bn EN VBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp bp EN VBP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsq bp ens VBP VDDPA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn bn gn VSS sky130_fd_pr__res_high_po_0p35 l=16
xrbp bp gp VSS sky130_fd_pr__res_high_po_0p69 l=20

* EN CLAMPS
* gn to VSS and gp to VDDPA while EN is low
xmcn gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp gp enbb VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLAMP AND SWITCH CONTROL
* The control runs between the cascode gate rails cgp and cgn, so that the few tens of mV
* by which a logic node overshoots its rail at an edge stay inside 1.98 V at ff_cold.
* The clamps are released at once when EN rises and engaged about 1 ns after EN falls.
* lo_buf takes its idle levels after EN falls, and a gate already clamped would be pushed
* a full coupled swing past its rail.
xmin enb EN cgp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip enb EN cgn VDDPA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow rise
xced enb VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmjn enbb enb cgp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjp enbb enb cgn VDDPA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn ens EN cgp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp ens EN cgn VDDPA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS DECOUPLING
* 1 pF each, so the gates' charge at an EN rise moves VBN and VBP by less than 30 mV
xcdn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdp VBP VDDPA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pa_stage
