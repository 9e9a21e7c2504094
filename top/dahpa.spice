.subckt dahpa VDD VDDLO VDDPA VSS LO EN NB3 NB2 NB1 NB0 PB3 PB2 PB1 PB0
+ C2_4 C2_3 C2_2 C2_1 C2_0 C1_4 C1_3 C1_2 C1_1 C1_0
+ OUT VCM VREF DET_EN DET_RST CMP_CLK CMP

* LO buffer on its own supply
xlb VDDLO VSS LO EN LON LOP lo_buf

* gate-bias DACs
xdn VDD VSS VDD VSS NB3 NB2 NB1 NB0 VBN bias_dac
xdp VDD VSS VSS VDD PB3 PB2 PB1 PB0 VBP bias_dac

* output stage on its own supply
xpa VDDPA VSS LON LOP EN VBN VBP D pa_stage

* coil model (6.4 nH, Q 12 at 2.44 GHz), since the kit has no inductor
Lcoil D DL 6.4n
Rcoil DL VM 8.2

* C_bp, 17 plates of 30 x 30 um (30.6 pF)
xcbp VM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=17 m=17

* VM divider for power-up (2 x 70.6 kOhm, 14 uA at 1.98 V)
xrv1 VDD VM VSS sky130_fd_pr__res_high_po_0p35 l=70
xrv2 VM VSS VSS sky130_fd_pr__res_high_po_0p35 l=70

* tapped-capacitor transformer
xc1 VDD VSS D OUT C1_4 C1_3 C1_2 C1_1 C1_0 bank_c1
xc2 VDD VSS OUT C2_4 C2_3 C2_2 C2_1 C2_0 bank_c2

* calibration detector and comparator
xdet VDD VSS OUT VCM VREF DET_EN DET_RST DETP DETN det
xcmp VDD VSS CMP_CLK DETP DETN CMP cmp
.ends dahpa
