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
bootswitch  ron_max_ohm              54.52        95.69       73.6            62.85           <= 150 Ohm (target)
bootswitch  vmax_dev_v               3.651 *      3.072 *     3.36 *          3.356 *         <= vdda (target)
phasegen    lead_p1e_ns              2.268        4.231       3.147           2.831           >= 1 ns (target)
phasegen    gap_12_ns                2.115        3.199       2.723           2.254           2 to 4 ns (target)
phasegen    gap_21_ns                2.269        3.408       2.916           2.404           2 to 4 ns (target)
holdamp     gain_db                  78.5         77.3        78.43           78.55           >= 74 dB (target)
holdamp     idd_ua                   200.1        200.1       199.9           200.2           <= 350 uA (target)
testmux     ron_max_ohm              239.1        483.7       398.3           286             <= 1000 Ohm (target)
pm          pm_diff_deg (cload=2p)   83.04        83.3        83.11           83.4            >= 55 deg
pm          pm_diff_deg (cload=10p)  88.09        88.12       88.14           88.14           >= 55 deg
pm          pm_cm_deg (cload=2p)     85.7         86.21       86.09           85.72           >= 55 deg
pm          pm_cm_deg (cload=10p)    89.31        89.41       89.38           89.33           >= 55 deg
startup     settle_us                0            0           0               0               <= 5 us
startup     ibias_ua                 7.432        13.48       11.36           8.203           6.8 to 14.5 uA (window)
settle      dev_mv                   0.1619       0.1617      0.1618          0.1619          <= 0.8 mV
==========  =======================  ===========  ==========  ==============  ==============  =======================

3 Findings
----------

Every row holds at every crossing.

The following figures miss a design target:

- bootswitch vmax_dev_v = 3.6506 at ss_cold_3v6
- bootswitch vmax_dev_v = 3.0717 at ff_hot_3v0
- bootswitch vmax_dev_v = 3.3598 at ss_passive_bcs
- bootswitch vmax_dev_v = 3.3557 at ff_passive_wcs

The bootswitch's largest terminal-pair voltage exceeds vdda by tens of mV during the bench's 1
ns edges only. The input's fall from vdda to vss couples the off gate below vss, and the clock
edges couple the bottom plate and the cascode node past the rails. Even the clock line p1b
overshoots vdda by about 0.4 mV, so the figure can meet vdda only with an allowance for edges.
