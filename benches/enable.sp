Chotra enable: EN raised with VIN already up, NCEN high and low

.include ip/chotra.spice
.param iload=1e-4

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vncen ncen_src 0 dc {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
* a sink would pull VOUT below ground before the loop wakes
Rload vout 0 {1.2/iload}

.control
save v(vout) v(vsup) v(xdut.vref) v(xdut.xcore.vrc)
set wr_singlescale
set wr_vecnames
option numdgt=10

* compensation on: final value with EN high, then EN rises at 10 us
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
set vout_op = $&v(vout)
set supply_dc = $&v(vsup)
alter @ven[pwl] = [ 0 0 10u 0 10.01u $supply_dc ]
tran 1u 6m 0 10u
let vout_final = v(vout)*0 + $vout_op
meas tran vout_peak max v(vout)
echo "vout_peak_v = $&vout_peak"
wrdata enable_on.txt v(vout) vout_final

* compensation off
alter @ven[pwl] = [ 0 $supply_dc 1 $supply_dc ]
alter Vncen dc = 0
op
echo "vref_off_v = $&v(xdut.vref)"
set vout_op = $&v(vout)
alter @ven[pwl] = [ 0 0 10u 0 10.01u $supply_dc ]
tran 0.1u 310u 0 1u
let vout_final = v(vout)*0 + $vout_op
meas tran vout_peak max v(vout)
echo "vout_peak_v = $&vout_peak"
wrdata enable_off.txt v(vout) vout_final
.endc
.end
