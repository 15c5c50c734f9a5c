Flicker corner over mismatch seeds
==================================

Made by ``make flicker-seeds`` on 2026-12-22, from the schematic netlist,
with the kit's mismatch drawn in 20 seeds at each corner. The
commands were

    signoff sim signoff/iqmixer.toml flicker --samples 20 -j 2 --corner typical --out build/flicker_seeds/typical
    signoff sim signoff/iqmixer.toml flicker --samples 20 -j 2 --corner slow_hot --out build/flicker_seeds/slow_hot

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
     - 3.722
     - 1.115
   * - 2
     - 3.163
     - 0.701
   * - 3
     - 2.300
     - 4.923
   * - 4
     - 3.312
     - 1.579
   * - 5
     - 1.331
     - 1.375
   * - 6
     - 3.220
     - 1.926
   * - 7
     - 1.299
     - 2.487
   * - 8
     - 1.433
     - 3.676
   * - 9
     - 1.703
     - 0.555
   * - 10
     - 0.483
     - 0.629
   * - 11
     - 2.581
     - 1.973
   * - 12
     - 0.500
     - 2.106
   * - 13
     - 0.451
     - 0.908
   * - 14
     - 0.774
     - 2.149
   * - 15
     - 1.131
     - 1.447
   * - 16
     - 0.600
     - 1.277
   * - 17
     - 1.530
     - 0.658
   * - 18
     - 3.284
     - 8.509
   * - 19
     - 0.831
     - 0.510
   * - 20
     - 0.727
     - 0.980

Without mismatch the same run gave 0.537 kHz for I and 0.538 kHz for Q.

slow_hot
--------

.. list-table::
   :header-rows: 1

   * - Seed
     - I corner (kHz)
     - Q corner (kHz)
   * - 1
     - 9.894
     - 2.301
   * - 2
     - 37.081
     - 1.627
   * - 3
     - 5.087
     - 10.178
   * - 4
     - 7.356
     - 3.536
   * - 5
     - 4.793
     - 5.681
   * - 6
     - 8.137
     - 4.127
   * - 7
     - 2.821
     - 5.413
   * - 8
     - 10.599
     - 38.188
   * - 9
     - 3.484
     - 1.329
   * - 10
     - 1.194
     - 1.434
   * - 11
     - 5.217
     - 3.883
   * - 12
     - 1.312
     - 4.296
   * - 13
     - 1.099
     - 1.878
   * - 14
     - 2.014
     - 4.939
   * - 15
     - 2.419
     - 3.135
   * - 16
     - 1.393
     - 2.923
   * - 17
     - 5.499
     - 1.822
   * - 18
     - 15.082
     - 41.929
   * - 19
     - 1.891
     - 1.239
   * - 20
     - 2.022
     - 3.433

Without mismatch the same run gave 1.294 kHz for I and 1.298 kHz for Q.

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
     - 1.72
     - 1.12
     - 5.07
     - 3.72
     - met
     - met
   * - typical
     - Q
     - 20
     - 1.97
     - 1.89
     - 7.65
     - 8.51
     - met
     - met
   * - slow_hot
     - I
     - 20
     - 6.42
     - 8.14
     - 30.84
     - 37.08
     - met
     - missed
   * - slow_hot
     - Q
     - 20
     - 7.16
     - 11.45
     - 41.53
     - 41.93
     - met
     - missed

Every seed gave both corners.
