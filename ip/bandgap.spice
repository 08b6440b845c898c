* Chotra bandgap reference, 0.6 V Banba with start-up and VBP bias

* The amplifier output and the gate line of the second stage are joined here. The
* body below keeps them apart so that the loop testbench can cut the loop on a port.
.subckt chotra_bandgap VIN GND EN VREF VBP
Xbody VIN GND EN VREF VBP GATE GATE chotra_bandgap_body
.ends chotra_bandgap

.subckt chotra_bandgap_body VIN GND EN VREF VBP AMP GATE

* EN decode
XMenp ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn ENB EN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Banba mirror, 3 uA per unit
* Units of 1000 um2 for VREF matching, L = 20 um so that VSG stays near 1.2 V and
* PG keeps 0.3 V above ground at ss_cold and 1.59 V. The Q1 branch takes four units
* and the Q2 branch one, so Q1 runs at four times Q2's current: its flicker noise,
* which dominates VREF below the RC corner, falls with its current, and the 1:192
* product of current and emitter ratios lowers the PTAT gain that multiplies it.
XM1a VA PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1b VA PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1c VA PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1d VA PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM2 VB PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3a VREF PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM3b VREF PG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pnp branches, 1:48 units
XQ1 GND GND VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_01 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_25 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_26 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_27 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_28 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_29 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_30 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_31 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_32 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_33 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_34 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_35 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_36 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_37 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_38 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_39 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_40 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_41 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_42 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_43 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_44 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_45 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_46 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_47 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_48 GND GND VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Banba resistors
* R1 = 107.6k sets the PTAT share and R2 = 411.6k is split at 0.625 so that the
* amplifier inputs sit near 0.45 V. The Q1 branch's R2 is a quarter of it, built
* from the same two lengths, so that both taps divide alike and the branch current
* ratio stays at four. R3 = 98.5k carries two units for VREF = 0.60 V.
XR1 VB VE2 GND sky130_fd_pr__res_high_po w=1.41 l=465.38
XR2aa VA TA GND sky130_fd_pr__res_high_po w=1.41 l=166.75
XR2ab TA GND GND sky130_fd_pr__res_high_po w=1.41 l=278.15
XR2ba1 VB TB1 GND sky130_fd_pr__res_high_po w=1.41 l=166.75
XR2ba2 TB1 TB2 GND sky130_fd_pr__res_high_po w=1.41 l=166.75
XR2ba3 TB2 TB3 GND sky130_fd_pr__res_high_po w=1.41 l=166.75
XR2ba4 TB3 TB GND sky130_fd_pr__res_high_po w=1.41 l=166.75
XR2bb1 TB TB4 GND sky130_fd_pr__res_high_po w=1.41 l=278.15
XR2bb2 TB4 TB5 GND sky130_fd_pr__res_high_po w=1.41 l=278.15
XR2bb3 TB5 TB6 GND sky130_fd_pr__res_high_po w=1.41 l=278.15
XR2bb4 TB6 GND GND sky130_fd_pr__res_high_po w=1.41 l=278.15
XR3 VREF GND GND sky130_fd_pr__res_high_po w=1.41 l=426.0

* amplifier tail, half a unit
XMt CS PG VIN VIN sky130_fd_pr__pfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input pair, each device in the common-source well
* W*L = 2000 um2 keeps the pair's offset at 0.19 mV sigma. L = 2 um holds VSG near
* 0.87 V at ss_cold, which leaves the tail 0.25 V at 1.59 V.
XMia NA TA CS CS sky130_fd_pr__pfet_01v8 w=1000 l=2 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38
XMib AMP TB CS CS sky130_fd_pr__pfet_01v8 w=1000 l=2 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38

* mirror load, three L = 20 um devices in series
* The stack keeps the load's gm at a quarter of the pair's, so its own mismatch adds
* little to the offset.
XMnaa NA NA NA1 GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnab NA1 NA NA2 GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnac NA2 NA GND GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnba AMP NA NB1 GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbb NB1 NA NB2 GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbc NB2 NA GND GND sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation, 17 pF with its lead zero near 80 kHz
* The Q2 branch's higher impedance raises the loop gain by about 7 dB over the 1:8
* bandgap, so Cc is larger for the same crossover.
XCc GATE CZ sky130_fd_pr__cap_mim_m3_1 w=93 l=93
XRz CZ GND GND sky130_fd_pr__res_high_po w=1.41 l=490.58

* second stage, 4.5 uA into the PG diode
* We drive PG from a ground-referred gate and a diode at VIN, so the amplifier output
* does not follow VIN. With the load mirror driving PG directly, the finite gain turned
* every volt on VIN into 30 mV on VREF. The sink stack runs at the load's current
* density, so GATE settles at the load's diode voltage and adds no offset.
* The diode is one and a half units wide so that the pole at PG, which carries the
* gates of seven units, stays well above the crossover.
XMn6a PG GATE N61 GND sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMn6b N61 GATE N62 GND sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMn6c N62 GATE GND GND sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMd6 PG PG VIN VIN sky130_fd_pr__pfet_01v8 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58

* VBP bias, 3.5 uA into an L = 2 um diode
* The Banba units cannot sit on VBP themselves, since 1000 um2 at 0.5 uA per um of
* width would take 250 uA each. A separate diode of the core's length gives the core
* 0.5 uA per um of width, scaled with the bandgap current. Its sink stack copies the
* second stage at a ratio of 0.82, so VBP tracks the Banba current over corners.
XMn7a VBP GATE N71 GND sky130_fd_pr__nfet_01v8 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
XMn7b N71 GATE N72 GND sky130_fd_pr__nfet_01v8 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
XMn7c N72 GATE GND GND sky130_fd_pr__nfet_01v8 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
XMd VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* VBP bypass to VIN, 2 pF
* With the diode's 30 kohm and the core's 8 pF this gives 0.3 us, so VBP follows a
* step on VIN and carries no slow filter.
XCbp VBP VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up reference, one pnp unit at about 0.2 uA
* Four long devices in series keep the replica current well below the 4 to 6 uA that Q1
* carries once the loop has started. W = 0.6 um because the ss models reject W = 0.42 um
* at L = 20 um.
XMr1 RS1 ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMr2 RS2 ENB RS1 VIN sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMr3 RS3 ENB RS2 VIN sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMr4 REP ENB RS3 VIN sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XQ3 GND GND REP sky130_fd_pr__pnp_05v5_W3p40L3p40

* start-up comparator, VA against REP
* KICK goes to VIN while Q1 carries less than the replica current, whatever the mirror
* current is, so a low state with the pnps barely on keeps the start-up active.
XMct SC ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMc1 C1 VA SC SC sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2 C2 REP SC SC sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMk1 C1 C1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2 KP C1 GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3 KP KP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk4 KICK KP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk5 C2 C2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk6 KICK C2 GND GND sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK clamp, a replica of the second stage behind one follower drop
* Without it the follower drove GATE above its final level and VREF overshot by
* a third before the slow comparator let go. With the clamp the kick can only bring
* the second stage to a small multiple of the comparator's current, and the loop does
* the rest. The clamp is 0.42 of the second stage's width, so that the kick pulls the
* gates of seven mirror units down in time for the NCEN-off start-up at ss_hot.
XMkc1 KICK KICK KC1 GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkc2 KC1 KC1 KC2 GND sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMkc3 KC2 KC1 KC3 GND sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMkc4 KC3 KC1 GND GND sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up injection
* KICK lifts GATE through a follower and pulls PG down through a weak long device.
* Both are needed, because the second stage follows GATE and PG alone would drift
* back once KICK falls. A second follower precharges the amplifier's tail node, whose
* 30 pF of pair capacitance otherwise holds the amplifier off for microseconds. It is
* an NMOS on KICK so that it is fully off in regulation (a PMOS mirrored from KP
* leaked the comparator's residual current into CS and cost 24 dB of PSRR at 1 kHz).
XMsg VIN KICK GATE GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkcs VIN KICK CS GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp PG KICK GND GND sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78

* power-down
XMoffpg PG EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffbp VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffg GATE ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffk KICK ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffr VREF ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_pg PG GND 50f
Cw_gate GATE GND 30f
Cw_va VA GND 30f
Cw_vb VB GND 30f
Cw_vref VREF GND 50f
Cw_vbp VBP GND 50f

.ends chotra_bandgap_body
