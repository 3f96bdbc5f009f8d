# Dinsplit

Dinsplit is a two-way active power divider and combiner for the beamformer of a 2 to 16 GHz
phased-array radio, on IHP SG13G2. A common port P1 reaches the ports P2 and P3 through two
bi-directional distributed amplifiers, each of two npn13G2 cascode sections whose cascode
bases steer the direction. sg13_hv series-shunt switches at P2 and P3 select dual-path or
single-path mode, sg13_hv drivers set the cascode bases and the switch gates, an HBT mirror
sets the bias from a 100 uA reference, an HBT detector on P1 gives DC levels and a bit for
the self-test, and a SystemVerilog sequencer decodes the mode and runs the self-test.

```
              iref       vddl   fwd_a rev_a fwd_b rev_b   sw_a sw_b       det_hi det_p det_n
               |          |        |     |     |     |      |    |          ^      ^     ^
            [bias]--vcas, vbce--[cas_driver x2]         [sw_driver x2]      [detector]
                                     |                      |    |             | (on P1)
 P1 o--Cb--+--L/2--o-------L-------o--L/2--RT, feed   common line
                   |               |
               [bda_core A1,B1] [bda_core A2,B2]
                   |               |
 P2 o--Lp--[sw_pair A]--Cb--0.7L--o-----L-----o--L/2--RT, feed   path A (P2 at the section-2 end)
 P3 o--Lp--[sw_pair B]--Cb--0.7L--o-----L-----o--L/2--RT, feed   path B
```

The line inductors L are 0.85 nH, so the lines run near 59 ohm with a cut-off near 22 GHz.
At P2 and P3 a 0.15 nH inductor Lp and a longer last line inductor (0.7 L) make the drawn
switch, with about 60 fF of junction on each side, one more section of the line.

The leaf cells are xschem schematics in `xschem/`; the lines, feeds, terminations and the top
level `dinsplit` are hand-written SPICE in `spice/`, with the lumped inductor model `ind`.
`bda_core` and `sw_pair` are drawn by the Magic scripts in `layout/`, and every bench of the
whole circuit simulates them extracted (capacitance only), with the estimated resistance of
the core's emitter and ground metal (0.39 ohm) beside each extracted core at the top level.
The logic is `rtl/dinsplit_ctrl.sv`, which runs inside the benches through ngspice's d_cosim
with Icarus. Benches are plain ngspice decks in `benches/`; the transient ones write their
waveforms and `benches/post/` measures them.

## States

| mode | state | fwd_a | rev_a | fwd_b | rev_b | sw_a | sw_b |
|---|---|---|---|---|---|---|---|
| 0, 4 | OFF | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | DIV_DUAL | 1 | 0 | 1 | 0 | 1 | 1 |
| 2 | DIV_P2 | 1 | 0 | 0 | 0 | 1 | 0 |
| 3 | DIV_P3 | 0 | 0 | 1 | 0 | 0 | 1 |
| 5 | CMB_DUAL | 0 | 1 | 0 | 1 | 1 | 1 |
| 6 | CMB_P2 | 0 | 1 | 0 | 0 | 1 | 0 |
| 7 | CMB_P3 | 0 | 0 | 0 | 1 | 0 | 1 |

## Results

All figures come from the schematic (no block is drawn yet), from one run of
`signoff run signoff/dinsplit.toml` on 8 cores (`make check`). Each row gives the worst
corner, and the run time is the wall time of the tt run in that parallel run. Rows that are
not met stand in `signoff/pending` with their reason.

| row | limit | tt | worst, where | bench, time at tt | status |
|---|---|---|---|---|---|
| gain_typical | at least 6 dB | 6.12 dB | 6.12 dB, tt | sparam, 7 s | met |
| gain | at least 4 dB | 6.12 dB | 3.40 dB, ss_hot | sparam | open |
| imbalance_amplitude | at most 0.5 dB | | 0.25 dB, tt sample 28 of 30 | imbalance, 30 x 3 s | met |
| imbalance_phase | at most 4 deg | | 0.99 deg, tt sample 3 of 30 | imbalance | met |
| isolation | at least 25 dB | 96.9 dB | 94.9 dB, ss_hot | sparam | met |
| stability (mu) | above 1 | 1.143 | 1.111, ff_cold | stability, 14 s | met |
| mode_switching | at most 2 ns | 2.125 ns | see pending | switching, 6.8 min | open |
| supply_ripple | at most -40 dBc | -58.8 dBc | -51.9 dBc, ss_cold | ripple, 8 s | met |
| supply_ripple_transient | at most -40 dBc | -38.9 dBc | -38.9 dBc, tt | ripple_tran, 2.5 min | open |
| power | at most 100 mW | 52.8 mW | 52.8 mW, tt | function | met |
| function_typical | at least 6 dB | 6.10 dB | 6.10 dB, tt | function, 14 min | met |
| function (state errors) | 0 | 0 | 8, ss_hot | function | open |
| bias_stability | at least 45 deg | 58.2 deg | 52.3 deg, ff_cold | bias, 2 s | met |
| return_loss (stretch) | at least 8 dB | 16.8 dB | 13.3 dB, ss_cold | sparam | met |
| detector_slope (stretch) | at least 10 mV/dB | 29.4 mV/dB | 16.8 mV/dB, ss_hot | detector, 18 s | met |
| feed_impedance | at least 100 ohm | 124 ohm | 121 ohm, ff_cold | feed, under 1 s | met |
| feed_drop | at most 0.3 V | 0.25 V | 0.25 V, ss_hot | feed | met |
| tap_balance | at most 15 % | 8.7 % | 14.1 %, ff_cold | core, under 1 s | met |
| detector_trip (30 samples) | 0 | 0 | 0 | detector_trip, 30 x 11 s | met |
| detector_trip_corners | 0 | 0 | 0 | detector_trip | met |
| detector_trip_hot (30 samples at ss_hot) | 0 | | sample 18 reads low at -16 dBm | detector_trip | open |
| model_agreement, logic_bench, logic_reset, flow_* | | | | not built yet | open |

The transient benches are budgeted by their simulated length: function 260 ns and
switching 310 ns (each with 70 ns for the bias to settle after power-up), ripple_tran
100 ns, detector 135 ns and detector_trip 104 ns, with a 4 or 5 ps largest step in the RF ones.

At tt the self-test passes with the tone at P2 and at P3, the enabled paths give 6.1 to
6.8 dB at 10 GHz in the function bench, and the section runs 4.01 mA (bias bench). The
first-cut design misses at the slow corners mainly because the bias block takes longer
than the 70 ns that the transient benches allow after power-up, and because the section's
transconductance falls at ss_hot. The whole `signoff run` took 16 minutes.

## Use

The sign-off command `signoff` is a tool this project needs; it is installed on the
project's machines, and `signoff help` describes it. Only a last line of `SIGNOFF PASS`
from `signoff run signoff/dinsplit.toml` is signed off. What is not met yet is listed in
`signoff/pending` with its reason, and `signoff run` prints it.

Two commands do all the set-up on a fresh machine:

    make function     # the whole circuit with its logic at typical
    make check        # netlists, logic, measurement tests, then signoff run

`make check` is what CI runs (`.ci/run` adds the system packages first). The kit
(ihp-sg13g2 under `$PDK_ROOT`), xschem, ngspice with d_cosim, Icarus Verilog and `signoff`
come with the machine.

## Documents

- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
