NCEN changed while regulating
=============================

NCEN turns DU2's tail on and off, and the specification makes it a static pin.
Design review case L3 showed that changing it while the regulator carries load
glitches VOUT, so the datasheet gives the glitch instead of a limit. The bench
benches/ncen_toggle.sp loads VOUT with a sink of iload, pulls NCEN low through
its 1 kohm with a 10 ns edge at 10 us, raises it again the same way at 3.01 ms
and runs to 6.01 ms. The gap is six time constants of the RC filter, so VRC has
settled again before the second. For each edge the deck prints VOUT's largest
dip and rise relative to its value just before the edge, and measure.settle
gives the time from the edge until VOUT stays within 1 % of that value. The
falling edge is judged on the samples before the rising edge only.

The runs were made on 2026-12-24 with
`signoff sim benches/records.toml ncen_toggle --corner CORNER --at iload=1e-4,5e-3`
at the four locked corners (core extracted, bandgap and output on the schematic).

=======  ======  ========  ===========  ========  ==============  ===========
Corner   Load    Fall dip  Fall settle  Rise dip  Rise overshoot  Rise settle
=======  ======  ========  ===========  ========  ==============  ===========
tt       0.1 mA  77.5      0.52 us      24.9      133.6           423 us
tt       5 mA    66.0      0.63 us      95.6      138.4           425 us
ss_cold  0.1 mA  69.4      0.60 us      23.6      121.6           418 us
ss_cold  5 mA    61.2      0.69 us      85.6      113.6           419 us
ss_hot   0.1 mA  75.6      0.60 us      21.0      125.1           413 us
ss_hot   5 mA    63.9      0.79 us      71.5      114.1           416 us
ff_hot   0.1 mA  84.1      1.06 us      23.5      146.3           448 us
ff_hot   5 mA    78.2      0.59 us      106.7     153.5           450 us
=======  ======  ========  ===========  ========  ==============  ===========

Dips and overshoots are in mV, relative to VOUT just before the edge. After the
falling edge VOUT never rose more than 0.5 mV above its earlier value, and it
settled 4 to 6 mV lower with NCEN low (1.1959 V against 1.2001 V at tt, 0.1 mA).
One more run at tt and 1 mA (`--at iload=1e-3`), the load of the design review,
gave a 69.8 mV dip at the falling edge, −76.9 mV and +138.1 mV at the rising
edge, and VOUT within 1 % after 424 us. The same run with the core on its
schematic (`--schematic`) gave 72.8 mV, −84.4 mV and +89.1 mV and 208 us, close
to the design review's figures, which were taken on the schematic. The drawn
core's wiring raises the rising edge's kick to VRC from 5.9 to 9.3 mV.

The deck limits the time step to 0.2 us. The same netlist at tt and 5 mA with a
50 ns limit, run once by hand, moved the falling edge's dip by 0.8 mV and every
other figure by less than 0.1 mV or 0.1 us.

Both edges switch DU2's tail within nanoseconds, and the switching couples into
DU2's inputs. VREF drops to about 0.55 V when NCEN falls and jumps to 0.78 to
0.83 V when NCEN rises, each for a fraction of a microsecond, and VOUT's fast
swing follows it. VREF recovers at once, but VRC, which only the filter's 16
Mohm can discharge, is left 8 to 10 mV high by the rising edge. VOUT therefore
comes out of the swing 19 to 25 mV high and returns with the filter's 0.5 ms
time constant, so the settling after the rising edge is set by the RC filter and
not by the loop. The falling edge leaves VRC 3 to 5 mV low, which does not reach
VOUT while DU2 is off. NCEN should be treated as a static pin.