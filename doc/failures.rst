Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix.
Figures come from the schematic at tt unless stated.

Tap capacitance read three times too high
   The section's tap capacitance came out at 310 fF where the parts added up to about
   100 fF. The test bench had a top-level node named ``pi``, and ngspice's control
   language takes a bare node name in an expression as that node's voltage, so
   ``2*pi*frequency`` used v(pi). Benches type the constant and no bench names a node
   ``pi`` (the section's own port keeps the name, since it is local to the cell).

``pi`` is not defined in netlist expressions
   The inductor model failed to load with ``Undefined parameter [pi]``. The reactance
   at 10 GHz is now written with the number 6.2831853e10.

Too little gain from the first section sizes
   With C1 at 100 fF and eight cascode instances the effective transconductance
   through the C1 divider was 46 mS, for about 7 dB from two sections before the
   switch. Every npn13G2 instance adds about 8 fF of collector and substrate
   capacitance, so the cascode went down to four instances at 1 mA each, and C1 up
   to 200 fF. The section now gives 62 mS at 10 GHz and the tap stays near 110 fF.

Feed below 100 ohm at 2 GHz
   The feed with an 8 nH choke and 212 ohm of damping presented 95 ohm at 2 GHz.
   It now uses 10 nH and 300 ohm: 124 ohm at the worst frequency, with 0.25 V of
   drop at 16 mA.

Gain overshoot of 4 dB for 2 ns after each turn-on
   When a cascode turns on, its CE's collector rises from near 0 V to 1.2 V and
   kicks the base through the collector-base capacitance and the saturation charge.
   With a 2 kohm base feed the base stayed 30 mV high for about 3 ns, and the
   output settled in 2.7 ns. The base feed is now 500 ohm, and the same edge settles
   in 1.0 ns with ideal drivers.

Sections coupled through the shared vbce node
   With 500 ohm base feeds straight onto vbce, which the bias block drives from an
   emitter follower with no bypass, the isolation fell from 93 to 50 dB, the
   combiner's gain to 4.2 dB and the return loss to 8 dB. Each base feed now starts
   from its own node held by 4 pF behind 100 ohm.

Beta-helper loop short of phase margin with the filtered base feeds
   The eight 4 pF filters put a pole near the helper loop's crossover, and its phase
   margin fell to 42 degrees. The follower now runs at 600 uA and the collector node
   carries 30 pF, for 55 to 64 degrees over the corners.

Reference pair in avalanche
   Without a cascode the bias reference pair sat at 1.63 V of Vce, where avalanche
   current cancels part of its base current, and the section current came out 16 %
   low. A cascode at vcas now holds the pair at the CE's own Vce.

Results lost between analyses
   In ngspice's control language a vector made after an analysis belongs to that
   analysis's plot and is gone once the next analysis runs. Every accumulator in the
   benches is made before the first analysis.

``>`` inside ``let``
   In a ``.control`` block ``>`` redirects output to a file instead of comparing.
   The benches use ``gt``, ``lt`` and ``ne``.

No operating point with the first cascode driver
   The first cascode driver had self-timed pull-ups and keepers in its level shifters.
   With it in the whole circuit the operating point failed in most states ("timestep too
   small" in the transient start), and which states failed changed with the node order.
   It was replaced by a plain shifter with cross-coupled loads and a NAND of the request,
   the other side's request and the other output.

No operating point while the driver latches sat on vcas
   With the shifters and NANDs supplied from vcas, the regulator and the latches moved
   together during Newton's iterations, and the operating point still failed in some
   states (each converged with either block replaced by an ideal one). The latches now
   run from vdd and only the output stage from vcas; a gate at vdd holds the output PMOS
   off. The cell gained a vdd port for this. The benches also step from one state to the
   next with ``alter`` after an operating point in OFF.

vcas and vbce took hundreds of nanoseconds to come up
   The regulator's pass device could deliver only 240 uA into 40 pF, and the helper's
   30 pF collector node charged from 520 uA, so the first switching run saw no gain for
   the first 100 ns. The reservoir is now 16 pF, the pass device and tail are doubled,
   and two NMOS followers from vdd pull vcas and the collector node up at power-up.
   At tt the rails settle in about 40 ns. At ss_cold and ss_hot the first state 70 ns
   after power-up still misses, which keeps row ``function`` open there.

Mode switching just over 2 ns (three attempts)
   1. The first driver: 2.2 ns from the input to 90 % at the cascode base for a
      direction change at tt, 2.7 ns at ss_cold, and no operating point (above).
   2. The plain shifter with the 200 ohm, 1 pF base network: 2.7 ns at tt, because
      break-before-make waits for the old output to fall before the new one rises.
   3. The same driver into a 100 ohm, 0.5 pF base network: 2.2 ns at the base, and the
      whole circuit settles within 1 dB in 2.125 ns at tt (worst change CMB_P2 to
      CMB_DUAL). Row ``mode_switching`` stays open with that figure.

Supply ripple larger in the transient than in the sweep
   The sweep of vdd by +-20 mV gives -58.8 dBc at tt, but the 50 MHz transient gives
   -38.9 dBc: the gain moves 0.2 dB at 50 MHz. The regulator's loop crosses over near
   40 MHz and the bias mirror's PMOS gates are not tied to vdd at RF, so ripple reaches
   vbce. The two entries on supply ripple below give the fix.

Gain droop of 2.8 dB from 3 to 13 GHz at ss_hot
   With 0.57 nH line inductors the path gain at ss_hot fell from 6.2 dB at 3 GHz to
   3.44 dB at 13 GHz. The section's transconductance is flat over the band (50 mS at
   ss_hot from bench ``core``'s sweep) and lossless inductors left the same droop,
   so it lies in the constant-k lines themselves. Longer line inductors (0.85 nH, about
   59 ohm with the 240 fF taps and a cut-off near 22 GHz) lift the upper band and
   flatten it, and a 200 um series switch adds 0.4 dB. The smallest gain at ss_hot is
   now 5.5 dB (sparam), with the return loss at 13.8 dB.

mu of 0.05 at 21 GHz with packaged supplies
   With the supplies and ground behind their packages, mu fell to 0.05 in DIV_DUAL at
   ff_cold. The inductor model put its end capacitances on node 0, the bench's ground,
   so once the chip's ground sat behind a bond wire every line inductor coupled the
   lines to a node outside the chip. The model now has a ground terminal and every
   instance ties it to vss; mu is back to 1.11 at ff_cold.

No operating point with the ground behind its package
   With the chip's ground as a node of its own behind the ground package, the
   operating point at tt failed (NaN in a detector HBT's self-heating node). The
   benches keep the chip's ground as node 0 and put the board's ground behind the
   package instead, which is the same circuit.

The kit's npn13G2 fails the DRC deck without its device texts
   The first core drawing had 160 CntB.h1 and 40 nSDB.e markers, all inside the kit's
   npn13G2 cells. The deck knows an npn13G2 by its texts on layer 63 (the device name and
   E) and leaves it out of both rules, and the script that copied the kit cell had cleared
   every text. Kit cells now keep their layer 63 texts, and LVS still matches.

TopMetal1 width at a capacitor's corner
   A TopMetal1 feed that overlapped the bypass capacitor's top plate by 0.4 um left a
   0.8 um step between the two shapes, which TM1.a (1.64 um) counts as width. The feed
   now overlaps the plate by 2 um.

Base resistors shorter than the kit allows
   RBF1 and RBR1 (0.25 um) and RDF and RDR (0.4 um) were under the 0.5 um minimum length
   of rppd (Rppd.e). The PCell draws 0.5 um, so LVS refused the core. They are now
   w=1.48u l=0.5u (134 ohm, as before) and w=11.5u l=0.5u (17.4 ohm, as before).

Base wiring costs the section 7 % of its transconductance
   The first core drawing put 28 fF on each CE base, and the section's line-to-line
   transconductance fell from 62.4 to 57.5 mS at tt. The base buses now sit next to the
   array, 2 um apart, with 0.2 um lines: 24.8 fF and 58.0 mS. About 2 fF of that is the
   kit cell's base strips and 2.7 fF is C1's bottom plate, so a 16-instance CE on this
   pitch stays near 20 fF.

The port switch loses 0.9 dB more at 16 GHz once drawn
   The extracted 200 um switch gave 2.61 dB of insertion loss at 16 GHz at tt against
   1.68 dB for the schematic, and the circuit's return loss fell from 15 to 7.5 dB and
   its gain at ss_hot to 3.8 dB. The wiring accounts for 0.18 dB. The rest is the series
   switch: simulated as 40 single fingers with the drawn junction areas it shows 150 fF
   at its channel node, where the kit's device with ng=40 shows 12 fF. A multi-finger MOS
   in a schematic therefore carries too little junction capacitance in ngspice. The
   switch is now 160 um (32 fingers), with a 0.15 nH inductor between the pad and the
   switch and the last line inductor at 0.7 of a section, so the switch becomes one more
   section of the line: return loss 14.4 dB and gain 4.2 dB at ss_hot, extracted.

Supply ripple from the sections' own C1 feed-through
   With vbce held by an ideal source in a trial run, the 50 MHz transient still gave
   -44.4 dBc at tt. Each CE base takes the line's ripple through C1 and its 600 ohm
   feed, about 0.036 of vdd at 50 MHz, so a clean vbce alone cannot reach -45 dBc.
   The bias reference pair now takes the same feed-through from vdd, 26 fF into its
   base behind RREF (1/8 of C1 behind 8 x 600 ohm), and the helper loop moves vbce
   against it. ripple_tran went from -38.9 to -56.5 dBc at tt.

Supply ripple through a slow helper loop
   The helper loop crossed over near 40 MHz, so at 50 MHz nothing held the collector
   node against ripple, and the follower's collector sat on vdd. The collector node now
   carries 5 pF instead of 30 pF, the follower is four instances at 2.4 mA with RLS at
   2.5 kohm, and the loop crosses over at 140 to 280 MHz with 52 to 56 degrees. A 1 pF
   capacitor holds the PTAT mirror's gate to vdd.

Beta helper past vce_max
   QF sat at 1.68 V of Vce (1.75 V at ff_cold) with its collector on vdd and a 12.4 kohm
   base feed. Its collector now comes from vdd through 165 ohm with a 7.5 pF bypass, at
   1.3 to 1.4 V, and the bias bench shows no warning from the bias block at ff_cold and
   ss_hot.

Bias slow to start
   The 30 pF helper collector node slewed at 17 mV/ns on 520 uA, so vbce settled 70 to
   96 ns after power-up. With 5 pF, the section current is within 2 % by 27 to 39 ns
   after vdd is up at every corner, in both power-up orders (bench ``startup``).

Slow PTAT gate at ss_cold
   The first PTAT cell ran at 100 uA, and with its 1 pF bypass and a 1 um MP1 it took
   about 30 ns to pull its gate down at ss_cold, so the section current settled 53 ns
   after vdd. The cell now runs at 200 uA and MP1 is 0.5 um long.

Start-up tail from a filtered cascode base
   A 10 kohm, 2 pF filter on QC's base cut the 50 MHz ripple a little more, but the
   reference pair's Vce then followed vcas with a 20 ns lag, and at ff_cold the section
   current crept by 2.5 % from 45 to 150 ns after power-up. The filter was removed.

Section current low at cold with a constant share in the PTAT mirror
   While MP1 also carried RLS's 100 uA, the pair got its PTAT share less a constant, and
   the section fell to 3.0 mA at ss_cold. MP5 now supplies RLS from the reference, so MP1
   feeds the pair alone.

Sections 4 % low behind their ground metal
   The drawn core's emitter and ground metal (0.39 ohm at the top level) lowered each
   section's current by about 4 % against the bias reference pair, whose emitters went
   straight to vss, and cost 0.16 dB at ss_hot. The pair's emitters now share a 3 ohm
   rppd, eight times the core's metal for an eighth of the current, and the section runs
   4.01 mA at tt again.

Cascode base slow to rise after a mode change
   The cascode driver's NAND took the latch nodes that rise through the 2 um
   cross-coupled PMOS, and those nodes also carried the NAND's 20 um gates. The base
   reached 90 % 1.92 ns after the edge at tt and 2.19 ns at ss_cold. Each latch node now
   has a 12 um boost PMOS in series with a device that opens about 0.2 ns after the node
   is high, so the boost only helps the rising edge and the cascodes still fight the 2 um
   loads alone at the next edge. The NAND is wider and takes the sense input at the top
   of its stack. The base now takes 1.38 ns at tt and 1.73 ns at ss_cold (bench
   ``driver``). The switch driver got the same boost (1.09 ns at tt, from 1.34).
   Attempts on the driver delay, at tt and ss_cold:

   1. NAND fed from small vdd inverters of the fast-falling nodes, as the switch driver
      does, with a 4 um boost: 2.21 and 2.50 ns, because turn-off then waits for the
      slow rising node.
   2. NAND on the latch nodes with an 8 um boost: 1.61 and 1.95 ns.
   3. A 12 um boost, the NAND at 16 and 48 um, a 12 um sense inverter and a 160 um
      output device: 1.38 and 1.73 ns.

   About 0.4 ns of what remains is break-before-make (the old output falls, then the
   sense inverter and the NAND switch), so rows ``driver_base_delay`` and
   ``driver_switch_delay`` stay open.

Switching transient stopped at ff_cold
   The ff_cold run stopped with "timestep too small" at 160 ns, at a saturated idle CE
   of core a1, on a control edge. With reltol at 1e-4 it got through but took 2.7 times
   as long. A 1 Gohm shunt on every node (``rshunt=1e9``) gets through at the default
   reltol, and the switching bench sets it. The mechanism was not found.

Gain 0.8 dB low for 10 ns after a direction change
   Four cascode bases charging at once sagged vcas by 0.17 V, because the 16 pF
   reservoir gave up the bases' charge and the regulator took tens of nanoseconds to
   restore it. The CEs lost Vce, and the output sat 0.8 dB low after the first
   overshoot, which set ``mode_switching`` at 2.175 ns. The reservoir is now 64 pF, with
   the start-up follower and the pass device three and two times wider so that vcas
   still settles within 55 ns of power-up. The sag is 47 mV, and every change but one
   settles in 1.58 to 1.88 ns at tt (attempt 4 on ``mode_switching``).

First change after power-up overshoots
   OFF to DIV_DUAL, with all four sections and both switches turning on at once,
   overshoots 1.5 to 2 dB from 1 to 2.5 ns after the edge and settles in 2.425 ns at
   tt. Moving the change from 60 to 80 ns after power-up and a 20 pF capacitor on vbce
   (attempts 5 and 6, trial runs of the first change alone) changed nothing, so neither
   the start-up nor the shared base feed is the cause. Row ``mode_switching`` stays open
   with that figure.

Self-test threshold moved 7 dB over the corners
   The det_hi threshold was the drop of a 100 uA copy of the reference current across
   600 ohm of rppd, so it held still while the detector's gain followed 1/T. At tt the
   trip level was -23.2 dBm at -40 C and -18.6 dBm at 85 C, and -17.3 dBm at ss_hot.
   The threshold resistor is now rhigh (-2300 ppm/K) and the sinks' emitter resistors
   rsil (+3100 ppm/K) against the bias block's rppd, so the threshold falls from 75 mV
   at -40 C to 40 mV at 85 C as the detected voltage does. The trip level is -21.6 dBm
   at tt from -40 to 27 C and -21.2 dBm at 85 C, -19.5 dBm at ss and -23.9 dBm at
   ff_cold.

A gain-tracking sink pair that amplified mismatch
   A first threshold came from the two sinks joined as a pair with a resistor in one
   emitter, whose current split goes as I R / VT like the preamplifier's gain. To fit
   the detector's fall with temperature the two taps needed opposite drops of about
   200 mV, and the threshold was their 40 mV difference. It held the trip level within
   0.3 dB from -40 to 85 C, but six mismatch samples put the comparator input with no
   tone anywhere from -1 to -63 mV, and the lower taps left the comparator's tail
   little headroom at ss_cold. It was dropped for the single drop across rhigh.

HBT mismatch does not shrink with Nx
   The kit's npn13G2 mismatch model scales the whole device by one area factor with a
   10 % standard deviation, whatever Nx is. That is about 3 mV of Vbe per instance at
   ss_hot, and only repeated instances average it. The detector's trip level spreads
   by 0.7 dB (one sigma) over mismatch, nearly all of it from the HBTs.

Safe-operating-area warnings cut off after five
   ngspice prints only the first five safe-operating-area warnings of a run (option
   maxwarns). In the detector benches the off reverse cascodes of the section load took
   all five at time 0, so the detector's own excursions at -10 dBm never showed.
   ``detector_trip`` now prints the largest Vce of the detector's HBTs over its run
   (``vce_max_v``, row ``detector_vce``), and the configuration raises maxwarns.

Detector HBTs over 1.6 V at -10 dBm
   Over the ``detector_trip`` run QSD reached 1.89 V at ff_cold, QON 1.75 V at ss_cold,
   QOPS 1.65 V, QK 1.63 V and QSB 1.63 V, all at -10 dBm or just after. The sinks now
   take 4 kohm in series with their collectors and QOPS 3 kohm, QON's collector sits a
   diode below vdd, the subtractor reads the followers above the comparator's tap, and
   a 15k/45k divider sets the cascode base 0.63 V below vdd in place of a diode. The
   worst is now QSB at 1.58 V at ff_cold. A resistor in series with the old diode made
   QK worse (1.74 V), because QK's emitter follows vcb down, and 7 kohm in the output
   followers' collectors saturated QOP while it slewed the tester's 10 pF.

Detector benches slow with the bias block and four sections
   Feeding the detector from the bias block with four whole sections as its load took
   ``detector_trip`` from 12 to 71 s a run. The benches load the bias block with
   ``section_load`` from benches/bias_load.inc instead, a section whose CEs are two
   Nx=8 devices and whose cascodes are one Nx=4 device, and a run takes 27 s.

Two corners of one bench at once
   ``signoff sim`` empties the bench's run folder before it starts, so the same bench
   started twice at once lost one corner's run without an error. Each worker runs one
   bench at a time in its own folder (``--out``).

States held 20 ns in the switching bench
   To cut the bench's CPU time, every state was held 20 ns instead of 30 ns, with the
   final amplitude taken 20 ns after each edge. DIV_DUAL to DIV_P2 then settled in
   2.775 ns at tt against 1.775 ns, because the change before it had not finished its
   slow tail 20 ns later. The states are held 30 ns again. The same timing stopped the
   ff_cold run at 260 ns with "timestep too small" at an idle CE, which itl4=100 did not
   cure.

Whole-circuit runs that stop at ff_cold or find no operating point
   In the clean-clone run the function transient at ff_cold stopped at 157.7 ns with
   "timestep too small" at an idle CE of core a1, just after the tone moved from P2 to
   P3 through a step in a B source, and mismatch sample 27 of ``imbalance`` found no
   operating point in any analysis, even with the 1 Gohm node shunt. The tone now moves
   with a 0.1 ns ramp and the function bench has the shunt too. With them the ff_cold
   run completes with no state error (8.89 dB, ``signoff sim`` at ff_cold). Raising the
   operating point's iteration, gmin and source steps in ``imbalance`` made each sample
   take about ten times as long and was not kept, so rows ``imbalance_amplitude`` and
   ``imbalance_phase`` are listed as open.

Function bench over an hour at ss_cold
   With the drawn cells extracted, the function bench took 22 minutes at tt alone and
   more than 60 at ss_cold inside the parallel run. A 40 ns trial took 2.2 minutes with
   static controls, 3.4 minutes with the sequencer but without its 23 stock-cell
   buffers, and 5.5 minutes as built, so the logic's buffers and bridge more than double
   the cost of each time step. The whole CI run took 63 minutes against the 30 aimed at.

Operating point lost in single mismatch samples
   Every operating point of the whole circuit starts with NaN on an npn13G2 thermal
   node, and gmin stepping then meets a singular internal base node in a few mismatch
   samples, at a different transistor in each. With the Sparse solver sample 27 of
   ``imbalance`` found none, with KLU samples 14 and 20, with KLU and a stricter pivot
   (pivrel=1e-2) sample 20 with the 1 Gohm shunt and sample 2 without it, and a
   transient operating point with ramped supplies left the following analyses with a
   zero operating point, so it was dropped. KLU with pivrel=1e-2 and a 100 Mohm shunt on
   every node converges in all 30 samples: 0.273 dB and 1.08 deg worst, within 0.001 dB
   of the Sparse figures in the samples that converged both ways, and 14 s a sample
   against 30 s (``signoff sim`` with 30 samples at tt).

Trapezoidal integration in the switching bench
   To cut CPU time, ``function`` and ``switching`` were tried with trapezoidal
   integration and KLU. In an 80 ns trial of ``function`` at tt the trapezoidal rule
   took 17,900 time points and 77,000 iterations against Gear's 27,000 and 134,000,
   gave 0.02 to 0.03 dB more gain (Gear damps the carrier a little at 20 points a
   period), and with KLU ran 2.4 times as fast. ``switching`` did not gain: at tt it ran
   longer than with Gear, and DIV_DUAL to DIV_P2 settled in 2.775 ns against 1.775 ns,
   the other changes within 0.1 ns. ``switching`` keeps Gear, with KLU. With a 6.25 ps
   largest step the trapezoidal ``function`` stopped at 27.5 ns with "timestep too
   small" at a CE, so it keeps 5 ps.

ripple_tran time-out in the crowded CI run
   In the clean-clone run after the KLU change, ``ripple_tran`` at ss_cold started last,
   beside seven other runs, and passed its 15-minute time-out after 13.7 CPU minutes,
   so the row ``supply_ripple_transient_corners`` gave no value there and the run ended
   SIGNOFF FAIL after 62 minutes. The time-out is now 30 minutes and the row comes first
   among the project's rows, so its corners are queued earlier.
   In the next clean-clone run (59 minutes, SIGNOFF OPEN) ``switching`` at ff_cold took
   38.6 of its 40 minutes, so its time-out is now 60 minutes.

CI run time over 30 minutes
   The earlier claim that a run goes two to three times slower beside seven others was
   wrong: it set a detector_trip run in CI (77 s) against an older, shorter deck alone
   (27 s). Eight copies of a 30 ns trial of today's detector_trip deck, started
   together, took 24.6 to 28.8 s each, and one alone took 29.7 s. The eight cores give
   eight times one, so about 400 CPU minutes cannot end under 50 minutes. Attempts:
   (1) ``ripple_tran`` with the trapezoidal rule and KLU at a 5 ps largest step took
   508 s at tt against 732 s with Gear at 4 ps, with -55.57 against -55.53 dBc, and is
   kept. (2) The four section loads of the detector benches cost 40 % of a
   detector_trip run (16.6 against 26.9 s in the 30 ns trial, 901 against 1341
   equations); one ``section_load`` with m=4 in their place drew 4.63 mA against
   17.1 mA, because the kit's npn13G2 gives its transistor m=1, so it was dropped.
   (3) The trapezoidal rule in ``switching`` (above) ran no faster. What is left costs
   time step by time step: 5 ps steps of the whole circuit with its 206 npn13G2, and
   shorter runs would drop measured states or shorten the final-amplitude window,
   which was not done.

Detector block run stopped at 0 dBm
   The model's detector run first stepped the tone up to 0 dBm, and the transient stopped
   there with "timestep too small" in an idle CE of the bias block's section load. The
   table now ends at -3 dBm, and the model holds the detector's outputs flat above it.

Detector levels read high on the way down
   With the levels stepped down from -3 dBm every 4 ns, det_p fell only 24 mV a step,
   because its follower discharges the tester's 10 pF slowly, and the table came out
   flat. The levels now rise, 4 ns each, which the follower tracks. The ramp for the
   trip level comes after them, and gives -23.5 dBm at tt against -21.6 dBm in
   ``detector_trip``, whose ramp follows other steps. Moving the ramp to the start of
   the run gave -24.2 dBm, so the two decks' histories before their ramps do not
   explain the 2 dB between them. It is left open. The self-test's tones lie 8 dB or
   more away from either figure.

Model 0.44 dB under the transistors at ff_cold
   The first model run at the four corners gave ``gain_error_db`` of 0.08 at tt,
   ss_cold and ss_hot, and 0.44 at ff_cold. The worst path is CMB_DUAL, P2 to P1:
   9.49 dB from the model against 9.94 dB from the whole circuit, where CMB_P2 gives
   9.61 against 9.78 dB. With vdd, vddl and ground ideal in place of their packages,
   the whole circuit gives 9.48 dB in CMB_DUAL and every path lies within 0.04 dB of
   the model. So the difference is the loop through the supply package (the case of
   finding N5), in which the common line's signal leaves through its feed onto vdd and
   both reverse paths amplify it back. The model's block runs hold vdd ideal. A model
   with the three lines on one packaged vdd would need their joint impedance matrix and
   the sections inside the solve, which was not built, so the row is met with 0.06 dB
   to spare at ff_cold.

Icarus crashes on an array element as a task's output
   The model first passed elements of its tables (``table[state][index]``) as the
   outputs of a task, and vvp stopped with a segmentation fault and no message. Icarus
   13 also takes no unpacked struct and no array as a task's argument. The model now
   reads each parameter line into two scalars and copies them, and keeps the line
   being solved in arrays of the module.

Mode changes seen in a trial deck
   ``benches/trials/probe.sp`` runs the first three changes of ``switching`` (OFF to
   DIV_DUAL, DIV_DUAL to CMB_DUAL, CMB_DUAL to CMB_P2) with the inner nodes saved, on the
   extracted core. At tt the cascode base reached 90 % 1.26 ns after the first edge and
   0.90 ns at ff_cold. vcas fell from 2.186 to 2.091 V (tt) and from 2.329 to 2.220 V
   (ff_cold) and was still 36 mV low 30 ns later. After the first edge the 10 GHz output
   stood +1.8 dB at 1.5 ns and +0.8 dB at 2.5 ns at tt, and +3.8 dB at 1 ns then -1.35 dB
   at 3 ns at ff_cold. vbce moved 6.0, 11.5 and 6.0 mV (tt) and 10.4, 6.2 and 9.8 mV
   (ff_cold) later than 0.5 ns after the three edges.
   Two trials separate the causes. Without the kick, vbce still moved 8.9 and 10.0 mV
   after the first edge, where four CEs leave saturation, but only 1.6 and 2.0 mV after
   the third, where path B's reverse sections turn off. With path B's controls held, the
   third edge is the kick alone: vbce moved 3.7 mV (tt) and 6.6 mV (ff_cold), and the
   output moved -1.1 and +1.1 dB (tt), -1.35 and +1.4 dB (ff_cold) without any control
   change, a settle time of 1.575 ns on its own. So the kick sets most of vbce's move
   after a change that turns sections off, and the four CEs leaving saturation set it
   after a turn-on.

Tone amplitude read with the port's baseband pulse
   The settle time's envelope took the 10 GHz amplitude in Hann windows three periods
   long, whose main lobe reaches down to about 3 GHz. The kick and the line's current
   steps put a baseband pulse with 0.1 ns edges on the ports, and part of it was read as
   tone. A 50 mV trapezoid of the kick's shape under a 50 mV tone moved the old envelope
   by 0.24 dB. A centred one-period mean is now taken off before the window, which leaves
   the tone unchanged and the same pulse under 0.3 dB (tests/test_measure.py). The
   probe's first change read 2.325 ns before and 2.274 ns after at tt on the schematic.

Idle-CE kick compensation in the section
   A charge-cancelling path in each direction was tried on the schematic: an npn13G2
   (Nx=2) switched from the cascode base through 29 kohm pulls its collector down 2.3 V
   at turn-on, and 11 fF from that collector takes about 25 fC out of the CE base while
   the collector's rise pushes charge in. The base feed was cut to 40 and 276 ohm so the
   base recovers in 0.15 ns, and C1 grew to 225 fF to keep gm. In ``section_step`` the
   time above 103 % fell from 1.20 to 0.34 ns at tt and from 1.23 to 0.30 ns at ff_cold,
   gm fell 0.8 to 1.4 %, and the active direction drew 150 uA more. In the whole circuit
   (probe, tt, schematic) the first change settled in 1.374 ns against 2.274, but the
   next two took 2.874 and 3.224 ns against 1.674, because the outputs now sagged up to
   2 dB for 3 ns: the faster feed carries more of each kick onto vbce, and the CE warms
   for about 5 ns after it turns on. Self-heating alone leaves the current 6 to 9 %
   under its steady value after a turn-on from cold (npn13G2 Nx=1: about 11 K/mW and a
   5 ns thermal time constant), which no cure within a few hundred microamperes of idle
   current removes. The cure was not kept. Other tries on the same bench: the faster
   feed alone (settle above 103 % 0.75 ns), a reduced idle bias switched at the base
   (1.05 to 3.5 ns, because any switched bias adds charge at turn-on), an HV PMOS
   pull-down (no effect), an emitter-degenerated inverter (compensation 0.3 ns late).
   Row ``section_turn_on`` stays open.

Driver delay set by its thick-oxide stages
   Resizing the cascode driver (latch boosts 12 to 48 um, a sense inverter with its
   threshold near 1.5 V, NAND pull-ups 16 to 40 um) took ``driver_base_delay`` from
   1.37 to 1.24 ns at tt and from 2.01 to 1.87 ns at ss_hot, and the switch driver's
   from 1.17 to 0.88 and from 1.67 to 1.35 ns. The cascodes of a section never conduct
   together (``driver_overlap`` 0 at every corner). Each HV gate costs 0.1 to 0.25 ns at
   tt, and the output stage alone needs 0.30 ns into the 91 ohm, 0.5 pF base network
   with an ideal gate step, so level shift, cross-gating and output do not fit 0.9 ns at
   ss_hot. Tried and dropped: a NOR3 with a follower (1.62 ns at tt), the request logic
   in thin oxide ahead of the shifter (1.57 ns), the shifter's cascode gate at an ideal
   1.7 V (0.03 ns better, so pull-down strength is not the limit), a buffered latch copy
   into the NAND (1.48 ns). A follower from vdd ahead of the vcas PMOS cut the vcas sag
   from 49 to 32 mV but lengthened the delay to 1.48 ns, and was not kept, so row
   ``vcas_sag`` stays open. The way on is a logic path in thin oxide ahead of one level
   shift per output.

Drivers rebuilt around one self-timed level shift per output
   Each output now has a set node and a reset node, each pulled down through thin-oxide
   feet under a cascode at vddl and held up by a weak keeper. A NAND pair on vdd latches
   the result, and each pull-down is enabled only until the latch has flipped, so both
   edges of every output start from a falling node and nothing flows when static. The
   request (this input high, the other low) sits in the feet. The gate of each output
   PMOS is a NAND of the latch, the reset node and the other output's gate, so neither
   output turns on while the other's gate is low, also with vddl absent. Figures are
   base and switch delay from ``driver`` at ss_hot. Attempts 1 to 6 and 8 ran a copy of
   the deck with its supplies held from the start, which matched the bench within
   0.01 ns at ss_hot.

   1. Request NAND and inverter on vddl ahead of the feet, the gate NAND sensing the
      other output through an inverter: 2.15 and 2.05 ns. Each thin-oxide gate took
      0.1 ns at vddl, and the set node fell in 0.3 ns through a 40 um cascode.
   2. The request folded into two feet in series, the other side's gate as the
      interlock: 1.88 and 1.21 ns. Kept.
   3. The other output as a series PMOS in the latch's pull-up, and an NMOS follower
      from vdd on the output driven by the latch: 2.04 and 1.22 ns. The series PMOS
      slowed the latch, and the follower barely conducted before the gate fell. Not kept.
   4. A separate NAND for the output NMOS gate: 2.10 and 1.33 ns, because its inputs
      loaded the reset node. Not kept.
   5. Attempt 2 with 160 um cascodes, 24 um feet and 48 um enables: 1.79 and 1.30 ns.
      Kept.
   6. Inputs buffered from a 2 um first stage: 1.66 and 1.14 ns. With 60 um of feet and
      inverters on it, the bench's ``sg13g2_buf_2`` had taken 0.25 ns to reach half of
      vddl and 0.6 ns to reach 0.9 V. Kept.
   7. The output PMOS at 200 um: 1.67 and 1.14 ns at ss_hot, 1.11 and 0.76 ns at tt, but
      vcas sagged 49.9 mV at tt against 47.8 mV before. The output stays at 160 um.
   8. An NMOS follower from vdd, driven by an inverter of the gate: vcas sag 42.6 against
      43.1 mV and 0.02 ns slower. Not kept.
   9. The feet that act on a falling input taken from the first input inverter (6 um)
      instead of a third: 1.66 and 1.12 ns, the turn-off edges 0.08 ns faster. Kept.

   The rebuilt drivers gave, from the bench with the extracted core:

   ========  ==========  ============  =======  ========
   corner    base (ns)   switch (ns)   overlap  vcas sag
   ========  ==========  ============  =======  ========
   tt        1.106       0.737         0        47.2 mV
   ss_cold   1.423       0.968         0        41.3 mV
   ss_hot    1.656       1.118         0        43.2 mV
   ff_cold   0.762       0.505         0        52.9 mV
   ========  ==========  ============  =======  ========

   Before, the same bench gave 1.37, 1.72, 2.01 and 0.96 ns for the base, 1.17, 1.33,
   1.67 and 0.82 ns for the switch and 47.8 and 53.5 mV of sag at tt and ff_cold (43.8 mV
   at ss_hot). Static current stays at leakage: at tt the two cells draw 2 to 3 nA from
   vdd and 5 to 7 nA from vddl in each state, against 2 to 5 nA and 1 to 2 nA before.
   In the whole circuit at tt (``switching``) the worst change, OFF to DIV_DUAL, settles
   in 2.524 ns against 2.574 ns, and the other fifteen in 1.72 to 1.97 ns. vbce moves
   6.61 mV after that change, against 6.42 mV in the last clean-clone run. ``function``
   at tt has no state errors, with 7.11 dB and 54.2 mW. The thin-oxide feet's drains
   stay below 1.31 V at ff_cold, where vddl is 1.32 V.

   In attempt 6 a direction change at ss_hot spent 0.6 ns from the input edge to the
   reset node's half swing (0.3 ns of it in the input buffers), 0.28 ns to the old
   gate's half swing, 0.14 ns to the new gate's, and 0.64 ns from there to 90 % at the
   base. The cascode at vddl limits every level-shift edge, since 160 um pass at most
   3.7 mA at ss_hot. In a DC run with the cascode gate on a diode above vddl
   (1.8 to 1.9 V), 80 um passed 8.8 mA at ss_hot, but the thin-oxide foot's drain
   floated to 1.44 V there (1.08 V rail). A bleeder of 1 to 3 uA on each enabled stack
   held it within 30 mV below vddl at every corner, and the bias node would charge from
   under a microampere. The first transient with this bias did not switch, and it was
   not pursued. Rows ``driver_base_delay`` and ``driver_switch_delay`` stay open.
   These drivers are not in the product: in the whole circuit they stopped a ``switching``
   run at ss_cold, and beside the vcas boost below they left the model bench without an
   operating point (attempt 17 of the mode switching attempts). The figures above are
   from their own branch of the design and are kept as the record of the attempt.

vbce moved by the kick through the feed-forward capacitor
   A bias trial (``benches/trials/kick_bias.sp``: the bias block, four section loads,
   the vdd package and decoupling, one kick) showed the kick and the sections' current
   steps reaching vbce mainly through CFT: vdd dips 100 to 140 mV, CFT pulls the pair's
   base down, the helper's collector integrates it, and vbce rises 5 to 8 mV and settles
   in about 4 ns. The transfer from vdd to vbce peaked at 11.4 mV per 100 mV near
   240 MHz against 2.55 at 50 MHz. CFF went from 96 to 384 fF, so the pair's copy of the
   feed-through stops rising above about 85 MHz (peak 6.3 mV per 100 mV), and CFT from
   26 to 32 fF. A second damped decoupling array on vdd (48.6 pF more) cut the kick's
   dip from 118 to 79 mV in the trial. In the probe, vbce now moves 4.9, 4.6 and 2.8 mV
   at tt and 6.8, 3.9 and 3.2 mV at ff_cold after the three edges. The price is 6 dB of
   the 50 MHz correction: ``ripple_tran`` -49.2 dBc at tt against -55.6. Larger CFF
   (20 um, -46.7 dBc), an RC ahead of CFT, 20 pF on vbce and a third array were tried
   and gave less for their cost. Row ``bias_excursion`` stays open after the first edge.

Mode switching with the redesigned blocks (attempts 8 to 13)
   ``switching`` now runs sixteen changes, the last three across paths, each held
   30 ns. Figures are the worst change, on the extracted core.

   8. The section's charge-cancelling inverter (above), probe at tt on the schematic:
      the first change 1.374 ns, the next two 2.874 and 3.224 ns. Not kept.
   9. Drivers resized (above), the bias block's larger CFF and CFT and a second vdd
      array together: 2.524 ns at tt, 4.224 at ff_cold.
   10. The resized drivers alone: 2.724 ns at tt, 4.124 at ff_cold.
   11. The bias block and the second vdd array alone: 2.174 ns at tt, 3.674 at ff_cold in
       a trial tree. Kept, but the clean-clone run of the committed sizes gave 2.574 ns at
       tt and 4.224 at ff_cold. The trial tree was not kept, so the difference was not
       traced.
   12. Attempt 9 with the vcas reservoir at 128 pF: 4.074 ns at ff_cold.
   13. Attempt 11 with the vcas reservoir at 128 pF: 2.474 ns at tt, and the ff_cold
       run stopped at 435 ns with "timestep too small" at an idle CE. Not kept.

   At ff_cold every change overshoots about +3 dB at 1 ns, as the idle CEs leave
   saturation, and then sags 1.0 to 1.3 dB at 3 to 3.5 ns while vbce (2 to 3.6 mV low)
   and vdd recover from the kick, so a change settles in about 1.8 ns or in 3.3 to
   4.2 ns by whether that sag crosses the 1 dB band. The figures move by up to 2 ns
   between attempts that change little, because the sag sits at the band's edge. Row
   ``mode_switching`` stays open. The second vdd array also lifted the mixed words'
   mu at ff_cold from -18.76 to 2.12 and took ``model_agreement`` at ff_cold from 0.443
   to 0.241 dB, because both come from the loop through the supply package.

The kick reaching the CE bases through the path lines (attempts 14 to 17)
   The probe at ff_cold with path B held, so that its third edge is the kick alone, gave
   +1.75 dB at 1.5 ns with the kick on both rails and +0.58 dB with the kick on vddl
   alone (``kick_rail=0``). Without the kick on vdd the first change settled in
   2.524 ns against 4.224 ns. A path line carries no DC current in the combiner states,
   so it sits at vdd through its feed and follows the kick's 75 mV dip and its 31 mV
   rebound. Each section's C1 (200 fF) against its 500 ohm base feed carries that onto
   the active CE base, which moved 11.9 mV at 1.25 ns, while vbce moved less than
   3.4 mV. The common line then rings through its feed by up to 220 mV.

   14. The vcas reservoir returned to vdd instead of vss, so that the cascodes' Vcb holds
       through the kick: the bump stayed (+1.85 dB), and vcas fell to 2.037 V at the
       first change because the bases' charge now came through vdd. Not kept.
   15. Four damped vdd arrays (194 pF, the damping resistor scaled to match 1 nH): the
       probe's first change settled in 2.624 ns at ff_cold. ``switching`` gave 3.774 ns
       at ff_cold (CMB_P2 to DIV_P3, the other changes 1.82 to 2.12 ns), and the tt run
       stopped at 151.5 ns with "timestep too small" at the bias block's QC. Not kept.
   16. Six arrays (292 pF, 1.85 ohm): ``switching`` gave 1.974 ns at tt (every change
       1.62 to 1.97 ns) and 2.624 ns at ff_cold, where the first change's overshoot (N2)
       is left and every other change takes 1.67 to 2.12 ns, and 2.324 ns at ss_cold.
       Eight arrays gave 2.574 ns at ff_cold, so six are kept (0.19 mm2 of MIM).
   17. Six arrays with the rebuilt drivers and the vcas boost (above): ``switching``
       gave 1.924 ns at tt, 2.624 at ff_cold, 2.124 at ss_hot and 2.224 at ss_cold, but in
       the clean-clone run the model bench's whole circuit found no operating point at
       ss_cold and ff_cold (gmin and source stepping failed, then the transient operating
       point stopped with "timestep too small"), which fails ``model_agreement``. The same
       operating point converged in 8 s with the earlier bias block and in 13 s with the
       earlier drivers. Six arrays with the rebuilt drivers alone stopped the ss_cold
       ``switching`` run at 120 ns with "timestep too small" at an idle CE, and the vcas
       boost was not run in the whole circuit without them. Neither block went into the
       product.
   18. Six arrays with the earlier drivers and bias block: in the clean-clone run
       ``switching`` gave 1.974 ns at tt, 2.624 at ff_cold and 2.324 at ss_cold, and
       vbce moved 7.37 mV at ff_cold, but ``function`` at tt stopped at 150 ns with
       "timestep too small" at an idle CE, which fails ``power``, ``function_typical``
       and ``function``. The two arrays are back until a whole run with six passes.

States held 12 ns in the switching bench
   With the states held 12 ns instead of 30 (attempt 9's design), the first change
   settled in 2.724 against 2.524 ns at tt and in 2.524 against 4.224 ns at ff_cold,
   though nothing before it differs, because vcas is still recovering 12 ns after an
   edge and the final amplitude is taken from a lower gain. A 15 ns hold stopped the tt
   run at 225 ns with "timestep too small" at an idle CE. The settle times do not match
   the 30 ns hold within 0.05 ns, so the states stay 30 ns.

Detector benches with one load for four sections
   To cut ``detector_trip``'s cost, the four section loads were merged into one load of
   four sections' devices (the CE as one Nx=64 npn13G2, the passives four times between
   shared nodes). The bias block's own supply current and vbdet stayed within 0.05 %,
   but the load drew 1.1 % more from vbce, 5 % more from vcas and 2.6 to 4.2 % more
   from its supply, because the kit's thermal resistance scales as Nx to the power
   -0.9, so one large device runs warmer than many small ones. One Nx=16 device per CE
   still drew 0.8 to 1.2 % more. The loads stay as they were.

A device missing from a drawn cell with no error
   In a run of two clean clones side by side, one KLayout could not load the kit's PCell
   library (``FileNotFoundError`` on one of its modules while the other clone's KLayout
   loaded it) and still exited 0, so the switch's gate resistor was left out of
   ``sw_pair``. LVS failed and the whole circuit lost 29 dB of gain. The layout rule now
   checks each device's file, makes a missing one a second time, and stops if it is still
   missing.

vcas sag and its recovery (attempts 1 to 9)
   Two sections' cascode bases take 3.1 pC from vcas (3.4 pC at ff_cold) within about
   1 ns of an edge, far faster than the vcas loop, so the reservoir alone sets the fall.
   Figures are from ``driver`` (schematic bias and drivers, extracted sections); the
   recovery is the time after an edge until vcas stays within 5 mV of its level before
   the first edge, and the state ends 19.9 ns after the edge.

   1. A class-AB PMOS (MBOOST, 200 um) from vdd beside MPASS, its gate on a
      resistor-loaded npn pair that compares vcas with a 20 kohm, 10 pF copy of itself,
      64 pF reservoir: 47.4 mV at tt. The fall is over within 0.5 ns, and the gate
      behind 5 kohm only starts to move after it.
   2. The reservoir's lower plate driven by an npn follower from a fast pair, so that
      the plate rises while vcas falls (64 pF): 91 mV at tt. The plate was lifted with
      vcas at power-up, and its 150 uA sink needed about 200 ns to bring it back, so the
      follower was still cut off at the first edge.
   3. As 2, with MPASS's loop holding the plate at the follower's resting level and the
      fast pair holding vcas against a fixed target: at power-up the lifted plate made
      MPASS drive vcas to 2.4 V, and the two loops then oscillated.
   4. 128 pF reservoir and the PMOS of attempt 1 (400 um) against a 5 kohm, 2 pF copy of
      vcas, 100 uA at rest: 17.6 to 23.7 mV at tt and back within 7.5 to 13 ns. Its rest
      current, set by a resistor's drop against the PMOS threshold, ran from 3 uA at
      ss_cold to 280 uA at ss_hot, where MPASS was left with 34 uA. Not kept.
   5. The PMOS gate driven by a PMOS follower from a pair on the divided sense node:
      while the filtered target lagged at power-up, the pair saturated, its base
      clamped sense, and the vcas loop drove vcas to 2.42 V. Not kept.
   6. 128 pF and the PMOS resting at a replica's level through 30 kohm, its gate driven
      through 1 pF from a pair that compares vcas with a fixed target from vdd (kept,
      below).
   7. As 6 with an 800 um PMOS and 2 pF coupling, or with 10 kohm to the replica: no
      better at tt (24 to 26 mV, recovery 17 to 19.9 ns).
   8. As 6 with a PMOS current source taking the pair's standing current and the gate's
      resistor to the replica: 24, 32 and 33 mV at tt, and the rest current ran from
      5 to 125 uA over the corners. Not kept.
   9. As 6 with RY at 7.7 kohm, so drive rests 0.87 V below vdd and moves about 11 mV
      per mV: back within 5 mV after 15.4 ns at tt, 10.4 at ff_cold, 18.2 at ss_hot and
      9.0 at ss_cold, with the same first falls. But the fourth charging edge at
      ff_cold fell 30.1 mV, because the gate was still high from vcas's rise after the
      edge before, QB2 rests only 0.25 V out of saturation at ss_hot, and the whole
      circuit was not run with it. Not kept yet.

   With attempt 6 the first fall is 23.9 mV at tt, 26.8 at ff_cold, 21.2 at ss_hot and
   20.7 at ss_cold, and no later edge falls further than 27 mV, against 47.8 and 53.5 mV
   before. The base delay did not move (1.372 ns tt, 2.014 ss_hot). Recovery takes 19.6
   ns at tt, 13.3 at ff_cold, 13.2 at ss_cold, and at ss_hot vcas is still more than 5
   mV low when the state ends. The whole circuit at ff_cold (``switching``) settles in
   4.124 ns against 4.224 before, with 8.06 mV of bias excursion against 8.19, and runs
   to its end; the worst change is still the first, OFF to DIV_DUAL. The bias block
   draws 4.81 mA at tt against 4.45 mA, and vcas comes within 1 % 71 ns after power-up
   against 44 ns. The boost gives only 0.1 to 0.2 mA at a 20 mV fall, because its PMOS
   has 0.3 V between vdd and vcas and needs 0.2 to 0.3 V more on its gate for a
   milliampere, while a resistor-loaded pair moves the gate only 7 mV per mV, and the
   vcas loop now crosses over at 1.7 to 2.6 MHz. A fast recovery needs a gain of about
   30 ahead of the PMOS or a charge source in each driver. The boost is not in the
   product: beside the rebuilt drivers the whole circuit found no operating point at
   ss_cold and ff_cold in the model bench (attempt 17 of the mode switching attempts),
   and it was not run in the whole circuit with the earlier drivers, so row ``vcas_sag``
   stays open.

Solver settings tried for the sign-off's run time
   Every trial below ran at tt beside the other work on the machine, so its CPU
   seconds come from ngspice's own count and its minutes from the run folder. In
   ``switching``, ``detector_trip`` and ``ripple_tran`` the 5 ps largest step sets
   nearly every step (105,573 points in 526 ns of ``switching``), each point takes 3.2
   to 3.9 Newton iterations, and 75 to 80 % of the time goes to the devices' equations,
   so the linear solver and the saved vectors hardly count. No setting was kept.

   1. ``switching`` with reltol=2e-3, and with a 6.25 ps largest step, each stopped
      at 91.6 ns with "timestep too small" at an idle CE of a core (181 ns trial runs).
      A 10 ps step stopped at 151.5 ns in the bias block.
   2. ``detector_trip`` with KLU in place of Sparse took 38.9 against 39.2 s with the
      same figures. The trapezoidal rule took 37.1 s and moved the trip level from
      -21.569 to -21.717 dBm. A 6.25 ps step gave -21.451 dBm and a 10 ps step
      -20.904 dBm (28.6 s). abstol=1e-10 saved 4 % of the iterations and moved
      margin_high_mv from 55.825 to 55.868.
   3. One ``section_load`` in the detector benches with F sources drawing three
      times its terminal currents again took 30.0 against 39.2 s and gave every
      nominal figure to the last digit. In a mismatch run the kit draws each
      device's mismatch in netlist order, so the detector's own devices got other
      values (sample 1: -22.083 against -22.008 dBm), and the load's spread was that
      of one section, not four. It was not kept.
   4. ``function`` with trtol=10 ran exactly as before, because ngspice drops trtol to
      1 in a deck with XSPICE devices. ``set xtrtol=7`` (or 2) lifted it: 47,669
      against 60,076 time points, 10.0 against 15.8 minutes, but the worst gain moved
      from 7.129 to 7.153 dB at tt and from 8.920 to 8.947 dB at ff_cold, and the
      power from 54.181 to 54.146 mW, because the steps grow from about 4.4 to 5 ps.
      With xtrtol=7 and a 4.5 ps largest step it took 52,834 points and 11 % fewer
      iterations, with 7.134 dB and 54.163 mW, and with 4 ps it stopped at 32.5 ns
      with "timestep too small" at an idle CE. Neither was kept.
