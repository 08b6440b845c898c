Chotra bandgap amplifier loop by Tian's injection

* The loop is cut between the amplifier output (AMP) and the gate line of the second
* stage (GATE), which chotra_bandgap joins and its body brings out as two ports.

.include ip/bandgap.spice
.include ip/core.spice

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k

Xbg vin 0 en vref vbp xdrv xload chotra_bandgap_body

* probe
Vprobe xload xdrv dc 0 ac 1
Iprobe 0 xload dc 0 ac 0

* the core as the real load of VREF and VBP, its loop closed at VREF as in regulation
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k
Xcore vin 0 vbp ncen vref vref core_gate core_out chotra_core
Cgate core_gate 0 1p
Ccore core_out 0 200p

.control
op
echo "vref_v = $&v(vref)"
echo "vbp_v = $&v(vbp)"
echo "vrc_v = $&v(xcore.vrc)"

set wr_singlescale
set wr_vecnames
option numdgt=10

ac dec 20 1 1e9
let v_vinj = v(xload)
let i_vinj = i(Vprobe)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 1 1e9
let v_vinj = ac1.v_vinj
let i_vinj = ac1.i_vinj
let v_iinj = v(xload)
let i_iinj = i(Vprobe)
wrdata loop_bg.txt v_vinj i_vinj v_iinj i_iinj
.endc
.end
