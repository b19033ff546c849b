# texfill

texfill is a chopper-stabilised amplifier for SKY130 built on the relaxed fill-in technique. It is the precision front end of a battery current-sense channel, where buck-converter ripple near even multiples of the chop frequency would otherwise fold down as a current error. A chopped folded cascode (Gm1) drives the Miller node `vm` of a PMOS common-source output stage. For 781 ns around every chop transition an unchopped replica (Gm2) takes `vm` while Gm1's output is steered into a dump node, so the transition's spike and the chopper dead time never reach the output. A ripple-reduction loop (RRL) cancels Gm1's offset, a beta-multiplier bias feeds every block, and a SystemVerilog timing generator makes every control edge from a 2.56 MHz clock. The technique follows "A Chopper-Stabilized Amplifier With a Relaxed Fill-In Technique and 22.6-pA Input Current" (Rooijers, Huijsing, Makinwa, IEEE Solid-State Circuits Letters, 2023), Section II.

```
 inp ──┬──────────► Gm1 (chopped) ───► vm ◄─── Gm2 (fill-in window) ◄──┬── inp
 inn ──┼──────────►   ▲  │ dump outside       dump outside window     │   inn
       │              │  └────────► dump ◄─────────────────────────────┘
       └─► RRL ───────┘ corp/corn                    │
           Gm3 ► demodulator ► Cint ► GmRRL    output stage (PMOS CS, Cc, Rz,
                                               dump replica) ──► out ──► 10 pF
 clk 2.56 MHz ─► timing ─► phi1 phi2 fill bias_en rrl_fast rrl_reset   bias ─► 1 uA each
```

## Results

Every figure below is from one whole sign-off run, `signoff run signoff/texfill.toml`, of commit fed2176 in `.ci/run` on a clean clone with an empty HOME. Gm1 is simulated from its drawn layout with extracted capacitance, and the other blocks from their netlists (kit transistors with estimated wire loads). The corners are tt (1.8 V, 27 C, 0.6 V common mode), ss_cold (1.7 V, -40 C, 0.8 V) and ff_hot (1.9 V, 85 C, 0.4 V), and the mismatch rows take 8 fixed-seed samples at tt. The noise figure is from `.noise` with the choppers held in one phase, because ngspice has no periodic noise analysis. The model's rows below the table say where they come from. The glitch bench reads its outputs on the 10 ns grid of its transient, which does not resolve the spike at the make (a few ns wide), so the fill-on peaks read low and the glitch improvements high. The transistors' figures in the glitch agreement are read the same way.

| Row | Bench | tt | ss_cold | ff_hot | Limit | Met |
|---|---|---|---|---|---|---|
| `buffer_typical`, `buffer` | buffer | 215.1 uVrms | 294.4 | 174.9 | at most 500 uVrms | yes |
| `supply_current` | buffer | 39.9 uA | | | at most 50 uA at tt | yes |
| `noise` | noise | 40.6 nV/rtHz | 53.1 | 37.2 | at most 60 nV/rtHz | yes |
| `offset` | residual | 1.53 uV | 0.03 | 1.40 | at most 50 uV | yes |
| `offset_mismatch` | residual | worst 65.8 uV of 8 (8.95 to 65.8) | | | at most 50 uV | no, 2 samples over |
| `ripple` | residual | 0.59 uVrms | 0.74 | 0.51 | at most 50 uVrms | yes |
| `ripple_mismatch` | residual | worst 27.1 uVrms of 8 | | | at most 50 uVrms | yes |
| `glitch_improvement` | glitch | 23.1 dB (off 51.2 mV, on 3.59 mV) | 23.8 | 23.2 | at least 14 dB | yes |
| `pm_gm1` | pm | 67.1 deg | 73.3 | 59.2 | at least 55 deg | yes |
| `pm_gm2` | pm | 72.7 deg | 80.0 | 66.0 | at least 55 deg | yes |
| `startup` | startup | 5.39 us | 6.33 | 4.49 | at most 50 us | yes |
| `imd` | model | -82.0 dBc | -73.4 | -86.5 | at most -80 dBc | no, at ss_cold |
| `imd_improvement` | model | 31.7 dB | 26.1 | 33.4 | at least 14 dB | yes |
| `model_agreement` | glitch | 0.004 dB | 1.95 | 2.30 | at most 3 dB | yes |
| `logic_bench`, `logic_reset` | logic | 0 failures, 0 unknown outputs | | | 0 | yes |
| `flow_violations`, `flow_slack_slow`, `flow_slack_fast` | flow | 0 violations, 1.43 ns slow, 0.32 ns fast | | | 0, at least 0 ns | yes |

The model rows are from the model bench and from `model/glitch_gap.py` in the glitch bench's post, in the same run. Their block simulations use the extracted Gm1, and the model is compared with the transistors on the glitch improvement. The model takes eps from 8 fixed-seed samples of the Gm2 block at each corner, and at ss_cold the worst of them (-3.74 %) takes the tone over the limit. `doc/model.md` has every term, and the failure notes the three attempts. The logic and flow rows come from the RTL in Icarus and from the routed sky130_fd_sc_hd layout, in the same run. The pm rows are the worst of the four held states of each holder, and the datasheet lists every state. The 16-sample residual set and the 8-sample glitch set of `make sweeps` in `doc/sweeps.md` were run before Rz was changed and have not been run since. There the offset is over 50 uV in 4 of 16 samples (worst 77.7 uV), and the glitch improvement is 18.8 dB at worst.

Rows of our own, each kept for a case of the design review:

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| `rrl_integrator_gain` | rrl_block | 9897 | 7825 | 12270 | at least 4000 |
| `rrl_range` | rrl_block | 17.9 uV | 23.3 | 15.8 | at most 50 uV |
| `gm2_core_settle` | gm2_block | 4150 ns | 4123 | 3570 | at most 4297 ns |
| `gm2_window_gm` | gm2_block | 99.7 % | 98.1 | 99.9 | at least 95 % |
| `cm_step_ripple` | rrl_cmstep | worst 24.2 uVrms of 2 | | | at most 50 uVrms |

Gm1 alone is signed off by `signoff run signoff/texfill_gm1.toml`: DRC and LVS of the drawn block and the row `gm1_gain` on its extracted netlist, which ended SIGNOFF PASS with A1 from 91.3 dB (ff_hot) to 93.9 dB. `signoff/pending` lists every row above that is missed, with its reason, and the open design items. The whole of `.ci/run` on that clean clone with an empty HOME took 4292 s (72 min) on 8 cores. That is well over the 30 minutes we aim for, because a glitch run takes 35 to 40 minutes on one core, and its post then runs the model's block simulations for about 6 minutes. The main run ended SIGNOFF OPEN with 23 of 25 rows met and the two misses (`offset_mismatch`, `imd`) in `signoff/pending`, and the three planted faults of that configuration were caught. Only a last line of SIGNOFF PASS is signed off, and the whole amplifier ends SIGNOFF OPEN.

## Set-up

Two commands do all the set-up and the main job on a fresh machine of ours:

```
make sim CORNER=tt    # the whole amplifier as a unity-gain buffer, transistors and timing logic
make test             # the tests of the measurement code
make logic            # the timing generator's testbenches in Icarus, then its OpenROAD flow
```

Both install the Python packages of `requirements.txt` first. `make glitch FILL=off` and `make glitch FILL=on` each run the 79 kHz, 0.2 V peak tone through 1 kOhm into 10 pF and print the peak output glitch over the last 0.5 ms. `make layout drc lvs pex` draws Gm1 with its choppers in Magic from `layout/texfill_gm1.tcl`, checks DRC and LVS against `circuit/texfill_gm1.spice`, extracts its capacitance and runs the residual and glitch benches on the extracted Gm1 at `CORNER`. The GDS and the extraction stay in `build/`. `make signoff` runs the whole sign-off. `make sweeps` runs what is too long for CI (the larger mismatch sets at tt, the common-mode sweep and the model's spectra) and records every result in `doc/sweeps.md`, and `make sweeps ITEMS=residual` runs one item. `make datasheet` draws the plots of `doc/datasheet.md` from the sweeps' run folders and a noise run of its own.

The project needs these tools, which come with the machine image and are not fetched by the Makefile: ngspice 45 with d_cosim and its Icarus bridge (`ivlng`), Icarus Verilog 13, xschem, Magic and netgen with the SKY130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3, and `signoff`. KLayout draws the layout plot and nothing else. `signoff` is our sign-off tool, and it judges every row of the specification over the corners and mismatch, and DRC, LVS and extraction of the drawn Gm1. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `circuit/texfill_bias.spice` | vdd vss ib_gm1 ib_gm2 ib_out ib_rrl |
| Gm1 | `circuit/texfill_gm1.spice`, drawn in `layout/texfill_gm1.tcl` | vdd vss inp inn vm dump corp corn ib phi1 phi2 fill |
| Gm2 | `circuit/texfill_gm2.spice` | vdd vss inp inn vm dump ib bias_en fill rrl_fast |
| Output stage | `circuit/texfill_out.spice` | vdd vss vm out dump ib |
| RRL | `circuit/texfill_rrl.spice` | vdd vss inp inn corp corn ib phi1 phi2 rrl_fast rrl_reset |
| Timing generator | `rtl/texfill_timing.sv` | clk rst_n fill_en chop_en rrl_rearm, phi1 phi2 fill bias_en rrl_fast rrl_reset |
| Top level | `xschem/texfill.sch` | vdd vss inp inn phi1 phi2 fill bias_en rrl_fast rrl_reset out |

Gm2's `rrl_fast` input is meant for the fast start of an offset-nulling loop, and the present Gm2 leaves it unconnected inside (see the failure notes under Gm2 offset nulling). The top level is netlisted in batch by xschem into `build/xschem/texfill.spice`. Every whole-circuit transient runs the timing generator in ngspice's d_cosim with Icarus, and its outputs reach the blocks through bridges with 2 ns edges and the blocks' own inverters. The small-signal benches have no clock. The noise bench holds the controls at the levels the generator holds them with `chop_en` low. The pm bench holds each chop phase in turn, with Gm1 or Gm2 holding the loop and the ripple loop in its normal or fast mode, and takes the loop gain at the wire from `out` to `inn` by double injection, a series voltage and a shunt current combined by Middlebrook's formula, because the gates on `inn` load `out`. `pm_gm1` and `pm_gm2` are the worst of the four cases of each holder.

![Gm1 with its choppers, drawn in Magic](doc/img/texfill_gm1_layout.png)

Gm1 is 141 x 292 um. The PMOS and NMOS pairs are common-centroid rows (ABBA...BAAB) with dummies at the ends, and both chopper phases have the same devices and wiring. The bus couples the mirror chopper's diode side to its output by 21.8 fF in phase 2 and 9.3 fF in phase 1, so phase 2 has 1.2 to 1.5 deg less phase margin (an open item in `signoff/pending`). Only Gm1 is drawn. The other blocks are simulated from their netlists.

## Timing

T is the clock period, 390.625 ns, and a chop half-period is 64 T (FCH = 20 kHz).

| Event at each chop transition | Time |
|---|---|
| `bias_en` rises | 11 T before the window |
| `fill` rises, window opens | 0 |
| old phase falls (break) | T/2, on the falling clock edge |
| new phase rises (make) | T |
| `fill` and `bias_en` fall | 2 T |

In reset (`rst_n` low) `phi1`, `rrl_fast` and `rrl_reset` are high and the rest low. The first window opens 64 T after reset, and `rrl_fast` falls 32 T after the 14th transition. `fill_en` low holds `fill` and `bias_en` low, and `chop_en` low holds `phi1` high. A rising edge on `rrl_rearm` (two flops synchronise it) raises `rrl_fast` again about 3 T later for another 14 transitions, without a reset of the choppers or the ripple loop's integrator. It is meant for a change of the input common mode, where Gm1 hands over between its PMOS and NMOS pairs.

## Timing generator checks

We check the generator in Icarus with two testbenches and take it through the stock OpenROAD flow. `make logic-bench` runs the testbenches, and `make logic` runs them and then the flow. The sign-off benches `logic` and `flow` run the same commands.

`benches/timing_check.sv` compares the generator with a model written from the timing table alone. Time 0 is the last rising clock edge before reset is released, and every window opening counts as a transition, whatever `fill_en` and `chop_en` are. The testbench works as follows:
- Every output is compared with the model half-way between clock edges.
- Every event of the table is timed at every transition that has steady inputs around it, and the falls of `rrl_reset` and `rrl_fast` and the rise of `rrl_fast` after a re-arm are timed too.
- An output may change at most once between two samples, and `phi1` and `phi2` must never be high together.
- A re-arm takes effect on the third rising clock edge after `rrl_rearm` rises.
- A change of `fill_en` or `chop_en` is given 2 T to reach the outputs that it controls. Those outputs are not compared meanwhile, and must then follow the table with the new setting.
- A missing edge, a missing fall of `rrl_fast`, too few checked transitions or a run that does not finish counts as a failure.

The run covers 104 half-periods. It holds `rrl_rearm` high past its own fall of `rrl_fast`, re-arms while `rrl_fast` is low and again while it is high, and changes `fill_en` and `chop_en` mid half-period, in the bias lead, inside the window and between break and make. It ends with an asynchronous reset between break and make, released 0.6 T after a rising clock edge.

`benches/timing_reset.sv` starts twelve generators with every register and clock unknown: the clock running, stopped low and stopped high, each with the four settings of `fill_en` and `chop_en`. It asserts `rst_n`, releases it and runs for 70 T, and counts every output sample that is X or Z. A stopped clock starts 3 T after the release.

`flow/run_flow.sh` runs OpenROAD-flow-scripts on sky130hd in `build/flow`, from the RTL to a routed and filled design with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with hold and setup margins of 0.3 ns. Inputs and outputs have 20 % of the period as external delay. `flow/check.tcl` then loads the final database with one corner at a time and the flow's extracted SPEF, applies a 5 % derate (early 0.95, late 1.05) and reports the worst setup and hold slack, recovery and removal included. It fails if a register input or an output is untimed. The paths into the falling-edge register of the chop phases and from it to `phi1` and `phi2` are half-period paths, and they stay timed. `flow/flow_report.py` adds the detailed router's final violation count, or its DRC report where that lists more, to the antenna violations of the final database, and prints the figures.

These figures are from `make logic` on commit 33e9e80 (the RTL in Icarus, and the flow's routed sky130hd layout). `signoff sim signoff/texfill.toml logic` and `signoff sim signoff/texfill.toml flow` printed the same figures. The flow took 70 s on two cores.

| Figure | Value | Limit |
|---|---|---|
| `failures` (`logic_bench`) | 0 of 161139 checks, 99 transitions timed | at most 0 |
| `unknown_outputs` (`logic_reset`) | 0 of 21888 samples | at most 0 |
| `violations` (`flow_violations`) | 0 | at most 0 |
| `slack_slow_ns` (`flow_slack_slow`) | 1.4306 ns, hold (setup 114.47 ns) | at least 0 |
| `slack_fast_ns` (`flow_slack_fast`) | 0.3155 ns, hold (setup 116.03 ns) | at least 0 |

The planted fault `tests/faults/logic_break_make.patch` makes each phase the OR of its two registers, so the make comes before the break. On a copy with it applied the logic bench printed 479 failures. The kit's DRC deck and LVS were not run on the flow's GDS, and no gate-level simulation was run.

## Folders

`circuit/` one block a file, `xschem/` the top level and its symbols, `rtl/` the timing generator, `flow/` its OpenROAD flow and timing check, `layout/` Gm1's Magic script and its plot script, `model/` the error-and-noise model and its block decks, `benches/` the ngspice testbenches, the timing generator's Icarus testbenches, `measure.py` and `sweeps.py`, `signoff/` the two sign-off configurations (`texfill.toml` for the whole amplifier, `texfill_gm1.toml` for Gm1 alone), their locked limits and the pending list, `tests/` the tests of the measurement code and the model, and the planted faults, `doc/` the datasheet, the model's notes, the record of the long sweeps, the design review table, the failure notes and the plots in `doc/img/`. `doc/plot_review.py` generates the review plots from the tt run folders of the buffer and residual benches, `doc/plot_datasheet.py` the datasheet's plots, and `layout/texfill_gm1_png.py` the layout plot with KLayout, which nothing else here uses.
