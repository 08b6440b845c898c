Chotra datasheet
================

Chotra is a capacitor-less 1.2 V linear regulator for SKY130. It supplies the
analog front end of a wearable ECG and bioimpedance chip from the 1.62 to 1.98 V
rail that it shares with the digital core, at 0.1 to 5 mA. Its distinctive
feature is self-compensation of the reference's noise: at 10 kHz the bandgap's
noise reaches VOUT about 30 dB weaker than in the same regulator with the
compensation off. VOUT is not trimmed.

Operation
---------

The regulator has three blocks. A Banba bandgap gives VREF near 0.6 V and the
bias line VBP. The core (DU1, DU2, an RC filter and a summer) drives the pass
gate. The output stage holds the 180 um pass PMOS and a divider of gain 2.

DU1 and DU2 are two instances of one cell, a PMOS pair with grounded-gate
cascodes and an NMOS mirror, run at equal tail current. DU1 compares VREF with
VFB = VOUT/2 and closes the loop. DU2 compares VREF with VRC, a copy of VREF
taken through 16 Mohm of res_xhigh_po against 30 pF of MIM (corner about
330 Hz). The folded-cascode summer subtracts DU2's output current from DU1's,
so the pass gate receives gm·(VRC − VFB).

At DC the capacitor carries no current, VRC equals VREF, and DU1 alone sets
VOUT = 2·VREF. Above the RC corner VRC no longer follows the noise on VREF, so
that noise reaches both pairs at the same input and their currents cancel in the
summer. What is left of the bandgap's noise at VOUT is roughly its noise scaled
by the magnitude of the filter's response H_RC(f), plus the gm mismatch of the
two pairs. Below the corner the copy follows VREF and the compensation does
nothing.

With NCEN low DU2's tail is off and Chotra is a plain regulator whose output
follows VREF at every frequency. NCEN is a static pin. It is meant to be set at
power-up, because changing it while the regulator runs glitches VOUT (see
"NCEN toggle").

Ports
-----

The ports are those of subcircuit ``chotra`` in ip/chotra.spice, in this order.

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 54

   * - Port
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - input rail, shared with the digital core
   * - GND
     - supply
     - 0 V
     - ground and substrate
   * - EN
     - input, static
     - CMOS at VIN
     - high enables the regulator. Low turns every bias off, holds the pass
       gate at VIN and discharges VOUT.
   * - NCEN
     - input, static
     - CMOS at VIN
     - high enables the compensation (DU2's tail)
   * - VOUT
     - output
     - 1.2 V, 0.1 to 5 mA
     - regulated output

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - VIN
     - 1.62 to 1.98 V. Below 1.62 V VOUT is not held. On a slow VIN ramp with
       NCEN off, and when VIN falls below its range and returns, VOUT can follow
       VIN above 1.26 V, and VREF can overshoot on the return.
   * - Load current
     - 0.1 to 5 mA
   * - Load capacitance
     - 200 pF (the front end's decoupling, on every testbench)
   * - Temperature
     - 0 to 70 C
   * - EN, NCEN
     - static, at GND or VIN

Sign-off judges every row at four corners. Rows that name VIN also run 1.62,
1.8 and 1.98 V at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The remaining crossings of the ranges (for example ff at 70 C on 1.62 V) are
recorded in doc/crossings.rst.

Results
-------

Every figure in the table comes from the whole sign-off run of 2026-12-25 at
revision 81c2eee, run by ``.ci/run`` in a fresh clone with an empty HOME. It
ended in SIGNOFF PASS, with every binding and project row met, the output-noise
stretch row met, PSRR at 1 MHz (the other stretch row) missed and all three
planted faults caught. The Source column names the netlist of each row:

- E: core extracted (Magic, with parasitic capacitance), bandgap and output on
  the schematic with estimated wire loads. No row was run with every block
  extracted.
- B: core extracted and bandgap on the schematic, on a testbench that holds the
  bandgap and the core only.
- M: the Verilog-A model, fitted at each corner to the core extraction with the
  bandgap and output on the schematic (see "Model").

Typical is tt at 1.8 V and 27 C. Two typical figures are at 0.1 mA and 5 mA,
or at the 10 us and 1 ms VIN ramps for the bandgap rows. Worst is the lowest
margin over the four corners and every load, supply and ramp that the row
names. Margin is the worst figure's distance from the limit in the row's unit,
and it is negative where the row is missed. The mismatch rows run 30 fixed-seed
samples at tt, and their typical column gives the spread of all samples. NCEN
is on unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 11 17 11 15 9 6 7

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Where
     - Margin
     - Source
     - Status
   * - vout_min: VOUT, lowest over load 0.1 to 5 mA
     - ≥ 1.152 V
     - 1.1988 V (lowest of 1.62, 1.8, 1.98 V)
     - 1.1975 V
     - ff_hot, 1.62 V
     - 45.5 mV
     - E
     - met
   * - vout_max: VOUT, highest over load
     - ≤ 1.248 V
     - 1.1996 V (highest of 1.62, 1.8, 1.98 V)
     - 1.2003 V
     - ss_hot, 1.62 V
     - 47.7 mV
     - E
     - met
   * - vout_min_mc: VOUT lowest, mismatch
     - ≥ 1.152 V
     - 1.1881 to 1.2092 V
     - 1.1881 V
     - tt, 1.62 V, sample 18
     - 36.1 mV
     - E
     - met
   * - vout_max_mc: VOUT highest, mismatch
     - ≤ 1.248 V
     - 1.1887 to 1.2101 V
     - 1.2101 V
     - tt, 1.62 V, sample 25
     - 37.9 mV
     - E
     - met
   * - nc_cut: bandgap noise at VOUT at 10 kHz, NCEN off over NCEN on
     - ≥ 15 dB
     - 30.09, 30.20 dB
     - 27.54 dB
     - ff_hot, 0.1 mA
     - 12.54 dB
     - E
     - met
   * - nc_cut_mc: the same, mismatch
     - ≥ 15 dB
     - 26.47 to 30.51 dB
     - 26.47 dB
     - tt, 0.1 mA, sample 6
     - 11.47 dB
     - E
     - met
   * - noise_uvrms: output noise 100 Hz to 100 kHz (stretch)
     - ≤ 60 uVrms
     - 53.45, 53.46 uVrms
     - 56.14 uVrms
     - ss_hot, 5 mA
     - 3.86 uVrms
     - E
     - met
   * - psrr_1k: PSRR at 1 kHz
     - ≥ 40 dB
     - 68.81, 62.80 dB
     - 54.89 dB
     - ss_cold, 5 mA
     - 14.89 dB
     - E
     - met
   * - psrr_100k: PSRR at 100 kHz
     - ≥ 20 dB
     - 34.49, 34.98 dB
     - 31.92 dB
     - ss_hot, 0.1 mA
     - 11.92 dB
     - E
     - met
   * - psrr_1m: PSRR at 1 MHz (stretch)
     - ≥ 30 dB
     - 15.66, 17.56 dB
     - 14.27 dB
     - ss_hot, 0.1 mA
     - −15.73 dB
     - E
     - missed
   * - vin_square: VOUT under a 50 mV pp, 1 MHz square on VIN through
       1 ohm, 1 ns edges
     - ≤ 20 mV pp
     - 14.50, 14.84 mV
     - 18.94 mV
     - ss_hot, 5 mA
     - 1.06 mV
     - E
     - met
   * - load_dip: VOUT dip, load step 0.5 to 3 mA in 1 us
     - ≤ 150 mV
     - 12.33 mV
     - 15.96 mV
     - ss_hot
     - 134.0 mV
     - E
     - met
   * - loop_pm: phase margin, outer and inner loop
     - ≥ 45°
     - 64.4° and 77.8° (0.1 mA), 82.3° and 55.3° (5 mA)
     - 55.3°
     - tt, 5 mA, inner
     - 10.3°
     - E
     - met
   * - bg_pm: bandgap amplifier phase margin
     - ≥ 45°
     - 58.5°
     - 58.5°
     - tt
     - 13.5°
     - B
     - met
   * - settle_on: VOUT within 1 % after a 10 us VIN ramp
     - ≤ 4 ms
     - 2.350, 2.378 ms
     - 3.070 ms
     - ss_hot, 5 mA
     - 0.930 ms
     - E
     - met
   * - settle_off: the same, NCEN off
     - ≤ 50 us
     - 33.06, 33.07 us
     - 45.73 us
     - ss_hot, 0.1 mA
     - 4.27 us
     - E
     - met
   * - bg_start: VREF within 1 % after the VIN ramp ends
     - ≤ 40 us
     - 22.61, 0 us
     - 35.35 us
     - ss_hot, 10 us ramp
     - 4.65 us
     - E
     - met
   * - function_tt: VOUT at the end of a power-up, tt
     - 1.152 to 1.248 V
     - 1.1989, 1.1984 V
     - 1.1984 V
     - tt, 5 mA
     - 46.4 mV
     - E
     - met
   * - function: the same at every corner
     - 1.152 to 1.248 V
     - 1.1989, 1.1984 V
     - 1.1973 V
     - ff_hot, 5 mA
     - 45.3 mV
     - E
     - met
   * - iq: quiescent current at 0.1 mA, load excluded (tt only)
     - ≤ 120 uA
     - 107.3 uA
     - 107.3 uA
     - tt
     - 12.7 uA
     - E
     - met
   * - model_err: model against transistors, bandgap noise gain at
       10 kHz, NCEN on and off
     - ≤ 2 dB
     - 0.03 dB
     - 0.15 dB
     - ss_hot
     - 1.85 dB
     - M
     - met
   * - bg_start_offset: bg_start with the bandgap amplifier's offset
       forced to ±1 mV (project)
     - ≤ 40 us
     - 22.45 us (−1 mV), 22.78 us (+1 mV), 10 us ramp
     - 35.58 us
     - ss_hot, +1 mV, 10 us ramp
     - 4.42 us
     - E
     - met
   * - startup_peak: highest VOUT during a 10 us VIN ramp from 0 V
       (project)
     - ≤ 1.26 V
     - 1.1989, 1.1985 V
     - 1.1995 V
     - ss_hot, 0.1 mA
     - 60.5 mV
     - E
     - met
   * - startup_off_peak: highest VOUT during a 10 us VIN ramp from 0 V,
       NCEN off (project)
     - ≤ 1.26 V
     - 1.1975, 1.1967 V
     - 1.2013 V
     - ff_hot, 5 mA
     - 58.7 mV
     - E
     - met
   * - enable_peak: highest VOUT after EN rises, NCEN on and off (project)
     - ≤ 1.26 V
     - 1.1995 V (highest of four)
     - 1.2042 V
     - ff_hot, 0.1 mA
     - 55.8 mV
     - E
     - met
   * - enable_settle_on: VOUT within 1 % after EN rises (project)
     - ≤ 4 ms
     - 2.323, 2.324 ms
     - 3.029 ms
     - ss_cold, 5 mA
     - 0.971 ms
     - E
     - met
   * - enable_settle_off: the same, NCEN off (project)
     - ≤ 50 us
     - 25.28, 25.02 us
     - 37.48 us
     - ss_hot, 0.1 mA
     - 12.52 us
     - E
     - met
   * - bg_start_peak: highest VREF during the VIN ramp (project)
     - ≤ 0.63 V
     - 0.5986, 0.6013 V
     - 0.6104 V
     - ff_hot, 1 ms ramp
     - 19.6 mV
     - E
     - met
   * - model_cut: the model's own cut at 10 kHz, 0.1 mA (project)
     - ≥ 15 dB
     - 30.05 dB
     - 27.44 dB
     - ff_hot
     - 12.44 dB
     - M
     - met
   * - model_psrr: model against transistors, PSRR from 1 Hz to 10 MHz,
       0.1 mA (project)
     - ≤ 3 dB
     - 0.59 dB
     - 0.89 dB
     - ss_hot
     - 2.11 dB
     - M
     - met
   * - model_gain: model against transistors, noise gain from 1 Hz to
       1 MHz where the transistors' is above -30 dB, NCEN on and off
       (project)
     - ≤ 3 dB
     - 0.87 dB
     - 1.34 dB
     - ss_hot
     - 1.66 dB
     - M
     - met
   * - model_gain_floor: the same below -30 dB, as a share of the
       transistors' NCEN-off gain (project)
     - ≤ 0.03
     - 0.0009
     - 0.0025
     - ff_hot
     - 0.0275
     - M
     - met

A bandgap start-up of 0 us means that VREF was already inside its 1 % window
when the 1 ms ramp ended. The two stretch rows are printed and gate nothing.
The outer loop crosses 0 dB at 1.21 MHz (0.1 mA) and 1.27 MHz (5 mA) at tt and
at 0.98 MHz at ss_hot, where its gain at 100 kHz is 19.8 dB (5 mA).

The drawn core also has a row of its own, run on its extraction alone by
``signoff run signoff/core.toml`` on 2026-12-25 at revision 896678f, whose core
is that of 81c2eee (SIGNOFF PASS, with DRC and LVS clean on all four drawn
cells): GATE's response to VREF at 10 kHz with NCEN off over NCEN on is 29.7 dB
at tt and 27.2 dB at ff_hot (0.1 mA), against at least 20 dB. Over
300 mismatch samples at tt, with the earlier 1:8 bandgap and core, the cut had a
mean of 29.59 dB, a sigma of 1.10 dB and a worst sample of 24.22 dB at 0.1 mA
(``make mismatch``, recorded in doc/mismatch.rst); it was not run again on the
quieter circuit.

From bipolar microfarads to SKY130
----------------------------------

The technique is the integrating form of "Self-compensation of reference noise
in continuous voltage regulators" (Fig. 2a). There, the noise cancels because
the input transistors of the regulating element have equal h11, and the
correcting capacitor C1 runs from 500 pF to 100 uF in the simulations of
Fig. 3. With C1 = 4.5 uF (Fig. 4) the output noise
is 1.66 times below the reference's at 100 Hz and 76.6 times below at 10 kHz.

Chotra makes two changes. First, the match is the gm of two identical PMOS pairs
at equal tail current, drawn side by side and mirrored in one common-centroid
row each. The two pairs put the same noise on VOUT (103.8 and 103.5 nV/rtHz at
10 kHz, in the budget below). The mismatch rows show how well the match holds,
with the cut at 26.1 dB or more over 30 samples. Second, the filter is on the
chip, 16 Mohm of res_xhigh_po against 30 pF of MIM, which puts the corner near
330 Hz instead of a few hertz.

The cost in cut is that the compensation acts only above the RC corner. The
table gives the bandgap's noise at VOUT from signoff sim noise, tt, 2026-12-24
(core extracted, bandgap and output on the schematic, see "Noise budget").

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Frequency
     - NCEN off
     - NCEN on
     - Cut
     - Ratio
   * - 100 Hz
     - 5267 nV/rtHz
     - 4997 nV/rtHz
     - 0.46 dB
     - 1.05
   * - 330 Hz
     - 3143 nV/rtHz
     - 2157 nV/rtHz
     - 3.27 dB
     - 1.46
   * - 1 kHz
     - 2150 nV/rtHz
     - 642 nV/rtHz
     - 10.5 dB
     - 3.35
   * - 10 kHz
     - 1506 nV/rtHz
     - 46.4 nV/rtHz
     - 30.2 dB
     - 32.5
   * - 100 kHz
     - 1365 nV/rtHz
     - 16.7 nV/rtHz
     - 38.2 dB
     - 81.5

The table is at 0.1 mA, and the 5 mA figures differ by less than 0.5 dB.
Integrated at 0.1 mA, the bandgap gives 59.6 uVrms from 100 to 330 Hz with NCEN
off and still 50.4 uVrms with NCEN on, while from 330 Hz to 100 kHz it falls
from 481.6 uVrms to 36.2 uVrms. From 100 to 330 Hz the bandgap alone gives 87 %
of the output noise power with NCEN on, and this is why the output noise misses
its 60 uVrms stretch figure.

The cost in area is the filter. The drawn chotra_rcfilter cell measures
175.4 × 124.3 um (21,800 um²), 42 % of the core's 52,100 um², and its 30 MIM
units take 14,800 um² of it, while the 22 resistor segments take a strip of
about 20 × 103 um. The corner scales as 1/RC, so moving it a decade lower, to
33 Hz, would need about ten times the filter (some 0.2 mm², four times the
present core), and the paper's microfarads are far out of reach on the chip.
The areas are those of build/gds/chotra_rcfilter.gds and chotra_core.gds at
revision be1d58d, measured with klayout.db and reported by the core's sign-off
run.

The res_xhigh_po resistor in ngspice
------------------------------------

The body of res_xhigh_po makes no thermal noise in ngspice, so .noise leaves
the filter's 16 Mohm out. The noise bench adds it by hand: a current source is
placed across the resistor (between VREF and VRC), an ac run gives VOUT per
ampere of it, and measure/noise.py multiplies that transfer by the resistor's
noise current, sqrt(4kT/R) with R = 16 Mohm at the corner's temperature, and
adds the power to ngspice's output spectrum before it integrates the band. At
VOUT the term is 32.1 nV/rtHz at 10 kHz at tt and 38.5 to 38.6 nV/rtHz at
ff_hot, and 20.4 uVrms of the 89.3 uVrms in the band at tt (5 % of the noise
power). Note that the hand term keeps R at 16 Mohm at every corner. The noise
current goes as 1/sqrt(R), so the low-resistance corner, 15 % below nominal,
would raise it by about 8 %.

ngspice also drops the resistor's temperature coefficient (about
−2.5e-3/K), so the simulated RC corner does not move with temperature. The
following figures are estimated by hand and were not simulated. At ff_hot the
kit's low sheet resistance (15 % below nominal) and low MIM capacitance (about
11 % below) give a corner near 440 Hz in simulation. On silicon the resistor is
about 11 % lower again at 70 C than at 27 C, which puts the corner near 490 Hz. The cut at 10 kHz goes roughly as
20·log10(10 kHz / f_corner) (29.6 dB for 332 Hz, against 30.2 dB measured at
tt), so the ff_hot cut of 27.7 dB would lose about 1 dB, to roughly 26.7 dB,
and the band in which the bandgap's noise passes widens by the same 12 %. At
0 C the resistor is about 7 % higher, so the NCEN-on start-up, which takes
about 4.6 RC time constants, would lengthen at ss_cold from 3.02 ms to roughly
3.2 ms against its 4 ms.

Noise budget
------------

The budget splits the NCEN-on output noise of the noise bench by block. It
comes from ``make budget`` on 2026-12-25, which runs
``signoff sim signoff/chotra.toml noise --corner tt --samples 0`` (core
extracted, bandgap and output on the schematic) and splits each run folder with
measure/budget.py::

   python3 -m measure.budget --noise noise_on.txt --rc-ac rc_transfer.txt \
       --rc-ohms 16e6 --temp-c 27 --netlist cells.spice --subckt chotra_core \
       --block bandgap=xdut.xbg --block du1=xdut.xcore:xdu1_ \
       --block du2=xdut.xcore:xdu2_ --block summer=xdut.xcore:xsum_ \
       --block output=xdut.xout

Extraction renumbers the core's devices (X0, X1 ...) but keeps the names of
its inner nets, so a device of the extracted core is counted in DU1, DU2 or
the summer when one of its terminals is on a net whose name starts with
xdu1\_, xdu2\_ or xsum\_. No device touches two such nets. The devices on none
of them (the filter's contact resistances and a few summer bias resistors
between unnamed nets), with the testbench's source resistors, are listed as
other.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Block
     - 0.1 mA, nV/rtHz at 10 kHz
     - 0.1 mA, uVrms 100 Hz to 100 kHz
     - 5 mA, nV/rtHz at 10 kHz
     - 5 mA, uVrms 100 Hz to 100 kHz
   * - bandgap (xdut.xbg)
     - 21.3
     - 23.1
     - 21.0
     - 23.1
   * - DU1 (xdut.xcore, nets xdu1\_)
     - 70.8
     - 20.5
     - 70.7
     - 20.5
   * - DU2 (xdut.xcore, nets xdu2\_)
     - 70.5
     - 20.4
     - 70.6
     - 20.4
   * - summer (xdut.xcore, nets xsum\_)
     - 101.7
     - 29.6
     - 101.7
     - 29.5
   * - output stage (xdut.xout)
     - 44.6
     - 14.1
     - 44.6
     - 14.1
   * - RC resistor (by hand)
     - 32.1
     - 20.4
     - 32.1
     - 20.4
   * - other
     - 0.7
     - 0.6
     - 0.6
     - 0.6
   * - total
     - 154.3
     - 53.5
     - 154.2
     - 53.5

The contributions add in power. The summer leads with 31 % of the power in the
band, then the bandgap (19 %), DU1 and DU2 (15 % each), the RC resistor (15 %)
and the output stage, mostly its divider (7 %). Against the plan's budget the
bandgap (23.1 against 30 uVrms) and the output stage are inside their lines, and
the summer (29.6 against 22) and the pairs (20.5 against 18) are not. Their
channel noise leads, and it reaches VOUT divided by the pairs' gm, so only more
tail current would lower it, at about one over the current (failure notes,
"Noise targets with the sizes in use"). The bandgap's share fell from 62.1 uVrms
with the 1:8 bandgap, because the 1:48 emitter ratio and Q1's fourfold current
lower both Q1's flicker noise and the PTAT gain that multiplies it.

Open items and missed stretch rows
----------------------------------

These are the items of signoff/pending, each with its figure from the whole
sign-off run of 2026-12-25 or from the run that the item names.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Item
     - Figure
     - Cause
   * - psrr_1m (stretch)
     - 14.27 dB at ss_hot, 0.1 mA (14.27 to 19.28 over the corners, 15.66 at
       tt), against 30
     - GATE runs ahead of VIN at 1 MHz (1.08 with a lead of 9 degrees at
       ss_hot) because of the VIN-to-FA feedforward that the line square wave
       needs. Cutting the feedforward to 0.4 pF gave 24 to 26.5 dB but a square
       wave of 25 to 31 mV, and neither a GATE capacitor to VIN nor one to
       ground could stand in for it (failure notes, "PSRR at 1 MHz against the
       line square wave").
   * - crossing_vin_square
     - 21.3 mV pp at 5 mA at ff, 70 C, 1.62 V and 21.2 mV pp at sf, 0 C,
       1.62 V, against 20 (linestep at the seven crossings)
     - No single feedforward value holds both this fast low-supply crossing,
       which wants more lift, and ff_hot at 1.98 V, which wants less. The four
       locked corners are met (18.9 mV at worst).
   * - op_fallback
     - every operating point of the whole regulator
     - The whole regulator defeats gmin and source stepping although each
       block converges alone, so ngspice's pseudo-transient fallback finds
       every operating point (failure notes, "Operating point by stepping").
       Where it stops, VRC sits up to 0.35 mV below VREF at tt.

Model
-----

model/chotra.va is a Verilog-A model of the small-signal regulator, compiled by
OpenVAF. It holds the reference with its ripple from VIN, the bias line VBP with
its own ripple, the bandgap's noise on both, the RC copy with the resistor's
thermal noise, DU1 and DU2 as transconductances with the couplings of their gates
to VREF, VIN and VBP (each pair's common source follows its inputs and its tail),
the folding nodes with their sinks, the NMOS cascodes and their gate line, the
PMOS mirror with its lag, GATE with its damping network, the pass device (gm,
gds, Cgs, Cgd), Cc, the VIN feedforward into FA, the divider with its capacitor
and the 200 pF load. The amplifier's own noise is one current into FA. NCEN is a
model parameter that sets DU2's gm, and its tail's share of VBP, to zero. The
model is small-signal only, so it says nothing about start-up, slewing or large
steps.

The bandgap reaches the core through two nets, VREF and VBP, and the model gives
each its ripple and its noise:

- VREF and VBP minus VIN follow VIN through rational fits of six poles each
  (vector fitting of the measured responses, 1 Hz to 10 MHz), realised as three
  second-order sections.
- The bandgap's loop noise (white and flicker) reaches VREF through a
  second-order low-pass near 100 kHz (the bandgap loop). VBP carries share_k of
  it with a lead at the mirror gate PG's pole (tau_zero, 1.1 to 1.4 us), because
  VBP is copied from the amplifier's output while VREF passes PG. The reference's
  own floor (R3, the VREF mirror) reaches VREF alone, and VBP has noise of its
  own (its diode and sink stack). VBP's node pole (tau_bp, 45 to 61 ns) filters
  both of VBP's parts.
- In the core, VBP moves the NMOS cascodes' gate line by about 2.5 V per volt at
  tt (k_nc_bp, through the bias device's 60 kohm), so FA and FB follow it while
  the cascodes keep their current. What reaches GATE is the current that FA's
  and FB's capacitance (Cc, the feedforward, the cascodes' sources) draws, once
  through the FA cascode and once through the mirror, and the sinks' shared gate
  line and the tails' common mode, also at FA and FB alike. The two sides cancel
  at GATE but for the mirror's lag (36 to 44 ns), so VOUT moves 13 mV per volt
  of VBP at DC and 1.9 V per volt at 1 MHz (tt). Each pair's common source also
  couples VBP into VRC (DU2, about 0.2 pF, NCEN on only) and into DU1's input. A
  transistor run at tt with each of these on its own copy of VBP puts the gate
  line first at 1 MHz (2.0 V per volt at VOUT), the two tails together about 20
  dB lower and the sinks' line 35 dB lower.

So with NCEN on the bandgap noise gain falls to about -35 dB near 50 kHz, where
the VREF path is cancelled, and rises again to about -2 dB at 2 MHz, where VBP's
own noise through the unbalanced mirror sets it.

The bench ``model`` of signoff/chotra.toml fits the model at each corner at
0.1 mA. It wires the three blocks by hand (the core extracted, the bandgap and
the output stage on the schematic) with a series source in VREF and in VFB and a
current into VBP. With NCEN on it drives VIN, VREF, VBP and VFB and injects
current into VRC, FA, FB, GATE, VOUT and DU1's input, one at a time, and with
NCEN off it drives VREF and VBP again. It reads the responses at VIN, VREF,
VBP, VRC, FA, FB, GATE, VOUT and both sides of VFB. These are ports or labelled
nets, so the same bench runs on the extraction. The fit then goes as follows:

1. A linear fit of Kirchhoff's law at every net, over a grid of the mirror's and
   the damping network's lag times, in which each branch driven by the cascodes'
   gate line is split so that the line's gains come out linearly too.
2. A Levenberg-Marquardt fit of the responses themselves, weighted towards the
   nets that the figures read, with VOUT's answers to VIN and to VBP (NCEN on)
   counted three times and VIN's ripple on VRC counted however small it is. The
   first is the PSRR and the second sets the noise gain above 100 kHz. The
   responses have several minima, so the fit runs from three starts and keeps
   the best. The RC filter, the divider and the load keep their linear-fit
   values, because Kirchhoff's law sets them exactly.
3. DU2's gm against DU1's, as VOUT per volt at VRC in the closed regulator,
   because a residual near 0.03 needs the ratio to better than 1 %.
4. GATE's conductance to VIN, to DU1's input behind the loop probe below 10 Hz,
   which is 1 / (1 + T) and the only response that sets the DC loop gain.
5. The two ripples, by vector fitting.
6. A VIN-driven current into FA (g_fa_in), to VOUT's answer to VIN below 10 Hz
   with the model driven by its own ripples.
7. The bandgap's noise: the reference's spectrum first and alone, then the share
   and VBP's own noise from the noise at VBP, VREF minus VBP and VOUT, and the
   amplifier's noise from the rest of the transistors' noise at VOUT.

The low-frequency PSRR is the sum of three paths: twice VREF's ripple (VREF
moves 14 uV per volt of VIN at tt), VBP's ripple (2.7 mV per volt) through the
13 mV per volt from VBP to VOUT, and VIN's own couplings into the folding nodes
and GATE. At tt VOUT moves 364 uV per volt (68.8 dB), most of it through the
last path. With the earlier bandgap and core the three nearly cancelled, at 20
uV per volt (94 dB), and no branch fitted to the other responses set the result
closely enough. The earlier model had no VBP, and its fit left VOUT's answer to
VIN out below about 3 kHz and VIN's ripple on VRC out entirely, because both
move by less than a thousandth of GATE. It gave 59 dB at tt. Step 6 sets the one
branch that only VIN drives to the measured answer.

The bench compares, against the transistors' .noise and responses:

- model_err: the noise gain at 10 kHz, NCEN on and off. The gain is the
  bandgap's noise at VOUT over its noise at VREF, in the transistors' .noise
  and, from the model's own noise sources, in the model's.
- model_psrr: PSRR from 1 Hz to 10 MHz on the sweep's 10 points a decade,
  worst difference in dB.
- model_gain and model_gain_floor: the noise gain from 1 Hz to 1 MHz, NCEN on
  and off. Where the transistors' gain is above -30 dB the difference is taken
  in dB. Below it, where the gain is small against the NCEN-off gain, the
  difference is taken on linear magnitudes as a share of the transistors'
  NCEN-off gain at that frequency.
- model_cut: the model's own cut at 10 kHz.

The bench fails if a simulation fails, if a file is missing or garbled, if the
fit misses the responses by more than 20 dB RMS, or if the Verilog-A model and
the fitted network in Python differ by more than 0.05 dB in VREF's transfer, the
PSRR or the noise gain.

The figures below are from ``signoff sim signoff/chotra.toml model`` at the
four corners on 2026-12-25 (source M, fitted to the core extraction with the
bandgap and output on the schematic). Gains are VOUT per volt of reference
noise at 10 kHz, with PSRR and the outer loop at 0.1 mA and NCEN on.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure, transistors / model
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Noise gain, NCEN on (dB)
     - −24.06 / −24.04
     - −26.26 / −26.14
     - −26.09 / −25.94
     - −21.50 / −21.44
   * - Noise gain, NCEN off (dB)
     - 6.04 / 6.01
     - 6.04 / 6.01
     - 6.04 / 6.01
     - 6.04 / 6.00
   * - err_db, the larger difference (dB)
     - 0.03
     - 0.12
     - 0.15
     - 0.06
   * - Cut (dB)
     - 30.10 / 30.05
     - 32.30 / 32.16
     - 32.13 / 31.95
     - 27.54 / 27.44
   * - psrr_err_db, 1 Hz to 10 MHz (dB), where
     - 0.59, 4 MHz
     - 0.70, 1.3 kHz
     - 0.89, 10 MHz
     - 0.73, 2 MHz
   * - gain_err_db, 1 Hz to 1 MHz (dB), where
     - 0.87, 1 MHz
     - 1.31, 316 kHz
     - 1.34, 251 kHz
     - 0.94, 316 kHz
   * - gain_floor_err, where
     - 0.0009, 50 kHz
     - 0.0019, 79 kHz
     - 0.0014, 79 kHz
     - 0.0025, 79 kHz
   * - PSRR at 1 Hz (dB)
     - 68.8 / 68.8
     - 59.2 / 59.2
     - 62.1 / 62.1
     - 70.4 / 70.4
   * - PSRR at 1 kHz (dB)
     - 68.8 / 69.0
     - 78.5 / 78.0
     - 80.0 / 79.4
     - 70.1 / 70.8
   * - PSRR at 100 kHz (dB)
     - 34.5 / 34.4
     - 32.3 / 32.0
     - 31.9 / 31.7
     - 37.1 / 37.0
   * - PSRR at 1 MHz (dB)
     - 15.7 / 16.0
     - 15.7 / 16.1
     - 14.3 / 14.8
     - 17.0 / 17.0
   * - PSRR at 10 MHz (dB)
     - 24.0 / 23.6
     - 25.7 / 25.2
     - 26.2 / 25.3
     - 24.8 / 24.1
   * - Loop crossover (MHz)
     - 1.214 / 1.320
     - 1.055 / 1.121
     - 0.982 / 1.056
     - 1.365 / 1.430
   * - Phase margin (degrees)
     - 64.3 / 69.0
     - 70.6 / 76.6
     - 66.8 / 72.1
     - 55.6 / 57.1
   * - Fit residual, RMS over the responses (dB)
     - 3.3
     - 3.4
     - 3.4
     - 4.3

Every model row is met at every corner: model_gain with 1.66 dB to spare and
model_psrr with 2.1 dB (limit 3 dB), model_gain_floor at 0.0025 against 0.03,
model_err at 0.15 dB against 2 dB, and the model's own cut at 27.4 dB (limit
15 dB). Between 100 kHz and 1 MHz the model's VOUT per volt of VBP with NCEN on
is within 0.9 dB of the transistors'. The loop's crossover agrees to 9 % and
the phase margin to within 6 degrees, both on the optimistic side. The fit
residual is larger than the errors in the judged figures, because it counts the
folding nodes and the nets of the experiments that hardly move them, such as FB
when DU1's input is driven, and it counts VOUT's answers to VIN and VBP three
times. The fitted parameters are effective values: most sit near their design
values (gm1 103 uS and gm2 108 uS at tt, Cc 5.4 pF, the load 198 pF), but the
sinks' share of VBP and the gate line's gain trade against each other, since
both move FA and FB alike, so they should not be read as device values.

With NCEN off the model's VBP path is less exact. The transistors' VOUT per volt
of VBP at DC changes sign with NCEN (13 mV per volt with it on, about −26 mV
per volt with it off at tt), while the network has one DC path for both states.
The fit follows the NCEN-on state, so with NCEN off the model's VBP path has the
wrong sign below about 10 kHz and is 2.8 to 6.5 dB high between 100 kHz and
1 MHz. The NCEN-off noise gain is set by VREF's path and stays within 0.53 dB
of the transistors' over the band.

The planted DU2 input swap (tests/faults/du2_inputs_swapped.patch) is fitted
like any other netlist, so the model follows the transistors (model_err 0.02 dB,
model_psrr 1.99 dB, model_gain 0.64 dB at tt), but the model's own cut drops to
−5.97 dB against the transistors' −5.95 dB, and the fault fails model_cut. This
run was made by ``signoff sim`` on a patched copy at tt on 2026-12-25, and the
whole sign-off run repeats it at every corner. With the swap no transistor gain
falls below -30 dB, so model_gain_floor has no point to judge and prints 0.

Curves
------

``make curves`` draws these plots with doc/curves.py from the model bench at the
four corners and the transistor benches (signoff sim, 2026-12-25). In the first
four plots each corner's model is the thin line, drawn over the same bench's
transistor responses at that corner as a wide pale line of the same colour, from
1 Hz to 10 MHz.

.. image:: curve_noise_gain.png
   :alt: bandgap noise gain with NCEN on and off, model and transistors at four corners

.. image:: curve_output_noise.png
   :alt: output noise density with NCEN on

.. image:: curve_psrr.png
   :alt: PSRR from VIN to VOUT

.. image:: curve_loop.png
   :alt: outer loop gain and phase

.. image:: curve_startup.png
   :alt: VOUT start-up with NCEN on and off

.. image:: curve_transients.png
   :alt: line square wave at ff_hot and load step at ss_hot

The transistor noise density includes the RC resistor's thermal noise added by
hand, and the model carries it in its own resistor. The start-up and transient
plots are from the benches startup and startup_off (tt and ss_hot), linestep
(ff_hot, 5 mA) and loadstep (ss_hot), the worst corners of their rows.

With NCEN off and the earlier 1:8 bandgap, the start-up at tt was not monotonic.
VOUT slewed to 0.93 V at 15 us, fell back to 0.68 V and then followed twice VREF
to 1.2 V by 25 us. The bandgap's kick let go at 14 us with VREF at 0.43 V, and
the loop, waking with VOUT at zero and GATE near VIN, overshot its momentary
target of 2·VREF (0.77 V) before it caught up. Replaying the recorded VREF and
VBP into the core and output stage gave the same event, and with VREF held at
0.434 V it still peaked at 1.03 V, so the jump is the loop's own overshoot on
waking. The bandgap's sag after its release deepened the dip by about 0.11 V.
With the present bandgap VOUT rises steadily at tt from 17 us to 1.196 V at
28 us and peaks 0.09 % above its final value (startup_off, signoff sim, core
extracted).

NCEN toggle
-----------

NCEN is a static pin, to be set before EN rises. A change while the regulator
runs switches DU2's tail in nanoseconds, and the switching couples into DU2's
inputs and VREF. The bench benches/ncen_toggle.sp (``make ncen-toggle``, at the
four corners and both loads on 2026-12-25 on the netlists of revision 896678f,
source E) measured these excursions, relative to VOUT just before each edge:

- NCEN falling: VOUT dips 81 to 118 mV (ff_hot, 0.1 mA at worst) and is back
  within 1 % in 1.2 us at most. It then sits 3 to 5 mV lower, because DU2's
  offset no longer acts.
- NCEN rising: VOUT dips 33 to 108 mV and then overshoots by 166 to 235 mV
  (ff_hot, 0.1 mA at worst). The rising edge leaves VRC 8 to 11 mV high, which
  only the filter's 16 Mohm can discharge, so VOUT takes 377 to 406 us to return
  within 1 %.

doc/ncen_toggle.rst has every corner and load.

Loads below 0.1 mA
------------------

The minimum load is 0.1 mA. Below it the pass device's transconductance and
with it the loop's bandwidth fall, but VOUT keeps its DC level. The bench
benches/light_load.sp (``make light-load``, four corners on 2026-12-24, source
E) measured VOUT within 1.5 mV of its 0.1 mA value with no load, 1 uA and
10 uA. A step from no load to 0.1 mA in 100 ns dips VOUT by 48 to 59 mV (ss_hot
at worst), about three times the dip of the specified 0.5 to 3 mA step, and
VOUT is back within 1 % in 0.4 us. Removing the load again lifts VOUT by 32 to
40 mV, and VOUT rings at about 0.5 MHz and settles within 1 % in 2.6 us at
worst. doc/light_load.rst has every corner.

Logic
-----

The specification's logic items (a self-checking bench, a reset test in
Icarus, the OpenROAD flow and a logic fault) do not apply to Chotra. EN and
NCEN are static pins, decoded by a few transistor inverters inside the blocks
that use them, and the IP holds no clocked or synthesised logic. The sign-off
configuration records the same reason.

Layout
------

The core (DU1, DU2, the RC filter and the summer) is drawn by klayout.db scripts
in layout/ and measures 302.2 × 191.6 um (0.058 mm²). DU1 and DU2 sit side by
side, mirrored about the line between them, each pair in one common-centroid row
in its own n-well, to the right of the RC filter. The filter's MIM array and
resistor strip take the upper left, and the summer with Cc, the damped gate
capacitor and the feedforward capacitor runs along the bottom. The bandgap and
the output stage are not drawn and are simulated from their schematics.

.. image:: chotra_core.png
   :alt: layout of chotra_core
