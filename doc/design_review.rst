Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each row below is a fault that they showed with a failing case, its severity, the fix now in the design and the test or run that covers it. The last column says what has been run so far and what has not. Figures are from schematic runs (transistors with estimated wire loads) unless they say otherwise.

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
     - Complementary input with tail steering in Gm1, Gm2 and Gm3, PMOS pair common-centroid, gm/Id near 20.
     - Common-mode sweep of each input stage from 0.4 to 0.8 V at tt, ss_cold and ff_hot (ss_cold includes 0.4 V at ss, 1.7 V, -40 C), with each tail's headroom and gm.
     - Run: the common-mode sweep bench ``cm_sweep`` (``signoff sim signoff/texfill.toml cm_sweep --corner C --samples 0``, schematic) at tt, ss_cold and ff_hot, 0.4 to 0.8 V in 0.1 V steps; ss_cold is ss, 1.7 V, -40 C, so its 0.4 V point is the failing case's. Smallest gm over the sweep and its spread: Gm1 35.5 uS and 11.9 % at tt, 22.6 uS and 16.1 % at ss_cold, 52.1 uS and 2.1 % at ff_hot; Gm2 35.1 uS, 21.8 uS, 52.4 uS; Gm3 142 nS and 9.2 %, 94 nS and 30 %, 175 nS and 9.5 %. Least headroom (|Vds| - |Vdsat|) of a tail that carries more than a tenth of its stage's current: Gm1 118 mV at tt, 279 mV at ff_hot, and -8 mV at ss_cold, 0.8 V, where the PMOS tail enters triode (1.64 uA left of 2.16) while the NMOS pair carries 1.46 uA and gm holds at 25.1 uS; Gm3 51 mV at tt and -8 mV at ss_cold, 0.4 V, on its NMOS tail while the PMOS pair holds gm at 94 nS. gm holds at every point, so the complementary input does its work; the ss_cold spread and the tail in triode are open items for the corner work.
   * - 2
     - Unchopped offset at Gm1's output: (V_diode - vm)/A1 of 30 to 95 uV with an NMOS output device, and cascode Vt mismatch through short folding devices near 30 uV sigma.
     - high
     - Every mismatch-bearing device inside the choppers, PMOS output device so vm rests near the mirror's diode node, A1 of 90 dB or more, long folding devices.
     - Residual bench with fill-in off at 1.7 V and 1.9 V at tt, and the 8-sample mismatch run.
     - Partly run. In the whole sign-off run the residual bench (fill-in on) gave 0.86 uV at tt, 19.1 uV at ss_cold and 1.29 uV at ff_hot, and 4.0 to 76.4 uV over the 8 mismatch samples at tt, one over the 50 uV limit (pending). The Gm1 block bench at tt gives A1 = 88.1 dB and V_diode - vm = -1.1 mV. The residual bench with fill-in off at 1.7 V and 1.9 V has not been run yet.
   * - 3
     - Gm2 is not chopped, so D x Vos2 enters the residual offset. Small mirror devices gave sigma(Vos2) of 0.6 to 0.8 mV; large ones put the mirror pole near GBW and pm_gm2 near 50 degrees.
     - high
     - sigma(Vos2) of 0.4 mV or less as a target, mirror pole at 6 x GBW or more, the mirror doublet in the phase budget. Gm2 stays unchopped and the window stays 2 T.
     - Residual mismatch run (8 samples) and the pm bench with Gm2 holding, at every corner.
     - Partly run. pm with Gm2 holding: 72.0 deg at tt, 81.3 at ss_cold, 59.2 at ff_hot (whole sign-off run, schematic). Ripple over the 8 mismatch samples at tt: 5.5 to 121.6 uVrms, two over 50 (pending); the share of D x Vos2 in it has not been separated yet. sigma(Vos2) has not been simulated yet.
   * - 4
     - With 8 fast chop periods and release on a chop edge, Gm3's offset triangle was at its peak on Cint at the release (near 0.3 mV input-referred), the loop had settled 3.6 time constants, and the integrator had no reset state.
     - high
     - rrl_reset shorts the integrator in reset, Gm3 bias 128 x while rrl_fast is high, rrl_fast falls in the middle of a half-period after the 14th transition, A_int of 4000 or more, every timing output with a stated reset value.
     - Ripple figure of the residual bench, the logic bench's reset check, and a plot of the integrator voltage across the fall of rrl_fast.
     - Run in part. Reset state, read at 5 T (rst_n low) from the residual bench at tt: phi1 high, phi2 low, fill low, bias_en low, rrl_fast high, rrl_reset high, as the plan states. The integrator voltage across the fall of rrl_fast at 366.2 us (``doc/img/review_rrl_release.png``, residual bench, tt, schematic) lies between -0.079 and -0.034 mV in the 25 us before it and between -0.054 and -0.042 mV in the 25 us after, with no step at the release. The ripple at tt is 0.68 uVrms. The logic bench's reset check is not written yet (pending).
   * - 5
     - The RRL term's coefficient is 0.254, not 0.2, and with f_u near 45 Hz and eps of 2.4 % the tone reached -78 dBc at ss_cold.
     - high
     - eps of 1 % or less, f_u of 25 Hz or less (Cint 2 x 15 pF, Gm3 10 nA), reconnection under 2 uV.
     - The model prints each budget term at each corner next to imd_on_dbc.
     - Not run. The model is not built yet and stands in the pending list.
   * - 6
     - An output chopper that overlaps on both its parts ties the mirror gate to vm during the dead time, and the first stage loses its gain.
     - high
     - Only the folding-node chopper overlaps. The mirror chopper is break-before-make.
     - Glitch bench with fill-in off, and vm across one chop transition in the buffer bench.
     - Run. ``doc/img/review_vm_transition.png`` shows vm across the chop transition at 403.7 us in the buffer bench at tt (schematic): vm stays near 785 mV, between 782.2 and 787.6 mV, with its spike at the make of the new phase, while dump takes the swing of Gm1's output. The glitch bench with fill-in off gives 28.3 mV at tt (whole sign-off run).
   * - 7
     - A 0.5 ms glitch window from the start of the run falls inside the fast RRL phase, where the RRL path's tone is 128 times larger.
     - medium
     - Glitch runs last 0.9 ms and take the peak over the last 0.5 ms, after rrl_fast has fallen.
     - The glitch bench itself.
     - Run. The glitch bench runs 0.9 ms and takes the peak over 0.4 to 0.9 ms, after rrl_fast has fallen at 366.2 us; it gave off 28.3 mV, on 4.62 mV, 15.7 dB at tt.
   * - 8
     - Low R and C at 85 C raise GBW by about 28 %. With 61 degrees at tt the margin fell to 55 to 57 degrees at ff_hot before the mirror doublet and switch poles were counted.
     - medium
     - Output pole above 3.5 x GBW at ff_hot, 62 degrees at tt with the doublet, folding and switch poles.
     - pm bench at every corner, and once at ff, 85 C, 1.7 V.
     - Run. pm in the whole sign-off run: Gm1 70.9, 78.0 and 56.8 deg, Gm2 72.0, 81.3 and 59.2 deg at tt, ss_cold and ff_hot; at ff, 85 C, 1.7 V (``signoff sim ... pm --corner ff_hot --at vdd=1.7``) 57.1 and 59.4 deg. The bench also prints the highest loop gain from 3 x the unity crossing up to 100 MHz, -11.2 to -13.1 dB at those corners. tt has 70.9 deg, above the 62 deg the fix asks for; ff_hot keeps 56.8 deg, 1.8 deg above the limit.
   * - 9
     - Every clock edge is a breakpoint of the analog solver, so a whole-circuit run may cost several times the estimate and the mismatch sets would push CI past 30 minutes.
     - medium
     - Ripple and offset from one residual run, the model agreement from the glitch bench, about 14 ms of whole-circuit simulation in CI. The first whole-circuit run is timed before the mismatch sets are added.
     - Time of one buffer run at tt and of the whole CI run, recorded in the README.
     - Run. One buffer run at tt (``make sim CORNER=tt``) took 2 min 58 s. The whole sign-off run took 19 min 30 s on 8 cores here. The whole of ``.ci/run`` on a clean clone of commit 7eeb528 with an empty HOME took 1199 s (20 min), of which the sign-off run took 1192 s; it ended SIGNOFF OPEN.
   * - 10
     - reltol = 1e-3 on a 0.6 V node is 0.6 mV, larger than every offset, ripple and glitch figure.
     - medium
     - reltol = 1e-5, vntol = 10 nV and tmax below T/4 in the precision benches.
     - Residual bench at tt with reltol 1e-4, 1e-5 and 1e-6, the offset and ripple figures moving less than 10 % between the last two.
     - Run, and the criterion is not met at tt. Residual bench at tt: reltol 1e-4 gave offset 0.80 uV, ripple 0.69 uVrms; 1e-5 gave 0.86 uV, 0.68 uVrms; 1e-6 gave 0.59 uV, 0.019 uVrms (145 s and 263 s for the 1e-4 and 1e-6 runs). Between the last two the offset moved 32 % and the ripple 97 %. At tt both figures are below what reltol 1e-5 resolves on a 0.6 V node (6 uV), so they are solver noise under a limit of 50; the mismatch samples (4 to 122 uV) are above that floor. The item stays in the pending list.
   * - 11
     - The offset and glitch rows are specified on extracted Gm1, which a configuration of kind models alone does not check.
     - medium
     - Once Gm1 is drawn it gets its layout key in the sign-off configuration and its own configuration of kind analog with one row on Gm1 alone, and a layout fault.
     - signoff run on both configurations.
     - Not run. Gm1 is not drawn yet, and its layout, DRC, LVS and extraction stand in the pending list.
