.subckt cmp VDD VSS CLK INP INN OUT
* preamplifier pair W*L = 200 um^2, long-L bias units, 60 kOhm loads
.param wi=80 li=2.5 wt=4 lt=8 rl=60 rbl=120

* BIAS
* res_high_po from VDD into a diode, about 7.5 uA at tt
XRb VDD NB VSS sky130_fd_pr__res_high_po_0p35 l={rbl}
XMbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}

* PREAMPLIFIER
* tail of two bias units, about 15 uA
XMt1 PT NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
XMt2 PT NB VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58}
* weak inversion
XMi1 D1 INP PT VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
XMi2 D2 INN PT VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*wi+0.58} ps={2*wi+0.58}
* cascodes hold the pair's drains still when the latch kicks O1 and O2
XMc1 O1 VDD D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 O2 VDD D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0p69 wide for matching, gain about 10
XRl1 VDD O1 VSS sky130_fd_pr__res_high_po_0p69 l={rl*0.69/0.325}
XRl2 VDD O2 VSS sky130_fd_pr__res_high_po_0p69 l={rl*0.69/0.325}
* The output caps, 0.13 pF each, set the preamplifier's noise bandwidth (RL*C about 8 ns).
* The chain's input-referred noise is about 0.13 mV rms (0.18 mV with 64 fF), and the outputs
* still settle from the detector's reset within the 80 ns before the strobe (0.2 pF did not).
* They also soak up the latch's channel charge at the strobe, so the cascodes stay saturated.
XCo1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCo2 O2 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* STRONGARM
* X falls first when O2 > O1 (INP > INN)
XM7 S CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The latch devices are sized for matching. With minimum lengths the comparator's input
* offset was 1.8 mV sigma, and it is now about 0.45 mV with the preamplifier's own.
XM1 P O2 S VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 Q O1 S VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 X Y P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 Y X Q VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 X Y VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrx X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMry Y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp P CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrq Q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
* equal inverters keep the SR latch's state-dependent load off X and Y
XMxp XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMyp YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMyn YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* XB high sets LQ and YB high resets it, and both low (during reset) hold it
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

* OUTPUT
* OUT = not LQB, with a dummy inverter on LQ for balance
XMop OUT LQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon OUT LQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp LQD LQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn LQD LQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS (ESTIMATED)
CwO1 O1 VSS 5f
CwO2 O2 VSS 5f
CwX X VSS 2f
CwY Y VSS 2f
* OUT to the logic's input
CwOUT OUT VSS 5f
.ends cmp
