# Design failures

Each failure met while designing texfill, with its cause and the fix. Figures are from schematic runs (transistors, estimated wire loads) unless a line says otherwise.

## Timing generator

- The first count of 0 after reset opened a fill-in window and swapped the chop phase at once. The count is reset to 0, and the window logic keyed on `count == 0`. We added a register that marks a real wrap of the counter, and the window and the phase swap now key on it.
- ngspice's d_cosim gives the first node of each vector the highest bit, so the first plumbing run drove `chop_en` from the clock pin. The wrappers now list their bits from the top.

## Output stage and bias

- gm of the output device was 259 uS at ff_hot with 18 uA, under the 280 uS that the output pole needs. At L = 1 um and 0.125 uA/um the device runs at gm/Id near 14 at ff_hot, and widening it barely helped. The stage now runs 20 units of 1 uA (288 uS at ff_hot), 2 uA over the plan's budget.
- The bias start-up never released: its sense node rested at 630 mV, so the kick device stayed on and the core sat at 1.16 uA. The device that pulls the sense node down was made stronger (10/0.5).
- A 0.42/40 start-up pull-up had no model, because the kit's pfet_01v8 bins stop at L = 20 um. Two 0.42/20 devices in series replace it.
- After a 1 us supply ramp at ss_cold, the current read through a 0 V source rang between 0.5 and 0.86 uA while the devices carried 0.68 uA. This is trapezoidal ringing of the solver, and the start-up bench now uses gear integration.
- The references spread from 0.68 uA (ss_cold) to 1.31 uA (ff_hot), because a weak-inversion beta multiplier follows T/R and both move the same way at those corners. Every consumer scales with it. A CTAT correction was not added in this cut.

## Gm1 and Gm2

- The first whole-circuit sign-off run missed `buffer_typical` (617 uVrms at tt against 500) and took 25 minutes for one buffer run. The output carried 16 to 17 MHz bursts, and at a 0.8 V input common mode a 600 kHz relaxation; Gm1 alone with its output held also oscillated at 0.8 V. The cause was the low-voltage cascode mirror of the folded cascode: its diode node `g` feeds the mirror devices, whose drains are the heavily loaded top folding nodes, which come back to `g` through the PMOS cascode. That local loop had two poles of similar size, and the amplifier's loop gain rose to +1.1 dB again at 15.8 MHz, far past the unity crossing, where the phase margin at the crossing (74 degrees) says nothing. A 0.3 pF MIM capacitor from `g` to vdd makes `g` the dominant pole of that loop; in an AC run of the pm bench at tt the peak past the crossing fell to -12.6 dB, with pm_gm1 at 71.1 degrees. Capacitance on the top folding nodes or on the output node `pr` did not remove the peak. Gm2 got the same capacitor, as its mirror is Gm1's. After the fix the buffer bench at tt gave 343 uVrms (schematic, before the changes below) and ran in 3 minutes. The pm bench now also prints the highest loop gain from 3 x the unity crossing up to 100 MHz (`hf_peak_gm1_db`, `hf_peak_gm2_db`), so a peak like this one shows in the bench.
- Every ss_cold run stopped at the operating point (gmin and source stepping and the transient fallback all failed). The two triode devices that set the bottom folding level in Gm1 and Gm2, nfet_01v8 at W = 0.42 um and L = 20 um, give NaN currents in the kit's models at ss and -40 C, even alone as a diode stack. L = 15 um and below solve. Each is now two L = 10 um devices in series.

## Noise

- `noise` was missed by a hair: 60.22 nV/rtHz at tt against 60 (noise bench, tt, schematic, before the fix below). The per-device summary of the `.noise` run (`noise ... 1` prints each device's share) put 68 % of the output noise power in the four bottom current sinks of Gm1 (4.3/8 each, about 1.4 uA, gm/Id near 10), 11 % in the top mirror devices, 13 % in the PMOS input pair and under 1 % in the 1 kOhm source resistor. The sinks' gm was near 0.8 of the input pair's. Fix: the sinks and the ib diode that mirrors them run at half the W/L (2.15/8 and 1.5/8), so gm/Id falls to about 8 at the same current, and the two branches that mirror the diode into the tail and cascode gates are two 0.42/8 devices in series, so their currents hold. The higher Vdsat of the sinks cost gain (A1 from 89.0 to 84.7 dB in the Gm1 block bench at tt), so a fifth 0.42/10 device in the triode stack lifts the bottom folding node from 267 to 297 mV, and A1 came back to 88.1 dB. The noise bench at tt then gave 54.98 nV/rtHz (schematic). Gm2 got the same sinks and diode, as its devices are Gm1's.

## Gm2 wake-up

- The glitch bench at tt missed `glitch_improvement` (13.85 dB against 14; off 29.4 mV, on 5.97 mV). With fill-in on, the largest residual after the tone fit was not in the fill-in window but 6 T before it: 4.5 to 4.8 mV, 5 T after `bias_en` rose. Gm2 alone, with its output on a dump load and `bias_en` stepped, showed why: the bias step reaches the bottom sinks through the fast `ibs` diode, but reaches the tail through a 0.14 uA branch (13 nA at idle) that must move the gate of the 207/2 tail device. The sinks led the tail by microseconds, the bottom folding nodes collapsed to 34 mV, the mirror node `g` swung by 300 mV, and Gm2 was still 5 % from its final state 5 us after the step, past the start of the window. When `bias_en` fell, the folding nodes ran up to the rail. Fix: in Gm2 the tail and cascode-gate branches carry 7 x Gm1's current, each made of seven fingers of Gm1's devices (a single wide device falls in another width bin of the kit's model and moved the tail current by 60 %). The core now settles in 3.6 us (new figure `core_settle_ns` of the Gm2 block bench, tt, schematic), inside the 11 T (4.3 us) that `bias_en` leads the window, and the pre-window residual fell under 0.2 mV (glitch bench with fill-in on, tt, 380 to 460 us). The sinks still lead: in the same block bench the bottom folding node dips from 154 to 42 mV for about 1 us after the step before it settles at 293 mV. The cost is about 1.7 uA while Gm2 is at full bias, 13 T of every 64 T. The glitch bench at tt then gave 15.7 dB (off 28.3 mV, on 4.62 mV) in the whole sign-off run (schematic). The largest residual left with fill-in on sits at the make of the new phase inside the window: Gm1's input chopper kicks the shared inputs, which Gm2 sees.
