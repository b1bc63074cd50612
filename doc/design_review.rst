Design review table
===================

This table tracks each finding of the design review, each case of the second review of the plan, each finding of the review of the mirror's matching and each finding of the review of the fits behind the hand model. For each one you find the failing case, its severity, the fix in the design, and the test or run that covers it. A row whose cover is not built yet says so, and it stands on ``signoff/pending`` under ``caybiastune:design_review``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A VB diode fed with a fraction of I_T sits at a lower current density than M1, so VB falls below VG and the window margin is negative at every code.
     - high
     - M1 is ``units`` parallel unit devices and M5 one unit, fed with a whole copy of I_T by M6 on VG through the NMOS turn-round M7 and M8. VB has no loop through itself.
     - In part. The structure is in ``templates/cells/cbt_mirror.spice.j2`` and ``test_units_are_repeated_instances``. The window bench holds VB inside the hand model's window at all 64 codes and nine corner points, on the extracted netlist on SKY130 and on the schematic on SG13G2 (pages Hand model of the VB window and cbt_mirror). ``test_bench_against_the_sweep_edge`` holds the bench's margin against the sweep at code 0 on SKY130, and the same at code 63 is not built yet.
   * - DR-2
     - The lower edge binds at code 0 when cold and slow, and on SG13G2 the upper edge binds at code 63 when hot and fast.
     - high
     - The optimiser holds both edges at every corner and temperature, and the SG13G2 mirror runs at an inversion coefficient of 1 to 2 at code 63.
     - In part. On both kits the window bench checks both edges at every code, corner and temperature. The lower edge binds at code 0 and -40 C on both. On SG13G2 the thin-oxide mirror left no window at ff and 85 C, so its mirror is built of thick-oxide devices, whose upper edge lies 216 mV or more from VB (page cbt_mirror). The optimiser is not built yet.
   * - DR-3
     - The window ignored the body effect of M3 and used square-law edges in weak inversion.
     - high
     - Vt and beta are fitted locally at each code's current density, with the body effect, and Vt3 is taken at M3's source-bulk voltage at each edge.
     - ``caybiastune fit`` fits Vt and beta locally on both kits at every source-bulk step, on the saturation knee since DR-16, and ``caybiastune.handmodel`` takes Vt3 at each edge's source-bulk voltage. The agreement study at codes 0, 32 and 63 and every corner and temperature puts all 54 edges of each kit within 30 mV, the largest 11.6 mV on SKY130 and 1.1 mV on SG13G2 (page Hand model of the VB window). ``test_hand_edge_within_30_mv_of_the_sweep`` holds four SKY130 edges in every test run.
   * - DR-4
     - At ff and 85 C the DAC's off switches leak into the output at code 0 and pull the tuning ratio below 10.
     - high
     - A current-steering DAC with a dump node near the output voltage, and a budget of 1 nA of off-state current at code 0.
     - In part. ``cbt_dac`` steers every unit to OUT or to a dump node on both kits, and the dac bench prints the off-state current at code 0 at every corner point through the stretch row ``dac_off_current``. At ff and 85 C it is 0.0187 nA on SKY130 and 0.0184 nA on SG13G2 against the 1 nA budget (page cbt_dac). ``test_off_switches_leak_less_than_the_estimate`` probes the six off switches themselves. The tune bench gives a ratio of 16.98 at ff and 85 C on SKY130 and 14.39 on SG13G2 (page cbt_core).
   * - DR-5
     - A single transconductor in unity feedback has no input node and sees only the error signal.
     - medium
     - Two ``cbt_core`` instances as a first-order section with 31.8 pF across the outputs, and the measured corner printed beside the THD.
     - The thd bench drives the first core of that section with the tone and prints fc from its AC response beside ``vin_pp_1pct`` at tt, ss and ff and 27 C on both kits, and the stretch row ``section_corner`` holds fc between 9 and 11 Hz. ``test_corner_against_the_gm_bench`` holds fc against gm / (2 pi A0 (C + Cp)) on both kits (page cbt_core). The figures are on the schematic, since the core has no layout yet.
   * - DR-6
     - The default ngspice tolerances accept 1 to 2.5 pA, which is several trim steps of the gm reading.
     - medium
     - ``abstol = 1e-16`` and ``reltol = 1e-5`` in the ``[spice]`` options, Vid of plus and minus 50 mV, and the core current printed as a second figure.
     - In part. The options are in both sign-off configurations and in the decks of ``tests/test_mirror_bench.py``. The gm bench takes gm over Vid = +-50 mV and prints the core transconductance before division beside it. It lies 3.3 to 4.9 % under the hand formula at codes 0 and 63 at all nine corner points on SKY130, and 0.23 to 5.84 % under it on SG13G2 (page cbt_core). The trim code against the exhaustive sweep waits for the trim step.
   * - DR-7
     - Halving M3 moves only the computed lower edge, by 7 to 46 mV, so a design with more reserve still passes, and a window script that reads the design file sees nothing.
     - medium
     - The window bench reads M1 and M3 from the netlist under test, and the fault entry states the shift against the reserve.
     - The window bench reads M1 and M3 from the netlist under test, and the ``m3_halved`` fault runs in every sign-off on both kits. The bench prints the shift as ``halved_cascode_shift_mv``. On SG13G2 the fault is caught, and on SKY130 it is a listed miss, 28.1 mV of shift against 40.6 mV of reserve (page Hand model of the VB window).
   * - DR-8
     - A self-biased branch can rest in a zero-current state that an operating point from 0 V does not show.
     - medium
     - VB is fed by M6 from outside the cascode, and a power-up transient ramps VDD from 0.
     - In part. M6 feeds M5 from VG in ``templates/cells/cbt_mirror.spice.j2``, so VB has no loop through the cascode. The power-up bench ramps ``cbt_bias`` from zero at codes 0 and 63 at every corner point of both kits, and every branch ends within 0.005 mV and its output current within 0.17 % of the operating point (page cbt_bias). The bench now ramps the whole of ``cbt_core`` on both kits and shows every branch of ``cbt_gm`` as well. Every branch ends within 0.011 mV of its operating point on SKY130 and within 0.013 mV on SG13G2 (page cbt_core).
   * - DR-9
     - Rejected. ``reset`` does not reload the kit deck, so a session loads each corner once.
     - none
     - None.
     - The optimiser's benchmark, not built yet.
   * - DR-10
     - Rejected. The combined SKY130 library refuses L above 20 um, so long devices stay stacks of segments.
     - none
     - Every length in the design file is one segment, and a device of several segments is a series stack.
     - ``caybiastune.design.load`` refuses a segment over the kit's ``max_segment_l``, tested by ``test_incomplete_design_names_file_and_key`` and ``test_segment_limit_just_inside``. ``test_segments_render_as_series_stack`` checks the stack.

Cases of the second review
--------------------------

Both cases concern the transconductor and its benches. Each was checked against the plan by reading only, before the circuit existed, and each rule below goes into the transconductor and its benches. R2-1 and R2-2 are now covered on both kits, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - id
     - failing case
     - severity
     - rule for the design
     - covered by
   * - R2-1
     - The input pair's sources sit on VSS, so a raised input common mode raises both currents sourced into the outputs. In the unity-feedback second core of the filter this is positive common-mode feedback. After a start-up pulse that pulls both outputs near VDD, the two cores can source more than their CMFB sinks can take, and the filter stays latched.
     - high
     - The CMFB sinks must exceed the total current that both cores source at any output common mode from VSS to VDD. The two-core filter must return to VCM from outputs started at VDD and at VSS, over codes and corners.
     - On SKY130 the ``startup`` bench starts two ``cbt_core`` with 31.8 pF across their shared outputs from VDD and from VSS at codes 0 and 63, at all nine corner points, and the row ``startup_return`` holds the end within 1 mV of the section's operating point. The CMFB's sinks reach six times their operating current against about 4.6 times for the second core's source (page ``cbt_core``). The same bench on SG13G2 returns within 0.83 mV at all nine corner points. The trimmed code is not started, since the trim step is not built.
   * - R2-2
     - The loop rows fix neither load nor code. Grounded output capacitors give a slow common-mode loop with a large margin, while the filter's floating 31.8 pF with parasitics crosses near 14 kHz, where the poles of the nanoamp amplifier matter. The code moves the sink current by 13.6 times.
     - medium
     - ``pm_cm_deg`` and ``pm_dm_deg`` are the least margins over codes 0, trimmed and 63, with the outputs unloaded, with 31.8 pF across them and with 63.6 pF from each to ground, and with the second core's loading in place.
     - On the schematic of both kits. The loop bench, ``python -m caybiastune.loop KIT`` in ``signoff run signoff/cbt_<kit>.toml``, takes the least margin of every loop of the common-mode and differential halves over codes 0, trimmed and 63 and over the outputs unloaded, 31.8 pF across them, 63.6 pF from each to ground and the two-core section, at all nine corner points. In the ``.ci/run`` of commit 8425aca the least margins are 69.1 degrees (common mode) and 80.3 degrees (differential) on SKY130, and 46.6 and 77.7 degrees on SG13G2. ``test_halves_agree_with_the_full_circuit`` holds every half's margin within 3 degrees of the full circuit at tt and 27 C (page cbt_core). The halves of the extracted core wait for its layout.

Findings of the matching review
-------------------------------

The mirror's nominal copy error was small, but a mismatch probe of the first cell gave a spread of several percent, so the specification gained the row ``copy_error_mismatch``. The findings below came from that change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-11
     - In weak inversion BSIM's VDSAT lies far below the drain-source voltage that keeps a device saturated, so hand window edges held against it miss by 62 to 94 mV.
     - high
     - The saturation edge by sweep is the drain-source voltage at which the drain current is 2 % below its saturation line, at the device's operating VGS and source-bulk voltage.
     - The agreement study takes its edges at the 2 % knee and prints BSIM's VDSAT beside them, 31 to 53 mV on SKY130 against knees of 93 to 112 mV (page Hand model of the VB window). The fits find their knees with the same finder, ``caybiastune/knee.py``, which ``tests/test_knee.py`` holds against a square law, where the knee lies at 0.859 of the overdrive.
   * - DR-12
     - The 160 Monte Carlo runs of the new rows were not in the CI budget.
     - high
     - The match bench takes operating points only, and the matched area is built of few wide units. A whole sign-off run is timed on 2 cores before the row lands.
     - In part. The timed sign-off runs of both kits on 2 cores on the ``cbt_mirror`` page. With the 160 gmfix runs both kits exceed 20 minutes, 22 min 49 s on SKY130 and 25 min 7 s on SG13G2 (page ``cbt_core``, section Run time), and ``signoff/pending`` keeps this row open.
   * - DR-13
     - A mirror sized with too small a matching constant and too large a gm/ID fails one of 40 samples too often, and a layout edit draws new samples.
     - high
     - M1 and M2 each have 1,600 um2 of gate on SKY130 and 1,920 um2 on SG13G2, sized so that 3.5 sigma of reserve stands over the worst nominal copy error across the output range.
     - ``test_prediction_against_match_bench`` holds the sigma predicted from the device fits within 25 % of 40 match bench samples on both kits, ``test_fitted_gm_over_id_against_the_cell`` holds the fits' gm/I_D against the cell, ``test_fit_recovers_the_kit_constant`` holds the fitted matching constant against the kit's, and the row ``copy_error_mismatch`` is met on the SKY130 extracted netlist and on the SG13G2 schematic (page cbt_mirror).
   * - DR-14
     - The spread of gm is set by the offset of the amplifiers that copy the replica's VDS1, not by the mirror.
     - medium
     - The amplifiers' input and load devices get about 50 um2 each.
     - The gmfix bench measures the spread on both kits, and the prediction from the fits at each stack's own size lies within its bands (page ``cbt_gm``). The amplifiers now have 320 um2 in each input and load device on SKY130, and 320 um2 in each input and 640 um2 in each load on SG13G2, for a predicted offset of 0.61 and 1.12 mV at the trimmed code.
   * - DR-15
     - signoff's ``ngbehavior=hsa`` makes a SKY130 DC sweep about ten times slower.
     - medium
     - Benches put their points where a figure is decided.
     - The mirror bench's sweep and its run times before and after, on the ``cbt_mirror`` page.

Findings of the review of the fits
----------------------------------

The agreement study of the first hand model put 21 of 54 SKY130 edges outside 30 mV, because the fit took VG - Vt as the tangent's 2 I_D / gm. The fits now stand on the saturation knee, and the findings below came from that change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-16
     - In weak inversion 2 I_D / gm is 2 n UT while the 2 % knee stays near 4 UT, so hand edges on the tangent missed the sweep by up to 46.5 mV.
     - high
     - Vt = VGS - VDSsat and beta = 2 I_D / VDSsat^2, from the knee of a lone device at the code's density and source-bulk voltage. The tangent stays in the fits as gm/I_D.
     - The agreement study on both kits, every edge within 30 mV. ``test_knee_tables_take_vt_and_beta_from_the_knee`` holds Vt and beta against the closed form of a square law, and ``test_ngspice_sweeps_of_both_kits`` the knee of a real SKY130 unit between 90 and 105 mV.
   * - DR-17
     - The knee anchor gives the triode pair a beta 19.5 to 25.9 % above its triode slope at VDS1 = 32 mV.
     - medium
     - The pair and replica are fitted in triode at VGS = VCM over a VDS grid that reaches their density.
     - ``test_triode_tables_against_the_triode_law`` holds the triode fit against the closed form beta (VGS - Vt - VDS/2) VDS, and ``test_triode_fit_of_the_sky130_pair`` the SKY130 pair against 1.107 uA/V^2 at 32 mV. The SKY130 gm bench lies 3.3 to 4.9 % under gm = beta1 VDS1 / (2 N) at all nine corner points through the stretch row ``gm_hand``, with the larger distance at code 0, where the finite gain of the VDS-copy amplifiers lets VDS1 fall as the input rises (pages cbt_gm and cbt_core). ``test_sg13g2_hand_formula_takes_the_pair_and_its_division`` holds the SG13G2 formula against 0.1213 mA/V^2 a square at 31.6 mV for the thick-oxide pair, and the SG13G2 gm bench lies 0.25 to 0.68 % from it. The SG13G2 replica equals the input device, so the one fit serves both.
   * - DR-18
     - The shift of the halved cascode, stated as (sqrt(2) - 1) sqrt(b1/b3)(VG - Vt1), overstates what the knee fit gives.
     - medium
     - The shift is the rise of VGS3 at twice M3's density, from the fits, against the design's reserve.
     - In part. The window bench prints it as ``halved_cascode_shift_mv``, and ``test_halved_cascode_shift_hand_case`` holds it against the closed form of a square law. The ``m3_halved`` entries of both kits state it in ``signoff/pending`` or on the page Hand model of the VB window. The fits give 28.1 mV on SKY130, where DR-18 expected about 15 mV, because the halved 4 um cascode is read with the fits of the 8 um device. That reading of a width the fits lack stays open in ``signoff/pending``.
   * - DR-19
     - With the knee fit, sqrt(b1/b3) stays near 1 whatever the sizes, so the agreement study can hardly see an inverted square-root ratio.
     - low
     - Only the hand model's unit test catches it, on a case with b1/b3 of 4 or more.
     - The ``sqrt_ratio_inverted`` fault against ``test_lower_edge_hand_case_unequal_betas``, whose case has b1/b3 = 4.
   * - DR-20
     - The VB sweep ended 0.5 V beyond the far rail, before the SG13G2 upper edge at ss, -40 C, code 63.
     - low
     - The sweep runs to 0.8 V beyond the far rail.
     - The agreement study on SG13G2 places that edge at 1.754 V from the rail. ``test_read_sweep_takes_voltages_from_the_rail`` reads a sweep of that length.

Findings of the later reviews
-----------------------------

The plan's later rounds added the loop probe's traps, the conductance at the transconductor's ports and the spread of gm. The rows below are those that the loop, section, thd, drift and gmfix benches cover so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-21
     - A draw of 40 samples put sigma(gm)/gm at 3.25 % on SKY130 and 6.86 % on SG13G2 at the trimmed code, with part of the amplifiers' offset common to both sides, and one SG13G2 sample's tuning ratio at 9.87.
     - high
     - Find and remove the common offset, predict the terms one by one, size for 2 % at the trimmed code, and hold the tuning ratio in every sample with the binding row ``tuning_ratio_mismatch``.
     - In part. The gmfix bench measures ``gm_sigma`` and ``tuning_ratio_mismatch`` on both kits, and ``cbt_gm`` is resized (page ``cbt_gm``, section Spread of gm). SKY130 reaches 1.62 % in the sign-off's samples and SG13G2 3.50 %, held up by its amplifiers' offsets. Studies of 200 samples find no random offset common to both amplifiers on either kit. The systematic offset that both share, -0.23 to -1.16 mV on SKY130, is not removed, and ``signoff/pending`` keeps this row open.
   * - DR-22
     - The SG13G2 pair and replica were 0.15 um wide, where the kit's mismatch far exceeds constants fitted at other widths, so the prediction was 4 to 7 times too small.
     - high
     - Fit the mismatch constants at each device's own width, and make the pair's slope and the replica terms of their own.
     - In part. ``caybiastune fit KIT --geometries`` fits every stack of the prediction as drawn, with its own command and commit in ``fits/KIT.json``. The pair and replica are terms of the prediction, which lies within its bands on both kits (``test_prediction_against_the_samples``). The optimiser's free keys for the SG13G2 pair's width, with the gate current held by a row, are not built yet.
   * - DR-23
     - ngspice's ``reset`` returns a session to the deck's temperature without a message, so a drift bench that resets between temperatures reads 0 %.
     - high
     - Set the temperature again after every reset and read it back, or use no reset.
     - In part, the drift bench. It sets -40, 27 and 85 C with ``option temp`` in one session with no reset, reads the temperature back from a behavioural source on ``temper`` and fails a sweep that reports another. ``test_drift_against_the_gm_bench`` holds its gm at code 63, tt, -40 and 85 C against the gm bench's deck run at those temperatures, within 0.2 % on both kits, and against a change of more than 2 % from 27 C. ``test_sweep_at_the_wrong_temperature_fails`` reads a sweep that ran at 27 C where 85 C was set. The optimiser's sessions, which reset, are not built yet.
   * - DR-25
     - Holding each predicted term within 25 % of a sigma from 40 samples fails on sampling noise alone in a quarter of draws for ten terms, and the common offset, a difference of variances, can't be held from 40 samples at all.
     - medium
     - Bands from the sampling distribution at 40 samples, the correlation of the two offsets in place of the common term, and the common term from a study of more samples.
     - ``test_prediction_against_the_samples`` holds the sigmas of XA - XR, XB - XR, XR and gm within 0.65 to 1.39 times their prediction and the correlation within 0.494 of zero, at codes 0, trimmed and 63 on both kits. ``test_band_is_the_chi_distribution_at_40_samples`` derives the band from the chi distribution, and ``test_band_edges`` and ``test_correlation_bound_at_40_samples`` check either side of each edge. The study of 200 samples is on the page ``cbt_gm``.
   * - DR-26
     - Moving 2 nS up the code range with a larger N raises VDS1 at the trimmed code but not at code 0, so it does not help the per-sample ratio.
     - medium
     - Predict the spread at code 0 against the per-sample ratio, at most about 15 %, and raise it by a lower beta of the replica, a larger N0 or smaller offsets.
     - In part. The prediction gives the spread at code 0, 6.7 % on SKY130 and 14.6 % on SG13G2, against 6.1 % and 13.4 % measured. The resize lowered the SG13G2 replica's beta and shrank the offsets, and kept N, since N = 12 on SKY130 slowed the section's start (page ``cbt_gm``). The optimiser's first stage is not built yet.
   * - DR-27
     - With the second core in place, the section's common-mode plant is unstable on its own, so a margin read from the phase at low frequency misses that the loop fails when its gain falls, and a wrong operating point gives AC numbers without an error.
     - high
     - The loop bench unwraps the phase from -180 degrees where T(0) < 0, prints |T(0)| beside the margin, and checks every operating point before an AC run.
     - The loop bench on both kits at nine corner points and three codes (page cbt_core). ``test_unstable_plant_counts_its_pole`` holds the margin of a plant with a right-half-plane pole against its closed form, and ``test_wrong_operating_point_voids_the_run`` checks a replica drain of 2.5 mV and outputs at a rail. ``test_section_has_an_unstable_common_mode_plant`` finds T(0) at -180 degrees in the section on both kits.
   * - DR-31
     - Halves paired by device names can't be written from an extracted netlist, whose coupling capacitors join a and b nets.
     - medium
     - Halves paired by net names, each a-b coupling capacitor folded by the half's mode.
     - In part. ``caybiastune/halves.py`` pairs by nets and structure, and takes names only to choose among mirrors that no net tells apart, such as the segments of parallel stacks. It folds a capacitor across the plane, opened in the common-mode half and to AC ground in the differential half (``tests/test_halves.py``). No extracted core exists yet to run it on.
   * - DR-33
     - The section's DC gain at the trimmed code is 0.929 to 0.937 on SKY130 and 0.48 to 0.98 on SG13G2 while every other row is met.
     - high
     - Binding row ``section_gain`` of at least 0.95, longer sinks on SKY130, an SG13G2 input without gate conduction.
     - The section bench on both kits at nine corner points, on the schematic. SKY130 meets the row with sinks of three segments, and SG13G2 with its thick-oxide input pair at a VCM of 0.95 V (page cbt_gm).
   * - DR-34
     - A thick-oxide NMOS pair on SG13G2 has a VCM window of about 0.90 to 0.95 V, bounded by the pair's triode criterion at ss, -40 C and code 63 and by the division output's compliance at ff, 85 C and code 63.
     - high
     - The window set from fits at the candidate VCM and both criteria, the CMFB inputs given a larger VGS, and the smaller reserve written down.
     - ``caybiastune headroom`` finds the window at 0.912 to 1.01 V, with the criterion taken at the lowest gate at 0.4 Vpp. VCM is 0.95 V, the CMFB inputs are three segments of 0.5/20 um, and the pair keeps 48 mV of triode reserve (page cbt_gm). Every SG13G2 row was run again on the schematic (page cbt_core).
   * - DR-35
     - A PMOS input on SG13G2 is a mirrored cell with a PMOS-input CMFB, and a thin-oxide PMOS still draws 69 to 111 pS of gate conductance at ff and 85 C.
     - high
     - The plan lists it with its own headroom table, and the row decides.
     - Not built. The thick-oxide NMOS pair of DR-34 was chosen, and the page cbt_gm gives the reason.
   * - DR-36
     - The section's figure moves with the bench's step.
     - medium
     - ``dc_gain`` from plus and minus 10 mV, the 200 mV chord as a second figure.
     - The section bench prints both. The thd bench prints the passband gain at fc/15 and 0.1 Vpp beside the gain below the corner, and the stretch row ``thd_passband`` holds them within 4 %. They lie at most 0.34 % apart on SKY130 and 0.08 % on SG13G2 (page cbt_core).
   * - DR-37
     - The CMFB lets the output common mode fall by 55 to 80 mV at 0.4 Vpp, so a triode check at VCM passes designs that leave triode at the peaks.
     - medium
     - The criterion taken at the lowest gate that the section reaches at its largest swing.
     - ``caybiastune headroom`` sweeps the section to plus and minus 200 mV and fits the pair in triode at its lowest gate. On SG13G2 the common mode falls by at most 57 mV at code 63 with the long CMFB inputs (page cbt_gm). The CMFB's sense is not linear yet. The thd bench shows what that costs. At 0.4 Vpp the SG13G2 section's common mode falls 29 to 31 mV on average and its gain rises by up to 5.3 %, so ``thd_range`` is missed at 0.305 to 0.366 Vpp, which ``signoff/pending`` states under this row (page cbt_core).
   * - DR-38
     - G was used in senses a factor of 2 apart.
     - low
     - G defined once, like gm, as the differential current per volt of differential voltage.
     - ``caybiastune ports`` takes G so, and ``test_section_gain_against_the_ports`` holds the section bench against gm / (gm + G) within 0.01 at tt and 27 C on both kits.

