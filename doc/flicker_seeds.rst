Flicker corner over mismatch seeds
==================================

Made by ``make flicker-seeds`` on 2026-12-22, from the extracted core and the other blocks as schematics,
with the kit's mismatch drawn in 20 seeds at each corner. The
commands were

    signoff sim signoff/iqmixer.toml flicker --samples 20 -j 7 --corner typical --out build/flicker_seeds/typical
    signoff sim signoff/iqmixer.toml flicker --samples 20 -j 7 --corner slow_hot --out build/flicker_seeds/slow_hot

Each figure is the frozen-phase estimate of the baseband flicker corner.
The mean plus three standard deviations is held to the specification's
100 kHz and to the stretch goal of 30 kHz. The highest seed is shown
beside it, since the spread of a corner is far from normal.

typical
-------

.. list-table::
   :header-rows: 1

   * - Seed
     - I corner (kHz)
     - Q corner (kHz)
   * - 1
     - 0.692
     - 0.545
   * - 2
     - 0.503
     - 0.491
   * - 3
     - 0.644
     - 0.520
   * - 4
     - 0.594
     - 0.636
   * - 5
     - 0.580
     - 0.646
   * - 6
     - 0.841
     - 0.534
   * - 7
     - 0.674
     - 0.557
   * - 8
     - 0.603
     - 1.123
   * - 9
     - 0.658
     - 0.630
   * - 10
     - 0.613
     - 0.873
   * - 11
     - 0.665
     - 0.589
   * - 12
     - 0.524
     - 0.514
   * - 13
     - 0.572
     - 0.643
   * - 14
     - 0.603
     - 0.544
   * - 15
     - 0.582
     - 0.521
   * - 16
     - 0.639
     - 0.673
   * - 17
     - 0.924
     - 0.740
   * - 18
     - 0.578
     - 0.690
   * - 19
     - 0.837
     - 0.500
   * - 20
     - 1.085
     - 0.581

Without mismatch the same run gave 0.528 kHz for I and 0.528 kHz for Q.

slow_hot
--------

.. list-table::
   :header-rows: 1

   * - Seed
     - I corner (kHz)
     - Q corner (kHz)
   * - 1
     - 1.541
     - 1.284
   * - 2
     - 1.172
     - 1.159
   * - 3
     - 1.433
     - 1.212
   * - 4
     - 1.383
     - 1.434
   * - 5
     - 1.393
     - 1.443
   * - 6
     - 1.744
     - 1.252
   * - 7
     - 1.499
     - 1.305
   * - 8
     - 1.395
     - 2.183
   * - 9
     - 1.418
     - 1.399
   * - 10
     - 1.368
     - 1.786
   * - 11
     - 1.494
     - 1.352
   * - 12
     - 1.207
     - 1.192
   * - 13
     - 1.326
     - 1.473
   * - 14
     - 1.389
     - 1.255
   * - 15
     - 1.311
     - 1.203
   * - 16
     - 1.449
     - 1.497
   * - 17
     - 1.918
     - 1.594
   * - 18
     - 1.325
     - 1.525
   * - 19
     - 1.718
     - 1.185
   * - 20
     - 2.167
     - 1.297

Without mismatch the same run gave 1.235 kHz for I and 1.224 kHz for Q.

Spread
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - Seeds
     - Mean (kHz)
     - Sigma (kHz)
     - Mean + 3 sigma (kHz)
     - Highest seed (kHz)
     - Limit 100 kHz
     - Stretch 30 kHz
   * - typical
     - I
     - 20
     - 0.67
     - 0.14
     - 1.10
     - 1.08
     - met
     - met
   * - typical
     - Q
     - 20
     - 0.63
     - 0.15
     - 1.08
     - 1.12
     - met
     - met
   * - slow_hot
     - I
     - 20
     - 1.48
     - 0.24
     - 2.20
     - 2.17
     - met
     - met
   * - slow_hot
     - Q
     - 20
     - 1.40
     - 0.24
     - 2.13
     - 2.18
     - met
     - met

Every seed gave both corners.
