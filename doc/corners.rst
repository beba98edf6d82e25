.. Written by tools/crossings.tcl (make crossings); do not edit.

polder-hold corner crossings
============================

1 Crossings
-----------

The rows of polder-hold are signed off at five corners, each of which moves process, supply,
temperature and passives together. The specification's ranges also allow the crossings below,
where slow transistors meet the high supply or the cold end, fast transistors meet the low
supply, and the passives skew against the transistors. Each crossing takes the logic supply
(vddd) of the library corner that matches its process. The passives crossings are run at 27 C
and 3.3 V, so that they show the skew alone.

The crossing corners are given in the table below.

==============  ===  ========  =====  ===========  ======
corner          MOS  res, cap  vdda   temperature  vddd
==============  ===  ========  =====  ===========  ======
ss_cold_3v6     ss   wcs       3.6 V  -40 C        1.08 V
ff_hot_3v0      ff   bcs       3.0 V  125 C        1.32 V
ss_passive_bcs  ss   bcs       3.3 V  27 C         1.08 V
ff_passive_wcs  ff   wcs       3.3 V  27 C         1.32 V
==============  ===  ========  =====  ===========  ======

Each block is judged on its shortest bench, as listed below. The blocks without a bench of their
own (caparray, cmfb, bias) are covered by the bench of the loop they sit in.

==========  =======================================================
bench       blocks
==========  =======================================================
bootswitch  bootswitch
phasegen    phasegen
holdamp     holdamp
testmux     testmux
pm          caparray, cmfb (with holdamp and bias in the hold loop)
startup     bias
settle      th_top, the whole circuit with the sequencer
==========  =======================================================

2 Results
---------

The table below gives the figures printed by `make crossings` (tools/crossings.tcl, one `signoff
sim` of build/crossings/crossings.toml), schematic view. A limit is the specification's where
the figure has a row. Targets are the design targets of the blocks, and the window is the
start-up bench's own test that the bias reached its conducting state. A figure marked with an
asterisk misses its limit, target or window.

==========  =======================  ===========  ==========  ==============  ==============  =======================
bench       figure                   ss_cold_3v6  ff_hot_3v0  ss_passive_bcs  ff_passive_wcs  limit
==========  =======================  ===========  ==========  ==============  ==============  =======================
bootswitch  ron_max_ohm              54.52        95.66       73.59           62.84           <= 150 Ohm (target)
phasegen    lead_p1e_ns              2.727        4.911       3.722           3.3             >= 1 ns (target)
phasegen    gap_min_ns               2.115        3.198       2.723           2.255           >= 2 ns (target)
phasegen    gap_max_ns               2.542        3.934       3.308           2.747           <= 4 ns (target)
holdamp     gain_db                  79.7         78.43       79.61           79.75           >= 74 dB (target)
holdamp     idd_ua                   340.5        340.6       340.2           340.7           <= 350 uA (target)
testmux     ron_max_ohm              239.1        483.7       398.3           286             <= 1000 Ohm (target)
pm          pm_diff_deg (cload=2p)   74.02        74.81       74.32           74.89           >= 55 deg
pm          pm_diff_deg (cload=10p)  85.27        85.44       85.44           85.42           >= 55 deg
pm          pm_cm_deg (cload=2p)     83.26        84.42       84.09           83.44           >= 55 deg
pm          pm_cm_deg (cload=10p)    89.57        89.93       89.81           89.61           >= 55 deg
startup     settle_us                0.2341       0.04266     0.04938         0.2233          <= 5 us
startup     ibias_ua                 7.432        13.48       11.36           8.203           6.8 to 14.5 uA (window)
settle      dev_mv                   0.1638       0.1625      0.1629          0.1635          <= 0.8 mV
==========  =======================  ===========  ==========  ==============  ==============  =======================

3 Findings
----------

Every figure meets its limit, target or window at every crossing.
