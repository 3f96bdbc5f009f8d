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
     - vcas is regulated at vdd - 0.4 V by an sg13_hv_pmos pass loop, now with 64 pF
       (L2 below); 2.13 V at tt and 1.96 V at ss_cold. At tt every active CE has 1.25 V of Vce and every
       active cascode 1.11 to 1.12 V, or 0.99 V on the common line in CMB_DUAL with its
       16 mA; an idle CE sits saturated at 6 mV and an off cascode holds the line's
       2.49 V with its base at 0 V, under the model's 5.1 V base-collector limit. In
       the bias block the reference pair has 1.29 V, its cascode 0.65 V, the helper
       follower 1.3 to 1.4 V since L6 and the vcas amplifier 0.85 V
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
       beta helper. Since L1 the section current rises with temperature: 4.01 mA at tt,
       2.97 mA at ss_cold and 4.18 mA at ss_hot, and the reference pair carries the
       drawn core's emitter metal scaled by eight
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
     - States are held 10 ns, and the bench simulates 235 ns, 50 ns of it power-up. It
       integrates with the trapezoidal rule and KLU, 2.4 times as fast as Gear with
       Sparse in an 80 ns trial at tt, with gains 0.02 to 0.03 dB higher. The clean-clone
       run of commit 4b7cb84 took 26.5 minutes on 8 cores, its bench runs summing to 197
       CPU minutes; earlier runs of nearly the same benches took about an hour on another
       machine of the same kind (design failures, "CI run time over 30 minutes"). On 2
       cores it would take about 100 minutes, so the aim of 30 minutes holds only on 8
     - the summed run time that CI prints, and the README
   * - R10
     - The level shifters are too slow at ss_cold
     - risks switching
     - sg13_lv_nmos feet under sg13_hv_nmos cascodes with gates at vddl, sized at ss_cold.
       The shifters and the cross-gating run from vdd and only the output stage from vcas,
       so the cascode driver has a vdd port beside the architecture's. The drivers still
       take about 1 ns at tt (1.38 ns to the base after L2), so ``mode_switching``
       stays open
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
       at tt, and since L8 all 30 hold at ss_hot too
     - ``detector_trip`` with 30 samples at tt and at ss_hot (row ``detector_trip_hot``),
       and nominal parts at every corner

Review of the first landing
---------------------------

The landed schematic was reviewed again, block by block, with its benches rerun at the four
corners. The findings L1 to L10 and the fixes follow. Figures marked extracted come from
``bda_core`` and ``sw_pair`` extracted from their layouts, with every other block from its
schematic, in ``signoff run signoff/dinsplit.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Gain falls with frequency and temperature: 3.40 dB at ss_hot, drooping 2.5 to
       3 dB from 3 to 12 GHz
     - blocks gain
     - The droop lies in the constant-k lines (the section's transconductance is flat,
       and lossless inductors kept it). Line inductors of 0.85 nH (about 59 ohm, cut-off
       near 22 GHz) flatten it. The section current now rises with temperature (PTAT
       from a Widlar cell, 4.0 mA at tt), the series switch is 160 um behind a 0.15 nH
       port inductor. Gain at ss_hot is 4.56 dB extracted
     - ``sparam`` at every corner, extracted
   * - L2
     - The cascode driver's latch pull-ups set the switching time (base at 90 % after
       1.79 ns)
     - blocks switching
     - A self-disabling boost PMOS on each latch node's rise, a wider NAND with the sense
       input at the top of its stack. Input to 90 % at the base: 1.38 ns at tt (from
       1.92 ns), 1.73 ns at ss_cold. The driver rows stay open
     - ``driver`` (rows ``driver_base_delay``, ``driver_switch_delay``), ``switching``
   * - L3
     - The switching bench missed a combiner path turning on and ground bounce
     - risks switching
     - The bench adds OFF to CMB_P3 and CMB_P2 to CMB_P3, has the tone at P1 in divider
       states and at P2 and P3 in combiner states, measures every enabled port after
       every change, and returns the kick through a 0.5 ohm, 0.5 nH ground package
       with the ports referenced on chip
     - ``switching`` at every corner
   * - L4
     - The ff_cold switching run stopped with "timestep too small"
     - blocks a row
     - A 1 Gohm shunt on every node (``rshunt=1e9``) in the switching bench; the run
       completes at every corner
     - ``switching`` at ff_cold
   * - L5
     - The bias passed 50 MHz supply ripple to the CE bases: -38.9 dBc at tt
     - blocks supply ripple
     - Fast helper loop (140 to 280 MHz), the follower's collector on a filtered node,
       the PTAT gate held to vdd, and a replica of the sections' own C1 feed-through in
       the reference pair. ``ripple_tran`` gives -53.2 to -57.6 dBc over the corners
     - ``ripple`` and ``ripple_tran`` at every corner (row
       ``supply_ripple_transient_corners``)
   * - L6
     - HBTs past the model's Vce limit (the helper follower at 1.68 V)
     - risks reliability
     - The follower's collector comes from vdd through 165 ohm and 7.5 pF (1.3 to
       1.4 V). Every run has ngspice's safe-operating-area warnings on, and the README
       explains each warning that stays
     - the warnings of every bench in the sign-off run
   * - L7
     - The bias was still starting when the benches began (70 to 96 ns)
     - blocks function and switching
     - The helper collector node is 5 pF, the PTAT cell runs at 200 uA, and the vcas
       start-up follower and pass device are three and two times wider. The section
       current is within 2 % 27 to 42 ns after vdd is up. ``function`` starts its states
       at 50 ns and ``switching`` at 60 ns
     - ``startup`` (row ``bias_ready``, at most 50 ns), ``function``, ``switching``
   * - L8
     - The self-test threshold moved 7 dB over the corners, and a comparator that never
       tripped voided the run
     - risks function
     - The threshold is the sinks' current across an rhigh resistor, with the sinks'
       emitters in rsil, so it falls with temperature as the detector's own gain does.
       The trip level is -21.6 dBm at tt and lies between -23.9 and -19.5 dBm over the
       corners, within 0.4 dB from -40 to 85 C. The detector takes its bias from the
       bias block, and the deck counts a comparator that never trips on the ramp as a
       wrong decision and prints its figure
     - ``detector_trip`` with 30 samples at tt and at ss_hot, nominal parts at every
       corner
   * - L9
     - The drawn core costs gain that capacitance-only extraction does not show
     - risks gain
     - Each CE emitter goes up through 12 Via2 and 12 Via3 cuts to a Metal4 vss plane. The
       base node carries 24.8 fF of wiring. The emitter and ground metal, 0.39 ohm at the
       kit's worst figures, sits beside each extracted core at the top level
       (``core_ground``), and the bias reference pair carries eight times that, so the
       section current tracks. Gain at ss_hot is 4.56 dB extracted
     - ``sparam`` on the extracted core, ``section_alone`` in ``signoff/bda_core.toml``
   * - L10
     - Isolation and mu came from ideal supplies and ground
     - risks isolation and stability
     - ``sparam`` and ``stability`` feed vdd and vddl through 1 nH and 0.5 ohm and
       return ground through 0.5 nH and 0.25 ohm. This found the inductor model's end
       capacitances tied to node 0, which made mu 0.05 at 21 GHz; they now go to the
       chip's ground. Isolation is at least 46.4 dB and mu at least 1.118
     - ``sparam`` and ``stability`` at every corner

The minor points: ``benches/states.inc`` holds the one state table as vectors that
``sparam``, ``stability`` and ``imbalance`` step through (``function`` and ``switching``
take their states from the sequencer and from PWL sources, and their scripts read the
control lines back instead of a typed copy). The decks no longer name the kit's path,
because the sign-off header brings the models and the stock cells. ``function`` and
``switching`` each keep their timing in one place in the deck, and their scripts read it
back (``function.timing``, the control waveforms). The RTL comment now names Icarus.
``detector`` and ``detector_trip`` take their bias from the bias block. The duplicated
loop-gain extraction in ``bias.sp`` was left as it is.

Review of the drawn core
------------------------

The drawn core was reviewed with the ``switching`` deck cut to its first changes and the
section run alone. The findings N1 to N6 all bear on ``mode_switching`` and on the run time.
A trial deck (``benches/trials/probe.sp``) reproduced N1 to N4 at tt and ff_cold, with and
without the kick and with path B held, before anything was changed (design failures, "Mode
changes seen in a trial deck").

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The driver takes most of the 2 ns (cascode base at 90 % after 1.37 ns at tt and
       2.01 ns at ss_hot)
     - blocks switching
     - open. Drivers rebuilt with the request logic in thin-oxide feet under one
       self-timed level shift per output reached the base in 1.11 ns at tt and 1.66 ns at
       ss_hot, but stopped the whole circuit's ss_cold ``switching`` run, and beside the
       vcas boost (N4) left the model bench without an operating point, so the earlier
       drivers stay. Every level-shift edge passes a cascode with its gate at vddl, which
       carries at most 3.7 mA at ss_hot. The two directions of a section are apart by
       0.38 ns at tt (``dead_time_ns``) and never conduct together (``driver_overlap``, 0
       at every corner). Rows ``driver_base_delay`` and ``driver_switch_delay`` in
       ``signoff/pending``
     - ``driver`` at every corner (``overlap_ns``, ``dead_time_ns``), ``switching``
   * - N2
     - The idle direction's CE sits saturated and overshoots when it turns on (current to
       263 % over its final value, above 103 % for 1.27 ns at tt and 1.41 ns at ss_cold)
     - blocks switching
     - open. A charge-cancelling inverter in the section cut the time above 103 % to
       0.34 ns on the schematic but left the outputs 2 dB low for 3 ns in the whole
       circuit, and was not kept. Self-heating leaves a turned-on CE 6 to 9 % low for
       about 5 ns in any case. Once the kick's path through the lines was cured (N3),
       this overshoot would set ``mode_switching`` at ff_cold: the first change,
       OFF to DIV_DUAL, takes 2.62 ns and every other change 1.67 to 2.12 ns. Row
       ``section_turn_on`` in ``signoff/pending``
     - ``section_step`` at every corner, ``switching``
   * - N3
     - The shared vbce dips 10 to 15 mV for about 3 ns after every edge
     - blocks switching
     - partly fixed. The kick reached vbce mainly through CFT, so CFF and CFT grew, at
       the cost of 7 dB of ripple correction (``ripple_tran`` still met). The larger
       share of the kick's effect did not pass vbce at all: the path lines sit at vdd,
       and each section's C1 carries vdd's dip onto its CE base (11.9 mV at ff_cold
       against under 3.4 mV on vbce). Six damped vdd arrays (292 pF) in place of two
       took ``mode_switching`` from 4.22 to 2.62 ns at ff_cold and from 2.57 to 1.97 ns
       at tt, but stopped ``function`` at tt with "timestep too small", so the two arrays
       stay until a whole run with six passes. Row ``bias_excursion`` in
       ``signoff/pending``
     - ``switching`` (``bias_excursion_mv``), ``benches/trials/probe.sp`` with the kick
       on one rail, ``ripple_tran``, ``bias``, ``startup``
   * - N4
     - vcas sags 85 to 110 mV at every base change and recovers in 20 ns
     - risks switching and the run time
     - open. A 128 pF reservoir with a class-AB boost beside the pass device held the fall
       to 20.5 to 26.6 mV, but vcas still took 13 to 20 ns to recover, and beside the
       rebuilt drivers the whole circuit found no operating point at ss_cold and ff_cold,
       so the 64 pF reservoir stays. The states stay 30 ns. Row ``vcas_sag`` in
       ``signoff/pending``
     - ``driver`` (``vcas_sag_v``, ``vcas_recovery_ns``), ``switching``
   * - N5
     - One path forward and the other reverse closes a loop through the supply package
       (mu -18.8 at 1 GHz at ff_cold for that word, which no mode uses)
     - risks switching
     - ``switching`` now runs CMB_P2 to DIV_P3 and DIV_P2 to CMB_P3 at every corner; they
       settle like the other changes, and the 1 GHz content at every port falls under
       0.1 mV within 8 ns after both, as after CMB_DUAL to CMB_P2, so no interlock was
       added. ``stability`` prints the mixed words' mu (``mu_mixed``), judged by no row.
       The second vdd array damps the loop: ``mu_mixed`` went from -18.76 to 2.12 at
       ff_cold
     - ``switching``, ``stability``
   * - N6
     - The sign-off's runs add up to several CPU hours, over CI's 120 minutes on 2 cores
     - risks the CI limit
     - open. The shorter hold moved settle times by up to 1.7 ns while N4's tail stands,
       and a merged detector load drew 1 to 5 % more current, so neither was taken. No
       solver setting, step or tolerance kept every figure to its last digit, because
       the 5 ps largest step sets nearly every time point (design failures, "Solver
       settings tried for the sign-off's run time"). CI prints the summed run time
       (``tools/run_time.py``), and the README gives each bench's budget
     - the summed run time in CI's log and the README
   * - N7
     - Three datasheet statements overstated the circuit: det_n's range, cascodes while
       vddl is down, a path 10 dB low passing self-test
     - documents only
     - Reworded; no row is missed
     - no bench reads det_n's range or holds vddl down
