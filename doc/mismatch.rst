Mismatch over 300 samples
=========================

The locked mismatch rows run 30 fixed-seed samples, which cannot show a 3 sigma
tail. `make mismatch` runs dcreg and noise over 300 samples at tt with the
drawn core extracted and the bandgap and output stage on the schematic (run on
2026-12-24 with `make mismatch`; the noise half at 0.1 mA only, where the
30-sample run had its lowest cut, to keep the run under an hour on 8 cores).
The dcreg half ran on the core drawn with the earlier 1.2 pF VIN-to-FA
feedforward, which takes no part in an operating point; the noise half ran on the
core as it is, with 1.6 pF.

VOUT
----

Every sample takes VOUT over the whole load ramp, 0.1 to 5 mA, at 1.62 V and at
1.98 V (dcreg, rows vout_min_mc and vout_max_mc).

===========  =======  ==========  ========  =========================
Figure       Samples  Mean        Sigma     Worst sample
===========  =======  ==========  ========  =========================
VOUT lowest  600      1.20029 V   7.65 mV   1.17883 V (1.98 V, no. 238)
VOUT highest 600      1.20099 V   7.65 mV   1.21957 V (1.62 V, no. 225)
===========  =======  ==========  ========  =========================

Three sigma is 23 mV (1.9 %), inside the ±48 mV that the specification allows
with 25 mV left for the systematic error. Most of it comes from VREF, whose
sigma is 3.3 mV (0.55 %), so the bandgap's random share is 1.6 % at 3 sigma
against the 1.4 % budget. The worst of 300 samples is 21.2 mV from 1.2 V.

Reference-noise cut
-------------------

Every sample runs the noise bench at 0.1 mA with NCEN on and off (noise, row
nc_cut_mc); the cut is the bandgap's contribution to VOUT at 10 kHz with
NCEN off over NCEN on.

==========  =======  ========  =======  ============================
Figure      Samples  Mean      Sigma    Worst sample
==========  =======  ========  =======  ============================
cut_db      300      29.59 dB  1.10 dB  24.22 dB (0.1 mA, no. 34)
==========  =======  ========  =======  ============================

The sample without mismatch gives 30.23 dB. The tail is long on the low side:
the worst sample lies 4.9 sigma below the mean, since the cut falls steeply
once DU2's transconductance no longer matches DU1's share of the bandgap
noise. It is still 9.2 dB above the specification's 15 dB.

The lowest 30-sample figure of the sign-off run (26.9 dB) lies inside this
spread. The 5 mA load was not run over 300 samples; the sign-off run's 30
samples hold it.
