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

Every figure below is from ngspice on the schematic (kit transistors with estimated wire loads, no layout), at the typical corner (tt, 1.8 V, 27 C), as printed by `signoff sim signoff/texfill.toml BENCH --corner tt --samples 0`. The noise figure is an estimate from `.noise` with the choppers held in one phase, because ngspice has no periodic noise analysis. Rows at the other corners and with mismatch are run by `signoff run` in CI, and what is not met stands in `signoff/pending`.

RESULTS_TABLE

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

`circuit/` one block a file, `xschem/` the top level and its symbols, `rtl/` the timing generator, `benches/` the ngspice testbenches and `measure.py`, `signoff/` the sign-off configuration, the locked limits and the pending list, `tests/` the tests of the measurement code, `doc/` the design review table and the failure notes.
