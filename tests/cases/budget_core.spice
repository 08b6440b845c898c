* A core as Magic extracts it: devices renumbered, inner nets named after their instance
.subckt chotra_core VIN GND VREF VFB FA GATE
X0 xdu1_cs VREF xdu1_d1 xdu1_cs sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.25
X1 FA GND xdu1_d1
+ VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25
X2 xdu2_cs VREF xdu2_d1 xdu2_cs sky130_fd_pr__pfet_01v8 w=20 l=0.25
X3 FA xsum_nb GND GND sky130_fd_pr__nfet_01v8 w=22.5 l=8
X4 net_157_15_135_61 VREF GND sky130_fd_pr__res_xhigh_po_0p35 l=98.7
X5 xdu1_d2 xsum_nc FA GND sky130_fd_pr__nfet_01v8 w=4 l=0.5
X6 xsum_gdamp VIN sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 GATE xdu2_cs 1.2e-14
.ends chotra_core

.subckt chotra_other A B
X0 A B sky130_fd_pr__res_high_po w=1 l=60
.ends
