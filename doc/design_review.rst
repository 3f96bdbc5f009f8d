Design review findings
======================

The plan was reviewed before any design work, and a second reading of the plan and the
specification added the cases S1 to S3. The table keeps each finding with its severity,
the fix built into the design, and the run that covers it. Figures are from the
schematic, from ``signoff sim signoff/dinsplit.toml BENCH --corner CORNER`` unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget left out RE and the knee current (a CE of Nx = 4 gives 73 mS, not
       155 mS)
     - blocks gain
     - Each CE is 16 instances of Nx = 1 at 250 uA. C1 is 200 fF and the cascode four
       instances, so the line-to-output transconductance is 62 mS at tt, 50 mS at ss_hot
       and 66 mS at ss_cold (bench ``core``, 10 GHz)
     - ``core`` (``gm_line_ms``), ``sparam`` at every corner
   * - R2
     - 10 % area sigma per HBT instance gives about 0.7 dB of path imbalance sigma
     - blocks imbalance
     - 16 separate instances per CE, each its own mismatch draw (xschem vector instances,
       no ``m``)
     - ``imbalance`` with 30 samples
   * - R3
     - The idle CE saturates and loads the output line
     - risks gain
     - Taps are sized in the state where the line is the output. One section shows
       107 fF as input, 120 fF as output and 117 fF off at tt (bench ``core``), so the
       common tap is at most 240 fF and the lines cut off near 27 GHz with 0.57 nH
     - ``core`` (``tap_*_ff``), ``sparam`` in both directions
   * - R4
     - The chokes shunt the lines at 2 GHz
     - blocks gain at 2 GHz
     - Inductor model with series and parallel loss; each feed is 0.3 nH next to the line
       and 10 nH damped by 300 ohm. The feed is 124 ohm at its worst frequency and drops
       0.25 V at 16 mA at tt
     - ``feed`` (rows ``feed_impedance``, ``feed_drop``), ``sparam``
   * - R5
     - A 1.8 V cascode rail can't be buffered at 2.375 V
     - blocks switching
     - vcas is regulated at vdd - 0.4 V by an sg13_hv_pmos pass loop with 40 pF; 2.115 V at
       tt and 1.956 V at ss_cold. At tt every active CE has 1.25 V of Vce and every
       active cascode 1.11 to 1.12 V, or 0.99 V on the common line in CMB_DUAL with its
       16 mA; an idle CE sits saturated at 6 mV and an off cascode holds the line's
       2.49 V with its base at 0 V, under the model's 5.1 V base-collector limit. In
       the bias block the reference pair has 1.29 V, its cascode 0.65 V, the helper
       follower 1.68 V and the vcas amplifier 0.85 V
     - ``sparam`` prints every HBT's Vce in each state; ``bias`` (vcas loop phase margin
       59 degrees at tt)
   * - R6
     - Self-heating and supply ringing were left out of the switching budget
     - risks switching
     - Damped decoupling on vdd (49 pF with 4.4 ohm) and vddl (22 pF with 7.4 ohm); the
       switching bench takes the final amplitude 30 ns after each edge
     - ``switching``
   * - R7
     - A 40:1 mirror at unequal density drifts with temperature
     - risks gain
     - 100 uA is mirrored to 500 uA, then two Nx = 1 instances at the CE's density with a
       beta helper. The section current is 4.01 mA at tt, 3.86 mA at ss_cold and
       3.89 mA at ss_hot
     - ``bias`` (``section_ma``)
   * - R8
     - Unequal tap capacitance breaks phase-velocity matching
     - minor
     - Each path tap carries a 115 fF pad; the worst spread between lines is 8.7 % of the
       common tap at tt and 12.9 % at ss_cold
     - ``core`` (row ``tap_balance``)
   * - R9
     - The function bench's CPU time was underestimated
     - risks the CI aim
     - States are held 10 ns and the bench simulates 200 ns
     - run times in the README
   * - R10
     - The level shifters are too slow at ss_cold
     - risks switching
     - sg13_lv_nmos feet under sg13_hv_nmos cascodes with gates at vddl, sized at ss_cold.
       The shifters and the cross-gating run from vdd and only the output stage from vcas,
       so the cascode driver has a vdd port beside the architecture's. The drivers still
       take about 1 ns at tt, so ``mode_switching`` stays open
     - ``switching`` at every corner
   * - R11
     - The supply kick reached only vdd
     - risks switching
     - The switching bench draws 20 mA for 1 ns from both pads, behind 1 nH and 0.5 ohm
       each
     - ``switching``
   * - R12
     - Both cascodes of a section can be on together, and then it oscillates
     - risks switching and function
     - The two outputs of each cascode driver are cross-gated: each rises only while the
       other output is low and the other side is not requested, so both requests give
       both outputs low. Power-up runs vdd first in ``function`` and vddl first in
       ``switching``
     - ``function``, ``switching``
   * - S1
     - No switching change ended in a combiner state, where the common line steps by
       16 mA
     - risks switching
     - ``switching`` runs DIV_DUAL to CMB_DUAL and CMB_P2 to CMB_DUAL with the tone at P2,
       measured at P1, in the worst settle time
     - ``switching``
   * - S2
     - The inductor model's low Q above 16 GHz can hide an instability
     - risks stability
     - ``stability`` runs a second pass with inductors of series loss only, Q of 10 at
       10 GHz rising to 40 at 40 GHz, and reports the smaller mu of the two passes
     - ``stability``
   * - S3
     - Detector mismatch can make the self-test fail good parts
     - risks function
     - The self-test tone is -20 dBm at P2 or P3. det_hi must be high for -16 dBm or more
       at P1 and low for -26 dBm or less; the threshold sits near -21 dBm. The followers,
       the subtractor and the comparator use several instances each. All 30 samples hold
       at tt. At ss_hot, where the threshold moves to about -17.4 dBm, sample 18 of 30
       reads low at -16 dBm, so that row is open
     - ``detector_trip`` with 30 samples at tt and at ss_hot (row ``detector_trip_hot``),
       and nominal parts at every corner
