* Chotra regulation core: error amplifiers, RC filter and summer
.include erramp.spice
.include rcfilter.spice
.include summer.spice

.subckt chotra_core VIN GND VBP NCEN VREF VFB GATE VOUT

* DU1 closes the loop, DU2 compares VREF with its RC copy
XDU1 VIN GND VBP VIN VREF VFB FA chotra_erramp
XDU2 VIN GND VBP NCEN VREF VRC FB chotra_erramp
XRC VREF VRC GND chotra_rcfilter

* VOUT reaches only the Cc top plate in the summer, so a loop probe can open it
XSUM VIN GND VBP FA FB GATE VOUT chotra_summer


.ends chotra_core
