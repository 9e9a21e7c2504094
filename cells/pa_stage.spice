* pa_stage: DAHPA push-pull output stage.
* nfet_01v8 and pfet_01v8 inverter at D, each gate AC-coupled from IN by a MIM and biased
* from VBN / VBP through res_high_po. The coupled swings are held to about 0.47 V (N) and
* 0.58 V (P) at 1.8 V, with both biases a little below VT, so that the NMOS gate bottoms
* about 0.15 V above VSS while the PMOS holds D near VDD, and the PMOS gate tops about
* 0.2 V below VDD while the NMOS holds D near VSS: |Vgd| stays under 1.98 V at ff_cold.
* Default DAC codes: N 9, P 10 (both about VT - 0.02 V).
* EN low: NMOS gate clamped to VSS, PMOS gate to VDDPA, both off; D and VM keep their charge.
* Ports: VDDPA VSS IN EN VBN VBP D
*  VDDPA : output-stage supply (its current is the efficiency denominator)
*  IN    : lo_buf OUT, rail-to-rail square wave; idles at VDD/2 with EN low
*  EN    : logic level, high = run
*  VBN   : bias_dac (N) output, about VTN (no DC load; decoupled here)
*  VBP   : bias_dac (P) output, about VDD-|VTP| (no DC load; decoupled here)
*  D     : drain node, to the coil and C1
* L = 0.15 um throughout (the bias_dac replicas use the same L and finger width).
.subckt pa_stage VDDPA VSS IN EN VBN VBP D
.param wn=4 mn=8 wp=4 mp=40

* output devices: 4 um fingers; NMOS 32 um, PMOS 160 um. The PMOS is 5x, not 3x, so that
* with both DAC codes mid-range (about VT - 0.05 V) the average currents balance with VM
* near VDD/2; both pull D to within about 0.1 V of their rail at the 3 to 4 mA peak
xmn D gn VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={mn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp D gp VDDPA VDDPA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={mp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* coupling MIMs: bottom plate (c1) on IN, where its parasitic only loads the buffer.
* NMOS 58 fF and PMOS 0.35 pF: about 0.5x and 1.4x their gates' effective capacitance
* (Miller included), for coupled swings of about 0.47 V and 0.58 V at 1.8 V
xccn gn IN sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xccp gp IN sky130_fd_pr__cap_mim_m3_1 w=13 l=13
Cwccn IN VSS 1f   $ estimated wire load (MIM bottom plate, 2% of 58 fF)
Cwccp IN VSS 7f   $ estimated wire load (MIM bottom plate, 2% of 0.35 pF)

* gate bias resistors: 18 kOhm x 0.11 pF (N) and 10 kOhm x 0.6 pF (P), high passes of
* 80 and 27 MHz. With EN low the clamps pull the DAC outputs towards the rails through
* these resistors; after EN rises both bias nodes recover through the DAC's 32 to 37 kOhm.
* The decaps below make the two recoveries about equal (30 to 40 ns: 32k x (1 + 0.11) pF,
* 37k x (0.2 + 0.6) pF), so neither device runs ahead of the other while the gates
* re-centre: a lagging PMOS gate is what lifts |Vgd| above 1.98 V after an EN rise
xrbn VBN gn VSS sky130_fd_pr__res_high_po_0p35 l=16
xrbp VBP gp VSS sky130_fd_pr__res_high_po_0p69 l=20

* EN clamps: on-resistance well below the bias resistors, so the gates sit within
* about 0.1 V of their rail with EN low
xmcn gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp gp EN VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip enb EN VDDPA VDDPA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias decoupling, sized for the equal recoveries above: 1 pF on VBN, 0.2 pF on VBP
* (the 10 kOhm leaves about 25 mV of RF on VBP)
xcdn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdp VBP VDDPA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwcdp VDDPA VSS 4f  $ estimated wire load (bottom plate on VDDPA, 2% of 0.2 pF)

Cwd D VSS 10f    $ estimated wire load
Cwgn gn VSS 3f   $ estimated wire load
Cwgp gp VSS 5f   $ estimated wire load
Cwe enb VSS 1f   $ estimated wire load
.ends pa_stage
