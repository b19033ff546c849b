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

## Corners and mismatch on the revised input stages

- The PMOS tails could not run in strong inversion. At gm/Id near 5 the tail's Vdsat is about 0.3 V, which is all the room that ss_cold leaves between the supply and the PMOS pair's source at 0.4 V in. The tails stay in weak inversion (four 40/4 units at gm/Id near 17, Vdsat under 80 mV) under a steering reference that sits one pair Vsg and about 0.17 V under vdd. Even so, at ss_cold the PMOS pair tops out near 0.61 V and the NMOS pair needs about 0.68 V, so the tail margin in the common-mode sweep is 36 mV there against the 100 mV the review asked for, while gm holds within 8.7 % (cm_sweep, ss_cold, schematic).
- eps between Gm1 and Gm2 came to sigma 1.47 % (worst of 8 at tt -3.04 %) against the 0.5 % of the plan (gm2_block, 8 fixed-seed samples, schematic). The tail-current ratio alone had sigma 1.38 %, split into the bias block's outputs (0.42 %), the NMOS mirrors (0.63 %) and the PMOS diode and tail (1.0 %). Stacking two long devices in series did not average their mismatch as hoped, because the saturated upper device sets the current. The weak-inversion tail that the headroom forces is the largest term. This is the first attempt; eps stays open.
- A 2 mV offset on one top-mirror device moved gm by 1.5 %, so the mirror's gain mismatch also enters eps. In Gm1 it alternates with the mirror chopper, in Gm2 it stays.
- Gm2's sinks lagged its tail after the bias step, and the bottom folding node ran up to 1.35 to 1.6 V, so the core took 4.6 to 8.3 us to settle against the 11 T (4.3 us) lead. The sinks' reference now sits on the unfiltered node, so the sinks lead slightly, and the filter capacitor shrank to 1 pF (the tail and sink-reference gates add about 5.4 pF, tau near 0.65 us). The core settles in 4.15 us at tt (gm2_block, schematic).
- Gm1's folding-node chopper adds switch resistance in the top folding paths that Gm2 did not have, which gave +0.70 % of eps at ss_cold. Gm2 now has always-on switches of the same size there, and eps at ss_cold fell to -0.19 %.
- The cascode-gate branch collapsed: 0.5 uA into a 0.42/20 diode put pc at 0.15 V. It now carries 0.2 uA into a 0.5/10 diode.
- A1 at ff_hot was set by the PMOS pair's drain resistance at L = 0.5 (about 4 MOhm), and the NMOS cascode did nothing for it. Stacked sinks (two 3/12 in series) took A1 from 90.0 to 91.3 dB.
- A first nulling loop for Gm2's offset switched its transconductor off and on, which dumped about 2.7 fC into the integrator at every window, worth about 10 mV of offset, and its integrator's level at the operating point was set by leakage. It was taken out. A loop slow enough for the 79 kHz tone (a few hertz) needs tens of picofarads and leakage in picoamperes, and it could not settle inside a 0.6 ms run. Without it the Gm2 block bench first read sigma(Vos2) = 0.557 mV over 8 samples at tt, and offset_mismatch was 28.7 uV worst of 8 (residual, tt, schematic). Neither held. A later run of the same bench on the same loop-free Gm2 gave 1.32 mV, and after the ripple loop was revised the residual bench gave 8.9 to 65.8 uV over the 8 samples, three of them near or over 50 uV, which fits about 1.3 mV. The mismatch draw changes with every change of the netlist, so a figure from 8 samples that sits near its limit is not a margin. Sizing alone was the first attempt at this row, and the attempts that followed are under Gm2 offset nulling.
- Every bias_en edge puts a spike of about 0.85 mV on the output, 3.6 T after bias_en rises, in every sample. Gm2's bottom folding node swings 0.49 to 0.63 to 0.29 V during the bias step and couples through the pair's gate-drain capacitance into inn, which is the output. Driving Gm2 from separate inputs removed it. The spike is about half of the fill-on glitch peak at ss_cold and ff_hot, where glitch_improvement still has more than 6 dB of margin. It is not fixed yet.
- In the bias block, the start-up current drifted from 0.65 to 0.70 uA with every node settled under trapezoidal integration; the bias bench uses gear integration.

## Gm1 layout

- Magic's MOS generator resets the box to the origin before it draws, so every device landed at 0,0. Each device size is now drawn once in its own cell and placed with getcell.
- The MIM capacitor beside the metal3 bus failed capm.11 and capm.2b_a. The vdd spine keeps 1.5 um from the others. The current Gm1 has no MIM capacitor on g, so the script draws none.
- LU.3 (no diffusion more than 15 um from a tap) failed on the 40 um and 35 um PMOS fingers. Columns of n-taps in the pair and tail rows fixed it.
- Control tracks crossing signal spines in the bus, and Magic's coupling between the nearest tracks of one row's two channels, made the coupling of g to p1b twice that to p2b (0.68 against 0.35 fF) and of inn to p1t six times that to p2t. The control spines are now placed first, and a supply track lies next to each row. The coupling of every signal net to the two phases now differs by 0.01 fF at most.
- With ABBA on both halves of a pair row only device A's drain faced the dummies and the tap column, and corp carried 14 fF more to ps than corn did. The rows are now ABBA...BAAB.
- With extraction the mirror pole falls from 13.0 to 9.6 MHz and pm_gm1 at ff_hot from 60.7 to 57.0 degrees, 2 degrees above the limit.

## Phase margin

- The pm bench broke the loop with a series voltage alone and read -v(out)/v(inn), with phase 1 held. That ratio is the loop gain only where the impedance into `inn` is far above the output impedance, and at 1.4 MHz the gates of Gm1, Gm2 and Gm3 on `inn` are not. It read 2.5 deg high at ff_hot (57.97 against 55.40 deg with phi1 held, Gm1 extracted). The bench now adds a shunt-current run at the same break and combines the two by Middlebrook's formula, in both chop phases and both ripple-loop modes. It then read 53.9 deg at ff_hot with phi2 held and the ripple loop in fast mode, against the limit of 55.
- Phase 2 had 1.2 to 1.5 deg less margin than phase 1 at every corner. In the bus the spines of `g` and `nl` lie side by side, and so do those of `pr` and `nr`. The mirror chopper shorts those couplings in phase 1 and turns them into capacitance from its diode side to its output in phase 2 (21.8 fF against 9.3 fF, from Magic's extraction), and the folding chopper does the same to its two sides (35.3 against 8.9 fF). With every extracted capacitance of Gm1 taken out of the netlist the margin at ff_hot was 59.2 deg in both phases.
- The compensation had little room for the drawn Gm1's capacitance. Rz was 5.9 kOhm at tt, about twice 1/gm_out, and its zero lay near 9.2 MHz, twice the output pole near 4.3 MHz. Rz is now 8.5 kOhm at tt, near (1 + CL/Cc)/gm_out, and the zero lies near 4.9 MHz. These zero and pole figures are hand estimates from the output stage's two-port that the model bench extracts at tt in the sign-off run of commit fed2176 (gm_out 332 uS, Cc 6.0 pF, C_vm 0.69 pF, 10.5 pF on out). At ff_hot the worse phase gave 55.8, 57.5 and 59.1 deg with 1.15, 1.3 and 1.45 times the old Rz (pm, Gm1 extracted). With 8.5 kOhm the model's tone at ss_cold stayed at -73.4 dBc and sample 1 of the residual set at 65.8 uV, and the sign-off run of commit fed2176 gives 59.2 deg at ff_hot.
- A layout that mirrors the swapped nets was tried and not taken. Each channel and the bus held one member of every pair that a chopper swaps at one end and its partner at the other, with the fixed nets between them behind supply tracks, the switch fingers alternated, and the mirror and cascodes moved to the bus end of their row. The phases then differed by 0.3 deg, `g` fell from 80 to 60 fF, and pm_gm1 at ff_hot was 55.2 deg with the old Rz and 60.5 deg with the new one. With the new Rz the model's tone at ss_cold fell from -73.4 to -76.4 dBc. But the worst residual sample at tt rose from 65.7 to 73.8 uV (sample 1), more than a tenth over the listed miss, so the layout was left out. Magic lists the redrawn Gm1's devices in another order, so each fixed seed hands its draws to other devices. With the extracted devices put back in the old order, sample 1 of the redrawn Gm1 gave 66.1 uV, so nearly all of the rise comes from the draw.

## Gm2 offset nulling

`offset_mismatch` is held by Gm2's offset (D x Vos2 in the fill windows), and three attempts have not closed it in the product. The first was sizing alone with a first loop that was taken out (see above). The second sensed Gm2 at idle bias through a 20 pA transconductor. The third, a charge-domain loop with a sense slot at the end of each lead, met the row on the schematic and was not taken into the product, for the reasons in its last note below. Its netlist stays on the branch `work_gm2`.

- Second attempt. The loop sensed Gm2 at its idle bias in slow mode, through a 5.1 MOhm and 3.6 pF lowpass and a transconductor of about 20 pA. Gm2's offset at idle is not its offset at full bias, and the slow mode settled 323 to 363 uV away from the fast null, with window errors from -548 to 156 uV over tt, ss_cold and ff_hot (gm2_null, schematic). The third attempt senses Gm2 only at full bias, in a slot at the end of the 11 T bias lead, and integrates its output current as charge. The notes below are from the third attempt.
- A slow path made of a second, small correction pair on its own hold node, which pr charged directly, gave a slow bandwidth near 390 Hz instead of some 50 Hz. Beyond the pair's current, pr's own capacitance (some 40 fF) shares charge with the hold node each time the slot opens, which acts as a leak of Cpr (Vhold - Vdump) per window and caps the slow loop's DC gain near gm_slow Ts / Cpr, about 1 for the 30 nS that a slow loop of some 30 Hz allows with on-chip capacitors. The slow node was moved at the input of an integrating amplifier that holds it on dump, and the amplifier's output moves the correction pair's reference gate through an 18 fF to 2 pF divider.
- The first slot delay discharged 80 fF with about 30 nA from eight 0.42/15 devices on ib. At ss_cold the slot never opened: dn was still at 0.55 V when the window came, the loop never sensed, hf kept its leakage level from the operating point, and the residual offset was 265 uV (residual, ss_cold, schematic). A 0.2 uA source of 1/20 devices on a 0.31 pF capacitor opened the slot at 7.6, 4.5 and 2.7 T at ss_cold, tt and ff_hot, too early at ff_hot, where Gm2 is still settling. The delay became an RC of 2.7 MOhm high-resistance poly and 0.72 pF, which opens the slot at 8.6, 7.2 and 6.2 T.
- With the fast mode tied to rrl_fast, the fast loop nulled Gm2 at the input error that the ripple loop's fast mode leaves, which with mismatch reached -730 uV. When rrl_fast fell that error went to about -10 uV within one window, but the 27 Hz slow loop could not follow inside the run, so Gm2 kept pulling the output toward the old error in every window. The residual offset of one mismatch sample rose to 44.1 uV (residual, tt, sample 3, schematic). The fast mode was extended to some five windows past the fall of rrl_fast (five at tt), counted by a charge-sharing divider on the fill pulses, and the 8 samples gave 0.61 to 4.38 uV.
- With the fast hold capacitor at 5.4 pF the fast loop at ss_cold took all 14 fast windows to come out of saturation, because the operating point leaves hf about 230 mV from dump (set by switch leakage) and the slot there is only 2.4 T long. The residual offset at ss_cold was 29.3 uV against 19.1 uV without the loop. The capacitor became 3.6 pF, and ss_cold gives 0.03 uV with the longer fast mode.
- At ff_hot the fast mode lasted 15 windows past rrl_fast instead of 5, because the off-state leakage of the 0.42/0.15 pull-up on the divider's node q refilled it between windows. With a little more leakage the loop would never have left fast mode. The pull-up became two 0.42/1 devices in series, and the fast mode lasts 5, 5 and 6 windows at tt, ss_cold and ff_hot (gm2_null, schematic).
- Result of the third attempt. The residual bench over the 8 fixed-seed samples at tt gave 0.39 to 9.79 uV of offset and 0.67 to 15.8 uVrms of ripple (``signoff sim signoff/texfill.toml residual --samples 8``, Gm1 extracted), where the same netlist without the loop gave 8.96 to 65.7 uV. It was not taken, for three reasons. Every whole-circuit run became about three times slower (a residual run 11 to 13 minutes, a glitch run over 50 minutes on one core, where it took 16), so CI would have taken well over an hour, and no glitch run finished inside its time-out. The fast mode samples the buffer's tracking error at 2 FCH, where a 79 kHz tone with its 15 mV error aliases to 1 kHz, inside the fast loop's bandwidth. By estimate the fast null then carries up to the tone's error into every window while it runs, which lands in the glitch bench's 0.4 to 0.9 ms (the fast mode ends 0.49 ms after reset at tt and 0.52 ms at ff_hot), and at the change to slow mode it keeps a null up to the tone's error, far outside the slow loop's range, which would leave hundreds of microvolts of offset with a tone present at power-up. In slow mode the same alias, at 40.5 Hz of loop bandwidth, moves the correction by about 0.6 mV, near 19 uV at the output and the whole IMD budget. A loop that keeps this approach needs its fast mode kept away from the signal (or none), and about ten times less slow-loop gain at the same range.

## Start-up testbench

- The start-up row passed with a dead bias: settle_us was measured against the run's own final current and clamped at 0, so a core that never started read 0 us. The testbench now takes the live current from the operating point at that corner, gives no figure unless it lies between 0.5 and 2 uA, loads the references with the real blocks, and runs supply ramps of 1 us, 100 us and 1 ms and a start from the zero-current state. With the start-up kick device's gate on vss, the operating point still finds the live state, but every transient stays at a few picoamperes, and the row reads 200 us at every corner.

## Ripple-reduction loop

- The first loop lost its integrator gain at the demodulator. It swapped Gm3's high-impedance outputs, with about 50 fF of CMFB gates and drains, between the two integration capacitors, so each transition recharged that capacitance by the full integrator voltage and the gain fell near 35. One mismatch sample kept a 100 uV square wave at FCH. The demodulator now sits at Gm3's low-impedance cascode sources behind small cascodes, and the CMFB senses the capacitors through followers. The integrator gain with the choppers running is 9897 at tt (``rrl_block``, schematic).
- With the correction following Cint, the fast loop bent Gm3's offset ramps on Cint, and the release of rrl_fast in the middle of a half-period left 18 uV at the input for each millivolt of Gm3 offset. GmRRL now reads Cint through a ping-pong sample-and-hold that changes only at the transitions, so the ramps are straight and their mean lies at the release.
- After the release, Gm3's bias decays over a few microseconds, and at part of its fast gm its offset kept integrating past the mean of its ramp. The demodulator is now held open for about 5 us after rrl_fast falls.
- A 0.3 uA GmRRL puts about 110 nA a side of common-mode current into Gm1's folding nodes. Gm1's folding cascodes lost current, and with it their pole, and pm_gm1 fell to 53 deg at ff_hot (pm, schematic). Two separate degenerated sinks now take that current out of corp and corn again. A resistor pair from corp to corn did the same but moved the nominal offset by 5 uV at ss_cold.
- After a step of the input from 0.4 to 0.8 V, Gm1 hands over from its PMOS pair to its NMOS pair, whose offset is another, and the integrator holds the old correction. In the second of two fixed-seed samples at tt the ripple stayed at 76 and 74 uVrms for the 0.6 ms that the run went on after the step, and the integrator moved by 0.02 mV in that time (``rrl_cmstep``, schematic with extracted Gm1). With the slow loop's 7.9 ms time constant it would stay over 50 uVrms for about 3 ms more. The timing generator now has an input ``rrl_rearm`` that runs the fast loop for another 14 transitions from the integrator's present state. With the re-arm the same samples gave 3.5 and 5.3 uVrms in the windows after the step, and the first sample 70 and 24.7 uVrms, so the ripple is under 50 uVrms once the re-armed fast mode has ended, 0.4 ms after the step. Each release of the fast loop leaves its own small error, and the first sample settled at 24.7 uVrms after the re-arm where it had 7.0 uVrms without one.

## Intermodulation at ss_cold

- The model bench gives -74.2 dBc at 4FCH-Fin with fill-in on at ss_cold against the specification's -80 dBc (``signoff sim signoff/texfill.toml model --corner ss_cold``, model with Gm1 extracted, on 3282d24). It takes eps from the Gm2 block's 8 fixed-seed samples at the corner itself, and the worst sample (-3.74 %, sigma 2.1 % over the 8) gives an eps term of 26.4 uV. Gm1's reconnection charge adds 11.1 uV at ss_cold, in phase with a negative eps, and the ripple loop's path 4.9 uV. With eps at 0 the model gives -83.1 dBc, so eps must stay within about 1.5 % over the 8 samples. tt gives -82.1 dBc and ff_hot -86.6 dBc.
- First attempt, Gm2's isolating diode at four times its area (two 72/8 in series, W/L kept). The eps deck of the model bench, at ss_cold with the same 8 seeds, gave a sigma of 2.18 % and eps from -2.46 to 3.61 %, all of them moved by about +1.3 % because the longer diode has another threshold. The model with these eps and the other parameters of the base netlist gives -76.4 dBc at worst. The diode's own mismatch is not what sets eps.
- Second attempt, Gm2's steered-current NMOS mirror (XMND and XMNT) at four times its area, which carries the tail current at 0.8 V common mode. sigma 1.86 %, eps from -4.62 to 1.13 %, worst -72.9 dBc (same runs and seeds).
- Third attempt, Gm2's unchopped top mirror at four times its area (24/2.8 a device), whose ratio error enters gm2 by half and is not averaged as Gm1's chopped mirror is. sigma 1.81 %, eps from -2.69 to 2.98 %, worst -76.0 dBc. Its gate capacitance would also have moved the mirror pole by four, so the attempt was measured on eps alone and not taken. The bias block's Gm1 and Gm2 outputs at 2.8 times their area gave sigma 1.96 % and -74.3 dBc.
- None of the Gm2 or bias changes brings the worst sample under 1.5 %. What is left sits in Gm1, whose tail reference and tail run in weak inversion for headroom at ss_cold and are drawn, and in the devices of both blocks that the attempts did not touch. Holding eps to 1.5 % over 8 samples needs a sigma near 0.8 %, which means Gm1's and Gm2's tail mirrors in strong inversion with several times their area, and with it a new Gm1 layout and another input stage for the headroom at 0.8 V and -40 C. The row stays pending with -74.2 dBc as its best figure. The attempts' netlists were not kept, and their figures come from the model's eps deck and the model, not from whole-circuit runs.
