Chotra bandgap start-up with its real loads

.param tramp=1e-5 bg_offset=0

* VIN at vdd for the operating point, ramped from zero for the transient; EN tied to VIN
Vsup vsup 0 dc {vdd}
Rsup vsup vin 1
Ren vin en 1k

Xbg vin 0 en vref vbp chotra_bandgap

* the core as the real load of VREF and VBP, its loop closed at VREF as in regulation
Rncen vin ncen 1k
Xcore vin 0 vbp ncen vref vref core_gate core_out chotra_core
Cgate core_gate 0 1p
Ccore core_out 0 200p

* DC path for the core's VOUT node, which otherwise touches only capacitors. With it
* floating the matrix is singular, and a bandgap that never starts kept the
* pseudo-transient operating point busy for tens of minutes at ss_hot.
Rcore core_out 0 100Meg

* carry parameters into the control block
Vtramp tramp_node 0 {tramp}
Rtramp tramp_node 0 1Meg
Voffset offset_node 0 {bg_offset}
Roffset offset_node 0 1Meg

.control
* amplifier offset, for the start-up case with the pair mismatched
op
let offset = v(offset_node)
* The models carry each corner's threshold shift in delvto, so the offset is added to it.
if offset ne 0
  let shifted = @m.xbg.xbody.xmia.msky130_fd_pr__pfet_01v8[delvto] + offset
  alter @m.xbg.xbody.xmia.msky130_fd_pr__pfet_01v8[delvto] = $&shifted
end

* final value: operating point with VIN at vdd
op
echo "vref_v = $&v(vref)"
echo "vbp_v = $&v(vbp)"
echo "vrc_v = $&v(xcore.vrc)"
set vref_op = $&v(vref)
let tstop = v(tramp_node) + 100u
set tstop = $&tstop

let supply_dc = v(vsup)
let ramp = v(tramp_node)
alter @vsup[pwl] = [ 0 0 $&ramp $&supply_dc ]
* Step limit 100 ns, or 1/2000 of a slower ramp: at 100 ns a 1 ms ramp took 11,000 forced
* steps and at ff, 70 C and 1.62 V did not finish in 30 minutes. The start-up's own edges
* are still followed by the truncation-error control.
let tmax = max(100n, ramp/2000)
set tmax = $&tmax
tran 20n $tstop 0 $tmax
let vref_final = v(vref)*0 + $vref_op
meas tran vref_peak max v(vref)
echo "vref_peak_v = $&vref_peak"
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bgstart.txt v(vref) vref_final
.endc
.end
