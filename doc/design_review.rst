Design review
=============

The plan was reviewed three times: before any design work (rows 1 to 11), after the first netlist was read and run (rows 12 to 19 and 25) and once more on the revised plan (rows 20 to 24). Rows 26 to 28 come from the model, the logic checks and the sweeps, and row 29 from the phase-margin bench. A second reading of the plan against the specification gave five cases (rows C1 to C5). Each row is a failing case, its severity, the fix now in the design and the test or run that covers it. The last column says what has been run and what has not. Every figure names its run. "Schematic" means transistors with estimated wire loads, and "extracted" means Gm1 from its drawn layout with extracted capacitance and the other blocks from their netlists. The whole-circuit runs use the extracted Gm1.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Input common mode at ss, 1.7 V, -40 C, 0.8 V: a PMOS pair at 1 uA needs 1.0 to 1.16 V of Vsg, so its tail would sit above vdd. An NMOS pair alone fails at 0.4 V.
     - high
     - Complementary input with tail steering in Gm1, Gm2 and Gm3, the PMOS pair common-centroid, gm/Id near 20. All of the steered current goes to the NMOS tail (row 16).
     - Common-mode sweep of each input stage from 0.4 to 0.8 V at tt, ss_cold and ff_hot (ss_cold includes 0.4 V at ss, 1.7 V, -40 C), with each tail's headroom and gm.
     - Run, with one item open. ``cm_sweep`` (``signoff sim signoff/texfill.toml cm_sweep --schematic --corner C --samples 0``, schematic, 0.4 to 0.8 V): Gm1's gm holds within 8.7 % at ss_cold, and its least tail margin there is 36 mV against the 100 mV that the revised plan asks for (listed as ``cm_tail_margin`` in ``signoff/pending``). Gm3 in the revised ripple loop at tt: gm spread 2.6 %, least margin 190 mV. At the crossing corners (table below) Gm1's spread is 0.70, 0.16 and 7.6 % and its least tail margin 177, 387 and 31.7 mV, and Gm3's margin falls to 10.1 mV at ss, -40 C with low R and C, where its gm still holds within 13.5 %.
   * - 2
     - Unchopped offset at Gm1's output: (V_diode - vm)/A1 of 30 to 95 uV with an NMOS output device, and cascode Vt mismatch through short folding devices near 30 uV sigma.
     - high
     - Every mismatch-bearing device inside the choppers, a PMOS output device so vm rests near the mirror's diode node, A1 of 90 dB or more, long folding devices.
     - Residual bench with fill-in off at 1.7 V and 1.9 V at tt, and the 8-sample mismatch run.
     - Partly run. Gm1 block bench (``gm1_block``, schematic): A1 = 91.9, 93.9 and 91.3 dB and V_diode - vm = 31, -21 and 38 mV at tt, ss_cold and ff_hot, so the unchopped term is under 1 uV. In the whole sign-off run (extracted Gm1) the residual bench gave 1.53 uV at tt, 0.03 uV at ss_cold and 1.40 uV at ff_hot, and 8.95 to 65.8 uV over the 8 mismatch samples at tt, two over the 50 uV limit (row 14). With fill-in off at tt it gave 61.2 uV at 1.7 V and 60.1 uV at 1.9 V (``signoff sim ... residual --at fill_en=0 --at vdd=1.7,1.9``, Gm1 extracted, on fed2176), the mean of Gm1's transition spikes that the fill-in removes. The move between the two supplies is 1.1 uV, so the unchopped term does not set the offset. The residual bench with fill-in off at 1.7 V and 1.9 V has not been run.
   * - 3
     - Gm2 is not chopped, so D x Vos2 enters the residual offset. Small mirror devices gave sigma(Vos2) of 0.6 to 0.8 mV; large ones put the mirror pole near GBW and pm_gm2 near 50 degrees.
     - high
     - sigma(Vos2) of 0.45 mV or less as a target (rows 14 and 22), mirror pole at 6 x GBW or more, the mirror doublet in the phase budget. Gm2 stays unchopped and the window stays 2 T.
     - Residual mismatch run (8 samples) and the pm bench with Gm2 holding, at every corner.
     - Run. pm with Gm2 holding in the whole sign-off run: 72.7 deg at tt, 80.0 at ss_cold, 66.0 at ff_hot (extracted Gm1, worse phase). At the crossing corners (``pm``, extracted Gm1): 66.2 deg at ff, 85 C, 1.7 V, 75.1 deg at ff, 85 C, 1.9 V with high R and C, 73.4 deg at ss, -40 C, 1.7 V with low R and C. sigma(Vos2) and the offset rows are in row 14.
   * - 4
     - With 8 fast chop periods and release on a chop edge, Gm3's offset triangle was at its peak on Cint at the release (near 0.3 mV input-referred), the loop had settled 3.6 time constants, and the integrator had no reset state.
     - high
     - rrl_reset shorts the integrator in reset, Gm3 bias near 130 x while rrl_fast is high, rrl_fast falls in the middle of a half-period after the 14th transition, A_int of 4000 or more, every timing output with a stated reset value. The revised loop also holds its correction in a ping-pong sample-and-hold, so Gm3's offset ramps Cint in straight lines whose mean lies at the release, and holds the demodulator open for about 5 us after the release while Gm3's bias decays.
     - Ripple figure of the residual bench, the logic bench's reset check, and a plot of the integrator voltage across the fall of rrl_fast.
     - Partly run. Reset state, read at 5 T (rst_n low) from the residual bench at tt: phi1 high, phi2 low, fill low, bias_en low, rrl_fast high, rrl_reset high. ``rrl_block`` at tt (schematic) puts a 2 mV offset on Gm1 and leaves 9.6 uV, with a_int_fast 6.3e5, tau_fast 54 us and the loop's time constant after the release 7.9 ms. The plot ``doc/img/review_rrl_release.png`` is from the first ripple loop and has not been redrawn for the revised one. The logic testbenches check the reset state of every output (``make logic``: 0 failures of 161139 checks and 0 unknown outputs of 21888 samples, RTL in Icarus, 33e9e80).
   * - 5
     - The RRL term's coefficient is 0.254, not 0.2, and with f_u near 45 Hz and eps of 2.4 % the tone reached -78 dBc at ss_cold.
     - high
     - eps of 1 % or less, f_u of 25 Hz or less, reconnection under 2 uV.
     - The model prints each budget term at each corner next to imd_on_dbc.
     - Run, and missed at ss_cold. The model bench prints every term at every corner (the whole sign-off run of 67e10cc in ``.ci/run``, model with Gm1 extracted). f_u is 21.5, 16.9 and 26.8 Hz at tt, ss_cold and ff_hot, and its path gives 4.3, 4.9 and 3.6 uV. With the worst eps of 8 seeds at each corner (-2.54, -3.74 and -2.14 %) the eps term gives 12.5, 26.4 and 7.1 uV, and Gm1's reconnection charge 1.1, 11.1 and 0.9 uV. The tone is -82.0, -73.4 and -86.5 dBc, so ``imd`` is missed at ss_cold, with three attempts in the failure notes (row 24).
   * - 6
     - An output chopper that overlaps on both its parts ties the mirror gate to vm during the dead time, and the first stage loses its gain.
     - high
     - Only the folding-node chopper overlaps. The mirror chopper is break-before-make.
     - Glitch bench with fill-in off, and vm across one chop transition in the buffer bench.
     - Run on the first netlist. ``doc/img/review_vm_transition.png`` shows vm across the chop transition at 403.7 us in the buffer bench at tt (first netlist, schematic): vm stays between 782.2 and 787.6 mV while dump takes the swing of Gm1's output. The revised Gm1 keeps the same chopper arrangement. Glitch with fill-in off in the whole sign-off run: 51.2, 46.6 and 55.9 mV at tt, ss_cold and ff_hot (extracted Gm1).
   * - 7
     - A 0.5 ms glitch window from the start of the run falls inside the fast RRL phase, where the RRL path's tone is 128 times larger.
     - medium
     - Glitch runs last 0.9 ms and take the peak over the last 0.5 ms, after rrl_fast has fallen.
     - The glitch bench itself.
     - Run. The glitch bench runs 0.9 ms and takes the peak over 0.4 to 0.9 ms, after rrl_fast has fallen at 366.2 us.
   * - 8
     - Low R and C at 85 C raise GBW by about 28 %. With 61 degrees at tt the margin fell to 55 to 57 degrees at ff_hot before the mirror doublet and switch poles were counted.
     - medium
     - Output pole above 3.5 x GBW at ff_hot, 62 degrees at tt with the doublet, folding and switch poles.
     - pm bench at every corner, and once at ff, 85 C, 1.7 V.
     - Run. pm with Gm1 holding in the whole sign-off run (extracted Gm1, worse phase): 67.1 deg at tt, 73.3 at ss_cold, 59.2 at ff_hot. At ff, 85 C, 1.7 V (``pm`` at the crossing corner, extracted Gm1) 59.1 deg with Gm1 and 66.2 deg with Gm2, and the highest loop gain past 3 x the unity crossing is -10.4 dB. The mirror pole fell from 13.0 to 9.6 MHz with extraction (row 20), and Rz now puts its zero near the output pole (row 29).
   * - 9
     - Every clock edge is a breakpoint of the analog solver, so a whole-circuit run may cost several times the estimate and the mismatch sets would push CI past 30 minutes.
     - medium
     - Ripple and offset from one residual run, the model agreement from the glitch bench, about 14 ms of whole-circuit simulation in CI. The first whole-circuit run is timed before the mismatch sets are added.
     - Time of one buffer run at tt and of the whole CI run, recorded in the README.
     - Run. The whole of ``.ci/run`` on a clean clone of commit fed2176 with an empty HOME took 4292 s (72 min), of which the main sign-off run's rows took 3430 s and its planted faults 834 s, and it ended SIGNOFF OPEN for the whole amplifier and SIGNOFF PASS for Gm1 alone. That is well over the 30 minutes this row plans for. A glitch run now takes 35 to 40 minutes on one core, where it took 16 before the revised ripple loop, and sign-off notes that one operating point of the glitch bench converged only through ngspice's transient fallback. The cause of the slow-down has not been found yet.
   * - 10
     - reltol = 1e-3 on a 0.6 V node is 0.6 mV, larger than every offset, ripple and glitch figure.
     - medium
     - reltol = 1e-5, vntol = 10 nV and tmax below T/4 in the precision benches.
     - Residual bench at tt with reltol 1e-4, 1e-5 and 1e-6, the offset and ripple figures moving less than 10 % between the last two.
     - Run, and the criterion is met for the ripple and not for the offset. On the first netlist at tt reltol 1e-5 gave 0.86 uV and 0.68 uVrms, and 1e-6 gave 0.59 uV and 0.019 uVrms. On the revised netlist at tt (extracted Gm1), reltol 1e-5 gave 1.55 uV and 0.60 uVrms in the whole sign-off run of 8ea210a, and 1e-6 gave 1.31 uV and 0.605 uVrms (the residual deck with only reltol changed, ``signoff sim`` at tt on 5a6c5c2, whose circuits are those of 8ea210a). The ripple moves 0.8 % and the offset 16 %, which is 0.24 uV or 0.5 % of the limit. The reltol 1e-4 run was not made. The item stays in the pending list (``residual_solver_floor``).
   * - 11
     - The offset and glitch rows are specified on extracted Gm1, which a configuration of kind models alone does not check.
     - medium
     - Gm1 is drawn (``layout/texfill_gm1.tcl``). It has its layout key in the sign-off configuration, so every bench runs its extracted netlist, and its own configuration of kind analog with one row on Gm1 alone and a layout fault.
     - signoff run on both configurations.
     - Run. ``signoff run signoff/texfill_gm1.toml`` passes DRC, LVS against ``circuit/texfill_gm1.spice`` and the row ``gm1_gain`` (A1 at least 90 dB) on the extracted netlist at tt, ss_cold and ff_hot, and the planted layout fault (a chopper switch wired to the other phase) fails LVS: A1 from 91.3 dB (ff_hot) to 93.9 dB, SIGNOFF PASS in ``.ci/run`` of commit 8ea210a. The whole-circuit sign-off runs on the extracted Gm1.
   * - 12
     - The demodulator swapped Gm3's high-impedance outputs, with about 50 fF on them, between the two integration capacitors, so the integrator's gain was near 35. Sample 5 of 8 kept a 100 uV square wave at FCH (121.6 uVrms).
     - high
     - The demodulator sits at Gm3's low-impedance cascode sources, top and bottom, behind small cascodes, so each capacitor stays on its own output. The CMFB senses the capacitors through followers.
     - The integrator's gain with the choppers running in the RRL block bench, the project row ``rrl_integrator_gain`` (at least 4000), and ``ripple_mismatch``.
     - Run. ``rrl_block`` at tt (schematic): a_int = 9897 with the choppers running, loop gain 207, f_u 20.1 Hz. In the whole sign-off run: a_int 9897, 7825 and 12270 at tt, ss_cold and ff_hot; ripple over the 8 samples at tt 0.64 to 27.1 uVrms, all under 50, and the nominal ripple is 0.59, 0.74 and 0.51 uVrms at tt, ss_cold and ff_hot.
   * - 13
     - Gm1's 8/1 top mirror gave sigma(Vos1) near 1.4 mV, and a 100 nA GmRRL tail cancels at most 2.6 mV.
     - high
     - A wider Gm1 top mirror (row 20) and a GmRRL tail near 0.3 uA whose linear range covers 4 sigma(Vos1) at ss_cold.
     - sigma(Vos1) from a fixed-seed set of the Gm1 block bench, the project row ``rrl_range`` and ``ripple_mismatch``.
     - Run. sigma(Vos1) = 0.80 mV at tt and 1.21 mV at ss_cold (``gm1_block``, 8 fixed-seed samples each, choppers held, schematic). ``rrl_block`` applies 5.5 mV to Gm1 (4 x 1.375 mV) and reads the residual: 17.9 uV at tt with GmRRL's slope still at 74 % of its middle value, 16.4 uV at ff, 85 C, 1.7 V and 20.9 uV at ff, 85 C, 1.9 V with high R and C (schematic). In the whole sign-off run: 17.9, 23.3 and 15.8 uV at tt, ss_cold and ff_hot; at ss_cold GmRRL's slope at 5.5 mV is down to 42 % of its middle value, so the range holds there with the least room.
   * - 14
     - In the worst sample the output moved to +2.58 mV in every fill window, so D x Vos2 gave 76 uV against 50.
     - high
     - Gm2 sized as Gm1 (the wide mirror, stacked sinks, four 40/4 tails). Three attempts at a nulling loop are in the failure notes. The third, a charge-domain loop with a sense slot at the end of each lead, met the row on the schematic but was not taken, because it made every whole-circuit run three times slower and its fast mode learns a 79 kHz tone's aliased error.
     - sigma(Vos2) and eps from a fixed-seed set of the Gm2 block bench, and ``offset_mismatch``.
     - Run, and still open. In the whole sign-off run (extracted Gm1) the residual offset over the 8 fixed-seed samples at tt is 8.95 to 65.8 uV, two over the 50 uV limit. In the worst sample (tt sample 1) the output's mean over the last four chop periods is -7.5 uV outside the fill windows, and the windows, each with one T after it, add 73.3 uV, with the output at 1.57 mV on average inside them (read from the run's output waveform). In the Gm2 block bench (8 fixed-seed samples at tt, schematic) sigma(Vos2) is 1.32 mV; an earlier reading of 0.557 mV from the same bench was not reproduced. With the third loop the residual bench gave 0.39 to 9.79 uV over the 8 samples.
   * - 15
     - Gm2's cascode-gate diodes and steering stepped with the bias and settled after the 11 T lead at ss_cold, so the fill-in gained 3.65 dB there.
     - high
     - Only the tails and sinks step. The cascode gates and the steering reference come from a branch that does not switch, and the sinks' reference sits on the unfiltered node so the sinks lead the tail slightly.
     - Gm2's gm when the window opens, at ss_cold with 0.8 V in, the project rows ``gm2_core_settle`` and ``gm2_window_gm``, and ``glitch_improvement`` at every corner.
     - Run. ``gm2_block`` (schematic): core settling 4150, 4123 and 3570 ns at tt, ss_cold and ff_hot against the 4297 ns lead, gm when the window opens 99.7, 98.1 (0.8 V in) and 99.9 % of its settled value (whole sign-off run, project rows ``gm2_core_settle`` and ``gm2_window_gm``). ``glitch_improvement`` in the whole sign-off run: 23.1, 23.8 and 23.2 dB at tt, ss_cold and ff_hot (off 51.2, 46.6 and 55.9 mV, on 3.59, 3.00 and 3.85 mV, extracted Gm1).
   * - 16
     - At 0.8 V the steering handed 8/9 of the PMOS tail to the folding nodes, and the noise at ss_cold was 92.3 nV/rtHz against 60.
     - high
     - All of the steered current goes to the NMOS tail, and the sinks' gate follows a replica of the steering split (row 21).
     - ``noise`` at every corner, with the contributions listed device by device at ss_cold.
     - Run. ``noise`` in the whole sign-off run: 40.6, 53.1 and 37.2 nV/rtHz at tt, ss_cold and ff_hot (extracted Gm1). At the crossing corners: 37.8, 44.3 and 46.7 nV/rtHz. Contributions at ss_cold from the per-device summary of the ``.noise`` run (schematic Gm1, 52.7 nV/rtHz in all): NMOS pair 24.2 nV/rtHz a side (21 % of the power each), top mirror 18.2 nV/rtHz (12 %), bottom sinks 14.9 nV/rtHz (8 %), NMOS switches of the input chopper 11.7 nV/rtHz (5 %), output load 10.4 nV/rtHz, each bias device 5.3 nV/rtHz or less, PMOS pair 3.9 nV/rtHz.
   * - 17
     - The input chopper swaps about 1.2 pF of pair gate capacitance between ``inp`` and ``out``, which the fill-in cannot remove. The fill-on glitch at tt was 4.62 mV, 1.7 dB from the limit.
     - medium
     - The chopped pairs are sized against the kick (PMOS 8 x 35/0.5, NMOS 8 x 24/0.5).
     - ``glitch_improvement`` at every corner, with its margin stated.
     - Run. Whole sign-off run (extracted Gm1): 21.9, 23.4 and 21.3 dB at tt, ss_cold and ff_hot, 7.9, 9.4 and 7.3 dB over the 14 dB limit, with a fill-on glitch of 3.56, 3.05 and 3.82 mV.
   * - 18
     - ``settle_us`` was measured against the run's own final current and clamped at 0, so a core that never started read 0 us.
     - high
     - The start-up bench takes the live current at each corner from the operating point and voids the run unless it lies between 0.5 and 2 uA. It loads every reference with its real consumer, ramps the supply in 1 us, 100 us and 1 ms, and starts once from the zero-current state. A core that stays dead reads the full 200 us.
     - The start-up bench (``startup``), and the planted fault ``startup_kick_gate`` (the kick device's gate on vss), which must fail it.
     - Run. ``startup`` in the whole sign-off run: worst settling 5.39, 6.33 and 4.49 us at tt, ss_cold and ff_hot. With the planted fault every transient stays at a few picoamperes and the row reads 200 us at tt, ss_cold and ff_hot (run on a private copy of the configuration at each corner).
   * - 19
     - Single-finger devices of 104 to 207 um, MIM capacitors of 86 and 44.7 um a side, and res_high_po at w = 1, which is not a kit width.
     - medium
     - Fingers of 40 um or less, MIM arrays of 30 um or less a side, res_high_po at the kit's widths (0.35 and 1.41 um here).
     - DRC and LVS of the drawn Gm1, and the netlists read before the layout.
     - Run. Gm1 passes DRC and LVS in ``signoff run signoff/texfill_gm1.toml``. Every netlist in ``circuit/`` was read by a script for this row: the widest transistor finger is 40 um, no MIM side exceeds 30 um, and every res_high_po is at a kit width. The other blocks are not drawn yet.
   * - 20
     - A 64 um2 Gm1 top mirror at W/L near 1 put the mirror pole near 1.5 MHz at ff_hot against a GBW of 1.3 MHz, for about 42 degrees, and needed a Vsg near 1.38 V at ss_cold.
     - high
     - A wide top mirror (two 12/1.4 fingers a device) with no capacitor on ``g``.
     - ``pm_gm1`` at ff_hot and the Gm1 block bench's headroom at ss_cold.
     - Run. Mirror pole 13.0, 19.2 and 11.4 MHz at tt, ss_cold and ff_hot (``gm1_block``, schematic), 9.6 MHz at tt on the extracted Gm1. ``pm_gm1`` at ff_hot in the whole sign-off run: 59.2 deg, 4 deg over the limit.
   * - 21
     - With fixed sinks the top mirror carried about 4.3 uA at 0.8 V against 1 uA at 0.4 V, leaving ``g`` near 0.43 V at ss_cold.
     - high
     - The sinks' gate follows a replica of the steering split, a common correction with no differential noise.
     - The common-mode sweep with the branch currents and ``g`` at ss_cold and ff_hot.
     - Run. See row 1: Gm1's gm holds within 8.7 % over 0.4 to 0.8 V at ss_cold (``cm_sweep``, schematic), and the tail margin there (36 mV) is the open item.
   * - 22
     - Cutting the Gm2 mirror term five times takes 0.25 V of degeneration, which leaves ``g`` near 0.29 V at ss_cold.
     - high
     - Sizing to about 0.8 mV, then a slow nulling loop on Gm2's current in the bias lead before each window (row 14).
     - sigma(Vos2) from the fixed-seed set of the Gm2 block bench, and ``offset_mismatch``.
     - See row 14.
   * - 23
     - Pairs sized for the input chopper kick give sigma(Vos1) near 1.3 mV, so 4 sigma needs about 210 nA of correction against a 100 nA tail.
     - medium
     - A GmRRL tail near 0.3 uA with degeneration, and a common-mode replica that sets the integrator's level so the tail keeps 0.4 V at ss_cold. About 110 nA a side of GmRRL's common-mode current leaves ``corp`` and ``corn`` again through two sinks, as without it pm_gm1 fell to 53 deg at ff_hot.
     - GmRRL unsaturated at 4 sigma(Vos1) at ss_cold in the RRL block bench, and ``ripple_mismatch``.
     - Run. See row 13. ``rrl_block`` at tt: correction 210 nA at 5.5 mV, tail Vsd 400 mV.
   * - 24
     - The first netlist's weak-inversion mirrors from the reference to each tail gave sigma(eps) near 4.8 %, the worst of 8 near 10 % and the eps term near -71 dBc.
     - high
     - Strong-inversion mirrors of about 200 um2 from the shared reference to each NMOS tail, and Gm2 with always-on switches matching Gm1's folding chopper. The PMOS tails stay in weak inversion, because at gm/Id near 5 their Vdsat takes all the headroom at ss_cold.
     - eps from the fixed-seed set of the Gm2 block bench, and the IMD rows with the worst eps.
     - Run, and still open. With Gm1 extracted, eps = 1.63 % sigma and -2.54 % worst of 8 at tt (``gm2_block --samples 8``), and 2.1 % sigma and -3.74 % worst at ss_cold (the model's eps deck, same seeds), against 0.5 % sigma. Gm2's isolating diode, its steered-current mirror and its top mirror at four times their area, and the bias block's outputs at 2.8 times, each left sigma between 1.81 and 2.18 % at ss_cold, so what remains sits in Gm1's drawn weak-inversion tail mirror and the devices not tried. ``imd`` is missed at ss_cold (row 5), and ``eps_gm1_gm2`` stays in ``signoff/pending``.
   * - 25
     - On a fresh machine with an empty HOME, ``make sim CORNER=tt`` worked and ``make test`` stopped at "No module named pytest".
     - medium
     - ``requirements.txt`` lists the Python packages, and ``make test`` and ``make sim`` install them first.
     - ``make test`` with an empty HOME on a clean clone, and ``.ci/run``.
     - Run. ``make test`` ran in ``.ci/run`` on a clean clone with an empty HOME and passed 23 tests; it installs numpy and pytest from ``requirements.txt`` first
   * - 26
     - The common-mode step bench printed a ripple of 0, which passes, when no four-period window fitted after the re-armed fast mode, and it raised ``rrl_fast`` at the next window where the generator raises it three clocks after the re-arm.
     - medium
     - A window that is not found prints no figure, so the row fails. The window that ends at the step is found with a 1 ns tolerance, and the replayed ``rrl_fast`` rises three clocks after the step.
     - ``cm_step_ripple`` with 2 fixed-seed samples at tt.
     - Fixed. ``signoff sim ... rrl_cmstep --samples 2 --at rearm=1`` on 5a6c5c2 (Gm1 extracted) gave 24.6 and 5.3 uVrms after the re-arm and 14.5 to 18.4 uVrms before the step, with ``rrl_fast`` rising at 1516.5 T and falling at 2409.5 T in the waveform.
   * - 27
     - A slip in Gm2's bias that moves gm2 away from gm1 raises the intermodulation of the fill-in, and nothing in the transistor rows would catch it, because the glitch row has margin.
     - medium
     - The planted fault ``gm2_diode_branch`` leaves out the second branch of Gm2's isolating diode, so Gm2's tails carry about twice Gm1's current. The model bench must fail ``imd_improvement`` with it.
     - The fault in ``signoff run``.
     - Run on a copy at tt: eps 91 % nominal, the tone -52.5 dBc with fill-in on against -56.6 with it off, ``imd_gain_db`` -4.1 dB against the row's 14 (``signoff sim ... model --corner tt``, model with Gm1 extracted).
   * - 28
     - The timing generator had no testbench of its own, no reset test and no flow, and the phases could overlap unseen.
     - high
     - ``benches/timing_check.sv`` checks every edge of the timing table against a model written from the table, with ``fill_en``, ``chop_en`` and ``rrl_rearm`` changed while running. ``benches/timing_reset.sv`` counts unknown outputs. ``flow/run_flow.sh`` takes the generator through the stock OpenROAD flow on sky130_fd_sc_hd and times it at the slow and fast corners with a 5 % derate. The planted fault ``logic_break_make`` swaps the break and the make.
     - ``logic`` and ``flow`` benches and the fault in ``signoff run``.
     - Run. ``make logic`` on 33e9e80: 0 failures of 161139 checks, 0 unknown outputs, 0 violations, slack 1.43 ns at the slow corner and 0.32 ns at the fast one (hold in both). The patched copy gave 479 failures.
   * - 29
     - pm_gm1 was 53.9 deg at ff_hot with phi2 held, which voltage injection alone read 2.5 deg high.
     - high
     - Double injection in both phases and modes, Rz's zero near the output pole.
     - ``pm`` at every corner.
     - Fixed. 59.2 deg at ff_hot (extracted Gm1).
   * - C1
     - Parasitic capacitance at Gm3's outputs removes the ripple loop's gain, and a run that ends 0.13 ms after the release hides it.
     - high
     - As row 12. The row ``rrl_integrator_gain`` keeps the integrator gain with the choppers running at every corner.
     - ``rrl_block`` and ``ripple_mismatch``.
     - Fixed. See row 12.
   * - C2
     - The start-up row passes when the bias never starts, as a dead core is already within 5 % of its own final current.
     - high
     - As row 18.
     - ``startup`` and the fault ``startup_kick_gate``.
     - Fixed. See row 18.
   * - C3
     - Offset and glitch could be signed off without the extracted Gm1, though the specification binds them on it.
     - medium
     - As row 11. Every bench of the main configuration instantiates the extracted Gm1, and signoff extracts it from ``build/layout/texfill_gm1.gds``, so a missing layout fails the run.
     - Both configurations in ``signoff run``.
     - Fixed. See row 11.
   * - C4
     - A common-mode change moves Gm1 from one input pair to the other, whose offsets are independent, and the ripple comes back until the slow loop recovers.
     - high
     - The timing generator has an input ``rrl_rearm``. Its rising edge re-arms the fast loop for another 14 transitions from the integrator's present state, without a reset of the choppers or the integrator.
     - ``benches/rrl_cmstep.sp``: the whole amplifier with the generator's timing replayed by sources, a step from 0.4 to 0.8 V at 591 us, 1.2 ms, ripple in windows of four chop periods, fixed-seed samples at tt, with and without the re-arm.
     - Fixed. Without the re-arm the second of two fixed-seed samples at tt kept 76 and 74 uVrms for the 0.6 ms after the step, about 3 ms more by the slow loop's 7.9 ms time constant, and the first went to 7.0 uVrms. With the re-arm they gave 5.3 and 24.7 uVrms once the re-armed fast mode had ended, 0.4 ms after the step (``signoff sim ... rrl_cmstep --samples 2``, with and without ``--at rearm=1``, Gm1 extracted). The project row ``cm_step_ripple`` keeps the re-armed case: 24.2 and 5.2 uVrms in the whole sign-off run. The logic testbench ``benches/timing_check.sv`` covers the re-arm: a rise while ``rrl_fast`` is low and while it is high, and a level held high past the fall (``make logic``, 0 failures). The replay in ``rrl_cmstep`` raises ``rrl_fast`` three clocks after the re-arm as the generator does, and the bench prints no ripple figure when a window is missing (row 26).
   * - C5
     - The IMD rows never sample the Gm1/Gm2 mismatch that dominates the tone.
     - high
     - The model bench runs the Gm2 block's eps deck for seeds 1 to 8 at each corner, with the Gm2 block testbench's order of instances, so that a seed gives every device the draw that it gets there, and the IMD rows take the seed whose fill-on tone is largest, because the sign of eps matters against Gm1's reconnection charge.
     - ``gm2_block`` with 8 samples against the model's eps deck at tt, and the IMD rows.
     - Fixed. At tt the model's eight eps values equal those of ``gm2_block --samples 8`` (-1.97 to 2.31 %, worst -2.54 %). The rows run at each corner with that corner's seeds, and ss_cold gives the missed ``imd`` (row 5).

Runs at the crossings of the ranges
-----------------------------------

Each block's shortest bench ran once outside CI at three corners that cross the ranges (``signoff sim`` with a private copy of the configuration that holds these corners, Gm1 extracted wherever a bench holds it, ``cm_sweep`` on the schematic). A is ff, 85 C, 1.7 V with low R and C and 0.4 V in. B is ff, 85 C, 1.9 V with high R and C and 0.4 V in. C is ss, -40 C, 1.7 V with low R and C and 0.8 V in. No block stopped working and no row of the specification was missed there, so no row was added for them. The benches that hold the output stage (``startup``, ``out_block``, ``pm``, ``noise`` and ``rrl_block``) ran again after Rz was changed. The Gm3 tail margin at C is the thinnest figure, and it stands with Gm1's in the pending list.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - A
     - B
     - C
   * - ``startup``
     - worst settling
     - 4.00 us
     - 5.49 us
     - 5.25 us
   * - ``bias_block``
     - reference current
     - 1.33 uA
     - 1.02 uA
     - 0.94 uA
   * - ``gm1_block``
     - A1, gm, mirror pole
     - 90.6 dB, 36.9 uS, 8.4 MHz
     - 91.3 dB, 37.0 uS, 8.4 MHz
     - 93.3 dB, 44.3 uS, 14.8 MHz
   * - ``gm2_block``
     - core settling, gm when the window opens
     - 3679 ns, 100.0 %
     - 4073 ns, 99.4 %
     - 3469 ns, 99.7 %
   * - ``out_block``
     - phase margin, gm of the output device
     - 81.2 deg, 288 uS
     - 90.4 deg, 288 uS
     - 87.4 deg, 419 uS
   * - ``pm``
     - pm_gm1, pm_gm2
     - 59.1 deg, 66.2 deg
     - 69.5 deg, 75.1 deg
     - 64.0 deg, 73.4 deg
   * - ``noise``
     - noise at 100 kHz
     - 37.8 nV/rtHz
     - 44.3 nV/rtHz
     - 46.7 nV/rtHz
   * - ``rrl_block``
     - a_int, offset left at 5.5 mV on Gm1
     - 11710, 16.4 uV
     - 9126, 20.9 uV
     - 10803, 18.0 uV
   * - ``cm_sweep``
     - Gm1 gm spread and least tail margin, 0.4 to 0.8 V
     - 0.70 %, 177 mV
     - 0.16 %, 387 mV
     - 7.6 %, 31.7 mV
   * - ``cm_sweep``
     - Gm3 gm spread and least tail margin
     - 2.9 %, 195 mV
     - 1.2 %, 351 mV
     - 13.5 %, 10.1 mV
