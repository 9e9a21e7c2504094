* dahpa: the DAHPA power amplifier, all analog blocks, with the coil model.
* Levels above the leaf cells (cells/*.spice); benches .include this file.
*
* Signal path: LO -> lo_buf -> pa_stage -> D; D -- coil -- VM (RF ground on C_bp);
* D -- C1 -- OUT -- C2 -- VSS with the 50 ohm load (the bench's) at OUT; the detector
* and comparator read OUT for the start-up calibration.
*
* Pins: VDD (buffer, DACs, banks' drivers, detector, comparator), VDDPA (output stage
* alone: drain efficiency is P_OUT over its power), VSS, LO, EN (pa_en from the logic),
* NB3..NB0 and PB3..PB0 (bias DAC codes), C2_4..C2_0 and C1_4..C1_0 (bank codes),
* OUT, VCM and VREF (detector references from the bench), DET_EN, DET_RST, CMP_CLK
* (from the logic), CMP (to the logic).
.subckt dahpa VDD VDDPA VSS LO EN NB3 NB2 NB1 NB0 PB3 PB2 PB1 PB0
+ C2_4 C2_3 C2_2 C2_1 C2_0 C1_4 C1_3 C1_2 C1_1 C1_0
+ OUT VCM VREF DET_EN DET_RST CMP_CLK CMP

* LO buffer: rail to rail while EN is high; with EN low it stops and holds its output at
* VDD/2, the running average, so the coupling caps keep their charge across EN edges
xlb VDD VSS LO EN LOB lo_buf

* Gate biases near VTN and VDD-|VTP|, each from a string hung on a replica of its device:
* the N DAC's feed from VDD and replica on VSS, the P DAC's feed from VSS and replica on VDD
xdn VDD VSS VDD VSS NB3 NB2 NB1 NB0 VBN bias_dac
xdp VDD VSS VSS VDD PB3 PB2 PB1 PB0 VBP bias_dac

* Push-pull output stage at D, on its own supply
xpa VDDPA VSS LOB EN VBN VBP D pa_stage

* Coil: 6.4 nH, Q 12 at 2.44 GHz (8.2 ohm in series), outside the drawn core; the kit
* has no inductor, so the specification's lumped model stands here.
Lcoil D DL 6.4n
Rcoil DL VM 8.2

* C_bp: makes VM an RF ground. 17 MIM plates of 30 x 30 um (1.8 pF each): 30.6 pF.
xcbp VM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=17 m=17

* VM divider: sets VM at power-up only. res_high_po 0.35 um wide is about 995 ohm a um
* of length plus 0.96 kOhm of heads: 70 um is 70.6 kOhm; 2 x 70.6 kOhm draws 12.7 uA at
* 1.8 V, 14 uA at 1.98 V (<= 20 uA).
xrv1 VDD VM VSS sky130_fd_pr__res_high_po_0p35 l=70
xrv2 VM VSS VSS sky130_fd_pr__res_high_po_0p35 l=70

* Tapped-capacitor transformer: C1 from D to OUT, C2 from OUT to VSS
xc1 VDD VSS D OUT C1_4 C1_3 C1_2 C1_1 C1_0 bank_c1
xc2 VDD VSS OUT C2_4 C2_3 C2_2 C2_1 C2_0 bank_c2

* Calibration: peak detector at OUT against its replica at VREF, StrongARM comparator
xdet VDD VSS OUT VCM VREF DET_EN DET_RST DETP DETN det
xcmp VDD VSS CMP_CLK DETP DETN CMP cmp
.ends dahpa
