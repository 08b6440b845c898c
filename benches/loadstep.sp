Chotra loadstep: 0.5 to 3 mA in 1 us

.include ip/chotra.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 dc 0.5m pwl(0 0.5m 10u 0.5m 11u 3m 40u 3m)

.control
save v(vout) v(xdut.vref) v(xdut.xcore.vrc)
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
echo "vout_v = $&v(vout)"

tran 1n 40u 0 10n
meas tran vout_before find v(vout) at=10u
meas tran vout_lowest min v(vout) from=10u to=40u
let dip = (vout_before - vout_lowest)*1e3
echo "dip_mv = $&dip"
set wr_vecnames
wrdata loadstep.txt v(vout)
.endc
.end
