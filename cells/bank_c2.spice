.subckt bank_c2 VDD VSS OUT B4 B3 B2 B1 B0
* BIAS OF THE OFF BOTTOM PLATES
* Off plates sit at VH, so with OUT at +-0.33 V no junction forward-biases and no off switch conducts.
* VH is a follower, so the plates of a bit that turns off charge through their own RB (31 units hold about 3 pC).
XRH1 VDD VHG VSS sky130_fd_pr__res_high_po_0p35 l=227   $ VHG = 0.62 VDD, divider 3 uA
XRH2 VHG VSS VSS sky130_fd_pr__res_high_po_0p35 l=371
XMCH VSS VHG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 0.9 pF on VHG
XMF VDD VHG VH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower, VH = VHG - Vgs (about 0.35 V at ss_cold to 0.55 V at ff_cold), sources the charging current and sinks none
XRF VH VSS VSS sky130_fd_pr__res_high_po_0p35 l=299   $ follower bleed, about 2 uA
* BIT 4
XC4_0 OUT BP4 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1   $ one unit size throughout, so the binary ratio holds at every cap corner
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
* Each unit has 2 x 4 um of switch beside it, drain in the middle. Every switch is off at the full-power
* code, where its drain adds about 4.4 fF to the plate and 31 of them sit in C2's minimum. On, its 95 ohm
* (unit Q about 5) lowers the tank Q only at the low-power codes. With 2 x 6 um the drain added 6.5 fF.
XMS4 BP4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=21.12 as=39.68 pd=138.56 ps=275.84
XMN1_4 NB4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter
XMP1_4 NB4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_4 GD4 NB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate driver
XMP2_4 GD4 NB4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRG4 GD4 G4 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 20 kohm gate feed, far above the gate's 0.34 kohm at 2.44 GHz, so the gate rides on its own caps and the driver takes no RF current (switches in 4 ns)
XMU4 VH NB4 X4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ X to VH while the bit is off
XMD4 X4 GD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ X to VSS while it is on, no current in RB
XRB4 X4 BP4 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ 80 kohm for a loss V^2/2R under 1 uW, bottom plate settles in 193 ns
* BIT 3
XC3_0 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_1 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_2 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_3 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_4 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_5 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_6 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC3_7 OUT BP3 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XMS3 BP3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=10.56 as=19.84 pd=69.28 ps=137.92   $ 8 x 2 x 4 um, Ron about 11.8 ohm
XMN1_3 NB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_3 NB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_3 GD3 NB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_3 GD3 NB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRG3 GD3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ gate 0.69 kohm at 2.44 GHz, switches in 2 ns
XMU3 VH NB3 X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 X3 GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB3 X3 BP3 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ bottom plate settles in 97 ns
* BIT 2
XC2_0 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_1 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_2 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC2_3 OUT BP2 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XMS2 BP2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=9.92 pd=34.64 ps=68.96   $ 4 x 2 x 4 um, Ron about 23.6 ohm
XMN1_2 NB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_2 NB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_2 GD2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2_2 GD2 NB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG2 GD2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ gate 1.4 kohm at 2.44 GHz, switches in 1 ns
XMU2 VH NB2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 X2 GD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB2 X2 BP2 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ bottom plate settles in 48 ns
* BIT 1
XC1_0 OUT BP1 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XC1_1 OUT BP1 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XMS1 BP1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=4.96 pd=17.32 ps=34.48   $ 2 x 2 x 4 um, Ron about 47 ohm
XMN1_1 NB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_1 NB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_1 GD1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2_1 GD1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG1 GD1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ gate 2.7 kohm at 2.44 GHz, switches in 1 ns
XMU1 VH NB1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 X1 GD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1 X1 BP1 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ bottom plate settles in 24 ns
* BIT 0
XC0_0 OUT BP0 sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
XMS0 BP0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.66 ps=17.24   $ 1 x 2 x 4 um, Ron about 95 ohm
XMN1_0 NB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_0 NB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_0 GD0 NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2_0 GD0 NB0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRG0 GD0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ gate 5.4 kohm at 2.44 GHz, switches in 1 ns
XMU0 VH NB0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 X0 GD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB0 X0 BP0 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ bottom plate settles in 12 ns
.ends bank_c2
