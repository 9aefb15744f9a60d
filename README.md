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
run of commit 0ba02c5 on 26 December 2026 (`.ci/run` on a clean clone, which
runs `signoff run` on both configurations), copied from that run's report.
The bitcell, precharge, write driver and comparator are drawn and every bench
simulates them from their extraction; the bias, decoder, control, io and
footer are still schematics, so each transistor figure comes from extracted
leaves with a schematic periphery, as the last column says. The model's row
compares the model with those transistors, and the self-test rows hold the
controller's RTL, its synthesised netlist and its routed layout. That run
ended SIGNOFF PASS for the drawn slice (`signoff/lcm_colslice.toml`: DRC,
LVS, extraction and the far cell's read, 1.41 ns at worst against 1.8 ns)
and SIGNOFF OPEN for the macro: every locked row is met, the three planted
faults are caught, and only four of the margin screen's own rows, which are
not met after three recorded attempts each, stand in `signoff/pending`. The
whole `.ci/run` took 33.2 minutes on eight cores and 233 CPU-minutes, above
the 200 that a two-core machine allows (design notes, section 12). The CI
run of commit d1e53d1, with a cheaper hold bench and rw and supply started
from a lighter operating point, gave the same report with every figure
equal (the hold SNM at ss_cold moved by 1 uV) and took 33.5 minutes and
235 CPU-minutes. The CI run of commit c0633ea, with the self-test flow's
routing tracks at the technology's pitches, gave the same report with the
flow's four slacks as the table gives them and every other figure equal;
held to two cores, as on a two-core CI machine, it took 121.7 minutes and
238 CPU-minutes, so the CPU budget is not met and such a machine's
120-minute stop would cut it short (signoff/pending). The figures at every
corner and the project's own rows are in the design notes, section 6.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| rw_typical | at least 512 bits | 512 bits | tt | met, extracted leaves, schematic periphery |
| rw_corners | at least 512 bits | 512 bits | tt | met, extracted leaves, schematic periphery |
| access_time | at most 4 ns | 2.97093 ns | ss_cold temp=-40 | met, extracted leaves, schematic periphery |
| read_snm | at least 100 mV | 127.8346 mV | ff_hot temp=125, 3sigma of 40 samples | met, extracted bitcell |
| write_margin | at least 200 mV | 227.4983 mV | ss_cold temp=-40, 3sigma of 40 samples | met, extracted bitcell |
| comparator_offset | at most 8 mV | 4.292337 mV | fs_hot, sigma of 40 samples | met, extracted comparator, schematic bias |
| test_threshold_pol0 | at least 40 and at most 80 mV | 76.24956 mV | fs_hot, mean of 40 samples | met, extracted comparator, schematic bias |
| test_threshold_pol1 | at least 40 and at most 80 mV | 75.22632 mV | fs_hot, mean of 40 samples | met, extracted comparator, schematic bias |
| comparator_cmr | at most 0.7 V | 0.67 V | ss_cold | met, extracted comparator, schematic bias |
| powerdown_leakage | at most 1 uA | 0.641434 uA | ff_hot | met, extracted leaves, schematic periphery |
| powerdown_retention | at least 256 bits | 256 bits | tt | met, extracted leaves, schematic periphery |
| supply_current | at most 1.2 mA | 0.6525795 mA | tt | met, extracted leaves, schematic periphery |
| model_agreement | at most 15 % | 8.920531 % | ff_hot | met, model against extracted leaves with a schematic periphery |
| bist_bench | at most 0 failures | 0 failures | no corner | met, RTL around the model |
| bist_reset | at most 0 outputs | 0 outputs | no corner | met, RTL and synthesised netlist |
| bist_route | at most 0 violations | 0 violations | no corner | met, routed controller |
| bist_setup_slow | at least 0 ns | 2.3686 ns | slow | met, routed controller, flow extraction |
| bist_hold_slow | at least 0 ns | 0.4483 ns | slow | met, routed controller, flow extraction |
| bist_setup_fast | at least 0 ns | 2.7519 ns | fast | met, routed controller, flow extraction |
| bist_hold_fast | at least 0 ns | 0.1888 ns | fast | met, routed controller, flow extraction |
| access_time_stretch | at most 2.5 ns | 1.51134 ns | tt | met (stretch), extracted leaves, schematic periphery |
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
| model/      | the timed, real-number SystemVerilog model of the macro |
| rtl/        | the March C- self-test controller |
| flow/       | the controller's configuration and constraints for the kit's OpenROAD flow |
| tests/      | tests of the project's own measurements and of the model; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/    | the configurations, the locked limits and the pending list |
| crossings/  | configurations for the one-off crossing runs |
| doc/        | design notes, design review table, datasheet and the slice's picture |
