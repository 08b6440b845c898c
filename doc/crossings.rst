Range crossings
===============

The lock holds four corners: tt at 1.8 V and 27 C, ss at 0 C and at 70 C on
1.62 V, and ff at 70 C on 1.98 V. The specification's ranges also allow the
crossings below, which `make crossings` runs with each block's shortest bench
(bgstart for the bandgap, dcreg, psrr, loop and linestep for the regulator) and
the rows of signoff/chotra.toml. It was run once on 2026-12-24, with the drawn
core extracted and the bandgap and output stage on the schematic, without
mismatch samples; benches/records.toml defines the corners.

===============  =======  ====  =======  ===============
Crossing         Process  Temp  Supply   Resistors, MIM
===============  =======  ====  =======  ===============
ff_hot_low       ff       70 C  1.62 V   high
fs_hot_low       fs       70 C  1.62 V   high
sf_hot_low       sf       70 C  1.62 V   high
sf_cold_low      sf       0 C   1.62 V   typical
fs_cold_low      fs       0 C   1.62 V   typical
ss_hot_high      ss       70 C  1.98 V   low
ff_cold_high     ff       0 C   1.98 V   typical
===============  =======  ====  =======  ===============

The dcreg rows sweep the supply over 1.62, 1.8 and 1.98 V themselves, so their
figures cover all three supplies at the crossing's process and temperature. Two
figures in a cell are at 0.1 mA and 5 mA.

Regulator
---------

============  ===============  ==========  ==========  ==========  ===========  ============
Crossing      VOUT (V)         PSRR 1 kHz  100 kHz     1 MHz (s)   Phase marg.  Line square
============  ===============  ==========  ==========  ==========  ===========  ============
limit         1.152 to 1.248   ≥ 40 dB     ≥ 20 dB     ≥ 30 dB     ≥ 45°        ≤ 20 mV pp
ff_hot_low    1.1943 to 1.1955  81.0, 72.9  34.3, 36.5  15.9, 19.9  64.9, 63.0   12.9, **20.1**
fs_hot_low    1.1962 to 1.1974  74.4, 75.2  33.2, 35.8  14.7, 19.2  63.5, 61.0   15.0, 18.1
sf_hot_low    1.1927 to 1.1938  64.0, 55.1  33.9, 36.9  15.4, 20.1  63.2, 60.7   13.7, 18.3
sf_cold_low   1.1991 to 1.2004  54.4, 47.5  38.8, 44.1  19.4, 23.7  61.9, 62.4   10.2, **20.1**
fs_cold_low   1.2027 to 1.2039  62.2, 57.2  36.6, 38.8  17.4, 21.0  61.7, 60.6   12.8, 14.9
ss_hot_high   1.1952 to 1.1963  63.4, 60.6  36.9, 37.4  16.7, 18.9  48.7, 49.2   14.6, 19.8
ff_cold_high  1.2010 to 1.2022  63.2, 62.1  36.7, 36.6  17.5, 18.9  63.4, 59.1   12.8, 15.3
============  ===============  ==========  ==========  ==========  ===========  ============

The phase margin is the lower of the outer and inner loops. PSRR at 1 MHz is a
stretch row, missed here as at the locked corners (signoff/pending).

Bandgap
-------

============  ===============  ===================  ==============
Crossing      Start-up (us)    With ±1 mV offset    VREF peak (V)
============  ===============  ===================  ==============
limit         ≤ 40             ≤ 40                 ≤ 0.63
ff_hot_low    31.3             31.8                 0.619
fs_hot_low    36.3             36.9                 0.611
sf_hot_low    32.1             32.3                 0.615
sf_cold_low   29.5             29.3                 0.604
fs_cold_low   27.3             27.6                 0.606
ss_hot_high   16.3             16.3                 0.614
ff_cold_high  14.2             14.3                 0.606
============  ===============  ===================  ==============

Start-up times are the longer of the 10 us and 1 ms ramps (the 1 ms ramp settles
before it ends, 0 us, at every crossing); the peak is the higher of the two
ramps without offset, as the row judges it. With the offset at −1 mV and the 1 ms
ramp VREF peaked at 0.632 V at ff_hot_low, 4.1 % above its own 0.607 V; the row
does not judge the offset runs.

Findings
--------

Every block works at every crossing, and every locked row but one is met there.
The line square wave at 5 mA reaches 20.1 mV pp at ff_hot_low and at
sf_cold_low, against 20, while the four locked corners give at most 17.4 mV. The
feedforward that sets it was tried at seven values, three on the schematic and
four on the extraction (failure notes, "Line square wave at ss_cold"); the fast
low-supply crossing wants more lift and ff_hot at 1.98 V less, so the miss is
listed in signoff/pending (crossing_vin_square) rather than kept as a row. The
lowest phase margin, 48.7° at ss_hot_high, and the longest bandgap start-up,
36.9 us at fs_hot_low, are met with less margin than at the locked corners.

Line square wave after the noise work
-------------------------------------

With the quieter bandgap and core (pair tails 12.5 uA, Cc 6 pF, feedforward
2 pF) only the linestep bench was run again at the seven crossings, on
2026-12-25 (``signoff sim benches/records.toml linestep``, core extracted, no
mismatch). At 0.1 mA every crossing stays within 10.7 to 15.0 mV pp. At 5 mA
ff_hot_low gives 21.3 mV, sf_cold_low 21.2 mV, fs_hot_low 20.0 mV and
sf_hot_low 19.8 mV, against 20, and the other three 13.9 to 16.6 mV. The four
locked corners give at most 18.9 mV (ss_hot, 5 mA). The other benches of the
crossings were not run again.
