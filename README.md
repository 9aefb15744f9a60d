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
        +------------------+                              | VBN VCL VCH VBS VTR
                                   IBIAS --> lcm_bias ----+
```

Beside the transistors, two views in SystemVerilog serve a chip around the
macro:

```
        +-------------------+   mem_ce mem_we mem_a mem_d    +-----------------------+
 start->| lcm_bist          |   mem_tm mem_mc mem_mpol       | lugcellmargin (model) |
 rst -->| March C- at codes |------------------------------->| timed, real-number,   |
 done <-| 0 to 3, fail map  |<-------------------------------| same pins as the      |
 fail <-| 16 x 3 bits       |   mem_q                        | macro, parameters     |
        +-------------------+                                | from the model bench  |
                                                             +-----------------------+
```

The controller is synthesisable and goes through the kit's OpenROAD flow;
the model takes its parameters at each corner from block simulations of the
transistors and is held to the access bench by the row model_agreement.

## 2 Results

The table gives each locked row's worst figure over its corners from the CI
run of commit 25c988b on 26 December 2026 (`.ci/run` on a clean clone, which
runs `signoff run` on both configurations), copied from that run's report.
The bitcell, precharge, write driver and comparator are drawn and every bench
simulates them from their extraction; the bias, decoder, control, io and
footer are still schematics, as the last column says. That run ended SIGNOFF
PASS for the drawn slice (`signoff/lcm_colslice.toml`: DRC, LVS, extraction
and the far cell's read, 1.45 ns at worst against 1.8 ns) and SIGNOFF OPEN
for the macro, with the three planted faults caught. The comparator now
starts every read with its output on the sense gate's trip point, which
mended the common-mode case at slow process, 1.08 V and 125 C (0.52 V
against 0.74 V) and took the worst access time from 2.97 to 2.59 ns, but
three locked rows are open in `signoff/pending`: rw at ss_cold and the
retention rows at ss_cold are not measured, because the whole-macro decks no
longer run there (ngspice stops with 'timestep too small', and the pd deck's
power-down operating point is not found), and the model is 22 % above the
transistors at ff_hot. The margin screen's own rows are listed there too
(design notes, section 9). The whole `.ci/run` took 34.0 minutes on eight
cores and 222 CPU-minutes, above the 200 that a two-core machine allows
(design notes, section 12).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| rw_typical | at least 512 bits | 512 bits | tt | met, extracted leaves, schematic periphery |
| rw_corners | at least 512 bits | 512 bits at tt, ff_hot, sf_hot, fs_hot; not measured at ss_cold | ss_cold | open, signoff/pending, extracted leaves, schematic periphery |
| access_time | at most 4 ns | 2.59037 ns | ss_cold temp=-40 | met, extracted leaves, schematic periphery |
| read_snm | at least 100 mV | 127.8346 mV | ff_hot temp=125, 3sigma of 40 samples | met, extracted bitcell |
| write_margin | at least 200 mV | 227.4983 mV | ss_cold temp=-40, 3sigma of 40 samples | met, extracted bitcell |
| comparator_offset | at most 8 mV | 4.386501 mV | fs_hot, sigma of 40 samples | met, extracted comparator, schematic bias |
| test_threshold_pol0 | at least 40 and at most 80 mV | 76.51638 mV | fs_hot, mean of 40 samples | met, extracted comparator, schematic bias |
| test_threshold_pol1 | at least 40 and at most 80 mV | 43.95942 mV | ss_cold, mean of 40 samples | met, extracted comparator, schematic bias |
| comparator_cmr | at most 0.7 V | 0.52 V | ss_cold | met, extracted comparator, schematic bias |
| powerdown_leakage | at most 1 uA | 0.677391 uA | ff_hot | met, extracted leaves, schematic periphery |
| powerdown_retention | at least 256 bits | 256 bits at tt, ff_hot, sf_hot, fs_hot; not measured at ss_cold | ss_cold | open, signoff/pending, extracted leaves, schematic periphery |
| supply_current | at most 1.2 mA | 0.7308815 mA | tt | met, extracted leaves, schematic periphery |
| model_agreement | at most 15 % | 22.06455 % | ff_hot | open, signoff/pending, model against extracted leaves with a schematic periphery |
| bist_bench | at most 0 failures | 0 failures | tt | met, RTL around the model |
| bist_reset | at most 0 outputs | 0 outputs | tt | met, RTL and synthesised netlist |
| bist_route | at most 0 violations | 0 violations | tt | met, routed controller |
| bist_setup_slow | at least 0 ns | 2.3686 ns | tt | met, routed controller, flow extraction |
| bist_hold_slow | at least 0 ns | 0.4483 ns | tt | met, routed controller, flow extraction |
| bist_setup_fast | at least 0 ns | 2.7519 ns | tt | met, routed controller, flow extraction |
| bist_hold_fast | at least 0 ns | 0.1888 ns | tt | met, routed controller, flow extraction |
| access_time_stretch | at most 2.5 ns | 1.16741 ns | tt | met (stretch), extracted leaves, schematic periphery |
| read_snm_stretch | at least 130 mV | 135.743 mV | fs_hot temp=125, 3sigma of 40 samples | met (stretch), extracted bitcell |

## 3 Use

The commands below do all the set-up and work on a fresh machine with the IHP
kit under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout (with its Python
module in `$PYTHON_EXE`) and signoff:

| Command              | What it does |
|----------------------|--------------|
| `make sim`           | the rw bench at tt: checkerboard and inverse written and read at 100 MHz, printing bits_ok (of 512) |
| `make layout`        | draws the bitcell, precharge, write driver, comparator and column slice in Magic into build/gds/ |
| `make kitrules`      | measures LU.b and the wide-metal spacing on the slice's GDS with the project's own script |
| `make test`          | regenerates the netlists and benches, runs the measurement tests, prints `signoff/pending`, draws the slice, measures the two kit rules and runs `signoff run` on every configuration in `signoff/` |
| `make plots`         | the datasheet's plots from the last sign-off run's folder (needs matplotlib) |
| `make access-seeds`  | one-off: the access bench on 10 mismatch seeds at ss_cold |
| `make model-params`  | the model bench at the five corners, collected into `model/parameters.tsv`, from which the corner sets, the model's defaults and the datasheet's table are typed out |
| `make crossings`     | one-off: each block's shortest bench at the crossings of the specification's ranges |

`.ci/run` installs what it uses and calls `make test`. The self-test benches
also need Icarus, Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`.

## 4 Sign-off

The project needs `signoff` (read `signoff help`), the sign-off command
installed on the machine. It runs the benches at the locked corners, with the
mismatch samples where the rows ask for them, and holds every figure to the
limits in `signoff/lugcellmargin.limits.toml`, a copy of the locked file that
is included and never edited. `signoff/lugcellmargin.toml` holds the macro's
benches and simulates the drawn leaves from their extraction;
`signoff/lcm_colslice.toml` signs off the drawn slice with DRC, LVS,
extraction and one row on the slice alone. The last line of each run is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

## 5 Layout of the repository

| Folder      | Contents |
|-------------|----------|
| cells/      | one hand-written SPICE subcircuit a leaf block, with `lcm_arraysw` the array source footer and its retention diode |
| macro/      | the column slice and the macro, typed out by `scripts/gen_macro.tcl` |
| benches/    | ngspice testbenches, Icarus testbenches and their measurement scripts; rw, pd, supply, access and model_path are typed out by `scripts/gen_benches.tcl`, leak and hold by `scripts/gen_retention.tcl`, screen by `scripts/gen_screen.tcl` |
| scripts/    | generators, the Magic drawing scripts, the kit-rule script, the kit-figure extractor, the command benches (model, bist, bist_reset, bist_flow) and the datasheet's plot script |
| model/      | the timed, real-number SystemVerilog model of the macro, its parameter table and each corner's set in model/corners, typed out by `scripts/model_params.tcl` |
| rtl/        | the March C- self-test controller |
| flow/       | the controller's configuration and constraints for the kit's OpenROAD flow |
| tests/      | tests of the project's own measurements and of the model; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/    | the configurations, the locked limits and the pending list |
| crossings/  | configurations for the one-off crossing runs |
| doc/        | design notes, design review table, datasheet and the slice's picture |
