# texfill datasheet

texfill is a chopper-stabilised operational amplifier on SKY130 for the precision front end of a battery current-sense channel. It is built on the relaxed fill-in technique of "A Chopper-Stabilized Amplifier With a Relaxed Fill-In Technique and 22.6-pA Input Current" (Rooijers, Huijsing, Makinwa, IEEE Solid-State Circuits Letters, 2023), Section II. Buck-converter ripple near even multiples of the chop frequency would fold down to a current error in a plain chopper. In texfill the spike and dead time of each chop transition are kept off the output, so that intermodulation is reduced.

A chopped folded cascode (Gm1) drives the Miller node `vm` of a PMOS common-source output stage. For 781 ns around every chop transition an unchopped replica of Gm1 (Gm2) takes `vm`, and Gm1's output is steered into a dump node. Outside the window Gm2 idles at a reduced bias with its output on the dump node. A ripple-reduction loop (RRL) cancels Gm1's offset, a beta-multiplier bias feeds every block, and a SystemVerilog timing generator makes every control edge from a 2.56 MHz clock. Offset is untrimmed.

```
 inp ──┬──────────► Gm1 (chopped) ───► vm ◄─── Gm2 (fill-in window) ◄──┬── inp
 inn ──┼──────────►   ▲  │ dump outside       dump outside window     │   inn
       │              │  └────────► dump ◄─────────────────────────────┘
       └─► RRL ───────┘ corp/corn                    │
           Gm3 ► demodulator ► Cint ► GmRRL    output stage (PMOS CS, Cc, Rz,
                                               dump replica) ──► out ──► 10 pF
 clk 2.56 MHz ─► timing ─► phi1 phi2 fill bias_en rrl_fast rrl_reset   bias ─► 1 uA each
```

## Pins

The amplifier (`texfill`, top-level schematic) has these ports.

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.7 to 1.9 V |
| `vss` | supply | ground |
| `inp` | input | non-inverting input |
| `inn` | input | inverting input, tied to `out` as a unity-gain buffer |
| `phi1` | input | chop phase 1, high in reset |
| `phi2` | input | chop phase 2 |
| `fill` | input | fill-in window, Gm2 drives `vm` while high |
| `bias_en` | input | Gm2 at full bias while high, idle bias while low |
| `rrl_fast` | input | ripple loop in its fast start-up mode while high |
| `rrl_reset` | input | shorts the ripple loop's integrator while high |
| `out` | output | amplifier output, 10 pF load |

The timing generator (`texfill_timing`) drives the six control inputs above from these inputs.

| Pin | Direction | Function |
|---|---|---|
| `clk` | input | 2.56 MHz clock, T = 390.625 ns |
| `rst_n` | input | asynchronous reset, active low |
| `fill_en` | input | low holds `fill` and `bias_en` low (fill-in off) |
| `chop_en` | input | low holds `phi1` high (choppers held in one phase) |
| `rrl_rearm` | input | a rising edge restarts the fast mode of the ripple loop |
| `phi1`, `phi2`, `fill`, `bias_en`, `rrl_fast`, `rrl_reset` | output | to the amplifier's pins of the same names |

Every control input enters an analog block through the block's own inverters. In the testbenches the generator runs in ngspice's d_cosim with Icarus, and its outputs reach the blocks through bridges with 2 ns edges.

## Operating conditions

| Condition | Range |
|---|---|
| Supply `vdd` | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.4 to 0.8 V |
| Load | 10 pF |
| Source impedance | 1 kOhm |
| Clock | 2.56 MHz |

The corners are tt (1.8 V, 27 C, 0.6 V common mode), ss_cold (1.7 V, -40 C, 0.8 V, high R and C) and ff_hot (1.9 V, 85 C, 0.4 V, low R and C).

## Timing

T is the clock period (390.625 ns), and a chop half-period is 64 T, 25 us (FCH = 20 kHz).

| Event at each chop transition | Time |
|---|---|
| `bias_en` rises | 11 T before the window opens |
| `fill` rises, window opens | 0 |
| old phase falls (break) | T/2, on the falling clock edge |
| new phase rises (make) | T |
| `fill` and `bias_en` fall | 2 T |

The fill-in duty cycle is 2 T of 64 T (3.1 %), and `bias_en` is high for 13 T of 64 T. In reset (`rst_n` low) `phi1`, `rrl_fast` and `rrl_reset` are high, and `phi2`, `fill` and `bias_en` are low. The first window opens 64 T after reset is released, and `rrl_fast` falls 32 T after the 14th transition. A rising edge on `rrl_rearm` raises `rrl_fast` again about 3 T later for another 14 transitions, without a reset of the choppers or the ripple loop's integrator. It is meant for a large step of the input common mode, where Gm1 hands over between its PMOS and NMOS input pairs.

## Electrical characteristics

Every figure below is from ngspice in one whole sign-off run, `signoff run signoff/texfill.toml`, of commit fed2176 on a clean clone, the run that the README's results table reports. In every whole-circuit bench Gm1 is simulated from its drawn layout with extracted capacitance (kind "extracted" below), and the other blocks from their netlists with estimated wire loads. The mismatch rows take 8 fixed-seed samples at tt. The noise figure is an estimate from `.noise` with the choppers held in one phase, because ngspice has no periodic noise analysis. The model rows are from the model bench and `model/glitch_gap.py` in the same run, whose block simulations use the extracted Gm1. The glitch bench reads its outputs on the 10 ns grid of its transient, which does not resolve the spike at the make (a few ns wide), so the fill-on peaks read low and the glitch improvements high. The transistors' figures in the glitch agreement are read the same way.

| Row | Bench | tt | ss_cold | ff_hot | Limit | Met | Kind |
|---|---|---|---|---|---|---|---|
| Buffer error, 1 kHz 0.2 V peak (`buffer_typical`, `buffer`) | buffer | 215.1 uVrms | 294.4 uVrms | 174.9 uVrms | at most 500 uVrms | yes | extracted |
| Supply current (`supply_current`) | buffer | 39.9 uA | | | at most 50 uA at tt | yes | extracted |
| Input-referred noise at 100 kHz (`noise`) | noise | 40.6 nV/rtHz | 53.1 nV/rtHz | 37.2 nV/rtHz | at most 60 nV/rtHz | yes | estimate (.noise), extracted |
| Residual offset, nominal (`offset`) | residual | 1.53 uV | 0.03 uV | 1.40 uV | at most 50 uV | yes | extracted |
| Residual offset, worst of 8 (`offset_mismatch`) | residual | 65.8 uV (8.95 to 65.8) | | | at most 50 uV | no, 2 samples over | extracted |
| Ripple at FCH, nominal (`ripple`) | residual | 0.59 uVrms | 0.74 uVrms | 0.51 uVrms | at most 50 uVrms | yes | extracted |
| Ripple at FCH, worst of 8 (`ripple_mismatch`) | residual | 27.1 uVrms | | | at most 50 uVrms | yes | extracted |
| Glitch improvement (`glitch_improvement`) | glitch | 23.1 dB (off 51.2 mV, on 3.59 mV) | 23.8 dB | 23.2 dB | at least 14 dB | yes | extracted |
| Phase margin, Gm1 holding (`pm_gm1`) | pm | 67.1 deg | 73.3 deg | 59.2 deg | at least 55 deg | yes | extracted |
| Phase margin, Gm2 holding (`pm_gm2`) | pm | 72.7 deg | 80.0 deg | 66.0 deg | at least 55 deg | yes | extracted |
| Bias start-up (`startup`) | startup | 5.39 us | 6.33 us | 4.49 us | at most 50 us | yes | extracted |
| Tone at 4FCH-Fin, fill-in on (`imd`) | model | -82.0 dBc | -73.4 | -86.5 | at most -80 dBc | no, at ss_cold | model |
| Tone at 4FCH-Fin, below fill-in off (`imd_improvement`) | model | 31.7 dB | 26.1 | 33.4 | at least 14 dB | yes | model |
| Model against the transistors' glitch improvement (`model_agreement`) | glitch, model | 0.004 dB | 1.95 | 2.30 | within 3 dB | yes | model against the extracted run |

The stretch rows gate nothing. The residual offset's stretch (`offset_stretch`, at most 10 uV worst of 8) is missed at 65.8 uV in the same run, and the model's stretch (`imd_stretch`, at most -95 dBc) is missed at every corner (-82.0, -73.4 and -86.5 dBc). The offset with mismatch misses its row because Gm2's own offset reaches the output for the 3.1 % of the time that Gm2 holds `vm`. The failure notes keep the three attempts at it under Gm2 offset nulling.

### Stability

The pm bench breaks the loop in the wire from `out` to `inn` of the unity-gain buffer with 10 pF and takes the loop gain by double injection, a series voltage and a shunt current at the break combined by Middlebrook's formula. The controls are held as inside a chop half-period, with the ripple loop's integrator in reset. The rows `pm_gm1` and `pm_gm2` take the worst of each holder's four states. Phase 2 has less margin than phase 1 with Gm1 holding, because the drawn mirror chopper couples its diode side to its output more in phase 2 (see the Gm1 layout below). The figures are from the same run (Gm1 extracted).

| Holding the loop, controls | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm1, phi1 held | 68.4 deg | 74.8 deg | 60.8 deg |
| Gm1, phi2 held | 67.2 deg | 73.3 deg | 59.2 deg |
| Gm1, phi1 held, `rrl_fast` high | 68.4 deg | 74.7 deg | 60.7 deg |
| Gm1, phi2 held, `rrl_fast` high | 67.1 deg | 73.3 deg | 59.2 deg |
| Gm2, phi1 held | 72.7 deg | 80.1 deg | 66.0 deg |
| Gm2, phi2 held | 72.7 deg | 80.1 deg | 66.0 deg |
| Gm2, phi1 held, `rrl_fast` high | 72.7 deg | 80.0 deg | 66.0 deg |
| Gm2, phi2 held, `rrl_fast` high | 72.7 deg | 80.1 deg | 66.0 deg |
| Unity-gain frequency, Gm1, phi2 held | 0.99 MHz | 0.71 MHz | 1.44 MHz |
| Highest loop gain past 3 x the unity crossing, Gm1 and Gm2 | -9.5 dB | -9.7 dB | -9.8 dB |

The larger fixed-seed sets that CI does not run (16 residual samples and 8 glitch samples at tt) are recorded with their commands in the Long sweeps record, which `make sweeps` writes. They were run before Rz was changed and have not been run since.

## Supply current

The supply current is 39.9 uA at tt (1.8 V, fill-in duty-cycled, mean over the last four chop periods of the buffer bench, after `rrl_fast` has fallen), against the specification's 50 uA. The current budget by block is an estimate from the design plan.

| Block | Budget |
|---|---|
| Bias core, start-up and references | 8 uA |
| Gm1 | 7 uA |
| Gm2 (full bias 20 % of the time, idle otherwise) | 2.4 uA |
| Output stage and dump replica | 19 uA |
| Ripple-reduction loop | 0.8 uA |
| Gm2 nulling loop, not in the present netlist | 0.3 uA |
| Total | 37.5 uA |

The measured current is 2.4 uA over the budget. One known part of that is Gm2 at idle, which draws 1.38 uA against its 0.64 uA share (gm2_block bench, tt, schematic).

## Plots

`make datasheet` draws every plot below with `doc/plot_datasheet.py` from the run folders named on its command line, and each plot's title gives the bench, the corner and the netlist of its run.

### Output at a chop transition

![Output at a chop transition with fill-in off and on](img/datasheet_glitch.png)

The glitch bench drives two copies of the amplifier, one with fill-in off and one with it on, from a 79 kHz, 0.2 V peak tone through 1 kOhm into 10 pF. The plot shows each output less the least-squares fit of DC and the tone's first three harmonics, which the glitch measure removes, at the transition of the largest fill-off glitch. With fill-in off the output leaves the tone at the break and peaks just after the make (51.2 mV). With fill-in on Gm2 holds `vm` through the window, and what is left (3.59 mV at its largest on the bench's 10 ns grid, 3.43 mV at this transition) comes at the make, from the input chopper's charge on the 10 pF load, which Gm2 cannot fill in. The run is the glitch bench's tt run in the sign-off run of commit fed2176 above (Gm1 extracted).

### Input-referred noise

![Input-referred noise density at tt](img/datasheet_noise.png)

The density is an estimate from `.noise` on the amplifier as a unity-gain buffer with the choppers held in one phase, fill-in off and the ripple loop in its normal mode with its integrator reset, because ngspice has no periodic noise analysis. The flicker noise below about 10 kHz is therefore that of the held amplifier. In operation chopping moves it up to FCH and its odd harmonics, which this estimate cannot show. At 100 kHz the density is 40.6 nV/rtHz, the noise row's figure. `make datasheet` runs the noise bench (`signoff sim signoff/texfill.toml noise --corner tt --samples 0 -j 1`, Gm1 extracted) and then the bench's own deck again with a sweep from 10 Hz to 10 MHz in place of its single point, and the plot script checks that the sweep agrees with the bench at 100 kHz. The plot stops at 1 MHz, above which the buffer's loop gain is gone. The noise run behind the plot was made at commit fed2176.

### Offset and ripple with mismatch

![Offset and ripple of 8 fixed-seed samples at tt](img/datasheet_mismatch.png)

The residual bench holds the buffer's input at 0.6 V through 1 kOhm for 0.6 ms, and the offset and the ripple at FCH are taken over the last four chop periods. The plot shows the 8 fixed-seed samples at tt of the sign-off run of commit fed2176 above (Gm1 extracted). The offset is 65.8 uV at its worst (sample 1) and 2 of 8 samples are over 50 uV. The ripple is 27.1 uVrms at its worst. In the worst sample the output sits at 1.57 mV on average inside the fill-in windows, where Gm2's own offset holds it, and that is where the offset comes from. The 16-sample set of the Long sweeps record was run before Rz was changed (worst 77.7 uV, 4 of 16 over 50 uV).

### Model spectrum

The model's spectrum of the output error for the 79 kHz, 0.2 V peak tone at tt, over 1000 tone periods, with fill-in off and on (`make sweeps ITEMS=spectra` on commit 67e10cc, before Rz was changed, model with Gm1 extracted). The tone at 4FCH-Fin is -50.8 dBc with fill-in off and -82.0 dBc with it on. The floor is the white noise density from `.noise` (an estimate) spread over the record's bins. `doc/sweeps.md` also holds the 39 kHz tone.

![Model spectrum near 4FCH-Fin with fill-in off and on](img/datasheet_spectrum.png)

### Gm1 layout

![Gm1 with its choppers, drawn in Magic](img/texfill_gm1_layout.png)

Gm1 is 141 x 292 um. The PMOS and NMOS input pairs are common-centroid rows with dummies at the ends, and both chopper phases have the same devices and wiring. The bus couples the mirror chopper's diode side to its output by 21.8 fF in phase 2 and 9.3 fF in phase 1, so phase 2 has 1.2 to 1.5 deg less phase margin. `layout/texfill_gm1_png.py` draws the plot from the GDS with KLayout.
