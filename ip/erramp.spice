* Chotra error amplifier (DU1, DU2)

.subckt chotra_erramp VIN GND VBP ON INP INN OUT

* ON decode, minimum size
XMinvp ONB ON VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ONB ON GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail gate switch, minimum size since it carries no current
* ON low opens the VBP line and parks the tail gate at VIN, so the tail needs no series switch
XMswn TAILG ON VBP GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswp TAILG ONB VBP VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff TAILG ON VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 12.5 uA at the VBP density
* The current sets gm of the pair, which divides the noise of every later stage at VOUT.
XMtail CS TAILG VIN VIN sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* input pair
* W*L = 100 um2 for offset, L = 0.25 keeps VSG low enough for the tail at 1.59 V
* Each device sits in the common-source well. OUT is taken on the INP side, so OUT
* sinks gm*(INP - INN) from the folding node.
XM1 D1 INP CS CS sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
XM2 D2 INN CS CS sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* pair cascodes, gates grounded, short and wide for a low VSG
* They hold both pair drains at one VSG above ground. Without them the short pair's
* channel-length modulation gives 15 mV of offset, which only DU2 cancels.
XM5 OUT GND D1 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 DIODE GND D2 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* L = 12 for flicker noise, W/L = 3.5 keeps it saturated with OUT near 0.2 V at 7.5 uA.
* Its pole, near 3 MHz, sits inside the loop. Cc and the GATE damping resistor in the
* summer were raised to win back the light-load margin it costs, and L = 14 cost 2.5
* degrees more than they could win back.
XM3 DIODE DIODE GND GND sky130_fd_pr__nfet_01v8 w=42 l=12 ad=12.18 as=12.18 pd=84.58 ps=84.58
XM4 OUT DIODE GND GND sky130_fd_pr__nfet_01v8 w=42 l=12 ad=12.18 as=12.18 pd=84.58 ps=84.58


.ends chotra_erramp
