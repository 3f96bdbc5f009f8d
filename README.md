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
waveforms and `benches/post/` measures them. Each leaf cell has an xschem symbol beside its
schematic, and the symbol sets the subcircuit's pin order. `doc/datasheet.rst` is the
datasheet, with the pins, the states, the figures over the corners and the main curves.

## Model

`model/dinsplit_model.sv` is a real-number model of the whole block. A path is a two-section
distributed amplifier, so its transfer at one frequency is the sum over its sections of
(2 / 50 ohm) Zc,k y_k Zp,k. Here Zc,k is the common line's transfer impedance from tap k to
P1, y_k the section's transadmittance and Zp,k the path line's transfer impedance from tap k
to its port, including the switch. Each line's open-tap impedance matrix is loaded with the
sections' tap admittances and the switch's input admittance, and one small solve gives the
loaded transfer impedances, so the lines' image impedance, cut-off and loss come out of
the block runs and not out of typed numbers. The detector's outputs come from its own
transfer table and trip level, and det_hi follows after the detector's measured delay. Large
drive compresses each section by the Bessel law of an exponential junction, 2 I1(x) / (x I0(x)),
where x = |y| V_tap / Ic is the CE's own base-emitter swing over VT.

`model/parameters.py` writes the parameter file from block runs at one corner, each a deck
in `model/blocks/` on the sign-off's header and netlists: the section with its bias block
and cascode driver (`section`), the switch pair with its driver and port inductor (`switch`),
the two lines alone (`common_line`, `path_line`) and the detector on a 50 ohm port with the
bias block's load (`detector`). The command bench `model` (`model/run.sh`) runs them at each
corner, runs the model in Icarus, runs the whole circuit's S-parameters at 10 GHz in every
state but OFF (`whole`), and prints `gain_error_db`, the largest |model - transistors| over
every enabled path of every state (`model/compare.py`). The drawn cells are extracted in
these runs, as in every bench of the whole circuit.

`make model-records` runs the model bench at the four corners and then the model's sweeps
(input power from -30 to 0 dBm at 10 GHz, and 2 to 16 GHz in every state), and writes
`doc/records/`. The committed records were made on the tree that became commit 33c1919, and
their parameter files are identical, corner by corner, to those of the clean-clone run in the
results below. Each file holds the model bench's agreement at its corner from the same run
(0.08 to 0.44 dB, every corner met).

## Logic and flow

The command bench `logic` (`model/logic.sh`) runs two testbenches in Icarus. `model/ctrl_bench.sv`
checks `dinsplit_ctrl` around the model at tt: every mode code, registered outputs that never
glitch, both self-tests, and failing parts that the self-test must catch. It prints
`failures`. `model/ctrl_reset.sv` holds reset with every input unknown or toggling and
prints `unknown_outputs`, the output bits found unknown after reset.

The sequencer goes through the stock OpenROAD flow on the sg13g2 cells with `flow/run.sh`,
which takes it from the RTL to a routed and filled layout at 200 MHz in about a minute on one
core. Its constraints (`flow/dinsplit_ctrl.sdc`) leave 1 ns of each clock cycle to the stock
cells on either side, counted from the registers' mean clock arrival, and carry a 5 % derate
that both the flow's repair and the final timing see. After the flow we extract the routed
layout again and time it at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty
corner, each with only its own Liberty loaded and the wiring capacitance 12 % above or below
nominal. The command bench `flow` prints `violations` (router markers, antenna violations
and unrouted nets of the final layout) and the worse corner's `setup_slack_ns` and
`hold_slack_ns`.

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

Figures come from one run of `.ci/run` (`make check`) on a clean clone of commit 07516ed, on
8 cores with an empty HOME, run side by side with a clean clone of 03a517c (Run time). It
ended SIGNOFF OPEN after 49 minutes, with 32 of the 38 items of the whole circuit passing and
the six that fail on the pending list, and both drawn cells SIGNOFF PASS. `bda_core` and
`sw_pair` are extracted from their layouts in every bench of the whole circuit and of the
section, and every other block is its schematic, so a row's view is "extracted" where the
drawn cells are in its bench and "schematic" where they are not. Each row gives the worst
corner. The curves and the table of every figure over the corners are in
`doc/datasheet.rst`. Rows that are not met stand in `signoff/pending` with their reason.

| row | limit | tt | worst, where | view | bench | status |
|---|---|---|---|---|---|---|
| gain_typical | at least 6 dB | 6.86 dB | 6.86 dB, tt | extracted | sparam | met |
| gain | at least 4 dB | 6.86 dB | 4.56 dB, ss_hot | extracted | sparam | met |
| imbalance_amplitude | at most 0.5 dB | | 0.27 dB, tt, worst of 30 samples | extracted | imbalance | met |
| imbalance_phase | at most 4 deg | | 1.08 deg, tt, worst of 30 samples | extracted | imbalance | met |
| isolation | at least 25 dB | 59.8 dB | 51.4 dB, ff_cold | extracted | sparam | met |
| stability (mu) | above 1 | 1.150 | 1.118, ff_cold; the mixed words (one path forward, the other reverse, switches open) 2.12, ff_cold, judged by no row | extracted | stability | met |
| mode_switching | at most 2 ns | 2.574 ns | 4.224 ns, ff_cold; 2.374 ns, ss_hot; 2.274 ns, ss_cold | extracted | switching | open |
| supply_ripple | at most -40 dBc | -58.0 dBc | -48.6 dBc, ss_cold | extracted | ripple | met |
| supply_ripple_transient | at most -40 dBc | -48.8 dBc | -48.8 dBc, tt | extracted | ripple_tran | met |
| power | at most 100 mW | 54.2 mW | 54.2 mW, tt | extracted | function | met |
| function_typical | at least 6 dB | 7.13 dB | 7.13 dB, tt | extracted | function | met |
| function (state errors) | 0 | 0 | 0 at every corner | extracted | function | met |
| bias_stability | at least 45 deg | 61.2 deg | 56.4 deg, ff_cold | schematic | bias | met |
| model_agreement | at most 0.5 dB | 0.042 dB | 0.241 dB, ff_cold; 0.091 dB, ss_hot; 0.083 dB, ss_cold | model against extracted | model | met |
| logic_bench | 0 | 0 | | RTL with the model | logic | met |
| logic_reset | 0 | 0 | | RTL | logic | met |
| flow_violations | 0 | 0 | | routed sequencer | flow | met |
| flow_setup_slack | at least 0 ns | | 2.264 ns, slow Liberty corner | routed sequencer | flow | met |
| flow_hold_slack | at least 0 ns | | 0.114 ns, fast Liberty corner | routed sequencer | flow | met |
| return_loss (stretch) | at least 8 dB | 16.2 dB | 14.3 dB, ss_hot | extracted | sparam | met |
| detector_slope (stretch) | at least 10 mV/dB | 30.9 mV/dB | 17.6 mV/dB, ss_hot | schematic | detector | met |
| feed_impedance | at least 100 ohm | 124 ohm | 121 ohm, ff_cold | schematic | feed | met |
| feed_drop | at most 0.3 V | 0.25 V | 0.25 V, ss_hot | schematic | feed | met |
| tap_balance | at most 15 % | 7.7 % | 11.6 %, ff_cold | extracted | core | met |
| section_current | 2.7 to 5.5 mA | 4.01 mA | 2.97 mA, ss_cold; 4.18 mA, ss_hot | extracted load | bias | met |
| bias_ready | at most 50 ns | 32.4 ns | 42.7 ns, ss_cold | extracted load | startup | met |
| supply_ripple_transient_corners | at most -40 dBc | -48.8 dBc | -47.2 dBc, ss_cold | extracted | ripple_tran | met |
| detector_trip (30 samples at tt) | 0 | | 0 in every sample | schematic | detector_trip | met |
| detector_trip_corners | 0 | 0 | 0 | schematic | detector_trip | met |
| detector_trip_hot (30 samples at ss_hot) | 0 | | 0 in every sample | schematic | detector_trip | met |
| detector_trip_level | -25 to -17 dBm | -21.6 dBm | -19.5 dBm, ss_hot; -23.9 dBm, ff_cold | schematic | detector_trip | met |
| detector_vce | at most 1.6 V | 1.41 V | 1.58 V, ff_cold | schematic | detector_trip | met |
| driver_base_delay | at most 0.9 ns | 1.37 ns | 2.01 ns, ss_hot | extracted load | driver | open |
| driver_switch_delay | at most 0.4 ns | 1.17 ns | 1.67 ns, ss_hot | extracted load | driver | open |
| driver_overlap | 0 ns | 0 | 0 at every corner | extracted load | driver | met |
| vcas_sag | at most 30 mV | 47.8 mV | 53.5 mV, ff_cold | extracted load | driver | open |
| section_turn_on | at most 0.5 ns | 1.27 ns | 1.41 ns, ss_cold | extracted | section_step | open |
| bias_excursion | at most 4 mV | 6.42 mV | 8.19 mV, ff_cold | extracted | switching | open |

The drawn cells have configurations of their own (kind analog), run by `make
layout-signoff` in CI:

| configuration | checks | row | figure, worst corner |
|---|---|---|---|
| `signoff/bda_core.toml` | DRC clean, LVS match, 186.6 fF of wiring | section_gm, at least 45 mS | 48.3 mS, ss_hot |
| `signoff/sw_pair.toml` | DRC clean, LVS match, 65.8 fF of wiring, planted layout fault caught | switch_loss, at most 3.0 dB | 2.83 dB, ss_hot |

## Planted faults

Each fault is a patch in `signoff/faults/` that the sign-off applies to a copy of the project,
and each was caught in the run above.

| fault | slip | caught by |
|---|---|---|
| `fault_circuit` | the bias reference pair left with one npn13G2 instead of two | `section_current` |
| `fault_circuit_model` | the series-gate pull-up of `sw_driver` on vddl instead of vdd, so the switch's gate only reaches the logic rail; the model's switch transfer falls from 0.744 to 0.463 at ss_hot, and its gain from 5.75 to 3.33 dB | `gain` (1.83 dB at ss_hot) |
| `fault_logic` | the pattern expected with the tone at P3 has the CMB_P2 bit left set | `logic_bench` |
| layout (`sw_pair`) | the via from the shunt load to the shunt switch left out of the layout script | LVS of `sw_pair` |

## Run time

`.ci/run` ends by printing the run time of every bench run, summed by bench
(`tools/run_time.py`). Each run is one thread, so its time from its first file to its last
is about its CPU time. Two runs give the figures below: a lone clean-clone run of 687662a
(26 minutes of wall time on 8 cores, 193 CPU minutes from `time`, SIGNOFF OPEN with every
figure as in the results above), and the results' run of 07516ed, made side by side with a
clean clone of 03a517c, where two runs shared each core and every time is about twice a lone
run's. Each bench's budget is about a tenth above its lone run, and a bench that outgrows its
budget is looked at before it is merged.

| bench | runs | simulated, each | alone, min | side by side, min | budget, min |
|---|---|---|---|---|---|
| switching | 4 corners | 526 ns: first change at 60 ns, 16 changes held 30 ns | 69.4 | 154.3 | 75 |
| function | 4 corners | 235 ns | 43.1 | 96.6 | 48 |
| detector_trip | 64 (30 samples at tt and at ss_hot, 4 corners) | 104 ns | 38.0 | 48.0 | 42 |
| ripple_tran | 4 corners | 100 ns | 12.4 | 28.7 | 14 |
| model | 4 corners | block runs, the model, whole circuit at 10 GHz | 4.7 | 9.4 | 5 |
| sparam | 4 corners and a fault | S-parameters | 4.3 | 6.7 | 5 |
| imbalance | 30 samples | S-parameters | 4.3 | 8.3 | 5 |
| detector | 4 corners | | 3.7 | 7.8 | 4 |
| stability | 4 corners | S-parameters, 9 words, 2 inductor models | 3.0 | 6.9 | 4 |
| driver, startup, logic, flow, section_step, ripple, bias, core, feed | | | 10.5 | 13.9 | 12 |
| sum | | | 193.7 | 380.7 | 214 |

The aim of this redesign, 60 % of the run of 03a517c side by side, is not met. The clone of
03a517c run beside 07516ed is no fair measure, because one of its KLayouts failed to load
the kit's PCell library and left a resistor out of its `sw_pair` (design failures), so its
figures and times were those of a broken switch: 339.6 summed minutes and 171 CPU minutes.
Against the earlier side-by-side run of 03a517c (391.2 summed minutes beside 5c0e288) today's
sign-off costs 97 %, and against its lone run (164.0) 118 %. The states stay 30 ns, because a
12 ns hold moved the settle times by up to 1.7 ns while vcas still recovers (N4), and a
merged bias load in the detector benches drew 1 to 5 % more current, so neither lever was
taken. Switching is longer than before because it runs four more changes, the cross-path
ones included. On a machine with 2 cores the whole run would take about 100 minutes, inside
CI's 120 but with little to spare.

## Layout

`bda_core` (110.5 x 113.4 um) and `sw_pair` (56.0 x 15.2 um) are drawn by
`layout/bda_core.tcl` and `layout/sw_pair.tcl` in Magic, from the kit's npn13G2 cell and
KLayout PCells (`layout/pcell.py`), and `make layout-png` draws the pictures below. In the
core the 16 instances of each CE are interleaved in columns Q1 Q4 Q4 Q1 Q4 Q1 Q1 Q4, so
both centroids sit on the axis, with the forward cascodes and C1 on one side and the
reverse ones mirrored on the other. Every CE emitter goes up through 12 Via2 and 12 Via3
cuts to a Metal4 vss plane. Each CE base carries 24.8 fF of wiring.

![bda_core](layout/bda_core.png)

![sw_pair](layout/sw_pair.png)

The extraction holds capacitance only. The emitter and ground metal of a core, estimated
in `layout/bda_core.tcl` from the drawn widths and the kit's worst sheet and via figures at
0.39 ohm, is added beside each extracted core in `spice/dinsplit.spice` (`core_ground`),
and the bias reference pair carries eight times that in its emitters so that the section
current tracks it.

## Safe operating area

Every run has ngspice's safe-operating-area warnings on (`warn=1`, up to 100 a device, in
the configuration's `[spice]` options). The warnings that stay, from the run above, are
these, and each is expected:

- The cascodes of every section that is off or reversed (XQ2 and XQ3 of `bda_core`, x30 to
  x37 once extracted) hold the line's 2.36 to 2.62 V in every bench of the whole circuit,
  and the same devices pass 1.6 V for a few hundred picoseconds while they switch (driver
  bench, up to 1.64 V). Their bases are held low through the driver's NMOS and 100 ohm,
  which is the BVcer case. The model's vce_max stands for BVceo, the open-base case, and
  the base-collector junction stays far under its 5.1 V limit.
- The detector benches, and the model's detector block run, load the bias block with four
  bench-only sections whose off reverse cascodes warn for the same reason (2.4 to 2.5 V).
  The model's section block and whole-circuit runs warn on the off cascodes as the
  benches of the whole circuit do.
- During power-up, before the bias reaches them, the detector's QK and QOP (up to 2.05 V)
  and the bias block's QI1 (1.62 V) in `function` and `switching`, and the sections' off
  cascodes in `startup`, pass 1.6 V while they carry almost no current. Once the bias is
  up no detector or bias-block HBT warns; `detector_trip` prints the detector's largest
  Vce over its run (row `detector_vce`).

## Use

The sign-off command `signoff` is a tool this project needs; it is installed on the
project's machines, and `signoff help` describes it. Only a last line of `SIGNOFF PASS`
from `signoff run signoff/dinsplit.toml` is signed off. What is not met yet is listed in
`signoff/pending` with its reason, and `signoff run` prints it.

Two commands do all the set-up on a fresh machine:

    make function     # the whole circuit with its logic at typical
    make check        # netlists, layouts, logic, measurement tests, signoff run, drawn cells

`make check` is what CI runs (`.ci/run` adds the system packages first, and prints the run
time of every bench run afterwards with `tools/run_time.py`). The kit (ihp-sg13g2 under
`$PDK_ROOT`), xschem, ngspice with d_cosim, Icarus Verilog, Magic, KLayout, the OpenROAD
flow and `signoff` come with the machine. Outside CI, `make crossings` runs each block's
short bench at the corners that cross the specification's ranges, `make model-records`
writes the model's records, `make datasheet-plots RUN=build/signoff/dinsplit` draws the
datasheet's curves from a sign-off run (it installs matplotlib into the tests' Python), and
`make layout-png` draws the layout pictures. The trial decks in `benches/trials/` run
outside CI with `signoff sim benches/trials.toml BENCH --corner CORNER --out FOLDER`: `probe`
(the first three mode changes with the inner nodes saved, read by `benches/trials/probe.py`),
`kick_bias` (the bias block under one supply kick) and `load` (the detector benches' bias
load against a merged one).

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/corners.rst`: the blocks at the corners that cross the specification's ranges.
