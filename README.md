# lugcellmargin

lugcellmargin is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP
SG13G2, built from sg13_lv devices only, for the local buffers of a small
processor cluster. It runs at 100 MHz from 1.08 to 1.32 V and from -40 to
125 C. Sensing is timed: the wordline is on for the clock's high phase, a
two-stage continuous-time comparator follows each bitline pair, and a
flip-flop captures it at the falling edge. A margin-screen test mode skews
every comparator's input pair so that a production tester can find weak cells
before they fail in the field.

## 1 Block diagram

```
            CLK CE WE A[3:0] TM MC[1:0] MPOL PD          D[15:0]      Q[15:0]
                 |                                         |             ^
        +--------v---------+   VDDP   +--------------------v-------------+---+
        | lcm_ctrl         |--------->| lcm_io x16: D latch, sense gate,       |
        | input latches,   |  LOPEN   | capture flip-flop, Q buffer, Q clamp   |
        | cycle timing,    |  SE      +--------^-----------+-------------------+
        | skew decode,     |  CAPCLK         COUT          DL/DLB
        | PD flip-flop,    |                  |             |
        | header, PREB     |  PREB BAL  +-----+-------------v------------------+
        +--+---------------+  WEN E*    | lcm_colslice x16                      |
           | AL[3:0] WLENB  ----------->|  lcm_precharge  (PMOS to VPRE)        |
        +--v---------------+            |  lcm_bitcell x16 (6T)                 |
        | lcm_rowdec       |  WL[15:0]  |  lcm_wdrv       (NMOS pull-downs)     |
        | NAND predecode,  |----------->|  lcm_comp       (two-stage, skewed)   |
        | NOR3 rows, WLR   |            +-----------------^---------------------+
        +------------------+                              | VBN
                                   IBIAS --> lcm_bias ----+
```

## 2 Results

The table gives each locked row's worst figure over its corners from the CI
run of `signoff run signoff/lugcellmargin.toml`, all from the schematic (no
block is drawn yet). Rows that miss stand in `signoff/pending` with their
figure and reason.

RESULTS_TABLE

## 3 Use

Two commands do all the set-up and work on a fresh machine with the IHP kit
under `$PDK_ROOT`, ngspice and signoff:

| Command     | What it does |
|-------------|--------------|
| `make sim`  | the rw bench at tt: checkerboard and inverse written and read at 100 MHz, printing bits_ok (of 512) |
| `make test` | regenerates the netlists and benches, runs the measurement tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make test`.

## 4 Sign-off

The project needs `signoff` (read `signoff help`), the sign-off command
installed on the machine. It runs the benches at the locked corners, with the
mismatch samples where the rows ask for them, and holds every figure to the
limits in `signoff/lugcellmargin.limits.toml`, a copy of the locked file that
is included and never edited. The last line of its run is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## 5 Layout of the repository

| Folder     | Contents |
|------------|----------|
| cells/     | one hand-written SPICE subcircuit a leaf block, with `lcm_arraysw` the array source footer and its retention diode |
| macro/     | the column slice and the macro, typed out by `scripts/gen_macro.tcl` |
| benches/   | ngspice testbenches; rw, pd, supply and access are typed out by `scripts/gen_benches.tcl`, leak and hold by `scripts/gen_retention.tcl` |
| scripts/   | generators and the kit-figure extractor |
| tests/     | tests of the project's own measurements; inputs in tests/cases/ |
| signoff/   | the configuration, the locked limits and the pending list |
| doc/       | design notes, design review table and datasheet |
