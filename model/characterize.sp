Chotra model fit: small-signal responses of the regulator at the nets that survive extraction

.include @HEADER@
.include @NETLIST@
.param iload=@ILOAD@

Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k

* the top wired by hand, so that VREF and VFB can be driven
Xbg vin 0 en vref_bg vbp chotra_bandgap
Xcore vin 0 vbp ncen vref vfb_core gate vout chotra_core
Xout vin 0 en gate vout vfb_out chotra_output
Cload vout 0 200p
Iload vout 0 {iload}

* series drives, zero at DC
Vref vref vref_bg dc 0 ac 0
Vfb vfb_core vfb_out dc 0 ac 0

* current injections, 1 A into the net when on
Ifb 0 vfb_core dc 0 ac 0
Irc vref xcore.vrc dc 0 ac 0
Ifa 0 xcore.fa dc 0 ac 0
Ifold 0 xcore.fb dc 0 ac 0
Igate 0 gate dc 0 ac 0
Iout 0 vout dc 0 ac 0

* VBP is moved by a current, since a series source in it moves the pseudo-transient operating point
Ibp 0 vbp dc 0 ac 0
