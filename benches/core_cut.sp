Chotra core_cut: the core's own cancellation of VREF at GATE

* A 1 V AC source in series with VREF stands for the bandgap's noise. GATE's
* response to it at 10 kHz with NCEN low, over the same with NCEN high, is the
* cut that the core alone gives, with the real output stage closing the loop.
.include ip/chotra.spice
.param iload=1e-4

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vncen ncen_src 0 {vdd}
Rncen ncen_src ncen 1k

Xbg vin 0 en vref_bg vbp chotra_bandgap
Vinj vref vref_bg dc 0 ac 1
Xcore vin 0 vbp ncen vref vfb gate vout chotra_core
Xout vin 0 en gate vout vfb chotra_output
Cload vout 0 200p
Iload vout 0 {iload}

.control
save v(gate) v(vout) v(vref) v(xcore.vrc)
op
echo "vref_v = $&v(vref)"
echo "vrc_v = $&v(xcore.vrc)"
echo "vout_v = $&v(vout)"
ac lin 1 10k 10k
let gate_on = mag(v(gate))
alter Vncen dc = 0
op
echo "vout_off_v = $&v(vout)"
ac lin 1 10k 10k
let gate_off = mag(v(gate))
let on_db = db(ac1.gate_on)
let off_db = db(gate_off)
let cut = off_db - on_db
echo "gate_on_db = $&on_db"
echo "gate_off_db = $&off_db"
echo "core_cut_db = $&cut"
.endc
.end
