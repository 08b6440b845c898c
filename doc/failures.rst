Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and
the fix that went in. Figures are from the schematic at tt unless an entry says
otherwise.

Bandgap line sensitivity
------------------------

The first bandgap drove the Banba mirror gate straight from its five-transistor
amplifier. The gate follows VIN, and the amplifier's gain of about 50 dB turned
every volt on VIN into 30 mV on VREF. A second stage (a ground-referred sink into
a diode on the mirror gate) brought the line sensitivity to 0.1 mV/V.

Bandgap amplifier with a second stable state
--------------------------------------------

A symmetrical amplifier tried in the bandgap had a high-current state at ff_hot
and 1.98 V (VREF 1.89 V, 134 uA), because its load saturates and its pair stops
steering. It was dropped. The amplifier in use converged to the right state from
high, low and stuck starting guesses at seven corner and supply combinations.

Bandgap start-up oscillation
----------------------------

A start-up that acted only on the mirror gate oscillated, because the second
stage pulled the gate back up once the start-up let go. The start-up now lifts
the amplifier output through a follower and pulls the mirror gate with a weak
long device.

Long narrow PMOS at ss
----------------------

A pfet_01v8 of W = 0.42 um and L = 20 um stops the ss models with "Pclm is not
positive". Those start-up devices use W = 0.6 um.

Operating point of the whole regulator
--------------------------------------

The DC solution of the whole regulator defeats gmin and source stepping in about
one case in six (tt at 1.62 V, ss_cold at 0.1 mA). ngspice then falls back to a
pseudo-transient whose default 10 us leaves the 0.5 ms RC filter uncharged, so
VRC read 0.22 V, VOUT about 0.6 V, and every bench started from that state. Each
block alone converges. Node sets and larger iteration limits did not cure it. The
sign-off configuration now runs the fallback for 10 ms, which lets the circuit
settle as it does at power-up, and all 24 corner, supply and load cases give VRC within
0.5 mV of VREF. The start-up benches hold VIN at its DC value for the operating
point and apply the ramp afterwards, because the fallback would otherwise start
from the ramp's zero. The DC load sweep of dcreg was replaced by a 250 us load
ramp, because the sweep's DC solutions landed some points on false states (VOUT
up to 1.30 V at tt at 1.62 V). Why Newton fails was not found; the operating-point
failure at tt and 1.8 V remained with ideal resistors in place of the res_xhigh_po
chain.

Forced offset replaced the corner's threshold shift
---------------------------------------------------

The first start-up run with a forced amplifier offset set the input device's
delvto to 1 mV. The kit's models carry each corner's threshold shift in delvto,
so at ss and ff that wiped out about 0.1 V of the device's shift, and VREF sat at
0.49 V or 0.70 V. The bench now adds the offset to the model's own value.

Inner Cc loop short of margin at 5 mA
-------------------------------------

With a plain capacitor from GATE to VIN the inner loop through Cc, the folding
node, the cascode and GATE had 38 to 45 degrees at 5 mA. The pass device's gm
(23 mS) makes a double integrator near 20 MHz, and more cascode current or more
capacitance cost either light-load margin or quiescent current. A 4 kohm resistor
in series with the GATE capacitor (now 2 pF) makes GATE look resistive at the
crossover. The margin rose to about 54 degrees at 5 mA while the cascode current
fell to 16 uA a side.

Outer loop at 0.1 mA
--------------------

The outer loop had 50 degrees at 0.1 mA, because of a real pole at
gm_pass·Cc/(C_GATE·C_L) close to the crossover. A 1 pF capacitor across the upper
half of the divider places a zero near 2.7 MHz, and the damping resistor above
allowed a smaller GATE capacitor. The margin is now 61 degrees.

Line square wave at 5 mA
------------------------

The 1 MHz square on VIN left 22.8 mV pp on VOUT at 5 mA. The 1 ns edge steps the
pass current through its output conductance (3.5 mS) faster than the loop can
answer, and more direct capacitance on GATE made it worse. A 0.8 pF capacitor
from VIN into FA pushes charge through the cascode, so GATE rises slightly more
than VIN. The swing fell to 13.9 mV pp in the block testbench with an ideal
reference (14.9 mV with the real bandgap). Values from 0.2 to 1.6 pF were tried
and 0.8 pF was the best.

VOUT low with NCEN off
----------------------

VOUT was 2.4 % low with the compensation off. The short input pair's drains sat at
0.2 V and 0.66 V, and channel-length modulation turned that into 15 mV of offset,
which only DU2 cancels. Grounded-gate PMOS cascodes above the pair now hold both
drains equal, and the error with NCEN off is 0.4 %.

Quiescent current near the limit
--------------------------------

The first summer drew enough that the whole regulator reached 119 uA, because a
narrow bias replica ran the folding sinks at 32 uA instead of 25 uA. The sinks
were re-ratioed to 16 uA each.

Output noise twice the stretch figure
-------------------------------------

The first output noise was 123 uVrms from 100 Hz to 100 kHz, dominated by flicker
noise of the folding sinks (W = 20 um, L = 2 um). Larger devices (sinks
W = 90 um, L = 8 um; PMOS mirror W = 100 um, L = 4 um; NMOS mirror W = 14 um,
L = 6 um) brought it to about 63 uVrms without the RC resistor's own noise. The
NMOS mirror stays at L = 6 um because L = 8 um cost 3 degrees of light-load
margin. With the real bandgap the figure is 92 uVrms at tt, led by the
bandgap's own noise below the RC corner, where the compensation cannot act.

Phase margin read past 180 degrees
----------------------------------

The first loop measurement unwrapped the phase from the lowest frequency for
every loop. The inner Cc loop then read −54 degrees at 5 mA, although the
regulator settles cleanly. With Cc opened, the rest of the regulator is an
uncompensated loop with two right-half-plane poles near 7 MHz, so the inner
return ratio's phase runs up through +180 degrees at 21 dB of gain, which is the
counter-clockwise encirclement that the Nyquist criterion requires for a stable
closed loop. The measurement now unwraps only loops that have gain at DC and
reads a loop that starts below 0 dB with its phase wrapped. The inner margin at
5 mA reads 54 degrees at 17.7 MHz.

Start-up overshoot with the compensation off
--------------------------------------------

VOUT reached 1.63 V at tt and 1.90 V at ff_hot during the NCEN-off power-up.
The start-up's follower lifted the bandgap amplifier's output to about 0.9 V,
above its final 0.85 V, and the comparator that releases it needed about a
microsecond to flip, so the Banba current overshot and VREF rang up to 0.82 V.
KICK is now clamped by a diode-connected replica of the second stage behind one
follower drop, so the kick brings the Banba current to a fraction of its final
value and the amplifier finishes the start. The clamp width was chosen by trial
at tt, ss_cold and ff_hot: one third of the second stage's width overshot at
ff_hot (VREF 0.69 V), the full width took 35 us at ss_cold, two thirds is used.
The clamped kick left the amplifier's tail node charging its 30 pF of pair
capacitance at 1.5 uA, so a second follower on KICK precharges it. The NCEN-off
settling at ss_cold and ss_hot is now 44 us against 50 us, against 34 us before.

Tail precharge that leaked into the reference
---------------------------------------------

The first tail precharge was a PMOS mirrored from the comparator's KP node. In
regulation the comparator sits only 50 mV past its threshold, so its losing side
still carries a fifth of its tail, and that VIN-dependent current reached the
amplifier's tail. PSRR at 1 kHz fell from 67 dB to 43 dB at ff_hot. An NMOS
follower on KICK, which is fully off once KICK is low, restored it.

Line square wave at ss_cold
---------------------------

With the wire loads of the drawn blocks removed, the 1 MHz square wave left
19.96 mV pp at ss_cold and 19.1 mV at ss_hot (5 mA), against 20 mV, as a spike of
about ±10 mV at each edge. Near dropout the pass device works in triode, where its
output conductance is high, so GATE must move more than VIN at an edge, while in
saturation at tt and ff_hot it should move about as much as VIN. The VIN-to-FA
feedforward sets how far GATE jumps. Three values were tried at all four corners
(5 mA, schematic):

=========  =======  =======  =======  =======
Cx         tt       ss_cold  ss_hot   ff_hot
=========  =======  =======  =======  =======
0.8 pF     14.0 mV  19.96    19.1     15.0
1.0 pF     11.7     17.5     17.1     12.9
1.5 pF     19.2     12.5     14.3     19.6
1.2 pF     13.2     15.4     15.4     13.5
=========  =======  =======  =======  =======

1.2 pF looked best on the schematic. On the extracted core (which adds about
0.4 pF on FA) and at the crossing of ff, 70 C and 1.62 V (make crossings), the
figures moved, and that crossing, where the pass device is also near dropout, gave
23.8 mV with 1.2 pF. Four more values were run on the extraction (5 mA):

=========  =======  =======  =======  ================
Cx         tt       ss_cold  ff_hot   ff, 70 C, 1.62 V
=========  =======  =======  =======  ================
1.0 pF              23.0              25.9
1.35 pF    13.8     18.5     14.9     22.2
1.6 pF     16.3     16.1     17.4     20.1
1.8 pF     19.7     14.3     20.8     18.7
=========  =======  =======  =======  ================

1.6 pF is used (ss_hot 16.8 mV). No single value holds the fast low-supply
crossing and ff_hot at 1.98 V both below 20 mV with margin, because one wants more
lift and the other less, so that crossing stays on the pending list with its
figure.

Extracted core
--------------

The drawn core adds 0.37 pF on FA and 1.4 pF on VRC, most of it plate wiring of
the MIM capacitors, against the 30 fF estimated for each. On the extraction PSRR
at 100 kHz at tt and 0.1 mA is 39.4 dB (41.4 dB on the schematic) and the
stretch figure at 1 MHz drops by about 2 dB. The loop margins moved by less than
one degree.

Planted start-up fault that gave no figure
------------------------------------------

With the start-up comparator's inputs swapped the bandgap never leaves its zero
state, in the operating point as in the ramp. The settling measurement then had
no final value inside its window and printed nothing, and an error does not count
as a failed row, so the fault check found no row that went from pass to fail. A
bandgap still outside its window at the end of the run now prints the run's 100
us after the ramp as its settling time, a lower bound above the 40 us limit, and
the fault fails bg_start at every corner.

Bandgap start-up run that did not finish
----------------------------------------

With a 100 ns step limit the 1 ms ramp forced 11,000 steps through the whole
regulator, and at ff, 70 C and 1.62 V with the amplifier offset forced to +1 mV
ngspice had not finished after 30 minutes. The limit is now 1/2000 of the ramp
(500 ns for 1 ms, still 100 ns for 10 us); the same run ends in 3 minutes, and
the tt and ff_hot figures moved by less than 0.1 mV and 0.01 us.

Sign-off run over its time
--------------------------

One whole CI run took 49 to 52 minutes of wall time and 318 to 339 CPU-minutes
on 8 cores (two runs), against the 30 minutes that the specification aims at.
Most of it was the DC fallback: a mismatch sample or corner whose operating point
defeats source stepping spends about 20 s per operating point in the 10 ms pseudo-transient at
2 us steps, and dcreg and noise take three or four operating points each, so those
runs take 140 to 210 s under full load against 30 to 50 s for the others. The
bandgap's 1 ms start-up ramps at ff_hot and ss_hot (5 to 10 minutes each, about 22
Newton iterations per time point while the start-up reference's long series
devices and the comparator turn on, between 0.5 and 0.8 V of VIN) end the run.

A 20 us pseudo-transient step cut the run to 34 minutes and 199 CPU-minutes and
left the whole regulator's figures alone (a slow noise sample: cut within 0.002
dB), but ngspice keeps the pseudo-transient's last point as the operating point
without a Newton pass, and in the bandgap bench that point moved VREF by 0.8 mV
at tt (bg_start at tt went from 14.2 to 21.1 us, because the final value sets the
window). A 10 us step still moved VREF by up to 69 uV at ff_hot, against 2 uV
between 10 ms and 40 ms at 2 us. The step stays 2 us. The cure is a DC solution
that converges without the fallback (review case L5).

Model fit, net by net
---------------------

The model's first fit balanced Kirchhoff's law at each measured net by linear
least squares over nine excitations of the closed regulator (signoff sim model,
tt, 2026-12-24, core extracted). It matched the nets that the excitations move
strongly, but in a closed loop the node voltages are tied to each other, so
combinations along the loop were set by couplings that the network lacked:
the fitted folding-node conductance came out negative, gm1 at a third of its
value, and the model's noise gain with NCEN on was 29 dB off. Three couplings
were added (each pair's gates to VREF and VIN through its common source, and VIN
into FB), and the linear fit became the start of a Levenberg-Marquardt fit on the
responses themselves, with a pull towards the design values. The error fell to
0.3 dB at tt.

Model PSRR at 1 kHz
-------------------

With separate VIN-driven currents into FA and FB the model's PSRR at 1 kHz was
39.5 dB against 64.0 dB on the transistors at tt. The two folding sinks share one
gate line, so whatever VIN does to their current reaches GATE through both paths
and cancels in the summer. Fitting the two as one parameter gave 64.4 dB.

Model drift at ss_cold
----------------------

With every parameter free, the response fit traded the divider's ratio for the
poorly modelled VIN paths, and at ss_cold the model's VOUT per VREF at 10 Hz came
out 0.58 dB below the divider's 2 (err_db 7.1 dB). The parameters that Kirchhoff's
law sets exactly at VRC and at the divider (the RC filter, the divider, its
capacitors and the load) now keep their linear-fit values, and DU2's share is
taken per volt at VRC, so that the RC node's own fit does not enter it. The error
is 0.5 dB or less at all four corners.

Model noise gain above 100 kHz
------------------------------

The first model of the path through VBP gave VBP a share of the reference's loop
noise, share_k (1 + s tau_zero) / (1 + s tau_share), and noise of its own, and
fitted all twelve noise parameters at once to the bandgap's noise at VREF, VBP,
VREF minus VBP and VOUT (signoff sim model, four corners, core extracted). The fit
traded the reference's own spectrum against the others, VREF's noise came out
1.8 dB high at 250 kHz at tt, and gain_err_db was 3.7 to 3.8 dB at 125 to 200
kHz at tt, ss_cold and ff_hot. Fitted alone, VREF's spectrum takes the model's
form to 0.14 dB RMS, so it is now fitted first. With the share's pole still free
the error was 2.5 to 3.3 dB (ff_hot worst), because the fitted pole went to zero
and the share kept rising past 300 kHz. The share's lead is the mirror gate PG's
pole, which VREF sees and VBP does not, and VBP's node pole filters the share as
much as VBP's own noise. With that one pole in both, the share is fitted to the
cross-spectrum of VREF and VBP (its real part from the noise of VREF minus VBP,
its imaginary part from VOUT's noise) and the error is 0.8 to 1.4 dB.

Model PSRR at 10 MHz
--------------------

With the VBP path and the ripples in place, the model's PSRR at 10 MHz was 3.4 dB
(ss_cold) and 3.9 dB (ff_hot) below the transistors'. Above a few MHz VOUT's
ripple is what VIN minus GATE leaves across the pass device, so GATE's 0.6 dB
error in the supply response became tens of percent of VIN minus GATE. VOUT now
counts three times in the fit of the supply response, and the worst error is 0.4
to 2.5 dB.

Model DC loop gain
------------------

At ff_hot the refined model's loop probe gave 77 dB with a phase of 180 degrees at
1 Hz, positive feedback, while every closed-loop response matched. With T near 75
dB the closed loop is blind to T, and GATE's net conductance is a small difference
of fitted ones, so its sign was left to chance (in Python, at six digits, the same
model gave 45 dB with the right sign). Counting DU1's input behind the probe in the
refinement made the model singular at tt. GATE's conductance to VIN is now fitted
last, to DU1's input behind the transistors' probe below 10 Hz, and the model's
crossover and margin follow the transistors' at all four corners.

Model refinement from one start
-------------------------------

The refinement took each parameter's magnitude as its start, so every negative
value of the linear fit began with the wrong sign. With the signs kept, and with
the NCEN-off drives of VREF and VBP added to the fit, the refinement from the
linear fit ended at 2.4 to 4.6 dB RMS and gain_err_db was 10.4 dB at ss_cold and
5.9 dB at ss_hot. An iteration of the linear fit with each net's residual carried
through the network's impedance at the previous values (an output-error fit in
linear steps) did not converge: at tt it went from 14.6 to 9.1 dB RMS in 20
passes. The refinement now runs from three starts (the linear fit's values, all of
them made positive, and the devices' own branches made positive) and keeps the one
with the smallest residual, which met every model row at the four corners.

Bandgap amplifier margin with the 1:48 Banba
--------------------------------------------

The first quieter bandgap moved to 48 Q2 units and larger mirror units, with one
unit in each branch. With 6 uA units and the old 9.8 pF Cc the amplifier loop had
only 40.7 degrees at 78.6 kHz on a testbench of the bandgap with the core as its
load (tt), because the Banba's own gain had risen by 5 dB while the poles stayed
where they were. With 7 uA units and 20 pF the margin was 59 degrees and the
bandgap's noise at VOUT was 27.5 uVrms from 100 Hz to 100 kHz at tt and 0.1 mA
(signoff sim noise, schematic), against 62.1 uVrms before, for 8 uA more supply
current and little margin to the 30 uVrms budget. Stacking the mirror load six
deep (W = 8 um) cut its share from 10.5 to 6.6 uVrms (a .noise of the bandgap
alone, weighted by the regulator's transfer at tt) but brought the mirror pole
near the crossover (37.6 degrees), so the load stayed as it was. The bandgap that
went in drives the Q1 branch with four units and the Q2 branch with one, which
gives Q1 four times the current and lowers the PTAT gain further, with a larger
Cc and PG diode (below).

Bandgap start-up overshoot with a 24 pF Cc
------------------------------------------

With the four-unit Q1 branch the loop gain rose by 7 dB, and a 24 pF Cc restored
57 degrees. After the kick let go, the amplifier then slewed GATE through Cc at a
fraction of its tail current, while the pole at PG (seven units' gates on the
2.25 uA diode, near 90 kHz by hand) lagged behind, and VREF overshot to 0.61 V
at tt on the same testbench. The NCEN-off power-up reached 1.2325 V at ff_hot
against a final 1.198 V (startup_off, schematic), where the 1:8 bandgap gave
1.2027 V. Doubling the PG diode to 4.5 uA moved that pole up, so Cc fell to 17 pF
with 58.7 to 62.2 degrees over the corners (bgloop, schematic).

NCEN-off start-up with seven mirror units
-----------------------------------------

The 17 pF bandgap with the old kick clamp (two thirds of the second stage's width)
settled VOUT in 50.8 us at ss_hot and 5 mA against 50 us (startup_off, schematic).
The kick pulls PG down through the clamped second stage, and PG now carries 1.7
times the gate area, so the kick phase took about 7 us instead of 3.5 us at tt.
A wider PG pull-down (W = 1.5 um) made it worse (55.1 us). Clamp widths of 12 um
and 10 um gave 47.5 us and 45.6 us at ss_hot, with VOUT peaks at ff_hot of 1.2094 V
and 1.2103 V. The 10 um clamp (0.42 of the second stage) is used.

Model bench operating point at ss_cold
--------------------------------------

With R3 at 426.36 um (VREF 0.6000 V at tt) the model bench stopped at ss_cold,
because the NCEN-on operating point defeated source stepping and came from the
pseudo-transient, whose 10 ms left VRC 0.37 mV below VREF. The responses, rerun
from node sets, then converged to the true point (VOUT 1.20118 V against 1.20044 V).
Of six R3 lengths between 425.4 and 426.9 um, only two let source stepping converge.
R3 = 426.0 um (VREF 0.5995 V at tt) converges at all four corners and is used.
The cure is a DC solution that converges without the fallback (review case L5).

Operating point by stepping
---------------------------

Every operating point of the whole regulator still comes from ngspice's
pseudo-transient fallback, because gmin stepping fails in 28 of 30 mismatch
samples at tt and source stepping in 10 (one op per deck, extracted core,
0.1 mA). Each block alone converges. The bandgap converges by plain Newton
and by gmin stepping, and the core with the output stage on ideal VREF and VBP
converges by gmin stepping at any VREF from 0.1 to 1.5 V and by source stepping
in all 30 samples. With DU1's input on an ideal copy of VREF, gmin stepping of
the whole regulator converges, and a VCVS copy of the bandgap's own VREF fails
just as the wire does. So no current flows back into the bandgap. The loop
cannot follow VREF and VBP as they move along the homotopy.

Source stepping also crosses a real second state of the bandgap. In 3 of 30
samples, between VIN = 1.21 and 1.26 V, the bandgap can sit with its start-up
on and VREF near 0.2 V, or released with VREF at 0.33 to 0.48 V, because the
KICK clamp holds the second stage below the level that the loop reaches by
itself at that supply. A DC sweep of VIN lands on either state. Without the
clamp the bandgap alone converges by source stepping in every sample, but the
whole regulator still falls back in 8 of 30, and the clamp is what keeps VREF
from overshooting at power-up (review case L1).

Node sets on the ports and labelled nets (design values and exact values),
larger iteration limits, smaller gmin factors, more gmin and source steps,
KLU, rshunt and other pivot tolerances were tried, and none cured it. Whether a
partial node set converges changes from case to case with no pattern. A node set
of every node converges at once, and a DC sweep from that solution moves
smoothly, so the DC solution itself is well conditioned. The fallback stays
until the start-up and the loop are changed together so that the regulator's
DC path from zero supply has no fold.

PSRR at 1 MHz against the line square wave
------------------------------------------

At ss_hot and 0.1 mA, GATE follows VIN at 1 MHz as 1.08 with a lead of 9 degrees,
so the pass device sees 18 % of the ripple on its VSG and PSRR is 14.5 dB.
Feeding the bandgap from a clean supply (with VBP still following VIN) moves it by
less than 1.5 dB, so the ripple comes through the core and output stage, not the
reference. Three changes were tried on the extracted core of that revision, with
the bandgap of 1:8 units (the psrr and linestep decks of signoff sim, with the
element values swept in the deck):

- An R-C from GATE to VIN in the output stage (0.5 to 2 pF behind 1 ohm to
  40 kohm) moved psrr_1m at ss_hot from 14.5 to between 14.3 and 15.6 dB. GATE
  already overshoots VIN, so more coupling to VIN does not help.
- The VIN-to-FA feedforward cut from 1.6 to 0.4 pF raised psrr_1m to 24.1 dB at
  ss_hot, 26.5 dB at tt and 26.0 dB at ff_hot (0.1 mA), but the line square wave
  rose to 25.2 to 30.6 mV over the four corners at 5 mA, past the 20 mV limit.
  With 0.6 pF it was 19.5 to 25.1 mV. A direct capacitor from GATE to VIN
  (0.3 to 1 pF) beside the smaller feedforward made both figures worse.
- A capacitor from GATE to ground in the output stage (1 pF) raised psrr_1m to
  19.5 dB at ss_hot, 22.3 dB at tt and 20.7 dB at ff_hot (0.1 mA) by moving a notch
  close to 1 MHz, but the line square wave rose to 32 to 36 mV with only 0.5 pF.

The line square wave needs GATE to follow the 1 ns edges, which the feedforward
into FA provides, and the same feedforward leaves GATE ahead of VIN at 1 MHz. FA
is a low-impedance node, so a passive network into it cannot act on the edges
and not at 1 MHz. The feedforward stays at 1.6 pF and psrr_1m stays at its
earlier figure. Raising it needs more loop gain at 1 MHz.

Core noise bought with area alone
---------------------------------

The first attempt at the core's noise budget (summer at most 22 uVrms, each pair
at most 18 uVrms, NCEN on, 100 Hz to 100 kHz) only made devices longer and wider:
folding sinks W = 180 um, L = 16 um (from 90 and 8), PMOS mirror W = 200 um,
L = 8 um (from 100 and 4), pair mirrors W = 28 um, L = 12 um (from 14 and 6). On
the schematic at tt and 0.1 mA the summer fell from 45.3 to 38.0 uVrms and each
pair from 28.3 to 22.2 uVrms, while the outer loop lost 13.6 degrees (60.9 to
47.3). The sinks' flicker noise halved (17.9 to 9.0 uVrms each), but their
channel noise stayed at 21.6 uVrms each. In the kit's models a sink at 16.6 uA
gives about 2.9 pA/rtHz of channel noise, some 1.6 times 2qI, for any W/L from
3.75 to 11, and it reaches VOUT divided by the pair's gm (90 uS), so only the
currents can lower it. The fourfold PMOS mirror also moved the MIRG pole from
about 8 to 2 MHz, which took 5.7 of the lost degrees, and the longer pair mirror
took the rest. The tail currents were raised next.

Tail current with Cc at 8 pF
----------------------------

The second attempt raised the tails to 15 uA and the sinks to 18 uA (1.2 tails),
which puts Iq at 107 uA at tt. With the pairs at W = 800 um, pair mirrors at
L = 14 um, sinks at W = 100 um and L = 16 um, Cc at 8 pF and the GATE damping
resistor at 11 kohm, the schematic at tt and 0.1 mA gave 17.1 uVrms per pair and
25.1 uVrms for the summer, and the extracted core kept every loop margin at
55.5 degrees or more. On the extraction, though, the 1 MHz square wave at 5 mA
reached 24.8 mV pp at ss_cold (16.4 mV on the schematic). With 8 pF on FA the
feedforward charge from VIN needs (Cc + Cx)/gm of the cascode, about 27 ns
against 17 ns before, to reach GATE, which is too late to hold VSG at the edge.
A 2.8 pF feedforward held 5 mA to 17.4 mV, but raised the 0.1 mA square wave to
19.9 mV at ss_hot and cut PSRR at 1 MHz to 12.2 dB at ss_hot and 0.1 mA (14.5 dB
before). Cc at 6 pF with the wide pairs left 43.5 degrees at ff_hot and 0.1 mA
(extraction), because the pairs' larger input capacitance at VFB weakens the
divider's feedforward zero. The pairs went back to W = 400 um, Cc to 6 pF and
the feedforward to 2 pF.

Start-up overshoot with long sinks
----------------------------------

With the sinks at L = 16 um the NCEN-off power-up at ff_hot and 0.1 mA reached
1.31 V (extraction; limit 1.26 V). The NB line charges the sink gates from 2.8 uA,
and their 3,200 um² of gate (1,440 um² before) kept the FB sink, and so the PMOS
mirror, off until about 1 us after the bandgap's first rise. DU1 meanwhile pulled
its full 15 uA out of FA, and nothing pulled GATE back up. L = 14 um just cleared
it (VOUT 1.19 V at the turn), so the sinks use L = 12 um, W = 75 um, which costs
1.4 uVrms in the summer.

Noise targets with the sizes in use
-----------------------------------

The third attempt is the design in use: tails 15 uA, pairs W = 400 um, pair
mirrors W = 42 um and L = 12 um, sinks W = 75 um and L = 12 um, PMOS mirror
W = 70 um and L = 5 um, Cc 6 pF, feedforward 2 pF, damping resistor 14 kohm. On
the extraction at tt and 0.1 mA the summer gives 27.1 uVrms (44.0 before) and the
pairs 19.0 and 18.9 uVrms (28.0), so both targets are missed. Channel noise alone
is 22.3 uVrms in the summer (sinks 13.5 uVrms each, PMOS mirror 8.1 uVrms each)
and 15.0 uVrms in each pair. The summer's channel noise goes as the sink current
over the square of the pair's gm, and a sink must carry 1.2 tails, so it falls
only as one over the tail current. Reaching 22 uVrms would take tails near 23 uA
and about 140 uA of Iq, above the locked 120 uA. Pair mirrors at L = 14 um gave
18.5 uVrms per pair but left 49.9 degrees at ff_hot and 0.1 mA, below the 51.7
degrees the core had before, against 52.4 degrees at L = 12 um.

Model noise gain with the quieter core
--------------------------------------

With the quieter bandgap and core the model's NCEN-on noise gain missed the
transistors' by 3.09 dB at ff_hot (316 kHz), 3.26 dB at tt (316 kHz), 3.48 dB at
ss_hot (251 kHz) and 4.76 dB at ss_cold (1 MHz), against 1.75 to 2.66 dB with the
earlier core (signoff sim model, four corners, core extracted, bandgap and output
on the schematic). The model's noise sources, passed through the transistors' own
paths to VOUT, gave the transistors' noise gain to within about 1 dB, so the
sources were not the cause. VOUT's answer to VBP was. Between 100 kHz and 1 MHz
it was 1.2 to 2.4 dB high at tt, ss_hot and ff_hot, and up to 4.8 dB low with
23 degrees of phase at ss_cold. A transistor run at tt with the tails, the
cascode gate bias and the sink gate bias each on its own copy of VBP showed the
cascode gate line setting the path (2.0 V per volt at 1 MHz), with the tails
about 20 dB lower. The model had the gate line 1.2 dB high and the tails 13 dB
low. The refinement counted this response as one of 79, and it settled where
the sinks' line (g_nb = −615 uS at tt) cancelled most of the gate line, which
left FA and FB 10 dB short in the same excitation.

Three changes were tried, each refitted to the same runs with the network in
Python (which the Verilog-A model follows to 0.01 dB):

- VOUT's answer to VBP counted three times in both NCEN states. model_gain was
  2.01 to 2.91 dB (ss_hot worst) and model_psrr up to 2.40 dB (ss_cold, 1 kHz).
  The transistors' VOUT per volt of VBP at DC changes sign with NCEN (13 mV per
  volt on, −26 mV per volt off at tt), but the network has one DC path for both
  states, so the fit could not follow both. Separate tail couplings for DU1 and
  DU2, or a DC tail conductance for each NCEN state, left model_psrr at 6.3 dB
  and 4.9 dB at worst.
- A conductance at FB for DU2's own output, switched by NCEN. The DC path then
  matched in both states and the fit residual fell from 2.5 to 3.2 dB RMS to
  0.9 to 1.8 dB, but model_gain was 1.83 to 2.39 dB and model_psrr 2.36 dB (tt,
  10 MHz). With VOUT's answer to VBP counted three times on top, model_psrr
  reached 3.07 dB at ss_cold (10 MHz).
- VOUT's answer to VBP counted three times with NCEN on only. This went in.
  model_gain is 0.87 to 1.34 dB, model_psrr 0.59 to 0.89 dB and model_err 0.03
  to 0.15 dB (signoff sim model, four corners). Weights of 2 and 5 gave
  model_gain of 0.95 to 1.49 dB and 0.95 to 2.04 dB. The NCEN-off VBP path is
  now 2.8 to 6.5 dB high between 100 kHz and 1 MHz, which moves the NCEN-off
  noise gain by at most 0.53 dB.

Floating node in the bandgap start-up bench
-------------------------------------------

With the quieter bandgap, the planted start-up fault's bgstart runs at ss_hot had
not finished after 15 minutes. The bench loads the bandgap with the core, whose
VOUT node touches only Cc and a 200 pF load, so the matrix is singular at DC
("check node core_out"). For a bandgap that never starts, ngspice's
pseudo-transient operating point then crawled along. A 100 Mohm resistor from
that node to ground gives it a DC path, and the faulted run takes 5 s and still
holds VREF at zero. The bench's own figures moved by 0.02 us at most.

Time step of the NCEN toggle record
-----------------------------------

The NCEN toggle record was first rerun on the present circuit with the deck's
0.2 us step limit, which had been checked at 5 mA only. At 0.1 mA that limit
hid part of the fast swing. At tt the falling edge's dip was 92.3 mV at 0.2 us
and 107.1, 107.2 and 107.1 mV at 50, 20 and 10 ns. At ff_hot the rising edge's
dip went from 33.1 mV to 41.7, 45.2 and 45.4 mV, and the overshoot moved by
4.5 mV at most. At 5 mA a 50 ns limit moved no figure by more than 0.3 mV. The
deck now limits the step to 20 ns, and 10 ns moves no figure by more than 1.4 mV
(tt and ff_hot, 0.1 mA, signoff sim with the step edited by hand).
