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
     - STATUS_1
   * - 2
     - Unchopped offset at Gm1's output: (V_diode - vm)/A1 of 30 to 95 uV with an NMOS output device, and cascode Vt mismatch through short folding devices near 30 uV sigma.
     - high
     - Every mismatch-bearing device inside the choppers, PMOS output device so vm rests near the mirror's diode node, A1 of 90 dB or more, long folding devices.
     - Residual bench with fill-in off at 1.7 V and 1.9 V at tt, and the 8-sample mismatch run.
     - STATUS_2
   * - 3
     - Gm2 is not chopped, so D x Vos2 enters the residual offset. Small mirror devices gave sigma(Vos2) of 0.6 to 0.8 mV; large ones put the mirror pole near GBW and pm_gm2 near 50 degrees.
     - high
     - sigma(Vos2) of 0.4 mV or less as a target, mirror pole at 6 x GBW or more, the mirror doublet in the phase budget. Gm2 stays unchopped and the window stays 2 T.
     - Residual mismatch run (8 samples) and the pm bench with Gm2 holding, at every corner.
     - STATUS_3
   * - 4
     - With 8 fast chop periods and release on a chop edge, Gm3's offset triangle was at its peak on Cint at the release (near 0.3 mV input-referred), the loop had settled 3.6 time constants, and the integrator had no reset state.
     - high
     - rrl_reset shorts the integrator in reset, Gm3 bias 128 x while rrl_fast is high, rrl_fast falls in the middle of a half-period after the 14th transition, A_int of 4000 or more, every timing output with a stated reset value.
     - Ripple figure of the residual bench, the logic bench's reset check, and a plot of the integrator voltage across the fall of rrl_fast.
     - STATUS_4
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
     - STATUS_6
   * - 7
     - A 0.5 ms glitch window from the start of the run falls inside the fast RRL phase, where the RRL path's tone is 128 times larger.
     - medium
     - Glitch runs last 0.9 ms and take the peak over the last 0.5 ms, after rrl_fast has fallen.
     - The glitch bench itself.
     - STATUS_7
   * - 8
     - Low R and C at 85 C raise GBW by about 28 %. With 61 degrees at tt the margin fell to 55 to 57 degrees at ff_hot before the mirror doublet and switch poles were counted.
     - medium
     - Output pole above 3.5 x GBW at ff_hot, 62 degrees at tt with the doublet, folding and switch poles.
     - pm bench at every corner, and once at ff, 85 C, 1.7 V.
     - STATUS_8
   * - 9
     - Every clock edge is a breakpoint of the analog solver, so a whole-circuit run may cost several times the estimate and the mismatch sets would push CI past 30 minutes.
     - medium
     - Ripple and offset from one residual run, the model agreement from the glitch bench, about 14 ms of whole-circuit simulation in CI. The first whole-circuit run is timed before the mismatch sets are added.
     - Time of one buffer run at tt and of the whole CI run, recorded in the README.
     - STATUS_9
   * - 10
     - reltol = 1e-3 on a 0.6 V node is 0.6 mV, larger than every offset, ripple and glitch figure.
     - medium
     - reltol = 1e-5, vntol = 10 nV and tmax below T/4 in the precision benches.
     - Residual bench at tt with reltol 1e-4, 1e-5 and 1e-6, the offset and ripple figures moving less than 10 % between the last two.
     - STATUS_10
   * - 11
     - The offset and glitch rows are specified on extracted Gm1, which a configuration of kind models alone does not check.
     - medium
     - Once Gm1 is drawn it gets its layout key in the sign-off configuration and its own configuration of kind analog with one row on Gm1 alone, and a layout fault.
     - signoff run on both configurations.
     - Not run. Gm1 is not drawn yet, and its layout, DRC, LVS and extraction stand in the pending list.
