# Chotra

Chotra is a capacitor-less 1.2 V linear regulator for SKY130. It feeds the analog
front end of a wearable ECG and bioimpedance chip from the 1.62 to 1.98 V rail that
it shares with the digital core, at 0.1 to 5 mA. Its point is reference-noise
self-compensation: a second error amplifier (DU2) compares the bandgap output with
an on-chip RC copy of it and subtracts its current from that of the loop amplifier
(DU1). Above the RC corner (about 330 Hz) the reference's noise reaches the pass
gate through both pairs with opposite signs and cancels, while at DC the copy
equals the reference and DU1 alone sets VOUT. At 10 kHz the bandgap's noise gain
to VOUT falls by about 30 dB at tt.

The technique comes from the bipolar regulators described in "Self-compensation of
reference noise in continuous voltage regulators" (Fig. 2), which equalise the
input transistors' h11 and filter with microfarads. Here the match is the equal gm
of two identical PMOS pairs at equal tail current, and the filter is 16 Mohm of
res_xhigh_po against 30 pF of MIM on the chip.

## Block diagram

```
 VIN ──┬──────────────┬───────────────────────────┬─────────────┐
       │              │ VBP (tail and fold bias)  │             │
  ┌────┴─────┐  VREF  │   ┌──────────── core ───────────────┐    │
  │ bandgap  ├────────┼──►│ DU1 (VREF, VFB) ──► FA ┐         │ ┌──┴────┐
  │ Banba +  │        │   │                        ├ summer ─┼►│ output│
  │ start-up │        └──►│ rcfilter ─VRC─► DU2 ─► FB ┘ GATE │ │ pass +│──► VOUT
  └────┬─────┘            │  (VREF, VRC)       Cc from VOUT  │ │divider│
       │ EN               └───────────▲─────────────────────┘ └──┬────┘
                                      └──────── VFB = VOUT/2 ─────┘
```

| Cell | File | Contents |
|---|---|---|
| chotra | ip/chotra.spice | the top: bandgap, core, output |
| chotra_bandgap | ip/bandgap.spice | 0.6 V Banba bandgap with a 1:48 emitter ratio and four mirror units on Q1, two-stage amplifier, start-up sensed at the VBE node with a clamped kick, VBP bias |
| chotra_core | ip/core.spice, layout/core.py | DU1, DU2, the RC filter and the summer (drawn) |
| chotra_erramp | ip/erramp.spice, layout/erramp.py | PMOS pair with grounded-gate cascodes and NMOS mirror, used as DU1 and DU2 (drawn) |
| chotra_rcfilter | ip/rcfilter.spice, layout/rcfilter.py | 22 × 727 kohm res_xhigh_po, 30 × 1 pF MIM (drawn) |
| chotra_summer | ip/summer.spice, layout/summer.py | folded cascode, 6 pF Cc, damped GATE capacitor, 2 pF VIN feedforward (drawn) |
| chotra_output | ip/output.spice | 180 um pass PMOS, 120 kohm divider, EN pull-up and discharge |

## Layout

The core is drawn by four short klayout.db scripts (`make gds`), one per cell,
which place devices from Magic's own generators and wire them by hand-chosen
straight metal. DU1 and DU2 sit side by side and mirrored about the line between
them, so both see the same gradient, and VREF reaches both from that line. Each
pair is one common-centroid row (dummy, A, B, B, A, dummy) in its own n-well tied
to the common source, with the NMOS mirror interdigitated below it. The RC filter
is 22 straight res_xhigh_po segments side by side between two dummies, joined by
metal, beside a 6 × 5 array of MIM units. The summer's sinks and PMOS mirror are
interdigitated A B B A. The core measures 302 × 192 um (0.058 mm²), and the
picture below is rendered by layout/core.py.

![chotra_core layout](doc/chotra_core.png)

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input rail |
| GND | supply | 0 V | ground and substrate |
| EN | input, static | CMOS at VIN | high enables the regulator; low turns every bias off, holds GATE at VIN and discharges VOUT |
| NCEN | input, static | CMOS at VIN | high enables the compensation (DU2's tail) |
| VOUT | output | 1.2 V, 0.1 to 5 mA | regulated output |

## Results

Every figure below comes from the whole `signoff run signoff/chotra.toml` of
2026-12-25 at revision 81c2eee, run by `.ci/run` in a fresh clone with an empty
HOME (SIGNOFF PASS, every binding and project row met, faults 3 of 3). In this
run the drawn core is extracted (Magic, with parasitic capacitance) and the
bandgap and output stage are simulated from their schematics with estimated
wire loads. signoff reports such a mixed netlist as "on the schematic"; no row
was run with every block extracted. The typical column is tt (1.8 V, 27 C); the
worst column is the worst over tt, ss_cold, ss_hot and ff_hot and every load and
supply that the row names. The mismatch rows use 30 fixed-seed samples at tt.
NCEN is on unless a row says otherwise. Two tt figures are at 0.1 mA and 5 mA.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| VOUT over load and VIN | 1.152 to 1.248 V | 1.1988 to 1.1996 V | 1.1975 V ff_hot 1.62 V; 1.2003 V ss_hot 1.62 V | met |
| VOUT, mismatch | 1.152 to 1.248 V | 1.1881 to 1.2101 V | | met |
| Bandgap noise cut at 10 kHz | ≥ 15 dB | 30.1 dB, 30.2 dB | 27.5 dB ff_hot 0.1 mA | met |
| Bandgap noise cut, mismatch | ≥ 15 dB | 26.5 to 30.5 dB | | met |
| PSRR at 1 kHz | ≥ 40 dB | 68.8 dB, 62.8 dB | 54.9 dB ss_cold 5 mA | met |
| PSRR at 100 kHz | ≥ 20 dB | 34.5 dB, 35.0 dB | 31.9 dB ss_hot 0.1 mA | met |
| Line square wave, 50 mV pp at 1 MHz | ≤ 20 mV pp | 14.5 mV, 14.8 mV | 18.9 mV ss_hot 5 mA | met |
| Load step 0.5 to 3 mA in 1 us | ≤ 150 mV | 12.3 mV | 16.0 mV ss_hot | met |
| Loop phase margin, outer and inner | ≥ 45° | 64.4° and 77.8° (0.1 mA), 82.3° and 55.3° (5 mA) | 55.3° tt 5 mA, inner | met |
| Bandgap amplifier phase margin | ≥ 45° | 58.5° | 58.5° tt | met |
| Start-up to 1 %, NCEN on | ≤ 4 ms | 2.35 ms, 2.38 ms | 3.07 ms ss_hot 5 mA | met |
| Start-up to 1 %, NCEN off | ≤ 50 us | 33.1 us, 33.1 us | 45.7 us ss_hot 0.1 mA | met |
| Bandgap start-up, 10 us and 1 ms ramps | ≤ 40 us | 22.6 us, 0 us | 35.4 us ss_hot 10 us ramp | met |
| Whole regulator from power-up (function_tt, function) | 1.152 to 1.248 V | 1.1989 V, 1.1984 V | 1.1973 V ff_hot 5 mA | met |
| Quiescent current at 0.1 mA | ≤ 120 uA (tt) | 107.3 uA | | met |
| Output noise, 100 Hz to 100 kHz (stretch) | ≤ 60 uVrms | 53.5 uVrms, 53.5 uVrms | 56.1 uVrms ss_hot 5 mA | met |
| PSRR at 1 MHz (stretch) | ≥ 30 dB | 15.7 dB, 17.6 dB | 14.3 dB ss_hot 0.1 mA | missed |
| Model against transistors, noise gain at 10 kHz, NCEN on and off | ≤ 2 dB | 0.03 dB | 0.15 dB ss_hot | met |

The project's own rows, from the same run:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| Bandgap start-up, amplifier offset ±1 mV | ≤ 40 us | 22.4 us, 22.8 us (10 us ramp) | 35.6 us ss_hot +1 mV | met |
| VOUT peak, 10 us VIN ramp from 0 V, NCEN on | ≤ 1.26 V | 1.1989 V | 1.1995 V ss_hot 0.1 mA | met |
| VOUT peak, 10 us VIN ramp from 0 V, NCEN off | ≤ 1.26 V | 1.1975 V | 1.2013 V ff_hot 5 mA | met |
| VOUT peak, EN rising, NCEN on and off | ≤ 1.26 V | 1.1995 V | 1.2042 V ff_hot 0.1 mA | met |
| Settling after EN rises, NCEN on | ≤ 4 ms | 2.32 ms | 3.03 ms ss_cold 5 mA | met |
| Settling after EN rises, NCEN off | ≤ 50 us | 25.3 us | 37.5 us ss_hot 0.1 mA | met |
| VREF peak during the VIN ramp | ≤ 0.63 V | 0.601 V | 0.610 V ff_hot 1 ms ramp | met |
| The model's own bandgap noise cut at 10 kHz, 0.1 mA | ≥ 15 dB | 30.1 dB | 27.4 dB ff_hot | met |
| Model against transistors, PSRR from 1 Hz to 10 MHz | ≤ 3 dB | 0.59 dB | 0.89 dB ss_hot | met |
| Model against transistors, noise gain from 1 Hz to 1 MHz where the transistors' is above -30 dB, NCEN on and off | ≤ 3 dB | 0.87 dB | 1.34 dB ss_hot | met |
| The same below -30 dB, as a share of the NCEN-off gain | ≤ 0.03 | 0.0009 | 0.0025 ff_hot | met |

The outer loop crosses 0 dB at 1.21 MHz (0.1 mA) and 1.27 MHz (5 mA) at tt, and
0.98 MHz at ss_hot, and its gain at 100 kHz is 22.2 dB at tt and 19.8 dB at
ss_hot, 5 mA. `signoff run signoff/core.toml` holds the core alone to its own
cut, GATE's response to VREF at 10 kHz with NCEN off over NCEN on, at least
20 dB: 29.7 dB at tt and 27.2 dB at ff_hot, 0.1 mA, on the extraction alone
(SIGNOFF PASS, run on 2026-12-25 at revision 896678f, whose core is that of
81c2eee).

The model rows are the model bench's (source: the model, fitted to the same
netlists in the same run).

Settling times count from the start of the 10 us VIN ramp or the EN edge for
VOUT and from the end of the ramp for VREF. They are printed only when the final
value (the operating point of the same corner and load) lies inside its window and
the run ends there; a bandgap that has not arrived by the end of its run prints
the run's 100 us as a lower bound. The RC filter resistor's thermal noise is added
by hand to the output noise, because the res_xhigh_po body makes no noise in
ngspice. ngspice also drops that resistor's temperature coefficient (about
−2.5e-3/K), so on silicon the RC corner at ff_hot is near 490 Hz rather than the
simulated one.

Runs outside CI: the range crossings that the lock does not hold are in
doc/crossings.rst, 300 mismatch samples in doc/mismatch.rst. Open items, each with
its reason, are in signoff/pending, which CI prints.

## Model

model/chotra.va is a Verilog-A model (OpenVAF, `make osdi`) of the small-signal
regulator: the reference and the bias line VBP with their ripple from VIN and the
bandgap's noise on both (a share of the bandgap loop's noise on each, and noise of
their own), the RC copy with the resistor's thermal noise, DU1 and DU2 as gm with
their input and tail couplings, the folding nodes with their sinks, the cascodes
and their gate line from VBP, the PMOS mirror with its lag, the damped GATE, the
pass device, Cc, the VIN feedforward, the divider and the 200 pF load. NCEN is a
model parameter. The bench `model` fits it at each corner. It builds the
regulator from its three blocks (the core extracted), drives VIN, VREF, VBP and
VFB and injects current into VRC, FA, FB, GATE, VOUT and VFB (VREF and VBP again
with NCEN off), fits the network to the responses at those nets (a linear fit of
Kirchhoff's law at each net, then a Levenberg-Marquardt fit of the responses from
three starts), takes DU2's gm, GATE's conductance and the VIN coupling that sets
the DC PSRR from the responses that each alone sets, and fits the noise sources
to the bandgap's noise at VREF, VBP and VOUT. It then runs the model in ngspice
and compares its noise gain at 10 kHz (model_err), its PSRR from 1 Hz to 10 MHz
(model_psrr) and its noise gain from 1 Hz to 1 MHz (model_gain, model_gain_floor)
with the transistors', and prints the model's own cut and its loop figures.
doc/datasheet.rst gives the figures and the curves.

## Sign-off

The project needs the `signoff` command, which judges every row of the locked
limits (signoff/chotra.limits.toml) at every corner. Only a last line of
SIGNOFF PASS is signed off. A run whose only failures are listed in
signoff/pending ends in SIGNOFF OPEN. The project's own keys there (a missed
stretch row, a range crossing and the operating-point fallback) are printed by
CI and gate nothing.
signoff/chotra.toml holds the locked rows and the project's own,
on the whole regulator with the drawn core extracted. signoff/core.toml checks
the four drawn cells in DRC (KLayout and Magic) and LVS (netgen) and holds the
core's own cancellation row on its extraction.

A whole CI run (`.ci/run` in a fresh clone with an empty HOME, on an otherwise
idle 8-core machine, 2026-12-25 at revision 122d252) took 27 min 1 s of wall
time and 147.6 CPU-minutes (user 8718 s, system 140 s), within the budget of 30
minutes and 150 CPU-minutes. Both configurations ended in SIGNOFF PASS. On a
2-core machine the same work needs at least 74 minutes.

The specification's logic items (a self-checking bench, a reset test in Icarus,
the OpenROAD flow and a logic fault) do not apply to Chotra, because EN and
NCEN are static pins decoded by transistor inverters and the IP holds no
clocked or synthesised logic.

| Command | What it does |
|---|---|
| `make gds` | draws the core into build/gds/ |
| `make osdi` | compiles the Verilog-A model into build/model/ |
| `make sim` | runs the main benches at tt through `signoff sim`, printing their figures |
| `make test` | runs the measurement tests, draws the core and runs `signoff run` on both configurations, as CI does |
| `make headroom` | DU tail headroom at the 1.59 V trough, on the schematic (not in CI) |
| `make crossings` | each block's shortest bench at the range crossings that the lock does not hold (not in CI, see doc/crossings.rst) |
| `make mismatch` | dcreg and noise over 300 mismatch samples at tt (not in CI, see doc/mismatch.rst) |
| `make vbp-noise` | the noise bench at tt with and without the VBP capacitor (not in CI, see doc/vbp_noise.rst) |
| `make curves` | draws the datasheet's curves in doc/ from the model at every corner and the transistor benches (not in CI) |
| `make budget` | the output noise by block at tt (not in CI) |
| `make ncen-toggle`, `make light-load` | NCEN toggled while regulating and loads below 0.1 mA at the four corners (not in CI, see doc/ncen_toggle.rst and doc/light_load.rst) |

The benches need ngspice 45 and the SKY130 kit at $PDK_ROOT, the layout needs
Magic, netgen and the klayout Python package, the model OpenVAF. The measurement
scripts (measure/) and the model's fit (model/) need Python 3 with numpy, their
tests need pytest, and the curves need matplotlib.

## Files

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| layout/ | the klayout.db scripts of the drawn cells |
| benches/ | ngspice testbenches, and benches/records.toml for the runs recorded outside CI |
| measure/ | settling, loop margin, noise, noise budget and mismatch statistics run after the benches |
| model/ | the Verilog-A model, its network in Python, the fit and the model bench |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurements; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | the datasheet and its curves (doc/curves.py draws them), the design review, the design failures and the recorded runs |
