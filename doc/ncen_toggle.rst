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

The runs were made on 2026-12-25 with
`signoff sim benches/records.toml ncen_toggle --corner CORNER --at iload=1e-4,5e-3`,
the command of ``make ncen-toggle``, at the four locked corners on the netlists
of revision 896678f (core extracted, bandgap and output on the schematic).

=======  ======  ========  ===========  ========  ==============  ===========
Corner   Load    Fall dip  Fall settle  Rise dip  Rise overshoot  Rise settle
=======  ======  ========  ===========  ========  ==============  ===========
tt       0.1 mA  107.2     0.71 us      33.1      205.7           400 us
tt       5 mA    92.6      0.89 us      108.0     196.5           402 us
ss_cold  0.1 mA  94.4      0.85 us      37.6      184.1           403 us
ss_cold  5 mA    81.4      0.95 us      104.1     166.2           404 us
ss_hot   0.1 mA  102.7     1.09 us      33.6      199.3           377 us
ss_hot   5 mA    87.2      1.16 us      89.9      171.1           380 us
ff_hot   0.1 mA  118.4     1.09 us      45.2      234.5           403 us
ff_hot   5 mA    107.4     1.04 us      107.2     220.7           406 us
=======  ======  ========  ===========  ========  ==============  ===========

Dips and overshoots are in mV, relative to VOUT just before the edge. After the
falling edge VOUT never rose more than 0.02 mV above its earlier value, and it
settled 3 to 5 mV lower with NCEN low (1.1953 V against 1.1995 V at tt, 0.1 mA).
One more run at tt and 1 mA (`--at iload=1e-3`), the load of the design review,
gave a 95.2 mV dip at the falling edge, −97.0 mV and +200.2 mV at the rising
edge, and VOUT within 1 % after 401 us. The same run with the core on its
schematic (`--schematic`) gave 96.7 mV, −110.5 mV and +171.1 mV and 190 us. The
drawn core's wiring raises the rising edge's kick to VRC from 6.2 to 9.7 mV,
which sets the longer settling.

The deck limits the time step to 20 ns. The same netlist with a 10 ns limit, at
tt and ff_hot and 0.1 mA, moved no figure by more than 1.4 mV or 0.2 us.

Both edges switch DU2's tail within nanoseconds, and the switching couples into
DU2's inputs. VREF drops to about 0.54 V when NCEN falls and jumps to 0.80 to
0.83 V when NCEN rises, each for a fraction of a microsecond, and VOUT's fast
swing follows it. VREF recovers at once, but VRC, which only the filter's 16
Mohm can discharge, is left 8 to 11 mV high by the rising edge. VOUT therefore
comes out of the swing 19 to 25 mV high (both read from the recorded waveforms 5
us after the edge) and returns with the filter's 0.5 ms time constant, so the
settling after the rising edge is set by the RC filter and not by the loop. The
falling edge leaves VRC 3 to 5 mV low, which does not reach VOUT while DU2 is
off. NCEN should be treated as a static pin.
