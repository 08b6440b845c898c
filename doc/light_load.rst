Loads below 0.1 mA
==================

The specification's load range starts at 0.1 mA. Below it the pass device
carries little current, so its transconductance and with it the loop's
bandwidth are small. Design review case L4 found a dip of about 50 mV when the
load steps from nothing to 0.1 mA. The datasheet therefore states 0.1 mA as the minimum load, with the
figures below for what VOUT does under it.

The bench benches/light_load.sp loads VOUT with 200 pF and a current sink and
nothing else. It takes the operating point at 0, 1 uA, 10 uA and 0.1 mA. It
then runs a transient from no load, in which the sink rises to 0.1 mA in 100 ns
at 10 us and falls back to zero in 100 ns at 210 us. The deck prints VOUT's dip
after the step and its overshoot and undershoot after the release, each relative
to VOUT just before the edge. measure.settle gives the time from the edge until
VOUT stays within 1 % of the operating point at the new load, and the step is
judged on the samples before the release only.

The runs were made on 2026-12-24 with
`signoff sim benches/records.toml light_load --corner CORNER` at the four
locked corners (core extracted, bandgap and output on the schematic). The deck
limits the time step to 20 ns, because a 0.1 us limit read the step's dip 3 mV
low (44.6 mV at tt). The same netlist at tt with a 5 ns limit, run once by hand,
moved no figure by more than about 0.1 mV or 0.01 us.

DC level
--------

=======  ========  ========  ========  ========
Corner   No load   1 uA      10 uA     0.1 mA
=======  ========  ========  ========  ========
tt       1.2002 V  1.2002 V  1.2002 V  1.2007 V
ss_cold  1.2037 V  1.2037 V  1.2044 V  1.2036 V
ss_hot   1.1970 V  1.1970 V  1.1969 V  1.1968 V
ff_hot   1.1964 V  1.1963 V  1.1955 V  1.1949 V
=======  ========  ========  ========  ========

At ss_hot and ff_hot every operating point put VRC on VREF, and there VOUT
rises as the load falls, by 0.2 mV and 1.5 mV from 0.1 mA to no load. At tt and
ss_cold the fallback put VRC about 0.35 mV below VREF in some operating points
and on it in others (tt at 0.1 mA, ss_cold at 10 uA), and VOUT follows VRC with
about twice that, so the sub-millivolt differences there come from the
operating point rather than the load.

Load steps from and to no load
------------------------------

=======  ========  ===========  ==============  ===========  ==============
Corner   Step dip  Step settle  Release rise    Release dip  Release settle
=======  ========  ===========  ==============  ===========  ==============
tt       47.9 mV   0.32 us      32.5 mV         22.7 mV      1.97 us
ss_cold  47.7 mV   0.34 us      32.3 mV         21.8 mV      2.12 us
ss_hot   58.6 mV   0.39 us      39.5 mV         26.6 mV      2.58 us
ff_hot   51.3 mV   0.32 us      34.2 mV         9.1 mV       0.83 us
=======  ========  ===========  ==============  ===========  ==============

The step from no load dips VOUT by 48 to 59 mV, about three times the dip of
the specified step from 0.5 to 3 mA (14.5 mV at tt and 18.8 mV at ss_hot in the
README's results), but VOUT is back within 1 % in less than 0.4 us. When the
load is removed, VOUT overshoots by 32 to 40 mV and rings at about 0.5 MHz,
within 1 % after 2.6 us at worst (ss_hot). Below 0.1 mA VOUT keeps its DC level
within 1.5 mV, and only its response to load changes falls outside what the
specification covers.
