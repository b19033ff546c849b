# Error-and-noise model

The model predicts the output error of texfill as a unity-gain buffer for the 79 kHz, 0.2 V peak tone about 0.6 V, through 1 kOhm into 10 pF, with fill-in off and on. From that error it gives the tone at 4FCH-Fin (1 kHz) in dBc of the input and the peak output glitch as the glitch testbench measures it. Every parameter comes from block simulations that run at the corner in hand, through the corner's header and the netlist with Gm1 extracted. Nothing is cached between runs.

## How it works

The loop is Gm1's ideal transconductance into the output stage's two-port (Cc with Rz, the capacitance at vm, the output device's gm and conductance, and the 10 pF load). Everything else enters as a current into vm, a current into out or a voltage at inp. The loop is linear and time-invariant apart from one term, `gm1_large_signal`, which is solved in time (see below). The inputs are periodic over a coherent record of 1 ms (79 tone periods, 20 chop periods, one period of 1 kHz), and the loop's periodic response is solved in the frequency domain on a grid of T/128. The tone at 1 kHz is one exact bin, and the glitch is read over 0.4 to 0.9 ms with the transitions placed as in the whole-circuit testbenches.

Each chop transition adds a departure from the ideal current. The transition deck holds vm and runs two transitions (phi1 to phi2, then back) at 0.4, 0.6 and 0.8 V, with a static input, with 10 mV of Vd, and with an input ramp. The model adds, at each transition of the record, the departure at the tone's level, Vd and slope at the window opening, interpolated between the three levels. The departures are:

| Term | Fill-in | What it holds |
|---|---|---|
| `spike_level` | off | Gm1's output charge at Vd = 0 (switch charge of the choppers) |
| `spike_vd` | off | Gm1's lost current per volt of Vd: no current in the dead time, then the wrong sign while its internal nodes settle |
| `spike_slope` | off | Gm1's response to the input moving through the dead time |
| `reconnection_level`, `reconnection_signal` | on | What Gm1 puts on vm at the window edges and on reconnection, at Vd = 0 and per Vd and slope |
| `eps` | on | gm1 x eps x Vd inside the window |
| `gm2_offset_and_edges`, `gm2_vd_edges` | on | Gm2's offset in the window and the charge of its steering |
| `input_chopper_charge` | both | The input chopper's charge at inp and at inn, which is out |
| `gm2_input_charge` | on | Gm2's bias step coupled into its inputs |
| `gm1_offset_ripple` | both | Gm1's offset left by the ripple loop, chopped |
| `rrl_path` | both | The ripple loop integrating the chopped Vd (f_u) |
| `gm1_large_signal` | both | What the terms above miss of Gm1: no current in the dead time for the Vd of that moment, settling from the Vd at the make, and the compression of its current at large Vd |

### Gm1 through the dead time

The departures above are measured with a static Vd and applied with the Vd at the window opening. In the buffer Vd does not stay put through a fill-off transition. Gm1 gives no current from the break to the make, so out stands still while the input moves, and Vd grows by the input's slope times the dead time (about 0.1 V/us x 195 ns near the tone's zero crossing). The linear terms instead let Gm1 answer that growth as if it were connected, which made the model's glitch recover too early. At ss_cold, where gm1 is lowest and Vd largest, this took the model's fill-off glitch to 27 mV against the transistors' 45 mV.

`gm1_large_signal` therefore takes Gm1's current as gm1 x Vd_c(t) + s(t) x Vd_c(ref), where s(t) is the lost current per volt (`spike_vd`), Vd_c is Vd through Gm1's large-signal curve, and ref is the moment itself up to the make (T after the opening, when the second phase rises) and the make from then on. Up to the make this is zero in the dead time whatever Vd does. After the make the internal nodes settle from their state at the make, so the settling follows the Vd held there. The term is the difference from the linear terms, and the loop is stepped in time with it (exact steps of T/128 over two rounds of the record, the second of which is kept), because the term depends on out.

The large-signal curve comes from `model/model_gm1_large.sp`, a DC sweep of Vd from -0.3 to 0.3 V with vm held and the choppers static. Gm1's output current limits at a few microamps, lowest at ss_cold, so it compresses well before the largest Vd of a fill-off transition. With fill-in on, Gm2 drives vm in the window with the same input arrangement at the same full current, and it is taken to follow Gm1's curve.

A deck of Gm1 alone with vm held and a differential ramp through one transition (0.025 and 0.1 V/us from the opening, run at tt and ss_cold while this term was written and not kept in the repository) gave no current from the break to the make for either ramp, and from the make on followed the held-Vd form above more closely than Gm1 answering the Vd of the moment.

The input charge is measured with the inputs behind the 1 kOhm source and a stand-in of the out node (10 pF and 3 kOhm, near 1/gm of the output stage), because the charge that the input chopper draws depends on the impedance it meets. With the inputs held by ideal sources it came out about three times too large against the glitch waveforms.

The white noise floor is the input-referred density at 100 kHz from `.noise` with the choppers held, so it is an estimate, and it is added to every bin of a spectrum.

## Block simulations

| Deck | Figures for the model |
|---|---|
| `model/model_output.sp` | The output stage's two-port at its buffer operating point: gm_out, g_out, Cc, Rz, C_vm, C_out |
| `model/model_eps.sp` | gm1, gm2 and eps at full bias, Vos1 and Vos2, nominal and for seeds 1 to 8 with mismatch |
| `model/model_rrl.sp` | The ripple loop's gain around Gm1 with the choppers held: f_u from the gain at 1 Hz, the DC gain at 10 mHz |
| `model/model_noise.sp` | The input-referred white noise at 100 kHz |
| `model/model_transition.sp` | The departures above, at three levels |
| `model/model_gm1_large.sp` | Gm1's output current against Vd at the three levels, for `gm1_large_signal` |

The IMD rows take the eps of the fixed-seed set whose fill-on tone is largest. Gm1's reconnection charge adds to the eps term with its own phase, so a negative eps can give the larger tone where a positive one of greater size partly cancels it (at ss_cold on the eps of 3282d24, +3.6 % would give -82.2 dBc and -3.74 % gives -74.2 dBc). The mismatch header is the corner's header with `MC_MM_SWITCH=1` and the seed set, and the eps deck keeps the Gm2 block testbench's order of instances and kit devices ahead of its own, so that a seed draws the same mismatch in both. The glitch agreement takes the nominal eps, because the glitch testbench is nominal.

## Commands

- `make imd FILL=on` (or `off`, with `CORNER=tt`, `ss_cold` or `ff_hot`) runs the model bench and prints the tone at 4FCH-Fin and its terms.
- `python3 model/texfill_model.py spectrum --params model_params.json --fill on --fin 79e3 --periods 20 --csv out.csv` writes frequency and level in dBc with the noise floor, and prints the tones at 4FCH-Fin and 2FCH-Fin. The record holds `--periods` chop periods and must hold whole periods of the tone.
- `python3 model/glitch_gap.py` runs in the glitch testbench's folder, reads `glitch_out.txt` and prints the model's glitch off and on, its improvement, and `gap_db`, the magnitude of the model's improvement less the transistors'.

## Limits of the model

- The departures are linear in Vd and slope about each of three levels, and are interpolated between levels. Only Gm1's own current goes through the large-signal curve, and the departures' shapes stay those of the 10 mV case.
- Gm1's settling after the make is taken to follow the Vd held at the make. In the transistors it follows the whole path of Vd, so this form and the linear one bound it from two sides.
- With fill-in on, Gm2's compression in the window is taken from Gm1's curve, not measured.
- Gm2's shapes are those of the deck's second transition for both directions, because the first follows the operating point and shows an event at 0.4 V that neither the second transition nor the glitch testbench has. Gm2 idles only 11 T before that transition against 51 T in the circuit.
- The ripple loop's gain is measured with the choppers held, which is an upper bound of its gain with them running.
- The transition deck runs at reltol 1e-4. At tt the model's glitch moved 0.4 dB and its tone at 4FCH-Fin 1 dB from 1e-5.
- No term is fitted to the transistor waveforms.

## Results

The figures below are from the model bench, `signoff sim signoff/texfill.toml model --corner CORNER --samples 0 -j 1`, of commit 48a55f0, read with `python3 model/texfill_model.py terms --params build/imd_CORNER/spec/model/CORNER/model_params.json --fill on` (or `off`). They are from the model, with Gm1 extracted and the other blocks from their netlists. eps is the largest of the eps deck's 8 seeds at that corner; the rule that takes the seed of the largest tone came after these runs, and at these corners it picks the same seed (the largest magnitude is negative at each).

| Figure (model) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Tone at 4FCH-Fin, fill-in on | -82.0 dBc | -73.4 dBc | -86.5 dBc | at most -80 dBc |
| Tone at 4FCH-Fin, fill-in off | -50.8 dBc | -47.6 dBc | -53.6 dBc | |
| Improvement | 31.2 dB | 25.8 dB | 32.9 dB | at least 14 dB |
| eps term | 12.5 uV | 26.4 uV | 7.1 uV | |
| `gm1_large_signal`, fill-in off / on | 290 / 0.26 uV | 445 / 3.7 uV | 234 / 0.11 uV | |
| Run time on one core | 6.3 min | 6.6 min | 5.4 min | 15 min |

The tone with fill-in on misses the specification's -80 dBc at ss_cold, where eps sets it, and the stretch of -95 dBc at every corner. With fill-in off the tone is about 6 dB higher than with commit 3282d24, because the charge lost in the dead time now grows with Vd there (a factor near 1 + wu T/4 on the hand estimate).

The glitch agreement was run with `python3 model/glitch_gap.py --folder F` on copies of the glitch testbench's run folders of commit 8ea210a (Gm1 extracted), with the header read from each folder's run.sp and the model of commit 48a55f0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transistors, off / on | 44.2 / 3.56 mV | 45.0 / 3.05 mV | 44.5 / 3.82 mV |
| Model, off / on | 53.3 / 4.18 mV | 44.3 / 3.75 mV | 57.7 / 5.29 mV |
| Improvement, transistors / model | 21.9 / 22.1 dB | 23.4 / 21.4 dB | 21.3 / 20.8 dB |
| gap_db | 0.24 dB | 1.94 dB | 0.57 dB |
| Run time on one core | 5.0 min | 5.8 min | 4.6 min |

`model_agreement` is therefore met at every corner. Both tables are from before Rz was changed. In the sign-off run of commit fed2176, with Rz at 8.5 kOhm, the model's tone with fill-in on is the same (-82.0, -73.4 and -86.5 dBc), the improvement is 31.7, 26.1 and 33.4 dB, the transistors' glitch (Gm1 extracted) is 51.2 / 3.59, 46.6 / 3.00 and 55.9 / 3.85 mV against the model's 64.0 / 4.48, 46.5 / 3.75 and 62.2 / 5.58 mV, and gap_db is 0.004, 1.95 and 2.30 dB. The waveform details below were read before the change. The agreement of the peaks hides two misses. The transistors' fill-off glitch is near 44 mV at one zero crossing of the tone and near 25 mV at the other, and the model does not show that difference, so at ss_cold its largest glitch comes from the other zero crossing. The model's fill-on glitch at ff_hot is set by the input chopper's charge, which is about twice the transistors' there.
