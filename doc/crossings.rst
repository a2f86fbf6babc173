Crossings
=========

Each block's shortest bench was run once at four crossings of the
specification's ranges, outside CI, with ``make crossings``. It runs
``signoff sim tests/crossings/crossings.toml`` on the dac, det, df, buf, kick,
top and codestep benches, with the four corners below added to the three of
the specification. The figures come from that run on commit b906579 (ngspice
45, IHP SG13G2 models, 16 minutes on 8 cores), in which the core and the DAC
are their extracted layouts (capacitance only, fingers joined) and the
detector and the buffer their schematics with estimated wire loads. The
detector in that run is the one before its repair for mismatch, whose
record at the crossings follows in its own section below. Every bench of
that run fed IREF 10 uA with 1 Mohm beside the source, about 10.7 uA at the
node, so its tail currents run about 7% above those of the present
benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - res, cap, hbt
   * - ss_cold_high
     - ss
     - -20 C
     - 1.26 V
     - wcs
   * - ff_hot_low
     - ff
     - 85 C
     - 1.14 V
     - bcs
   * - ss_fast_passives
     - ss
     - 27 C
     - 1.2 V
     - bcs
   * - ff_slow_passives
     - ff
     - 27 C
     - 1.2 V
     - wcs

Results
-------

The rows that these benches carry hold at every crossing except the
detector's under mismatch. The df bench runs at code 8, not at a trimmed
code, because no trim search runs here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - ``dac.vsat_mv``
     - at most 150
     - 111.1
     - 145.5
     - 126.6
     - 133.2
   * - ``det.err_pct``, worst of 280, 400, 520 mV
     - at most 10
     - 2.84
     - 7.69
     - 8.51
     - 1.10
   * - ``det.err_pct``, 10 samples, worst
     - at most 10
     - 5.12
     - **13.96**
     - **10.95**
     - 6.14
   * - ``det.err_h2_pct``, worst
     - none
     - 9.13
     - 12.71
     - 14.53
     - 6.87
   * - ``top.div_ratio``
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - ``top.carrier_mv``, code 8
     - at least 200
     - 383.9
     - 528.7
     - 688.9
     - 300.4
   * - ``top.pair_vds_min_mv``, code 8
     - none
     - 256
     - 264
     - 191
     - 319
   * - ``kick.peak_ghz``
     - 2.3 to 2.5
     - 2.44
     - 2.44
     - 2.44
     - 2.44
   * - ``df.log_slope_400``, code 8
     - none at code 8
     - -1.60
     - -1.10
     - -0.95
     - -2.39
   * - ``df.coupling``, code 8
     - none
     - 0.308
     - 0.302
     - 0.315
     - 0.298
   * - ``df.boost_factor``, code 8
     - none
     - 8.17
     - 7.86
     - 8.30
     - 7.84
   * - ``buf.div_ratio``
     - none
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - ``buf.swing_mv``
     - none
     - 358
     - 289
     - 285
     - 360
   * - ``codestep.settle_ns``
     - at most 1000
     - 671.7
     - 750.0
     - 680.0
     - 715.0
   * - ``codestep.dip_pct``
     - at most 20
     - 1.50
     - 0.95
     - 1.60
     - 0.92

What missed
-----------

The detector before its repair missed the specification's 10% under
mismatch at two crossings: 13.96% at ff_hot_low (sample 6) and 10.95% at
ss_fast_passives. Its followers and replica were near minimum area, and its
centring rested on the kit's threshold roll-off between two lengths. The
repaired detector is recorded below.

The df slope at code 8 lies outside -1.3 to -0.7 at ss_cold_high (-1.60)
and ff_slow_passives (-2.39). Code 8 is four codes above where the ff process
trims, so the second is not the trimmed core. The first lies one code below
where the ss process trims, in line with the slope of -1.79 at the trimmed
code at ss_cold, which stands in ``signoff/pending`` as
``boost_compression_min``. The signoff run judges the slope only at the
trimmed code, against -0.7. The boost factor takes C2 from the drawn
capacitor (41 fF) without the 95 fF of wiring on SP, so it reads about 8
where about 3.4 counts that wiring (README, Results).

Detector under mismatch
-----------------------

The detector of its second drawing (followers of 6 by 0.15 um and a
replica of 9.9 by 0.15 um, design notes, "Detector, second drawing") was
run with ``make det-crossings`` on the tree of this record's commit: the
det bench with 10 mismatch samples at each crossing, extracted detector,
3.7 minutes on 8 cores (24.9 processor-minutes). The aims are the
design's own, tighter than the specification's 10%. Every figure meets
them; the worst, 7.95% at ff_hot_low and 280 mV (sample 2), keeps only
0.05% of margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Aim
     - ss_cold_high
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - ``det.err_pct``, 10 samples, worst of 280, 400, 520 mV
     - at most 8
     - 4.68
     - 7.95
     - 6.46
     - 4.89
   * - ``det.err_280_pct``, mean of 10 samples
     - at most 5
     - 2.43
     - 3.91
     - 2.98
     - 2.09
   * - ``det.err_400_pct``, mean of 10 samples
     - at most 5
     - 1.64
     - 1.46
     - 2.11
     - 1.48
   * - ``det.err_520_pct``, mean of 10 samples
     - at most 5
     - 1.10
     - 1.59
     - 1.19
     - 1.07
   * - ``det.err_400_pct``, sigma of 10 samples
     - at most 2
     - 0.82
     - 0.75
     - 1.68
     - 0.73
   * - ``det.loop_gain``, nominal
     - at most 0.5
     - 0.21
     - 0.24
     - 0.24
     - 0.22

The error is taken as its size, so the mean is the mean of sizes. The
reading rises more slowly than the amplitude at the hot crossing, so
ff_hot_low reads highest at 280 mV. The det bench is centred about 1% high
at tt, because the whole circuit reads about 3% below it there (design
notes, Detector).

The record of the first repair, with 7 by 0.3 um followers and the
detector's schematic (``make det-crossings`` on commit 543d636), had a
worst of 6.06% at ss_fast_passives and means of at most 4.95%.
