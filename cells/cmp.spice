* cmp: calibration comparator of DAHPA (SKY130, 1.8 V).
* Ports: VDD VSS CLK INP INN OUT
*  CLK       logic strobe: the rising edge decides, CLK low resets the StrongARM (OUT holds)
*  INP, INN  detector outputs DETP, DETN (DC about 0.9 to 1.2 V)
*  OUT       rail to rail, high when INP > INN; held from one decision to the next
* A continuous NMOS preamplifier, cascoded so the latch's kick does not reach INP/INN,
* feeds an NMOS StrongARM latch; equal inverters, a NOR SR latch and an inverter hold and drive OUT.
* Offset: preamp pair 0.53 mV (kit AVT 3.36 mV*um per nfet, W*L = 80 um^2), loads about
* 0.15 mV, latch pair 3.4 mV / gain 9.8 = 0.34 mV: about 0.65 mV in all.
.subckt cmp VDD VSS CLK INP INN OUT
* wi, li: preamp input pair; wt, lt: bias diode and tail units (long L for matching and output
* resistance); rl: load in kOhm; rbl: bias resistor in um of res_high_po_0p35 (about 120 kOhm)
.param wi=40 li=2 wt=4 lt=8 rl=60 rbl=120

* ---- bias: res_high_po from VDD into a diode nfet, about 7.5 uA at tt ----
XRb VDD NB VSS sky130_fd_pr__res_high_po_0p35 l={rbl}
XMbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
* ---- preamplifier ----
* tail: two bias-diode units, about 15 uA
XMt1 PT NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
XMt2 PT NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
* input pair: W*L = 80 um^2 for the offset (pair sigma 4.75 mV*um / sqrt(WL) = 0.53 mV); weak inversion
XMi1 D1 INP PT VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
XMi2 D2 INN PT VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
* cascodes, gates at VDD: hold the pair's drains still when the latch kicks O1/O2
XMc1 O1 VDD D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 O2 VDD D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: res_high_po, 0p69 wide for matching; gain about gm*RL = 10
XRl1 VDD O1 VSS sky130_fd_pr__res_high_po_0p69 l={rl*0.69/0.325}
XRl2 VDD O2 VSS sky130_fd_pr__res_high_po_0p69 l={rl*0.69/0.325}
* 64 fF on each output soaks up the latch's channel charge at the strobe, so the cascodes stay
* saturated; RL*C about 5 ns: the decision-dependent part of the kick mostly decays in the
* 10 ns reset phase (a residue of about 0.1 to 0.3 mV at a 50 MHz strobe, none at a read per bit)
XCo1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCo2 O2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* ---- NMOS StrongARM: X falls first when O2 > O1, i.e. INP > INN ----
* input pair W*L = 2 um^2: small channel charge (kick on O1/O2), offset divided by the preamp gain
XM7 S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 P O2 S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 Q O1 S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 X Y P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 Y X Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 X Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrx X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMry Y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp P CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrq Q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- equal inverters on X and Y: the SR latch's state-dependent load stays off X/Y ----
XMxp XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMyp YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMyn YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- NOR SR latch: XB high sets LQ, YB high resets it; both low during reset: holds ----
* LQB = NOR(XB, LQ)
XMa1 LQBm XB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 LQB LQ LQBm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 LQB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa4 LQB LQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* LQ = NOR(YB, LQB)
XMb1 LQm YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 LQ LQB LQm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 LQ YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb4 LQ LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- output: OUT = not LQB; a dummy inverter on LQ keeps the latch balanced ----
XMop OUT LQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon OUT LQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp LQD LQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn LQD LQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
CwO1 O1 VSS 5f
* estimated wire load
CwO2 O2 VSS 5f
* estimated wire load
CwX X VSS 2f
* estimated wire load
CwY Y VSS 2f
* estimated wire load: OUT to the logic's input
CwOUT OUT VSS 5f
.ends cmp
