Chotra linestep: 50 mV pp, 1 MHz square on VIN

.include ip/chotra.spice
.param iload=1e-4

* 1.59 V trough at the low corner, 1 ns edges
Vsup vsup 0 dc {vdd} pulse({vdd-0.025} {vdd+0.025} 10u 1n 1n 499n 1u)
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 {iload}

.control
save v(vout) v(vin) v(xdut.vref) v(xdut.xcore.vrc)
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
echo "vout_v = $&v(vout)"

* judge the last 10 periods, after the loop has settled on the wave
tran 1n 30u 0 5n
meas tran vout_top max v(vout) from=20u to=30u
meas tran vout_bottom min v(vout) from=20u to=30u
let swing = (vout_top - vout_bottom)*1e3
echo "vout_pp_mv = $&swing"
set wr_vecnames
wrdata linestep.txt v(vout) v(vin)
.endc
.end
