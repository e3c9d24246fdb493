# tubquadphase

tubquadphase is a four-phase clock generator hard macro in SKY130 for the quarter-rate serializer of a die-to-die link. It runs on 1.8 V devices from a 1.62 V to 1.98 V supply. From an 800 MHz reference it makes four 200 MHz phases whose rising edges are 1.25 ns apart. Each phase has its own duty-cycle control from a reference voltage, its own 5-bit skew trim for production, and an added rising-edge jitter estimated well under a picosecond.

A one-hot ring of four TSPC flip-flops divides the reference by four, and each ring output is ANDed with the inverted reference, so every phase rises on a reference falling edge. Each phase then passes through its own lane: a current-starved trim cell, a duty-cycle controller and an output driver. In the duty-cycle controller the phase's rising edge sets a latch, the latch steers a current into a MIM capacitor, and a continuous-time comparator resets the latch when this ramp crosses the lane's reference voltage. A slope servo locks the slope of every ramp to the reference period, so the duty cycle follows the reference voltage and not the process.

```
ref_clk --> refbuf --+-- clk ---> ring: 4 x (seed mux + TSPC) --- q[3:0] --------+
                     |     \                      ^                             |
                     |      +--> sync: /8 -> clk100, snapshot, synchronisers ---+--> clk100, snap[3:0]
                     |                      ^ ring_rst, seed_load, seed_sel
                     +-- clkb ---> retime: 4 x AND(q, clkb) --> p[3:0]

p[i] --> trim (5-bit DAC on a V/R current) --> one-shot --> SR latch --+--> driver --> ph[i]
                                                   ^                   +--> ramp: steered I into MIM
                                                   +--- comparator (ramp against vref[i])
p[0], p[2], p[3] --> slope servo: replica ramp from p0 to p2 against 0.65 vdd --> slope line of all lanes
bias: constant-gm with start-up (comparators, servo) and a V/R reference (trim DACs)
```

## Results

The tables below give the worst figure of each row at each corner from the CI run of commit 10d9abe on 2026-12-24 (`.ci/run` on a fresh clone). Every whole-macro row here is core extracted, lanes schematic: `tqp_core` is simulated from its drawn layout, extracted by Magic with wiring capacitance and no wire resistance, and every other block from its xschem schematic with the plan's estimated wire loads. signoff words these statuses as on the schematic, because the lanes are. `model_agreement` compares the model with those netlists, the sequencer rows come from the RTL in Icarus, and the flow rows from the routed sequencer. The skew and trim rows are worst cases over five fixed-seed mismatch samples and drift over three; `make mismatch` runs 30 a corner (`runs/mismatch`). `seed_race`, `servo_ripple` and `sync_restart` are the project's own rows; the others are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| `function_typical` | ≥ 1 | 1 | – | – | met |
| `function` | ≥ 1 | 1 | 1 | 1 | met |
| `duty_low` | ≤ 27 % | 19.7 | 24.3 | 15.9 | met |
| `duty_high` | ≥ 45 % | 53.0 | 57.3 | 47.4 | met |
| `duty_monotonic` | ≥ 0.01 % | 1.51 | 1.45 | 1.44 | met |
| `skew_trimmed` | ≤ 3 ps | 2.21 | 0.88 | 0.41 | met |
| `skew_trimmed_stretch` | ≤ 1.5 ps | 2.21 | 0.88 | 0.41 | stretch, missed at tt, printed only |
| `skew_untrimmed` | printed, ps | 2.99 | 7.61 | 3.45 | printed only |
| `skew_drift` | ≤ 10 ps | 2.42 | 3.21 | 2.49 | met |
| `trim_range` | ≥ 0 ps | 29.8 | 40.7 | 16.9 | met |
| `trim_step` | ≤ 2.5 ps | 1.59 | 2.26 | 0.97 | met |
| `jitter` | ≤ 600 fs | 121 | 193 | 129 | met |
| `jitter_stretch` | ≤ 200 fs | 121 | 193 | 129 | stretch, met, printed only |
| `power` | ≤ 5 mW | 4.12 | – | – | met |
| `servo_lock` | ≤ 5 us | 0.17 | 0.33 | 0.12 | met |
| `bias_loop` | ≥ 45 deg | 65.2 | 69.2 | 62.6 | met |
| `bias_startup` | ≤ 5 us | 1.17 | 1.93 | 1.03 | met |
| `model_agreement` | ≤ 50 ps | 11.0 | 18.2 | 12.1 | met (model) |
| `sequencer_bench` | ≤ 0 | 0 | – | – | met |
| `sequencer_cases` | ≥ 6 | 16 | – | – | met |
| `sequencer_reset` | ≤ 0 | 0 | – | – | met |
| `flow_setup` | ≥ 0 ns | 2.51 | – | – | met |
| `flow_hold` | ≥ 0 ns | 0.20 | – | – | met |
| `flow_violations` | ≤ 0 | 0 | – | – | met |
| `seed_race` | ≥ 1 | 1 | 1 | 1 | met |
| `servo_ripple` | ≤ 0.2 % | 0.049 | 0.060 | 0.060 | met |
| `sync_restart` | ≥ 1 | 1 | 1 | 1 | met |

The four planted faults are caught: `load_not_held_by_reset` (the sync block's load hold tied low) by `seed_race`, `lane_trim_output_loaded` (60 fF in place of the trim output's wire estimate) by `model_agreement`, `reseed_on_one_bad_word` (the sequencer reseeds after one bad word) by `sequencer_bench`, and `ring_input_from_own_stage` (a layout slip in the core) by LVS.

The drawn core (`signoff/tqp_core.toml`, same CI run) signs off with `SIGNOFF PASS`: KLayout and Magic DRC find no violation, LVS matches 146 devices and 18 ports, the core is 7338.8 µm² (151.16 by 48.55 µm, the bounding box of the built GDS) with 678.8 fF of extracted wiring, and the planted layout fault is caught by LVS. Its bench, on the extracted layout without mismatch, loads each phase as the plan says:

| Corner | `core_function` | p0 to p1 (ps) | p1 to p2 (ps) | p2 to p3 (ps) | p3 to p0 (ps) |
|---|---|---|---|---|---|
| tt | 1 | 1250.032 | 1249.961 | 1249.951 | 1250.084 |
| slow_cold | 1 | 1249.895 | 1250.113 | 1249.667 | 1250.248 |
| fast_hot | 1 | 1249.994 | 1250.019 | 1249.940 | 1250.072 |

The four paths match within 0.13 ps at tt, against 0.2 ps asked of the drawing.

The pending list (`signoff/pending`), which CI prints, holds what is not built yet: the eight-phase variant `tqp_octal`, its drawn eight-slice core `tqp_octal_core`, and the drawn lane and servo `tqp_lane`, each with its locked rows. `jitter` is an estimate from `.noise` by the noise-charge method, since ngspice has no periodic noise analysis. Mismatch is drawn device by device in netlist order, so any changed cell draws new samples for CI; the 30-sample records of `runs/mismatch` bound the spread that five samples cannot, and `runs/sweep` carries the model's sweep over 5000 draws a corner.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the core and runs the whole macro at the typical corner, printing the four phase spacings and duty cycles |
| `make test` | the CI job: netlists and the core layout from source, the project's own tests, then `signoff run` whole on every configuration in `signoff/` |
| `make layout` | draws the core with Magic into `build/layout/tqp_core.gds` |
| `make layout-png` | rewrites `doc/tqp_core.png` from the built layout |
| `make tables` | characterises the trim cell at each corner, and with each corner's process at 1.8 V and 27 C, and rewrites `trim/tables/*.csv` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `runs/crossings/README.rst` |
| `make mismatch` | runs `skew` and `trim_step` over 30 mismatch samples at each corner, then `drift` on the widest, and writes `runs/mismatch/results.rst` |
| `make accuracy` | reruns one `skew` sample and the trim table at tt with tight tolerances and writes `runs/mismatch/accuracy.rst` |
| `make cosim` | compiles the sequencer, with its waits cut short, for the `phases` bench's d_cosim instance |
| `make flow` | runs the sequencer through the stock OpenROAD flow on sky130hd and prints its slacks and violations |
| `make sweep` | runs the trim procedure on the model over 5000 mismatch draws a corner and writes `runs/sweep/README.rst` |
| `make plots` | runs `duty` at three corners and `phases` and `servo` at tt, and rewrites the datasheet's plots in `doc/` |

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, Magic, ngspice 45 with its d_cosim code model and Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl, Python 3 with pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command of this flow. `signoff run` judges every row at every corner and ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `.ci/run` installs what is missing (Debian's `make`, `python3-venv` and `tcl`, pytest from PyPI into `build/venv`) and runs `make test`. It passes with an empty `HOME`.

Whole-macro benches that measure rising edges (`phases`, `seed_race`, `skew`, `drift`) start the slope servo from its preset, which is not the locked slope, with every `vref` at 0.8 V. Their rising-edge figures hold at that `vref` setting and servo state, and a trim holds the skew limit only at the `vref` setting it was made at (datasheet, section Skew trim). The duty cycle at the locked slope is the `duty` bench's, which runs the servo to lock. The `power` bench locks the servo with lane 0 in a run of its own, starts the whole macro from that hold voltage, finds by measurement the `vref` at which the mean duty cycle of the four phases is 37.5%, and fails when it ends more than 1% away.

## Datasheet

`doc/datasheet.rst` is the macro's reference manual: pins, operating conditions, the characteristics at the three corners, duty control, the trim procedure and its table format, the start-up sequence, and what is not met. Its plots are made by `make plots`.

The `skew` bench trims as production does, from mid-scale at its corner, and then refines up to twice, each time after a new transient. The `drift` bench trims at 1.8 V and 27 C from the table made there and refines once, which keeps its run short, then sweeps supply and temperature with those codes.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics, netlisted into `build/netlist/` |
| `spice/` | levels above the leaves: core, sync block, duty-cycle controller, lane, servo and the top level |
| `layout/` | the drawn core as a Magic script, and the generator of its picture |
| `benches/` | ngspice decks, the command benches (`skew.py`, `drift.py`, `jitter.py`, `power.py`, `model.py`, `sequencer.py`) and their measurement code; the sequencer's testbenches in `benches/sequencer/` |
| `rtl/` | the start-up sequencer, synthesisable SystemVerilog |
| `model/` | the real-number model: its logic part (`tqp_logic.sv`), its edge part (`tqp_edge.sv`) and the macro (`tubquadphase.sv`) |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `trim/` | trim procedure and the per-corner delay tables |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| `doc/` | datasheet and its plots with their generator, design review and design failures |
| `runs/` | records outside CI: crossings, the mismatch campaign, the model sweep, and the attempts on rows that were missed |

## CPU time

CPU minutes are the summed run times of the single-threaded runs of each bench in the CI run of commit 10d9abe, as `make cpu` takes them from the file times of each run folder, on 8 cores shared by all runs, so a run that waited for a core, memory or cache reads long. Both configurations ran side by side. Plan is the budget of the plan. `make test` took 56 min 34 s of wall time on 8 cores, netlisting, the core's layout, the sequencer's compilation, the project's tests and both configurations included, which is over the 30 minutes aimed at, and its 413 CPU minutes need at least 207 minutes on 2 cores, over the 110 aimed at. A `skew` run took 185 to 459 s of ngspice CPU, a `drift` run 648 to 873 s and the `power` run 311 s, as the command benches print: `drift` is over the plan's 4 CPU minutes a run and its 9 runs over the plan's 35 minutes, since the options were tightened for edge accuracy (reltol 1e-4 and a 10 ps step, `runs/mismatch`) and the core is extracted. `servo` runs one lane on the slope line and locks from each rail in a run of 0.6 us each, which is why it exceeds its plan. `phases` runs the sequencer through d_cosim from reset, and seeds the ring only after 56 ns. A planted fault's row counts the bench runs of its signoff run, and the LVS fault, which has none, that whole run; `make cpu` also prints the whole run of each simulated fault, which holds its bench runs and is not added here.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| `phases` | 3 | 21.6 | 5 |
| `seed_race` | 3 | 7.6 | – |
| `duty` | 3 | 33.9 | 8 |
| `servo` | 3 | 34.4 | 5 |
| `trim_step` | 15 | 38.9 | 8 |
| `skew` | 15 | 85.4 | 45 |
| `drift` | 9 | 112.5 | 35 |
| `jitter` | 3 | 5.4 | 3 |
| `power` | 1 | 5.2 | 2 |
| `model` | 3 | 17.7 | 9 |
| `sequencer` | 1 | 0.1 | 9 (with flow) |
| `flow` | 1 | 5.0 | 9 (with sequencer) |
| `sync_restart` | 3 | 7.2 | – |
| `startup` | 3 | 3.4 | 3 (with bias_loop) |
| `bias_loop` | 3 | 0.8 | 3 (with startup) |
| `core` (drawn core) | 3 | 17.1 | – |
| all benches | | 396.2 | 150 |
| fault `lane_trim_output_loaded` (`model`) | 3 | 11.6 | 15 (four faults) |
| fault `load_not_held_by_reset` (`seed_race`) | 3 | 5.5 | |
| fault `reseed_on_one_bad_word` (`sequencer`) | 1 | 0.1 | |
| fault `ring_input_from_own_stage` (LVS) | 1 | 0.1 | |
