Chotra light_load: VOUT below the specified 0.1 mA, and steps from and to no load

.include ip/chotra.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 dc 0

.control
save v(vout) v(xdut.vref) v(xdut.xcore.vrc)
set wr_singlescale
set wr_vecnames
option numdgt=10

* DC at no load and three light loads
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
echo "vout_0_v = $&v(vout)"
set vout_unloaded = $&v(vout)
alter Iload dc = 1u
op
echo "vout_1u_v = $&v(vout)"
echo "vrc_1u_v = $&v(xdut.xcore.vrc)"
alter Iload dc = 10u
op
echo "vout_10u_v = $&v(vout)"
echo "vrc_10u_v = $&v(xdut.xcore.vrc)"
alter Iload dc = 100u
op
echo "vout_100u_v = $&v(vout)"
echo "vrc_100u_v = $&v(xdut.xcore.vrc)"
set vout_loaded = $&v(vout)

* no load, 0.1 mA in 100 ns at 10 us, and back to no load at 210 us
alter Iload dc = 0
alter @iload[pwl] = [ 0 0 10u 0 10.1u 1e-4 210u 1e-4 210.1u 0 ]
tran 20n 410u 0 20n
meas tran vout_before_step find v(vout) at=10u
meas tran vout_low_step min v(vout) from=10u to=210u
meas tran vout_before_release find v(vout) at=210u
meas tran vout_high_release max v(vout) from=210u to=410u
meas tran vout_low_release min v(vout) from=210u to=410u
let step_dip = (vout_before_step - vout_low_step)*1e3
let release_rise = (vout_high_release - vout_before_release)*1e3
let release_dip = (vout_before_release - vout_low_release)*1e3
echo "step_dip_mv = $&step_dip"
echo "release_rise_mv = $&release_rise"
echo "release_dip_mv = $&release_dip"

* settling references: the operating points at 0 and 0.1 mA
let vout_final = v(vout)*0 + $vout_unloaded
wrdata light_load_release.txt v(vout) vout_final v(xdut.vref) v(xdut.xcore.vrc)

* the step is judged on the samples before the release only
let last = floor(mean(time lt 210u)*length(time) - 0.5)
set last = $&last
set steps = $curplot
setplot new
let time = {$steps}.time[0,$last]
let vout = {$steps}.v(vout)[0,$last]
let vout_final = vout*0 + $vout_loaded
setscale time
wrdata light_load_step.txt vout vout_final
.endc
.end
