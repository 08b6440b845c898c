Chotra dcreg: VOUT over load 0.1 to 5 mA at one VIN

.include ip/chotra.spice
.param iload=1e-4

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 {iload}

.control
save v(vout) v(xdut.vref) v(xdut.xcore.vrc) v(xdut.gate)
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"

* load ramp, slow against the 1 MHz loop. A .dc sweep of the whole regulator
* landed some points on false solutions (VOUT up to 1.30 V at tt).
alter @iload[pwl] = [ 0 1e-4 20u 1e-4 270u 5e-3 300u 5e-3 ]
tran 0.1u 300u 0 1u
meas tran low min v(vout) from=20u to=300u
meas tran high max v(vout) from=20u to=300u
echo "vout_min = $&low"
echo "vout_max = $&high"

* headroom at full load
alter @iload[pwl] = [ 0 5e-3 1 5e-3 ]
alter Iload dc = 5e-3
op
echo "vout_5ma_v = $&v(vout)"
echo "gate_5ma_v = $&v(xdut.gate)"
.endc
.end
