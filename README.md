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
 P2 o--[sw_pair A]--Cb--L/2--o-------L-------o--L/2--RT, feed   path A (P2 at the section-2 end)
 P3 o--[sw_pair B]--Cb--L/2--o-------L-------o--L/2--RT, feed   path B
```

The leaf cells are xschem schematics in `xschem/`; the lines, feeds, terminations and the top
level `dinsplit` are hand-written SPICE in `spice/`, with the lumped inductor model `ind`.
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

RESULTS_TABLE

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
