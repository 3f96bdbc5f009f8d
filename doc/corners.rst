Corners that cross the ranges
=============================

CI runs the four corners of the specification: tt, ss_cold and ss_hot at 2.375 V, and
ff_cold at 2.625 V. Those pair slow parts with low supply and fast parts with high supply.
Here we run each block's shortest bench once, outside CI, at the crossings that the
specification's ranges also allow, to find a block that stops working in between.

The crossings are defined in ``benches/crossings.toml`` and run by ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, HBT
     - Resistors, capacitors
     - vdd, vddl
     - Temperature
   * - ss_cold_high
     - slow, slow
     - worst
     - 2.625 V, 1.32 V
     - -40 C
   * - ff_hot_low
     - fast, fast
     - best
     - 2.375 V, 1.08 V
     - 85 C
   * - ss_fast_passives
     - slow, slow
     - best
     - 2.375 V, 1.08 V
     - 85 C
   * - ff_slow_passives
     - fast, fast
     - worst
     - 2.625 V, 1.32 V
     - -40 C

Results
-------

The figures below come from one run of ``signoff sim benches/crossings.toml core feed bias
startup driver sparam stability ripple --samples 0`` on the committed design, with
``bda_core`` and ``sw_pair`` extracted from their layouts and every other block from its
schematic. ``detector_trip`` was run separately after the detector change, and its line
says so.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_high
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - ``core``, gm_line_ms
     - 57.5
     - 63.6
     - 51.2
     - 69.2
   * - ``core``, tap_spread_pct (row at most 15)
     - 8.3
     - 9.0
     - 12.1
     - 12.6
   * - ``feed``, impedance_min_ohm (at least 100)
     - 125.6
     - 121.5
     - 121.5
     - 125.6
   * - ``feed``, drop_v (at most 0.3)
     - 0.248
     - 0.246
     - 0.246
     - 0.248
   * - ``bias``, section_ma (2.7 to 5.5)
     - 3.16
     - 4.93
     - 4.99
     - 3.00
   * - ``bias``, phase_margin_deg (at least 45)
     - 54.1
     - 52.6
     - 54.2
     - 56.5
   * - ``startup``, ready_ns (at most 50)
     - 38.1
     - 27.2
     - 30.8
     - 32.9
   * - ``driver``, base_delay_ns
     - 1.32
     - 1.42
     - 1.91
     - 1.03
   * - ``driver``, switch_delay_ns
     - 1.05
     - 1.28
     - 1.67
     - 0.80
   * - ``sparam``, gain_min_db (at least 4)
     - 6.34
     - 6.71
     - 4.92
     - 8.34
   * - ``sparam``, isolation_min_db (at least 25)
     - 50.1
     - 58.0
     - 62.5
     - 45.6
   * - ``sparam``, return_loss_min_db (stretch, at least 8)
     - 16.1
     - 14.0
     - 14.2
     - 16.3
   * - ``stability``, mu_min (above 1)
     - 1.161
     - 1.136
     - 1.143
     - 1.156
   * - ``ripple``, sideband_dbc (at most -40)
     - -59.0
     - -56.9
     - -54.2
     - -59.6
   * - ``detector_trip``, trip_errors (0), separate run after the detector change
     - 0
     - 0
     - 0
     - 0
   * - ``detector_trip``, trip_dbm (-25 to -17)
     - -19.4
     - -23.0
     - -20.8
     - -22.3
   * - ``detector_trip``, vce_max_v (at most 1.6)
     - 1.54
     - 1.38
     - 1.33
     - 1.56

Every block works at every crossing, and every row that CI holds at the four corners
holds here too. Two things stand out:

- ss_fast_passives is the least gain of all (4.92 dB), below ss_hot. The PTAT section
  current runs high there (4.99 mA, the highest), but the low-resistance passives do not
  make up for the slow HBTs. It still clears 4 dB by 0.9 dB on the schematic with the
  drawn core, so it is not kept as a CI row.
- The drivers are slowest at ss_fast_passives (1.91 ns to the cascode base), slower than
  at ss_cold. The driver rows are open at every corner anyway (``signoff/pending``), so
  this case adds no new row. The whole circuit's switching bench was not run at the
  crossings, because it takes about 15 minutes a corner.

Not run at the crossings: ``switching``, ``function``, ``ripple_tran`` and the 30-sample
mismatch runs, because of their length.
