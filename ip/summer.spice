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

* sink gate line, cascoded replica of the sinks at 1:5.3
XMnbc NB NC NBS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbr NBS NB GND GND sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascode gate line
* The 100 kohm drop from VIN sets the VSD of the mirror's upper devices
XMpcn PC NB GND GND sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpcr PC PC PCS VIN sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRpc1 VIN PCR1 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc2 PCR1 PCR2 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc3 PCR2 PCR3 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc4 PCR3 PCR4 GND sky130_fd_pr__res_high_po w=1 l=60
XRpc5 PCR4 PCS GND sky130_fd_pr__res_high_po w=1 l=60

* folding sinks, 15 uA each (1.2 DU tails) on one shared gate line
* Long channel because their flicker noise reaches GATE directly. Their channel noise,
* which leads at this length, falls slowly with W/L, so W/L = 5.3 leaves FA only
* about 50 mV above VDSAT at tt. The 2.8 uA of the NB line must charge their gates before
* the bandgap first rises, or DU1 pulls GATE down while the PMOS mirror is still off.
* With L = 16 the NCEN-off start-up at ff_hot overshot to 1.31 V.
XMsa FA NB GND GND sky130_fd_pr__nfet_01v8 w=64 l=12 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMsb FB NB GND GND sky130_fd_pr__nfet_01v8 w=64 l=12 ad=18.56 as=18.56 pd=128.58 ps=128.58

* NMOS cascodes, wide for weak inversion, gm and a low VDSAT above FA
XMca GATE NC FA GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcb MIRG NC FB GND sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascode mirror, FB side is the diode
* Upper devices long for matching and noise, cascodes short for headroom at GATE
* W/L = 14 lowers the upper devices' channel noise and keeps the MIRG pole near 8 MHz.
XMpa PA MIRG VIN VIN sky130_fd_pr__pfet_01v8 w=70 l=5 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMpb PB MIRG VIN VIN sky130_fd_pr__pfet_01v8 w=70 l=5 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMqa GATE PC PA VIN sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMqb MIRG PC PB VIN sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Cc, 6 pF, raised with the pairs' gm for an outer crossover near 1.4 MHz
XCc1 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc2 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc3 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc4 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc5 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc6 VOUT FA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* line feedforward, 2 pF from VIN into FA
* A VIN edge steps the pass current through its gds faster than the loop answers.
* The charge this capacitor pushes through the FA cascode lifts GATE a little more than VIN.
* Near dropout (ss, and ff at 1.62 V, 5 mA) the pass device needs more lift than in
* saturation (tt, ff at 1.98 V), so the value splits the difference on the extracted core.
* It shares its charge with Cc, so it grew with Cc. More of it cost PSRR at 1 MHz and the
* light-load square wave.
XCx1 FA VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCx2 FA VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* GATE damping, 2 pF to VIN behind 14 kohm
* The resistor makes GATE look resistive near the inner Cc loop crossover (about 28 MHz at 5 mA),
* which gives that loop its phase margin without a larger cascode current. With 6 pF of Cc
* the inner margin peaks near 11 kohm, and 14 kohm trades 4 degrees of it for 1 degree of
* light-load outer margin.
XRd GATE GDAMP GND sky130_fd_pr__res_high_po w=1 l=40
XCg1 GDAMP VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCg2 GDAMP VIN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2


.ends chotra_summer
