* det: calibration peak detector of DAHPA (SKY130, 1.8 V).
* Ports: VDD VSS IN VCM VREF EN RST DETP DETN
*  IN    PA output OUT (2.44 GHz tone, DC near 0 V); loads OUT with about 0.2 pF (Cc in series
*        with the follower's gate) plus 27 fF of Cc's bottom plate
*  VCM   main follower gate bias, DC through a real source impedance (1.6 V in the benches)
*  VREF  replica gate bias, DC: VREF - VCM is the level that the held DETP is compared with
*  EN    logic level: high keeps both sinks on (DETN never floats); low powers the detector down
*  RST   logic level: high for one 20 ns cycle pulls both hold nodes about 150 mV down before a read
*  DETP  held peak of the main follower; DETN the replica's level (about 1.1 V at tt; to cmp)
* Main nfet source follower, gate = VCM + IN through a MIM; hold cap and sink at its source: a
* weak-inversion peak rectifier. The replica is the same follower, sink, hold cap, reset switch
* and output filter, gate at VREF through an equal resistor and an equal MIM to VSS.
* Both followers have their body on their source (isolated p-well in deep n-well in layout):
* no body effect, so DETP/DETN sit at VCM - 0.5 V, high enough for cmp's NMOS input pair, and
* DETN follows VREF with a gain of 0.99.
.subckt det VDD VSS IN VCM VREF EN RST DETP DETN
* wf, lf: follower W*L = 64 um^2, pair sigma 4.75 mV*um / 8 = 0.59 mV (kit AVT 3.36 mV*um per
*   device); short L and wide W keep it in weak inversion at 5 uA and its gate load near 0.24 pF
* ws, ls: sinks W*L = 96 um^2 at about 0.3 V overdrive: their mismatch adds about 0.1 mV
* cc: coupling MIM 1.36 pF: coupling 0.86 against the follower's gate load
* ch: hold MIM 0.52 pF (+ filter and pad): tau = n*UT*C/I about 7 ns at 5 uA, ripple at the hold
*   node about 3 mV, filtered to below 1 mV at the pin
* rg: gate bias resistor about 4 kOhm: gate RC about 6 ns
* rbl: bias resistor about 160 kOhm: about 5 uA in the diode, mirrored 1:1 into each sink
* rf, cf: RF lowpass from the hold node to the pin, about 7 kOhm and 0.3 pF (2 ns): removes the
*   LO feedthrough of the follower's Cgs without slowing the acquisition
.param wf=128 lf=0.5 ws=6 ls=16 cc=26 ch=16 rg=3 rbl=160 rf=6 cf=12

* ---- enable: local inverter, bias switch and sink-gate clamp ----
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bias: res_high_po from VDD, switched by EN, into a diode of the sinks' size
XRb VDD RB1 VSS sky130_fd_pr__res_high_po_0p35 l={rbl}
XMbs NB ENB RB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58}
* EN low: sink gates clamped to VSS
XMbo NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NB decoupling (0.2 pF): the sinks' gates stay quiet when RST and the LO disturb the hold nodes
XCnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- VCM decoupling (0.8 pF): the gate resistor's RF current returns here, not through the pin ----
XCdv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- main follower ----
* coupling MIM, top plate (c0) on the gate so its bottom-plate load sits on IN
XCc G IN sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
XRg G VCM VSS sky130_fd_pr__res_high_po_0p35 l={rg}
XM1 VDD G H H sky130_fd_pr__nfet_01v8 w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}
XCh H VSS sky130_fd_pr__cap_mim_m3_1 w={ch} l={ch}
XMs1 H NB VSS VSS sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58}
* reset: a small switch that fights the follower, so the hold node drops about 150 mV (below the
* no-tone level whatever the previous code) without pulling milliamps through the follower
XMr1 H RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRf H DETP VSS sky130_fd_pr__res_high_po_0p35 l={rf}
XCf DETP VSS sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}

* ---- replica follower: same devices, gate at VREF ----
XCr GR VSS sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
XRr GR VREF VSS sky130_fd_pr__res_high_po_0p35 l={rg}
XM2 VDD GR HN HN sky130_fd_pr__nfet_01v8 w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*wf+0.58} ps={2*wf+0.58}
XChn HN VSS sky130_fd_pr__cap_mim_m3_1 w={ch} l={ch}
XMs2 HN NB VSS VSS sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58}
XMr2 HN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRfn HN DETN VSS sky130_fd_pr__res_high_po_0p35 l={rf}
XCfn DETN VSS sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf}

* estimated wire load: Cc's bottom plate on IN (2% of 1.36 pF)
CwIN IN VSS 27f
* estimated wire load: gate nets
CwG G VSS 3f
* estimated wire load
CwGR GR VSS 3f
* estimated wire load: hold nodes, with the isolated p-well's junction to deep n-well
CwH H VSS 20f
* estimated wire load
CwHN HN VSS 20f
* estimated wire load
CwP DETP VSS 5f
* estimated wire load
CwN DETN VSS 5f
.ends det
