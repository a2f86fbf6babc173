Crossings
=========

Each block's shortest bench was run once at four crossings of the
specification's ranges, outside CI, with ``make crossings``. It runs
``signoff sim tests/crossings/crossings.toml`` on the dac, det, df, buf, kick,
top and codestep benches, with the four corners below added to the three of
the specification. Every figure is a schematic figure (ngspice 45, IHP SG13G2
models, estimated wire loads) from that run on the circuit of this revision.
The detector's mismatch row draws its 10 samples at every crossing in this
run, while the signoff run draws them at tt only.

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
     - 442.9
     - 574.4
     - 728.1
     - 356.4
   * - ``top.pair_vds_min_mv``, code 8
     - none
     - 255
     - 271
     - 203
     - 317
   * - ``kick.peak_ghz``
     - 2.3 to 2.5
     - 2.44
     - 2.44
     - 2.44
     - 2.44
   * - ``df.log_slope_400``, code 8
     - none at code 8
     - -1.20
     - -0.99
     - -0.89
     - -1.52
   * - ``df.coupling``, code 8
     - none
     - 0.299
     - 0.295
     - 0.306
     - 0.291
   * - ``df.boost_factor``, code 8
     - none
     - 2.60
     - 2.54
     - 2.63
     - 2.54
   * - ``buf.div_ratio``
     - none
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - ``buf.swing_mv``
     - none
     - 357
     - 289
     - 285
     - 360
   * - ``codestep.settle_ns``
     - at most 1000
     - 716.7
     - 765.0
     - 688.3
     - 748.3
   * - ``codestep.dip_pct``
     - at most 20
     - 2.50
     - 1.84
     - 2.73
     - 1.22

What missed
-----------

The detector under mismatch misses the specification's 10% at two
crossings: 13.96% at ff_hot_low (sample 6) and 10.95% at ss_fast_passives,
with a sample sigma of 3.1% and 2.2%. At tt the same ten seeds stay within
6.24% (signoff run). The cause has not been analysed yet. A ten-sample run of
the det bench at ff_hot during the detector's design gave 14.1%, and the
signoff run draws no mismatch at that corner. This case is not mended, and it stands in
``signoff/pending`` as ``det_mismatch_crossings``. The detector's error
without mismatch stays within 8.5% at every crossing.

The df slope at code 8 lies outside -1.3 to -0.7 at ff_slow_passives
(-1.52). Code 8 is five codes above where the ff process trims, so this is
not the trimmed core, and the signoff run judges the slope only at the
trimmed code.
