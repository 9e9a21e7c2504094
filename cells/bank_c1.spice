.subckt bank_c1 VDD VSS D OUT B4 B3 B2 B1 B0
* GATE RAIL VG AND PLATE BIAS VH
* An on switch's channel follows OUT down to -0.33 V, so its gate is driven from VG = 0.78 VDD and
* not from VDD. That leaves at most 0.78*1.98 + 0.33 = 1.87 V across its oxide at ff_cold.
* VG comes from a ratio of like resistors, which tracks VDD at every corner (a diode drop left VG
* near 1.1 V at ss_hot). VG feeds only the gate drivers.
* Off bottom plates sit at VH = 0.42 VDD and follow D by about 80%, so they stay inside about 0.1 to
* 1.55 V and neither the drain junction nor the off switch conducts.
XRA VDD VG VSS sky130_fd_pr__res_high_po_0p35 l=26   $ 15 uA string, VG = 0.78 VDD
XRB VG VH VSS sky130_fd_pr__res_high_po_0p35 l=43
XRC VH VSS VSS sky130_fd_pr__res_high_po_0p35 l=50   $ VH = 0.42 VDD
* VG and VH each hold about 4.3 pF, because they must take a code step's gate and plate charge
* themselves. With 0.9 pF each, the step from C1 = 5 to 27 (three bits on, one off) left the on gates
* about 0.2 V low at ss_hot, and the envelope at full power was still 1.4 dB low 50 ns after the step.
* The string runs at 15 uA, so the reservoirs charge with a time constant of about 90 ns after the
* supply rises. At 3 uA it was about 0.4 us, and the start-up search decided on a detuned tank.
XMCG VSS VG VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=10 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16
XMCH VSS VH VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=10 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16
* FIXED PART
XCF D OUT sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4   $ set on the extracted banks and stage (120 fF at D), leaving the C1 table 3 codes free above and 7 below
* BIT 4
XC4_0 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ 2.1 um, because the drawn bottom-plate nets couple a few fF a bit and the MSB step needs this LSB to stay above 0.5 LSB
XC4_1 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_2 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_3 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_4 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_5 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_6 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_7 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_8 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_9 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_10 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_11 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_12 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_13 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_14 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_15 D BP4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMS4 BP4 G4 OUT VSS sky130_fd_pr__nfet_01v8 w=51.2 l=0.15 nf=16 ad=7.424 as=8.352 pd=55.84 ps=62.82   $ Ron about 18.8 ohm on at VG
XMN1_4 NB4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ input inverter
XMP1_4 NB4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_4 GD4 NB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gate driver from the lowered rail VG
XMP2_4 GD4 NB4 VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ own well at VG, off while NB = VDD > VG
XRG4 GD4 G4 VSS sky130_fd_pr__res_high_po_0p35 l=40   $ 40 kohm gate feed, so the gate follows the channel at 2.44 GHz (no driver loss, steady gate-to-channel voltage)
XMU4 VH NB4 X4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ X to VH while the bit is off
XMD4 X4 GD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ X to VSS while it is on, no current in RB
XRB4 X4 BP4 VSS sky130_fd_pr__res_high_po_0p35 l=100   $ 100 kohm for a loss under 2 uW, bottom plate settles in 13 ns
* BIT 3
XC3_0 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_1 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_2 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_3 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_4 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_5 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_6 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_7 D BP3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMS3 BP3 G3 OUT VSS sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=8 ad=3.712 as=4.64 pd=27.92 ps=34.9   $ Ron about 37.5 ohm on at VG
XMN1_3 NB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_3 NB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_3 GD3 NB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2_3 GD3 NB3 VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRG3 GD3 G3 VSS sky130_fd_pr__res_high_po_0p35 l=40
XMU3 VH NB3 X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 X3 GD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB3 X3 BP3 VSS sky130_fd_pr__res_high_po_0p35 l=100   $ bottom plate settles in 7 ns
* BIT 2
XC2_0 D BP2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_1 D BP2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_2 D BP2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_3 D BP2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMS2 BP2 G2 OUT VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94   $ Ron about 75 ohm on at VG
XMN1_2 NB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_2 NB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_2 GD2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2_2 GD2 NB2 VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRG2 GD2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=40
XMU2 VH NB2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 X2 GD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB2 X2 BP2 VSS sky130_fd_pr__res_high_po_0p35 l=100   $ bottom plate settles in 3 ns
* BIT 1
XC1_0 D BP1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC1_1 D BP1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMS1 BP1 G1 OUT VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96   $ Ron about 150 ohm on at VG
XMN1_1 NB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_1 NB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_1 GD1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2_1 GD1 NB1 VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRG1 GD1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XMU1 VH NB1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 X1 GD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1 X1 BP1 VSS sky130_fd_pr__res_high_po_0p35 l=100   $ bottom plate settles in 2 ns
* BIT 0
XC0_0 D BP0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XMS0 BP0 G0 OUT VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ Ron about 300 ohm on at VG
XMN1_0 NB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1_0 NB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2_0 GD0 NB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2_0 GD0 NB0 VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRG0 GD0 G0 VSS sky130_fd_pr__res_high_po_0p35 l=40
XMU0 VH NB0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 X0 GD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB0 X0 BP0 VSS sky130_fd_pr__res_high_po_0p35 l=100   $ bottom plate settles in 1 ns
.ends bank_c1
