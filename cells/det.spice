.subckt det VDD VSS IN VCM VREF EN RST DETP DETN
* follower pair W*L = 32 um^2 (pair sigma about 0.85 mV), weak inversion at 5 uA
* The follower's gate sets most of the load at OUT (139 fF at tt), which counts in C2's minimum and
* so raises R' at the full-power code. With a 64 um^2 pair and 1.8 pF it was 248 fF.
.param wf=64 lf=0.5
* sink units W*L = 48 um^2, 2.5 uA each
.param wu=3 ls=16
* Coupling MIM 0.97 pF (coupling 0.88), gate bias resistor about 4 kOhm (RC about 4 ns). The
* coupling follows the MIM corner by (1 - coupling) times its change. The -8 dBm flip point moves
* +0.10 dB at ff_cold and -0.23 dB at ss_cold.
.param cc=22 rg=3
* hold caps 0.55 pF, output filter about 3.5 kOhm into 0.13 pF plus the comparator's pair
.param wh=64 rf=3 cf=8
* bias, a 4:1 weak-inversion pair over about 19 kOhm at about 2.5 uA a branch
.param wb=10 wp=2 rsl=18

* ENABLE
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* The sink current is n*UT*ln(4)/R, so it does not follow VDD or the nfet threshold.
XMb1 A A VSS VSS sky130_fd_pr__nfet_01v8 w={wb} l=1 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58}
XMb2a C A RS VSS sky130_fd_pr__nfet_01v8 w={wb} l=1 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58}
XMb2b C A RS VSS sky130_fd_pr__nfet_01v8 w={wb} l=1 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58}
XMb2c C A RS VSS sky130_fd_pr__nfet_01v8 w={wb} l=1 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58}
XMb2d C A RS VSS sky130_fd_pr__nfet_01v8 w={wb} l=1 ad={wb*0.29} as={wb*0.29} pd={2*wb+0.58} ps={2*wb+0.58}
XRs RS VSS VSS sky130_fd_pr__res_high_po_0p35 l={rsl}
* Short pfets keep the gate load on C small, so the loop settles within a few ns of the start-up
* kick. With long ones (w=8 l=4) and two diode units on NB, the sinks overshot by 37 to 141%
* after the kick and took 260 to 330 ns to settle.
XMp1 C C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMp2 A C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
* NB carries the gates of five sinks. Four diode units at 10 uA, not two at 5 uA, shorten
* its time constant by about a third.
XMp3a NB C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMp3b NB C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMp3c NB C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMp3d NB C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMbda NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMbdb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMbdc NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMbdd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
* sink gates quiet through RST and the LO
XCnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* START-UP
* SU stays high until NB rises, and kicks the mirror out of its zero-current state.
XMsu1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsu2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsu3 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst C SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
XMoc C EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoa A ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbo NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCM DECOUPLING
* the gate resistor's RF current returns here, not through the pin
XCdv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* MAIN FOLLOWER
* top plate on the gate, so the bottom-plate load sits on IN
XCc G IN sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
XRg G VCM VSS sky130_fd_pr__res_high_po_0p35 l={rg}
* body on source, so no body effect and DETP high enough for the comparator's nfet pair
XM1 VDD G H H sky130_fd_pr__nfet_01v8 w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}
* The hold cap is an nfet, not a MIM. The follower couples about a quarter of the gate swing
* onto H, and a MIM hold cap moves with the MIM corner in step with Cc. The -8 dBm flip point
* then spread 0.8 dB from ss_cold to ff_cold, against 0.45 dB with this cap.
XMch VSS H VSS VSS sky130_fd_pr__nfet_01v8 w={wh} l=1 ad={wh*0.29} as={wh*0.29} pd={2*wh+0.58} ps={2*wh+0.58}
XMs1a H NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMs1b H NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
* small reset switch, which fights the follower and drops H about 150 mV without milliamps
XMr1 H RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* filter against the LO feedthrough of Cgs
XRf H DETP VSS sky130_fd_pr__res_high_po_0p35 l={rf}
XCf DETP VSS sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}

* REPLICA FOLLOWER
XCr GR VSS sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
XRr GR VREF VSS sky130_fd_pr__res_high_po_0p35 l={rg}
XM2 VDD GR HN HN sky130_fd_pr__nfet_01v8 w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}
XMchn VSS HN VSS VSS sky130_fd_pr__nfet_01v8 w={wh} l=1 ad={wh*0.29} as={wh*0.29} pd={2*wh+0.58} ps={2*wh+0.58}
* Three sink units against the main follower's two make the replica's VGS n*UT*ln(1.5) larger,
* which offsets the rectifier's own temperature term (the held level falls as UT rises).
XMs2a HN NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMs2b HN NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMs2c HN NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={ls} ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
XMr2 HN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRfn HN DETN VSS sky130_fd_pr__res_high_po_0p35 l={rf}
XCfn DETN VSS sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}

* WIRE LOADS (ESTIMATED)
* Cc's bottom plate on IN, 2% of 0.97 pF
CwIN IN VSS 19f
CwG G VSS 3f
CwGR GR VSS 3f
* hold nodes, with the isolated p-well's junction to deep n-well
CwH H VSS 20f
CwHN HN VSS 20f
CwP DETP VSS 5f
CwN DETN VSS 5f
CwNB NB VSS 5f
CwC C VSS 3f
CwA A VSS 3f
.ends det
