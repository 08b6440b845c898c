* Chotra folded current summer and compensation

.subckt chotra_summer VIN GND VBP FA FB GATE VOUT

* bias currents, 2.8 uA each (W = 5 at the VBP density)
XMb1 NC VBP VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2 NB VBP VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate line, replica at about twice the cascode density
* The replica diode sits on 60 kohm, so FA and FB rest about 0.2 V above ground
XMncr NC NC NCS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRnc1 NCS NCR1 GND sky130_fd_pr__res_high_po w=1 l=60.4
XRnc2 NCR1 NCR2 GND sky130_fd_pr__res_high_po w=1 l=60.4
XRnc3 NCR2 GND GND sky130_fd_pr__res_high_po w=1 l=60.4

* sink gate line, cascoded replica of the sinks at 1:5.6
XMnbc NB NC NBS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbr NBS NB GND GND sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascode gate line
* The 100 kohm drop from VIN sets the VSD of the mirror's upper devices
XMpcn PC NB GND GND sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpcr PC PC PCS VIN sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRpc1 VIN PCR1 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc2 PCR1 PCR2 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc3 PCR2 PCR3 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc4 PCR3 PCR4 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc5 PCR4 PCS GND sky130_fd_pr__res_high_po w=1 l=60

* folding sinks, 16 uA each on one shared gate line
* Long channel because their flicker noise reaches GATE directly
XMsa FA NB GND GND sky130_fd_pr__nfet_01v8 w=90 l=8 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMsb FB NB GND GND sky130_fd_pr__nfet_01v8 w=90 l=8 ad=26.1 as=26.1 pd=180.58 ps=180.58

* NMOS cascodes, wide for weak inversion, gm and a low VDSAT above FA
XMca GATE NC FA GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcb MIRG NC FB GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascode mirror, FB side is the diode
* Upper devices long for matching and noise, cascodes short for headroom at GATE
XMpa PA MIRG VIN VIN sky130_fd_pr__pfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
XMpb PB MIRG VIN VIN sky130_fd_pr__pfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
XMqa GATE PC PA VIN sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMqb MIRG PC PB VIN sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Cc, 4 pF for an outer crossover near 1.6 MHz
XCc1 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc2 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc3 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc4 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* line feedforward, 1.6 pF from VIN into FA
* A VIN edge steps the pass current through its gds faster than the loop answers.
* The charge this capacitor pushes through the FA cascode lifts GATE a little more than VIN.
* Near dropout (ss, and ff at 1.62 V, 5 mA) the pass device needs more lift than in
* saturation (tt, ff at 1.98 V), so the value splits the difference on the extracted core.
XCx FA VIN sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

* GATE damping, 2 pF to VIN behind 4 kohm
* The resistor makes GATE look resistive near the inner Cc loop crossover (about 20 MHz at 5 mA),
* which gives that loop its phase margin without a larger cascode current.
XRd GATE GDAMP GND sky130_fd_pr__res_high_po w=1 l=11.1
XCg1 GDAMP VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCg2 GDAMP VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2


.ends chotra_summer
