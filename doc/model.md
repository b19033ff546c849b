# Error-and-noise model

The model predicts the output error of texfill as a unity-gain buffer for the 79 kHz, 0.2 V peak tone about 0.6 V, through 1 kOhm into 10 pF, with fill-in off and on. From that error it gives the tone at 4FCH-Fin (1 kHz) in dBc of the input and the peak output glitch as the glitch testbench measures it. Every parameter comes from block simulations that run at the corner in hand, through the corner's header and the netlist with Gm1 extracted. Nothing is cached between runs.

## How it works

The loop is Gm1's ideal transconductance into the output stage's two-port (Cc with Rz, the capacitance at vm, the output device's gm and conductance, and the 10 pF load). Everything else enters as a current into vm, a current into out or a voltage at inp, so the loop is linear and time-invariant. The inputs are periodic over a coherent record of 1 ms (79 tone periods, 20 chop periods, one period of 1 kHz), and the loop's periodic response is solved in the frequency domain on a grid of T/128. The tone at 1 kHz is one exact bin, and the glitch is read over 0.4 to 0.9 ms with the transitions placed as in the whole-circuit testbenches.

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

The IMD rows take eps of largest magnitude from the fixed-seed set. The mismatch header is the corner's header with `MC_MM_SWITCH=1` and the seed set, and the eps deck keeps the Gm2 block testbench's order of instances and kit devices ahead of its own, so that a seed draws the same mismatch in both. The glitch agreement takes the nominal eps, because the glitch testbench is nominal.

## Commands

- `make imd FILL=on` (or `off`, with `CORNER=tt`, `ss_cold` or `ff_hot`) runs the model bench and prints the tone at 4FCH-Fin and its terms.
- `python3 model/texfill_model.py spectrum --params model_params.json --fill on --fin 79e3 --periods 20 --csv out.csv` writes frequency and level in dBc with the noise floor, and prints the tones at 4FCH-Fin and 2FCH-Fin. The record holds `--periods` chop periods and must hold whole periods of the tone.
- `python3 model/glitch_gap.py` runs in the glitch testbench's folder, reads `glitch_out.txt` and prints the model's glitch off and on, its improvement, and `gap_db`, the magnitude of the model's improvement less the transistors'.

## Limits of the model

- The departures are linear in Vd and slope about each of three levels, and are interpolated between levels. At the 0.4 V level the model's fill-off glitch is smaller in the dead time and larger after the make than the transistors', and the largest glitch, at the tone's zero crossing, agrees.
- Gm2's shapes are those of the deck's second transition for both directions, because the first follows the operating point and shows an event at 0.4 V that neither the second transition nor the glitch testbench has. Gm2 idles only 11 T before that transition against 51 T in the circuit.
- The ripple loop's gain is measured with the choppers held, which is an upper bound of its gain with them running.
- The transition deck runs at reltol 1e-4. At tt the model's glitch moved 0.4 dB and its tone at 4FCH-Fin 1 dB from 1e-5.
- No term is fitted to the transistor waveforms.

## Results

The figures below are from the model bench, `signoff sim signoff/texfill.toml model --corner CORNER --samples 0 -j 1`, of commit 3282d24, with Gm1 extracted and the other blocks from their netlists. eps is the largest of the eps deck's 8 seeds at that corner. At tt these seeds give exactly the eps of the Gm2 block testbench's `--samples 8` (-1.97, 0.40, 0.97, 2.31, 0.63, 1.28, -2.54 and 0.39 %).

| Figure (model) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Tone at 4FCH-Fin, fill-in on | -82.1 dBc | -74.2 dBc | -86.6 dBc | at most -80 dBc |
| Tone at 4FCH-Fin, fill-in off | -56.6 dBc | -54.0 dBc | -60.5 dBc | |
| Improvement | 25.5 dB | 20.2 dB | 26.0 dB | at least 14 dB |
| eps, worst of 8 | -2.54 % | -3.74 % | -2.14 % | |
| eps term | 12.5 uV | 26.4 uV | 7.1 uV | |
| Gm1 reconnection, signal part | 1.1 uV | 11.1 uV | 0.9 uV | |
| Ripple loop path (f_u) | 4.3 uV (21.5 Hz) | 4.9 uV (16.9 Hz) | 3.6 uV (26.8 Hz) | |
| Fill-off spike per Vd (lost time) | 460 ns | 461 ns | 414 ns | |
| Run time on one core | 6.7 min | 7.2 min | 6.8 min | 15 min |

The tone misses the specification's -80 dBc at ss_cold, where eps and Gm1's reconnection charge set it, and the stretch of -95 dBc at every corner. The fill-off tone agrees with the hand estimate (195 ns + 2 tau1) x 2 FCH x Vd, with tau1 near 130 ns at tt.

The glitch agreement was run with `python3 model/glitch_gap.py --folder F` on copies of the glitch testbench's run folders of commit 8ea210a (Gm1 extracted), with the header read from each folder's run.sp and the model of commit 3282d24.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Transistors, off / on | 44.2 / 3.56 mV | 45.0 / 3.05 mV | 44.5 / 3.82 mV |
| Model, off / on | 46.9 / 4.18 mV | 27.1 / 3.70 mV | 43.4 / 5.28 mV |
| Improvement, transistors / model | 21.9 / 21.0 dB | 23.4 / 17.3 dB | 21.3 / 18.3 dB |
| gap_db | 0.9 dB | 6.1 dB | 3.0 dB |

At tt and ff_hot the model follows the transistors' waveforms where the glitch peaks, at the tone's zero crossing. At ss_cold its fill-off glitch there peaks at 27 mV against 45 mV and ends sooner. We have not found the cause. The model's loop is linear about the operating point, and a limit of Gm1's output current while the loop recovers would make the transistors' glitch larger and longer, as seen, but this has not been checked. `model_agreement` therefore misses at ss_cold and, by 0.03 dB, at ff_hot.
