.subckt lo_buf VDD VSS LO EN OUTN OUTP

* EN inverter for 50 um of enable gates
xmep enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input NAND2 (about 40 fF, 2 ps on the 50 ohm LO source)
xm1pa n1 LO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1pb n1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1na n1 LO s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1nb s1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common node of both drives
xm2p a n1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n a n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREDRIVERS
* Both predrivers are clocked inverters of the same topology, so that the two drives' skew
* tracks over the corners. With EN low the N predriver is held high and the P one low.
xm3pe u3 enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3p pn a u3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3n pn a v3 VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ sets the NMOS turn-on, 1 ps a 0.1 um
xm3ne v3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xm3c pn EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ idle within 0.2 ns

xm4pe u4 enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4p pp a u4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4n pp a v4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4ne v4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c pp enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ idle within 0.2 ns

* N DRIVE
* It drives the 0.1 pF coupling cap in series with the NMOS gate. The 6 um pull-down ends the
* NMOS on-window early, because the PMOS off-window is about 17 ps shorter at ff_cold than at
* ss_cold. With the stacked stage it still ends 1 to 3 ps late (drive_dead_fall). The pull-up
* keeps OUTN's duty at mid-rail above 45% at ss_hot.
xm5p OUTN pn VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 m=3 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm5n OUTN pn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P DRIVE
* 0.35 pF in series with the PMOS gate, edges as fast as the N drive's at ss_cold
xm6p OUTP pp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6n OUTP pp VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* WIRE LOADS (ESTIMATED)
Cwn1 n1 VSS 2f
Cwa a VSS 4f
Cwpn pn VSS 3f
Cwpp pp VSS 4f
Cwu3 u3 VSS 1f
Cwv3 v3 VSS 1f
Cwu4 u4 VSS 2f
Cwv4 v4 VSS 2f
Cwoutn OUTN VSS 5f
Cwoutp OUTP VSS 8f
Cwenb enb VSS 3f
.ends lo_buf
