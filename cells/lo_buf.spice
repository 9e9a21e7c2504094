* lo_buf: LO buffer of the DAHPA output stage.
* NAND2(LO, EN), one inverter, then a split tri-state driver: a NAND2 predriver for the
* output PMOS and a NOR2 predriver for the output NMOS. EN high: OUT follows LO, rail to
* rail. EN low: the chain stops (no switching power) and both output devices are off;
* a res_high_po divider holds OUT at VDD/2, the average of OUT while running, so the
* pa_stage coupling caps keep their running charge and the gates restart near their bias.
* Ports: VDD VSS LO EN OUT
*  LO  : LO square wave, 0 to VDD (bench, through 50 ohm); about 5 fF load.
*  EN  : logic level, high = run.
*  OUT : drives the pa_stage coupling caps (about 0.12 pF with the gates).
* All devices L = 0.15 um. Fingers of 5 um or less; junction areas for single-sided
* diffusions of 0.29 um (ad = 0.29*w, pd = 2*(w+0.29)).
.subckt lo_buf VDD VSS LO EN OUT

* EN inverter for the NOR2 predriver (minimum size: EN moves slowly)
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND2(LO, EN): small, so the LO pin is a light load on the 50 ohm source
xm1pa n1 LO VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1pb n1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1na n1 LO s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1nb s1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* inverter: fanout about 3 onto the two predrivers
xm2p a n1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2n a n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND2(a, EN) predriver of the output PMOS (20 um): its series pull-down makes the PMOS
* turn on a little later than the NMOS turns off (break before make)
xm3pa pg a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3pb pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3na pg a s3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3nb s3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NOR2(a, ENB) predriver of the output NMOS (15 um): series pull-up (2 x 8 um, so that
* the NMOS still turns fully on at ss_hot), same reason
xm4pa s4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4pb ng a s4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4na ng a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4nb ng ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage, 20 um / 15 um: about 0.12 pF of coupled gates at 2.44 GHz; rail to rail at
* tt, within 0.2 V of VSS at ss_hot (where the coupled swing is what counts)
xm5p OUT pg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5n OUT ng VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* idle divider: 2 x about 110 kOhm, 8 uA; holds OUT at VDD/2 while EN is low
xrkh VDD OUT VSS sky130_fd_pr__res_high_po_0p35 l=100
xrkl OUT VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

Cw1 n1 VSS 2f   $ estimated wire load
Cwa a VSS 3f    $ estimated wire load
Cwpg pg VSS 3f  $ estimated wire load
Cwng ng VSS 3f  $ estimated wire load
Cwo OUT VSS 8f  $ estimated wire load
Cwe enb VSS 1f  $ estimated wire load
.ends lo_buf
