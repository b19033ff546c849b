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

Every figure below is from ngspice on the schematic (kit transistors with estimated wire loads, no layout), from one whole sign-off run, `signoff run signoff/texfill.toml`, of this netlist on 2026-12-22. The corners are tt (1.8 V, 27 C, 0.6 V common mode), ss_cold (1.7 V, -40 C, 0.8 V) and ff_hot (1.9 V, 85 C, 0.4 V); the mismatch rows take 8 samples at tt. The noise figure is an estimate from `.noise` with the choppers held in one phase, because ngspice has no periodic noise analysis. Nothing here is from the model or from an extracted layout: neither exists yet.

| Row | Bench | Figure at tt | Other corners | Limit | Met |
|---|---|---|---|---|---|
| `buffer_typical` | buffer | 217.9 uVrms | | at most 500 uVrms | yes |
| `buffer` | buffer | 217.9 uVrms | ss_cold 360.5, ff_hot 144.0 | at most 500 uVrms | yes, at every corner |
| `supply_current` | buffer | 35.2 uA | | at most 50 uA | yes |
| `noise` | noise | 55.0 nV/rtHz | ss_cold 92.3, ff_hot 43.1 | at most 60 nV/rtHz | at tt and ff_hot; missed at ss_cold |
| `offset` | residual | 0.86 uV | ss_cold 19.1, ff_hot 1.29 | at most 50 uV | yes, at every corner |
| `offset_mismatch` | residual | worst 76.4 uV of 8 samples | | at most 50 uV | no, 1 sample over |
| `ripple` | residual | 0.68 uVrms | ss_cold 0.80, ff_hot 0.013 | at most 50 uVrms | yes, at every corner |
| `ripple_mismatch` | residual | worst 121.6 uVrms of 8 samples | | at most 50 uVrms | no, 2 samples over |
| `glitch_improvement` | glitch | 15.7 dB (off 28.3 mV, on 4.62 mV) | ss_cold 3.65, ff_hot 18.3 | at least 14 dB | at tt and ff_hot; missed at ss_cold |
| `pm_gm1` | pm | 70.9 deg | ss_cold 78.0, ff_hot 56.8 | at least 55 deg | yes, at every corner |
| `pm_gm2` | pm | 72.0 deg | ss_cold 81.3, ff_hot 59.2 | at least 55 deg | yes, at every corner |
| `startup` | startup | 0 us | ss_cold 0, ff_hot 0 | at most 50 us | yes, at every corner |
| `imd`, `imd_improvement`, `model_agreement` | model, glitch | not built | | | pending |
| `logic_bench`, `logic_reset`, `flow_*` | logic, flow | not built | | | pending |

`signoff/pending` lists every row above that is missed or not built, with its reason, and the parts not built yet. The whole run took 19 min 30 s on 8 cores here, and the whole of `.ci/run` on a clean clone (commit 7eeb528, empty HOME) took 1199 s and ended SIGNOFF OPEN; one buffer run at tt (`make sim CORNER=tt`) took 2 min 58 s. `make glitch FILL=off` printed 28320 uV and `make glitch FILL=on` 4624 uV at tt (schematic), within 0.1 % of the paired glitch bench's 28300 and 4624 uV.

## Set-up

Two commands do all the set-up and the main job on a fresh machine of ours:

```
make sim CORNER=tt    # the whole amplifier as a unity-gain buffer, transistors and timing logic
make test             # the tests of the measurement code
```

`make glitch FILL=off` and `make glitch FILL=on` each run the 79 kHz, 0.2 V peak tone through 1 kOhm into 10 pF and print the peak output glitch over the last 0.5 ms. `make signoff` runs the whole sign-off.

The project needs these tools, which come with the machine image and are not fetched by the Makefile: ngspice 45 with d_cosim and its Icarus bridge (`ivlng`), Icarus Verilog 13, xschem, the SKY130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`. `signoff` is our sign-off tool, and it judges every row of the specification over the corners and mismatch. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `circuit/texfill_bias.spice` | vdd vss ib_gm1 ib_gm2 ib_out ib_rrl |
| Gm1 | `circuit/texfill_gm1.spice` | vdd vss inp inn vm dump corp corn ib phi1 phi2 fill |
| Gm2 | `circuit/texfill_gm2.spice` | vdd vss inp inn vm dump ib bias_en fill |
| Output stage | `circuit/texfill_out.spice` | vdd vss vm out dump ib |
| RRL | `circuit/texfill_rrl.spice` | vdd vss inp inn corp corn ib phi1 phi2 rrl_fast rrl_reset |
| Timing generator | `rtl/texfill_timing.sv` | clk rst_n fill_en chop_en, phi1 phi2 fill bias_en rrl_fast rrl_reset |
| Top level | `xschem/texfill.sch` | vdd vss inp inn phi1 phi2 fill bias_en rrl_fast rrl_reset out |

The top level is netlisted in batch by xschem into `build/xschem/texfill.spice`. Every whole-circuit transient runs the timing generator in ngspice's d_cosim with Icarus, and its outputs reach the blocks through bridges with 2 ns edges and the blocks' own inverters. The small-signal benches (`pm`, `noise`) have no clock, so they hold the controls at the levels the generator holds them with `chop_en` low.

## Timing

T is the clock period, 390.625 ns, and a chop half-period is 64 T (FCH = 20 kHz).

| Event at each chop transition | Time |
|---|---|
| `bias_en` rises | 11 T before the window |
| `fill` rises, window opens | 0 |
| old phase falls (break) | T/2, on the falling clock edge |
| new phase rises (make) | T |
| `fill` and `bias_en` fall | 2 T |

In reset (`rst_n` low) `phi1`, `rrl_fast` and `rrl_reset` are high and the rest low. The first window opens 64 T after reset, and `rrl_fast` falls 32 T after the 14th transition. `fill_en` low holds `fill` and `bias_en` low, and `chop_en` low holds `phi1` high.

## Folders

`circuit/` one block a file, `xschem/` the top level and its symbols, `rtl/` the timing generator, `benches/` the ngspice testbenches and `measure.py`, `signoff/` the sign-off configuration, the locked limits and the pending list, `tests/` the tests of the measurement code, `doc/` the design review table, the failure notes and the review plots in `doc/img/`, which `doc/plot_review.py` generates from the tt run folders of the buffer and residual benches (it needs matplotlib, which nothing else here uses).
