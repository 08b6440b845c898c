VBP capacitor and noise
=======================

VBP biases both pairs' tails and the summer's folding sources. Its only filter is
the 2 pF capacitor to VIN (XCbp, with the diode's 30 kohm about 0.3 us), because
a slow filter would stop the NCEN-off start-up (design review R3). The tails carry
VBP's noise as common mode, so it should not reach GATE. `make vbp-noise` runs the
noise bench at tt on a copy without XCbp and on the project as it is (run on
2026-12-24; drawn core extracted, bandgap and output on the schematic).

==========  ============  =========================  ===================
VBP cap     Load          Cut at 10 kHz (nc_cut)     Noise 100 Hz-100 kHz
==========  ============  =========================  ===================
2 pF        0.1 mA        30.23 dB                   89.31 uVrms
none        0.1 mA        30.23 dB                   89.30 uVrms
2 pF        5 mA          30.28 dB                   89.76 uVrms
none        5 mA          30.30 dB                   89.29 uVrms
==========  ============  =========================  ===================

The capacitor changes the cut by less than 0.03 dB and the output noise by less
than 0.5 uVrms, so VBP's noise does not reach VOUT through either path, and the
capacitor is kept only for VBP's response to a step on VIN.
