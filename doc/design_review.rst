Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. They worked concrete cases through it at the worst
corner and reported the faults they could show. The table keeps each fault, how
bad it is, what was changed, and the bench or run that now covers it. A row whose
test comes with a part that is not built yet names that part; such parts are on
the pending list of the sign-off configuration. Cases S1 and S2 came from a
second reading of the plan and were checked by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 0 C and a 1.59 V trough on VIN the pair inputs sit at 0.6 V and a
       long-channel PMOS pair needs about 1.08 V of VSG, so the DU tails have no
       room left.
     - high
     - Short-channel wide pairs (L = 0.25 um, W·L of 100 um² each), tail overdrive
       under 0.2 V, and no switch in series with the tail. NCEN switches the tail
       gate instead.
     - `make headroom` prints each tail's VSD − VDSAT at 5 mA with VIN at the
       trough (1.585 V at the pins at ss): 63 mV at ss_cold, 222 mV at ss_hot and
       322 mV at tt (schematic, 2026-12-24), against at least 50 mV. dcreg prints
       GATE at 5 mA at every corner and supply; psrr and nc_cut run at ss_cold.
       The trough itself is exercised by linestep.
   * - R2
     - A pass device sized at ss, 70 C falls short at ss, 0 C, because its threshold
       rises about 0.15 V on cooling while mobility gains only 7 %.
     - high
     - The pass device is sized at ss, 0 C, 1.59 V and 5 mA with GATE at 0.3 V.
     - dcreg prints GATE and VOUT at 5 mA; rows vout_min and vout_min_mc.
   * - R3
     - A slow noise filter on VBP (16 to 160 us) starts the core from zero bias and
       makes the NCEN-off start-up miss 50 us.
     - high
     - VBP has only a small capacitor to VIN (time constant at most 5 us). Its
       noise reaches both tails as common mode and both summer sinks share one
       bias line, so it cancels at GATE.
     - Row settle_off at every corner and load; row nc_cut sums every bandgap
       device, whatever its path. `make vbp-noise` ran the noise bench at tt with
       and without the VBP capacitor: the cut and the output noise move by less
       than 0.03 dB and 0.5 uVrms (record "VBP capacitor and noise").
   * - R4
     - With cascode compensation the inner loop through Cc, the folding node, the
       cascode and GATE is underdamped near 80 MHz at ff_hot, while a probe at VFB
       alone reads about 85 degrees.
     - high
     - About 1 pF of MIM from GATE to VIN, and a second Tian probe on the inner
       loop.
     - Row loop_pm judges the outer and the inner loop at every corner and both
       loads.
   * - R5
     - At ss, 70 C and 0.1 mA a 0.5 MHz crossover leaves only 14 dB of loop gain
       at 100 kHz, and the open pass device adds 3 to 6 dB, so PSRR at 100 kHz
       misses 20 dB.
     - medium
     - Unity gain of at least 1 MHz at 0.1 mA at every corner.
     - Row psrr_100k; the loop bench prints the loop gain at 100 kHz.
   * - R6
     - Charging 30 pF through 16 Mohm draws up to 37 nA from VREF for milliseconds,
       so a short NCEN-off run settles against a value that still moves.
     - medium
     - R3 of the bandgap at most 100 kohm; settling is judged against the
       operating point of the same corner and load; startup_off runs 300 us;
       bgstart carries the real RC load.
     - Rows settle_off and bg_start at every corner.
   * - R7
     - A settling time taken against the last sample passes for a bandgap stuck at
       zero.
     - medium
     - A settling time is printed only when the final value lies inside its window
       (VOUT within ±4 %, VREF 0.55 to 0.65 V) and the run ends there.
     - Rows bg_start, settle_on and settle_off; the tests of the settling
       measurement. A planted fault that disables the start-up comes with the
       planted-fault set.
   * - R8
     - An ideal sink of 5 mA pulls VOUT to about −0.5 V before the loop wakes.
     - medium
     - Start-up benches load VOUT with 1.2 V/iload.
     - Rows settle_on, settle_off and function.
   * - R9
     - The res_xhigh_po body makes no thermal noise in ngspice, so the RC filter's
       16 Mohm is missing from .noise.
     - medium
     - The noise bench adds 4kT/R of the filter resistor by hand, through the
       transfer from a current source across it.
     - Stretch row noise_uvrms; a unit test of the hand term against 4kTR.
   * - R10
     - Several budget terms were missing or low: the tapped opamp's offset reaches
       VREF about 9 times, summer sink and mirror mismatch is 0.6 % at 3 sigma, the
       ff_hot RC corner is near 490 Hz on silicon, and Cc was left out of the area.
     - medium
     - Budgets corrected (opamp offset sigma under 0.25 mV, gm match within 8 %).
     - Rows vout_min_mc, vout_max_mc and nc_cut_mc.
   * - R11
     - The VREF random share added up to 2.1 % at 3 sigma, which takes VOUT to
       4.1 %.
     - medium
     - W3p40L3p40 pnp units, Banba mirror devices of at least 1,000 um² and a
       1.4 % VREF budget.
     - Rows vout_min_mc and vout_max_mc. `make mismatch` ran 300 samples at tt:
       VOUT sigma 7.65 mV, worst 1.1788 V; VREF sigma 3.3 mV, a random share of
       1.6 % at 3 sigma, over the 1.4 % budget, with the worst VOUT still 26.8 mV
       inside its limit (record "Mismatch over 300 samples").
   * - R12
     - DU1's 400 um wide inputs put about 1 pF on VFB behind the divider's
       30 kohm, a pole near 5 MHz inside the loop.
     - medium
     - A small MIM capacitor across the upper half of the divider.
     - Row loop_pm at every corner and both loads.
   * - S1
     - At ss, 0 C an amplifier offset of 0.75 mV in the sign that lowers the
       mirror current holds the Banba loop at a low state (VREF near 0.3 V, the pnps
       barely on), because a start-up that releases at the first mirror current has
       already let go. No start-up row has mismatch.
     - high
     - The start-up compares Q1's emitter with a replica pnp at about 0.2 uA and
       injects until Q1 carries more than the replica, whatever the mirror current.
       A one-off run outside CI held the mirror gate at fixed values at ss, 0 C
       with +1 mV: at the low balance point (Q1 at 15 nA) the start-up is fully
       on, and it releases only at 134 nA, above which the amplifier itself
       pushes the current up.
     - Row bg_start_offset of the project's configuration: bgstart at every corner
       and both ramps with the amplifier offset forced to +1 mV and −1 mV (about 4
       sigma of the 0.21 mV seen in a 100-sample run at tt outside CI).
   * - S2
     - The inner Cc loop crosses 0 dB twice. The first, rising crossing always
       shows a good margin, so a measurement that takes it passes a regulator that
       rings.
     - high
     - The loop measurement reports the lowest margin over every 0 dB crossing of
       each loop, swept from 1 Hz to 1 GHz. A 4 kohm resistor in series with the
       2 pF GATE capacitor damps the inner loop, which now has 52 degrees at its
       falling crossing (ff_hot, 5 mA).
     - Row loop_pm (both loops, both loads, every corner); the tests of the loop
       measurement with two crossings in either order.

The first whole circuit was read again with its own waveforms at the worst
corners, and decks at conditions that no locked row names were run against it.
Cases L1 to L5 are its faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - With NCEN low VOUT peaked at 1.63 V at tt and 1.90 V at ff_hot during the
       10 us VIN ramp, and raising EN with VIN up did the same, because VREF
       overshot to 0.82 V when the bandgap start-up let go.
     - high
     - The start-up's follower drove the amplifier output above its final level
       while the slow comparator was still on. KICK is now clamped by a replica
       of the second stage, so the kick can bring the Banba current only to a
       fraction of its final value, and a second follower precharges the
       amplifier's tail node. The VOUT peak is now 1.203 V at worst and the
       NCEN-off settling stays within 50 us.
     - Project rows startup_peak, startup_off_peak and enable_peak (at most
       1.26 V), bg_start_peak (VREF at most 0.63 V), enable_settle_on and
       enable_settle_off (the enable bench, which also proves that raising EN
       starts the regulator).
   * - L2
     - The 1 MHz line square wave left 20.75 mV pp on VOUT at ss_cold, 5 mA,
       as a spike at each edge. Near dropout the pass device needs GATE to move
       more than VIN, and the VIN-to-FA feedforward had been sized at tt.
     - medium
     - The feedforward was set to 1.6 pF (2 pF since the quieter core of case
       T3, with Cc at 6 pF), on the extracted core between the
       dropout corners (which need more) and tt and ff_hot at 1.98 V (which
       overshoot with more): 17.4 mV at worst (ff_hot, 5 mA). Three values on
       the schematic and four on the extraction are in the failure notes. The
       crossing of ff, 70 C and 1.62 V still gives 20.1 mV and stays pending.
     - Row vin_square at every corner and both loads.
   * - L3
     - NCEN changed while regulating glitches VOUT by about 75 mV, because DU2's
       tail switches in nanoseconds.
     - low
     - None in the circuit, because NCEN is static. The datasheet states it with
       the measured glitch.
     - benches/ncen_toggle.sp (make ncen-toggle, doc/ncen_toggle.rst) at the
       four corners and both loads. The datasheet gives NCEN as static with the
       measured glitch.
   * - L4
     - Below the specified 0.1 mA the loop is slow: a step from no load to 0.1 mA
       dips VOUT by about 50 mV.
     - low
     - None, because the specification starts at 0.1 mA. The datasheet states the
       minimum load.
     - benches/light_load.sp (make light-load, doc/light_load.rst): VOUT keeps
       its DC level within 1.5 mV down to no load, and the step from no load to
       0.1 mA dips it by 48 to 59 mV, back within 1 % in 0.4 us. The datasheet
       gives 0.1 mA as the minimum load with these figures.
   * - L5
     - The operating point of the whole regulator converges only by ngspice's
       transient fallback.
     - note
     - None. Every deck prints VREF and VRC, and the prints were checked again on
       the extracted core.
     - VREF and VRC printed by every deck.

The work orders for the corners, the drawn core and the model were read against
the specification and the sign-off command's documented behaviour. Cases P1 to
P5 are the traps found there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - DU1 and DU2 are one cell, so a planted slip in that cell moves both and the
       cut does not move. Once the core is drawn, a patch to the schematic alone
       changes nothing that the rows simulate.
     - high
     - The planted fault swaps DU2's inputs in the core's layout script and its
       schematic together, and rebuilds the GDS.
     - The fault on row nc_cut in the sign-off configuration, and the same patch
       as a second fault on row model_cut, since the model fitted to the faulty
       blocks loses its cut too (−6.0 dB at tt).
   * - P2
     - Probes inside the core (a net deep in DU1, a device's VDSAT) break after
       extraction, because devices are renumbered and only labelled nets keep
       their names.
     - medium
     - Decks of locked rows probe only ports and the labelled nets VRC, FA, FB
       and GATE. The tail headroom print moved to make headroom, run on the
       schematic.
     - Every locked row runs on the extracted core; make headroom.
   * - P3
     - A VOUT peak row passes a regulator that never starts after EN rises.
     - medium
     - The enable bench also judges settling after the EN edge, against the
       operating point with EN high.
     - Project rows enable_settle_on and enable_settle_off.
   * - P4
     - Fast and hot at low supply was never simulated, because the lock's ff_hot
       runs at 1.98 V.
     - low to medium
     - Added to the crossings.
     - `make crossings`, recorded in "Range crossings": every block works at the
       seven crossings; the line square wave at 5 mA reaches 20.1 mV at ff, 70 C,
       1.62 V and at sf, 0 C, 1.62 V, and stays on the pending list.
   * - P5
     - One RC filter MIM unit left out moves the cut by 0.3 dB at most, so a row
       with margin stays green.
     - low
     - The layout fault is aimed at LVS, whose 1 % tolerance the 3.3 % loss
       exceeds.
     - The fault on lvs in the core's configuration.

The landed regulator, with its core drawn and its model, was read again as a
whole: the netlists, the layout picture, the datasheet's curves, the noise budget
by block and a whole CI run. Cases T1 to T7 are its faults. The figures in the
last column are from the whole run that the README names unless a case says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The model's curves were wrong outside about 1 kHz to 50 kHz. Its PSRR at
       1 Hz was 59 dB against the transistors' 94 dB at tt, and with NCEN on its
       noise gain stayed near −30 dB above 50 kHz while the transistors rose to
       about −2 dB at 2 MHz through VBP.
     - medium
     - The model now carries VBP's ripple and noise and their path through the
       cascode gate line, the sinks and the tails, a VIN-driven current into FA
       fitted to VOUT's answer below 10 Hz, and VRC's ripple. The fit runs from
       three starts and keeps the best.
     - Project rows model_psrr (1 Hz to 10 MHz, at most 3 dB), model_gain (1 Hz
       to 1 MHz where the transistors' gain is above −30 dB, at most 3 dB) and
       model_gain_floor (below −30 dB, at most 0.03 of the NCEN-off gain), at
       every corner, with their tests.
   * - T2
     - Every operating point comes from ngspice's pseudo-transient fallback.
     - medium
     - Not fixed. Each block converges alone, but the whole regulator defeats gmin
       stepping because the loop cannot follow VREF and VBP along the homotopy,
       and source stepping crosses a second DC state of the bandgap start-up at
       VIN = 1.21 to 1.26 V. The analysis and the cures tried are in the failure
       notes ("Operating point by stepping").
     - Pending item op_fallback. Every deck still prints VREF and VRC.
   * - T3
     - Output noise was 85 to 94 uVrms against the 60 uVrms stretch row, led by
       the bandgap below the RC corner (62.1 uVrms at tt).
     - high for the product
     - Bandgap with a 1:48 emitter ratio and four mirror units on Q1 (23 uVrms at
       tt). Pair tails at 12.5 uA, longer pair mirrors and sinks and a smaller
       PMOS mirror in the core, with Cc, the feedforward and the GATE damping
       resized for the margins. The summer and the pairs still miss their
       budget lines (channel noise, which only current lowers), as recorded in
       the failure notes.
     - Stretch row noise_uvrms at every corner and both loads, now met; the
       noise budget by block in the datasheet.
   * - T4
     - PSRR at 1 MHz was 14.5 dB at ss_hot and 0.1 mA against 30 dB.
     - medium
     - Not raised. GATE runs ahead of VIN at 1 MHz because of the VIN-to-FA
       feedforward that the binding line square wave needs. Three changes were
       tried and recorded ("PSRR at 1 MHz against the line square wave").
     - Stretch row psrr_1m and row vin_square at every corner and load; pending
       item stretch_psrr_1m.
   * - T5
     - The NCEN-off start-up at tt was not monotonic (0.93 V at 15 us, then
       0.69 V).
     - low
     - Explained in the datasheet: the loop overshoots on waking with VOUT at
       zero. With the present bandgap it rises steadily at tt.
     - The start-up curve in the datasheet.
   * - T6
     - The CI time on record was not measured on an idle machine and had no CPU
       figure.
     - medium
     - The README gives wall time and CPU-minutes of a fresh-clone run with an
       empty HOME on an otherwise idle machine.
     - The CI record in the README; pending item ci_time while the budget is
       missed.
   * - T7
     - NCEN-toggle figures predated the present circuit, and the VOUT peak rows
       omitted their 10 us ramp.
     - low
     - Record rerun at a 20 ns step. The rows name the ramp, and the datasheet
       says VOUT is not held below 1.62 V.
     - make ncen-toggle
