* No chotra_core here, only a cell whose name starts like it
.subckt chotra_core_x VIN GND
X0 xdu1_cs GND VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.25
.ends
