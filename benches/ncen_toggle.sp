Chotra ncen_toggle: NCEN pulled low and raised again while regulating

.include ip/chotra.spice
.param iload=1e-4

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 dc {vdd}
Rncen ncen_src ncen 1k
Xdut vin 0 en ncen vout chotra
Cload vout 0 200p
Iload vout 0 {iload}

.control
save v(vout) v(vsup) v(xdut.vref) v(xdut.xcore.vrc)
set wr_singlescale
set wr_vecnames
option numdgt=10

* NCEN high
op
echo "vref_v = $&v(xdut.vref)"
echo "vrc_v = $&v(xdut.xcore.vrc)"
echo "vout_v = $&v(vout)"

* NCEN falls at 10 us and rises at 3.01 ms, with 10 ns edges. The gap is six time
* constants of the RC filter, whose node takes a kick at each edge.
let supply_dc = v(vsup)
alter @vncen[pwl] = [ 0 $&supply_dc 10u $&supply_dc 10.01u 0 3.01m 0 3.01001m $&supply_dc ]

* 20 ns step limit, because coarser steps miss up to 15 mV of the dips at 0.1 mA
tran 20n 6.01m 0 20n
meas tran vout_before_fall find v(vout) at=10u
meas tran vout_low_fall min v(vout) from=10u to=3.01m
meas tran vout_high_fall max v(vout) from=10u to=3.01m
meas tran vout_before_rise find v(vout) at=3.01m
meas tran vout_low_rise min v(vout) from=3.01m to=6.01m
meas tran vout_high_rise max v(vout) from=3.01m to=6.01m
let fall_dip = (vout_before_fall - vout_low_fall)*1e3
let fall_rise = (vout_high_fall - vout_before_fall)*1e3
let rise_dip = (vout_before_rise - vout_low_rise)*1e3
let rise_rise = (vout_high_rise - vout_before_rise)*1e3
echo "fall_dip_mv = $&fall_dip"
echo "fall_rise_mv = $&fall_rise"
echo "rise_dip_mv = $&rise_dip"
echo "rise_rise_mv = $&rise_rise"

* settling references: VOUT just before each edge
let vout_ref = v(vout)*0 + vout_before_rise
wrdata ncen_rise.txt v(vout) vout_ref v(xdut.vref) v(xdut.xcore.vrc)

* The falling edge's settling is judged on the samples before the rising edge only,
* so the run up to 3.01 ms goes into a plot of its own.
set fall_ref = $&vout_before_fall
let last = floor(mean(time lt 3.01m)*length(time) - 0.5)
set last = $&last
set toggle = $curplot
setplot new
let time = {$toggle}.time[0,$last]
let vout = {$toggle}.v(vout)[0,$last]
let vout_ref = vout*0 + $fall_ref
setscale time
wrdata ncen_fall.txt vout vout_ref
.endc
.end
