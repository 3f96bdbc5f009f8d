Dinsplit datasheet
==================

Dinsplit is a two-way active power divider and combiner for the beamformer of a 2 to 16 GHz
phased-array radio, on IHP SG13G2. In the divider states a tone at the common port P1 leaves
at P2, P3 or both with gain, and in the combiner states the tones at P2 and P3 are amplified
and summed at P1. Each path is a bi-directional distributed amplifier of two npn13G2 cascode
sections, and the cascode bases set its direction. sg13_hv series-shunt switches at P2 and
P3 open a path that is not in use and terminate its port in 50 ohm. An HBT detector on P1
gives two DC levels and a bit, so a tester can check every state's gain from DC, and the
sequencer ``dinsplit_ctrl`` runs that self-test on chip.

Block diagram
-------------

::

              iref       vddl   fwd_a rev_a fwd_b rev_b   sw_a sw_b       det_hi det_p det_n
               |          |        |     |     |     |      |    |          ^      ^     ^
            [bias]--vcas, vbce--[cas_driver x2]         [sw_driver x2]      [detector]
                                     |                      |    |             | (on P1)
   P1 o--Cb--+--L/2--o-------L-------o--L/2--RT, feed   common line
                     |               |
                 [bda_core A1,B1] [bda_core A2,B2]
                     |               |
   P2 o--Lp--[sw_pair A]--Cb--0.7L--o-----L-----o--L/2--RT, feed   path A
   P3 o--Lp--[sw_pair B]--Cb--0.7L--o-----L-----o--L/2--RT, feed   path B

The leaf cells are xschem schematics, each with a symbol beside it in ``xschem/`` (``bda_core``,
``sw_pair``, ``cas_driver``, ``sw_driver``, ``bias``, ``detector``). The lines, feeds,
terminations and the top level ``dinsplit`` are SPICE in ``spice/dinsplit.spice``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Range
     - Driven by, or drives
   * - p1
     - RF in/out
     - 50 ohm, AC-coupled (10 pF); the transient rows are taken at -20 dBm
     - the beamformer's common feed; the detector reads it
   * - p2, p3
     - RF in/out
     - 50 ohm, AC-coupled (10 pF)
     - the two antenna-side channels
   * - vdd
     - supply
     - 2.375 to 2.625 V, about 22 mA
     - the RF supply, behind its package
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - the logic supply of the drivers' inputs and the detector's comparator
   * - vss
     - ground
     - 0 V
     - chip ground, where the ports are referenced
   * - iref
     - current in
     - 100 uA into the pin, which is an sg13_hv_nmos diode to vss
     - a bench or on-chip reference current
   * - fwd_a, rev_a, fwd_b, rev_b
     - logic in
     - 0 or vddl, stock sg13g2 buffer levels
     - the sequencer's outputs; cascode directions of paths A and B
   * - sw_a, sw_b
     - logic in
     - 0 or vddl
     - the sequencer's outputs; series switch of P2 and P3 on when high
   * - det_p, det_n
     - analog out
     - det_p 0.6 to 1.8 V over the corners. det_n falls below 0.6 V toward -10 dBm at P1 at
       ss_cold, so a tester reads det_p - det_n. Into 1 Mohm and 10 pF
     - the tester; det_p - det_n rises with the power at P1
   * - det_hi
     - logic out
     - 0 or vddl, into a stock gate
     - the sequencer; high when P1 is above the trip level

States
------

The mode word is ``mode[2:0]`` of ``dinsplit_ctrl``. Bit 2 combines, and bits 1:0 select off,
both paths, P2 only or P3 only. A disabled path has its switch open, its port in 50 ohm and
both cascodes of its sections off.

.. list-table::
   :header-rows: 1

   * - mode
     - state
     - fwd_a
     - rev_a
     - fwd_b
     - rev_b
     - sw_a
     - sw_b
   * - 0, 4
     - OFF
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 1
     - DIV_DUAL
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1
   * - 2
     - DIV_P2
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - 3
     - DIV_P3
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
   * - 5
     - CMB_DUAL
     - 0
     - 1
     - 0
     - 1
     - 1
     - 1
   * - 6
     - CMB_P2
     - 0
     - 1
     - 0
     - 0
     - 1
     - 0
   * - 7
     - CMB_P3
     - 0
     - 0
     - 0
     - 1
     - 0
     - 1

The two cascode drivers of a path are cross-gated, so the forward and reverse cascodes of a
section are never on together while vddl is up, even when both inputs are high.

Electrical characteristics
--------------------------

The table below is every row of the sign-off, over the four corners of the specification
(tt at 2.5 V and 27 C, ss_cold and ss_hot at 2.375 V and -40 and 85 C, ff_cold at 2.625 V and
-40 C), from the sign-off in the clean-clone run of ``.ci/run`` on commit 07516ed that the
README's results name. Least and Most are taken over the corners, and over the 30 mismatch
samples for the rows that have them. The view says what was simulated: ``extracted`` where
``bda_core`` and ``sw_pair`` come from their layouts (every bench of the whole circuit, of
the bias block's load and of the section), and ``schematic`` where only schematics are in
the bench. Six rows are not met and stand open: ``mode_switching`` (4.224 ns at ff_cold
against 2 ns), ``driver_base_delay``, ``driver_switch_delay``, ``vcas_sag``,
``section_turn_on`` and ``bias_excursion``. Every other row is met.

.. include:: characteristics.rst

The drawn cells are also signed off alone: ``section_gm`` of ``bda_core`` and
``switch_loss`` of ``sw_pair``, each with DRC and LVS clean (the README gives their figures).

Power-up and ready time
-----------------------

Either supply may come up first. The bias block starts from vdd and iref with no start-up
circuit of its own, because every current is mirrored from iref. The section current is
within 2 % of its final value at most 50 ns after vdd and iref are up (row ``bias_ready``),
in both power-up orders, and the benches of the whole circuit start their states 50 ns
(``function``) and 60 ns (``switching``) after power-up. While vddl is down the cascode
drivers' outputs are not defined. With vdd up first the reverse cascodes can be on, and both
cascodes of a section can conduct together for several nanoseconds after vdd rises. Every
control word is obeyed once vddl is up.

Self-test
---------

With ``test_en`` high, ``dinsplit_ctrl`` steps through the seven states, two clocks of 200 MHz
each, and stores det_hi of each state in ``result[6:0]`` (bit 0 is OFF, bit 6 is CMB_P3). The
tester puts a -20 dBm tone at P2, or at P3 with ``src_p3`` high. P1 then sees about -13 dBm
in the combiner states of that port's path and far less in the others, so the expected
pattern is high in CMB_DUAL and CMB_P2 only (``7'b0110000``), or in CMB_DUAL and CMB_P3 with
the tone at P3 (``7'b1010000``). ``done`` rises after the last state, with ``pass`` high when
the pattern matched. A part with a path 16 dB low fails the self-test through that path, and
a part with a path stuck on fails the self-test through the other path, where every state
reads high (``logic`` bench, with the model as the part). With the model as the part, a path
only 10 dB low still passes at tt, because the model's trip level is -23.5 dBm. The
transistors trip at -21.6 dBm there (row ``detector_trip_level``), so such a part fails its
self-test. det_hi trips between -25 and -17 dBm at P1 over the corners (row
``detector_trip_level``), and the window between a good state (-16 dBm or more) and a bad
one (-26 dBm or less) holds over 30 mismatch samples at tt and at ss_hot.

Curves
------

The curves come from ``make datasheet-plots`` on the sign-off run above and on the model
records (``make model-records``, files in ``doc/records/``). The transistor curves are from
the extracted core, and the model's are marked as such.

.. image:: plots/gain.png

.. image:: plots/return_loss_isolation.png

The switching curve is the change that sets ``mode_switching`` (OFF to DIV_DUAL, 4.224 ns
at ff_cold and 2.574 ns at tt), with the logic's 20 mA kick on both supplies at the control
edge, against the amplitude 30 ns later. The idle CEs leaving saturation give the overshoot
at 1 ns, and the sag near 4 ns, while vbce and vdd recover, touches the 1 dB band at ff_cold.
The row is still missed.

.. image:: plots/switching.png

.. image:: plots/ripple.png

.. image:: plots/detector.png

The model's records: gain against input power at 10 GHz (the compression is the Bessel law of
an undegenerated junction, so it is an estimate on the safe side), and gain against
frequency in every state.

.. image:: plots/model_power.png

.. image:: plots/model_frequency.png

Model
-----

``model/dinsplit_model.sv`` gives the gain and phase of both paths in both directions, the
detector's outputs and det_hi, for any state, frequency from 2 to 16 GHz and input power. Its
parameters come from block runs at the same corner (the section, the switch pair, the lines
and the detector, each alone), and ``model_agreement`` compares its gain with the whole
circuit at 10 GHz in every enabled path of every state. The model's block runs hold vdd
ideal, so it leaves out the loop through the supply package that lifts CMB_DUAL at
ff_cold, which sets its largest error.

Layout
------

``bda_core`` (110.5 x 113.4 um) and ``sw_pair`` (56.0 x 15.2 um) are drawn. The 16 instances
of each CE are interleaved in columns with the opposite CE's, so both centroids sit on the
cell's axis. The inductors are outside the drawn cells.

.. image:: ../layout/bda_core.png

.. image:: ../layout/sw_pair.png
