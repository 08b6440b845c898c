Chotra startup_off: 10 us VIN ramp with the compensation off

.include ip/chotra.spice
.param iload=1e-4

* DC for the operating point, then a 10 us ramp from zero
Vsup vsup 0 dc {vdd}
Rsup vsup vin 1
Ren vin en 1k
Rncen ncen 0 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
* a sink would pull VOUT below ground before the loop wakes
Rload vout 0 {1.2/iload}

.control
save v(vout) v(vsup) v(xdut.vref) v(xdut.xcore.vrc)
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
set vout_op = $&v(vout)

let supply_dc = v(vsup)
alter @vsup[pwl] = [ 0 0 10u $&supply_dc ]
tran 0.1u 300u 0 1u
let vout_final = v(vout)*0 + $vout_op
meas tran vout_peak max v(vout)
echo "vout_peak_v = $&vout_peak"
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup_off.txt v(vout) vout_final
.endc
.end
