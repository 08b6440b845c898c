Chotra headroom: DU tails at the 1.59 V trough of the line square wave, 5 mA

* Reads device parameters, so it runs on the schematic only (make headroom).
.include ip/chotra.spice

Vsup vsup 0 {vdd-0.03}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 5m

.control
op
echo "vin_v = $&v(vin)"
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xdut.gate)"
let du1_headroom = v(vin) - v(xdut.xcore.xdu1.cs) - @m.xdut.xcore.xdu1.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
let du2_headroom = v(vin) - v(xdut.xcore.xdu2.cs) - @m.xdut.xcore.xdu2.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
echo "du1_tail_headroom_v = $&du1_headroom"
echo "du2_tail_headroom_v = $&du2_headroom"
.endc
.end
