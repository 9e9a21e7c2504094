* bank_c2: binary 5-bit switched MIM bank, the shunt arm C2 of the tapped-capacitor network (OUT to VSS).
* Ports: VDD VSS OUT B4 B3 B2 B1 B0
*   OUT  tap node (50 ohm load, detector coupling cap, bottom side of C1); near 0 V DC, +-0.33 V at 2.44 GHz
*   B4..B0  code C2[4:0] from the logic, 0 / VDD; Bk = 1 switches in 2^k units. Code 0 = least C2 = full power.
* C2 = 0.53 pF (code 0) to 4.36 pF (code 31) at tt (AC, benches/banks.sp), plus the detector's load at OUT (about
* 0.23 pF, cells/det.spice) and the bottom-plate load of bank_c1: R' at D about 390 to 3400 ohm with C1 from the table.
* Every MIM is the one unit 8.1 x 8.1 um (136.1 fF at tt), arrayed (1 fixed, 2^k per bit), so the binary
* ratio holds at every cap corner. Unit switch 20 um nfet: Ron about 39 ohm, Q of an on unit about 13; off, its
* drain junction and overlap leave about 12 fF of each unit in circuit. Loss at code 0 (all off): ESR 3 ohm,
* about 8 uW at 0.8 V on D.
* Gates are fed through res_high_po: at 2.44 GHz each gate rides on its own capacitances, so the drivers carry no
* RF current (fed straight from the drivers the off units lost about 3x more through the driver resistance).
* Off bottom plates sit at VH (about 0.35 to 0.55 V) through res_high_po, so with OUT at +-0.33 V no junction
* forward-biases and no off switch conducts (bottom plates 0.1 to 0.8 V); the bias path is cut when the bit is on.
* Each B input drives only the gates of an inverter pair inside the cell.
.subckt bank_c2 VDD VSS OUT B4 B3 B2 B1 B0
* VH (about 0.35 to 0.55 V) for the off bottom plates: a source follower, so that the bottom plates of every bit that
* turns off charge through their own RB and not through a high-value divider (31 units hold about 3 pC)
XRH1 VDD VHG VSS sky130_fd_pr__res_high_po_0p35 l=227   $ VHG = 0.62 VDD, divider 3 uA
XRH2 VHG VSS VSS sky130_fd_pr__res_high_po_0p35 l=371
XMCH VSS VHG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 0.9 pF on VHG
XMF VDD VHG VH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower: VH = VHG - Vgs, about 0.35 V ss_cold to 0.55 V ff_cold; sources the charging current, sinks none
XRF VH VSS VSS sky130_fd_pr__res_high_po_0p35 l=299   $ follower bleed, about 2 uA
CwVH VH VSS 5f   $ estimated wire load
CwVHG VHG VSS 2f   $ estimated wire load
* fixed part: 1 unit, bottom plate on VSS
XCF0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwOUT OUT VSS 10f   $ estimated wire load: OUT trunk over the array
* bit 4: 16 unit(s), bottom plates joined at BP4, switch 16 x 20 um
XC4_0 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_1 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_2 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_3 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_4 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_5 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_6 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_7 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_8 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_9 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_10 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_11 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_12 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_13 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_14 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC4_15 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwBP4 BP4 VSS 43.6f   $ estimated wire load: 2% of the bit's MIM (bottom plate)
XMS4 BP4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9   $ 16 x 20 um in 10 um fingers: Ron about 2.44 ohm, Q about 13
XMN1_4 NB4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter: the logic sees one small gate pair
XMP1_4 NB4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_4 GD4 NB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate driver
XMP2_4 GD4 NB4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRG4 GD4 G4 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 0.14 kohm at 2.44 GHz: the gate rides on its own caps, the driver takes no RF current; switches in 10 ns
CwG4 G4 VSS 4.2f   $ estimated wire load
XMU4 VH NB4 X4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit off: X to VH
XMD4 X4 GD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit on: X to VSS, no current in RB
XRB4 X4 BP4 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm: loss V^2/2R under 1 uW, bottom plate settles in 193 ns
* bit 3: 8 unit(s), bottom plates joined at BP3, switch 8 x 20 um
XC3_0 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_1 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_2 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_3 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_4 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_5 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_6 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_7 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwBP3 BP3 VSS 21.8f   $ estimated wire load: 2% of the bit's MIM (bottom plate)
XMS3 BP3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   $ 8 x 20 um in 10 um fingers: Ron about 4.88 ohm, Q about 13
XMN1_3 NB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter: the logic sees one small gate pair
XMP1_3 NB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_3 GD3 NB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate driver
XMP2_3 GD3 NB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRG3 GD3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 0.27 kohm at 2.44 GHz: the gate rides on its own caps, the driver takes no RF current; switches in 5 ns
CwG3 G3 VSS 2.6f   $ estimated wire load
XMU3 VH NB3 X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit off: X to VH
XMD3 X3 GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit on: X to VSS, no current in RB
XRB3 X3 BP3 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm: loss V^2/2R under 1 uW, bottom plate settles in 97 ns
* bit 2: 4 unit(s), bottom plates joined at BP2, switch 4 x 20 um
XC2_0 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_1 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_2 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_3 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwBP2 BP2 VSS 10.9f   $ estimated wire load: 2% of the bit's MIM (bottom plate)
XMS2 BP2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ 4 x 20 um in 10 um fingers: Ron about 9.75 ohm, Q about 13
XMN1_2 NB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter: the logic sees one small gate pair
XMP1_2 NB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_2 GD2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ gate driver
XMP2_2 GD2 NB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG2 GD2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 0.54 kohm at 2.44 GHz: the gate rides on its own caps, the driver takes no RF current; switches in 2 ns
CwG2 G2 VSS 1.8f   $ estimated wire load
XMU2 VH NB2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit off: X to VH
XMD2 X2 GD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit on: X to VSS, no current in RB
XRB2 X2 BP2 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm: loss V^2/2R under 1 uW, bottom plate settles in 48 ns
* bit 1: 2 unit(s), bottom plates joined at BP1, switch 2 x 20 um
XC1_0 OUT BP1 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC1_1 OUT BP1 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwBP1 BP1 VSS 5.45f   $ estimated wire load: 2% of the bit's MIM (bottom plate)
XMS1 BP1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ 2 x 20 um in 10 um fingers: Ron about 19.5 ohm, Q about 13
XMN1_1 NB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter: the logic sees one small gate pair
XMP1_1 NB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_1 GD1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ gate driver
XMP2_1 GD1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG1 GD1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 1.1 kohm at 2.44 GHz: the gate rides on its own caps, the driver takes no RF current; switches in 1 ns
CwG1 G1 VSS 1.4f   $ estimated wire load
XMU1 VH NB1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit off: X to VH
XMD1 X1 GD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit on: X to VSS, no current in RB
XRB1 X1 BP1 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm: loss V^2/2R under 1 uW, bottom plate settles in 24 ns
* bit 0: 1 unit(s), bottom plates joined at BP0, switch 1 x 20 um
XC0_0 OUT BP0 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
CwBP0 BP0 VSS 2.72f   $ estimated wire load: 2% of the bit's MIM (bottom plate)
XMS0 BP0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 1 x 20 um in 10 um fingers: Ron about 39 ohm, Q about 13
XMN1_0 NB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter: the logic sees one small gate pair
XMP1_0 NB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_0 GD0 NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ gate driver
XMP2_0 GD0 NB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG0 GD0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 2.2 kohm at 2.44 GHz: the gate rides on its own caps, the driver takes no RF current; switches in 1 ns
CwG0 G0 VSS 1.2f   $ estimated wire load
XMU0 VH NB0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit off: X to VH
XMD0 X0 GD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ bit on: X to VSS, no current in RB
XRB0 X0 BP0 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm: loss V^2/2R under 1 uW, bottom plate settles in 12 ns
.ends bank_c2
