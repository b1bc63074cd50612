cbt_core, core block
====================

``cbt_core`` is the block that is signed off whole. It holds the bias cell ``cbt_bias`` and the transconductor ``cbt_gm``, and nothing but kit devices. A 6-bit code sets the tuning current I_T, I_T sets the drain-source voltage of the triode input pair, and so the transconductance. At the code nearest 2 nS the block serves as the transconductor of a 10 Hz Gm-C corner with 31.8 pF.

Circuit
-------

The netlist holds one instance of each cell, joined at the nets IT and VB. The templates are ``templates/<kit>/cbt_core.spice.j2``, which extend the shared body ``templates/cells/cbt_core.spice.j2``. Both kits have the block as a schematic. Its layout is not drawn yet on SKY130, and the SG13G2 layouts come in the next release.

.. list-table:: Instances
   :header-rows: 1

   * - instance
     - cell
     - nets
   * - Xbias
     - ``cbt_bias``
     - IREF, D0 to D5, IT as IOUT, VB, VDD, VSS
   * - Xgm
     - ``cbt_gm``
     - IT, VB, INP, INN, VCM, OUTP, OUTN, VDD, VSS

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IREF
     - input
     - reference current, sourced into the pin by the bench (10 nA)
   * - D0 to D5
     - input
     - tuning code, static CMOS levels, D5 the most significant bit
   * - INP, INN
     - input
     - differential input, common mode at VCM
   * - VCM
     - input
     - input and output common-mode reference, 0.9 V on SKY130 and 0.95 V on SG13G2, draws no DC current
   * - OUTP, OUTN
     - output
     - differential output current, common mode held near VCM by the CMFB
   * - VDD, VSS
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2

Normal operation
----------------

Supply VDD, source 10 nA into IREF, and hold VCM at 0.9 V on SKY130 or 0.95 V on SG13G2. Set the code on D0 to D5. gm rises with the code, from about 0.42 nS at code 0 to about 7.4 nS at code 63 at tt and 27 C on SKY130. On IT the mirror output sits at about 0.39 V at code 0 and 0.63 V at code 63, which is the voltage that the mirror and match benches hold the mirror's output at. The trim bench gives the code nearest 2 nS at each corner, code 17 at tt and 27 C.

On SG13G2 gm runs from about 0.40 nS at code 0 to about 6.0 nS at code 63 at tt and 27 C, the trimmed code is 19 there, and IT sits at about 0.41 V at code 0 and 0.57 V at code 63. The SG13G2 input pair is thick-oxide, so that INP, INN and VCM draw no gate current, and VCM sits at 0.95 V, where that pair stays in triode (page ``cbt_gm``).

On SKY130 the output common mode rests 16 to 28 mV from VCM at codes 0 and 63 with the sinks of three segments, as the start-up bench finds (section Results). That is the systematic error of the CMFB, whose sinks at VCM do not quite equal the current that the division mirrors source. On SG13G2, whose CMFB has four tail units, the section's outputs rest from 2.8 mV below to 8.3 mV above VCM at codes 0 and 63 (page ``cbt_gm``). No row holds the common mode.

Benches
-------

Each bench is an ngspice deck in ``benches/<kit>/``, rendered from ``templates/benches/`` by ``caybiastune netlist KIT``, with a post script ``python3 -m caybiastune.figures BENCH`` where it reduces a loop. Every deck prints its progress. The sign-off runs them with ``abstol = 1e-16`` and ``reltol = 1e-5`` (DR-6). On SG13G2 it adds three options for convergence. ``rshunt = 1e13`` puts 1e13 ohm from every node to ground, at most 0.12 pA at 1.2 V. Without it the operating point fails every gmin and source step at some codes at -40 C, and ngspice's fallback settles in a state that breaks KCL at the supply. ``method = gear`` and ``trtol = 1`` keep the power-up ramp from stalling with a time step of 6e-17 s at -40 C. The power-up bench runs its transient at ``abstol = 1e-15`` and its operating points at ``1e-16``. At 1e-16 the SG13G2 run at ss, -40 C and code 63 cut its step to about 1e-13 s after the corner of the ramp and crept on for six minutes, while no node moved by more than a picovolt and the run still ended at the operating point. The stall came from the step control, which at that tolerance chases the numerical noise of the devices' inner nodes, and not from the block. It is chaotic, so a change of the ramp's shape only moved it to SKY130 ss and 27 C, where it took 392 s. With 1e-15 in the transient every point of both kits takes 8 to 36 s, and the bench's figures at each point move by less than 0.0002 mV and 0.001 % from those at 1e-16. The codes are set on D0 to D5 by ``alter`` on their sources, except in the trim bench, which sweeps them.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``gm``
     - joins OUTP and OUTN through a 0 V source that reads the differential output current, steps Vid to -50, 0 and +50 mV about VCM at codes 0 and 63, and reads the drain current of M1A and the drains of M1A and M1B
     - ``gm_code0_ns``, ``gm_code63_ns``, the core transconductance before division ``core_gm_code0_ns`` and ``core_gm_code63_ns``, ``vds1_code0_mv``, ``vds1_code63_mv``, ``hand_code0_ns``, ``hand_code63_ns``, ``hand_error_pct``, ``gm_ns``, the gm at code 0, and from the deck ``input_gate_code0_pa`` and ``input_gate_code63_pa``, the current into INP at Vid = 0
   * - ``tune``
     - the same deck as ``gm``, reduced to the ratio
     - ``gm_ratio``, gm at code 63 over gm at code 0
   * - ``trim``
     - one nested DC sweep of Vid = +-50 mV inside all 64 codes, with behavioural sources that turn the swept code into D0 to D5
     - ``trim_code``, the code nearest 2 nS, ``trim_gm_ns`` and ``gm_error_pct`` at it, after a line for every code
   * - ``supply``
     - an operating point at code 63, inputs at VCM and outputs free
     - ``idd_top_ua``, the current of the supply source, which IREF draws from too
   * - ``startup``
     - two cores as the first-order section of DR-5, with 31.8 pF across the shared outputs XP and XN, started from VDD and from VSS at codes 0 and 63
     - ``return_mv``, the largest distance of the output common mode at the end of a start from the section's own operating point, and ``cm_offset_mv``, its largest distance from VCM
   * - ``powerup``
     - VDD, IREF, VCM and the code levels ramped from zero at codes 0 and 63, every branch compared with the operating point at the end of 20 ms
     - ``node_error_mv``, ``current_error_pct``, ``operating_error_pct``
   * - ``section``
     - a command, ``python -m caybiastune.section KIT``, that joins two cores as the first-order section of the start-up bench at the code trimmed at the run's process corner and 27 C, and sweeps the first core's differential input from VCM to plus and minus 200 mV
     - ``dc_gain`` from the points at plus and minus 10 mV, ``chord_gain`` over plus and minus 200 mV (DR-36), ``code`` and ``common_v``, the outputs' level at zero input
   * - ``thd``
     - a command, ``python -m caybiastune.thd KIT``, that builds the section of the ``section`` bench at the same code, finds its corner fc from an AC run, and then drives a differential tone at fc/15 at rising amplitudes, two to an ngspice run, until THD reaches 1 %
     - ``vin_pp_1pct``, ``fc_hz``, ``dc_gain`` below the corner, ``passband_gain`` and ``passband_error_pct`` at the first amplitude, ``offset_mv`` and the second core's gate currents ``gate_current_inp_pa`` and ``gate_current_inn_pa`` at zero input, ``code``, and for each amplitude ``thd_pct_``, ``gain_``, ``common_swing_mv_`` and ``common_shift_mv_`` with the amplitude in mVpp, such as ``thd_pct_400mvpp``
   * - ``drift``
     - a command, ``python -m caybiastune.drift KIT``, that runs the gm bench's circuit at the code trimmed at the run's process corner and 27 C, at -40, 27 and 85 C in one ngspice session
     - ``gm_drift_pct``, the larger deviation of gm from 27 C, ``gm_drift_temp``, where it lies, ``gm_minus40c_ns``, ``gm_27c_ns``, ``gm_85c_ns``, ``change_minus40c_pct``, ``change_85c_pct`` and ``code``
   * - ``gmfix``
     - a command, ``python -m caybiastune.gmfix KIT``, that runs the gm bench's circuit at codes 0, ``[trim] code`` and 63 in each of 40 mismatch samples at tt, one ngspice run a code started from the nominal node voltages in ``build/guesses/`` (page ``cbt_gm``, section Spread of gm)
     - ``gm_ns`` at the trimmed code, ``gm_ratio``, and for each code ``gm_code<N>_ns``, VDS1 at XA, XB and XR, and on the schematic I_T
   * - ``loop``
     - a command, ``python -m caybiastune.loop KIT``, that writes the common-mode and differential halves of the netlist under test and probes every loop in them at codes 0, trimmed and 63 with each load of R2-2
     - ``pm_cm_deg`` and ``pm_dm_deg``, the least margins, each with ``_crossover_hz``, ``_gain_margin_db``, ``_dc_gain_db``, ``_dc_phase_deg``, ``_code`` and ``_load`` (0 unloaded, 1 across, 2 grounded, 3 section)

The gm post script holds each code's gm against the hand formula gm = beta1 VDS1 / (2 N). VDS1 is the mean of the drains of M1A and M1B at Vid = 0 in the same run. beta1 comes from the triode fit of the pair in ``fits/<kit>.json`` at the run's corner and temperature, read at that VDS1, and N and the pair's size from ``design/<kit>.toml``. ``hand_error_pct`` is the larger distance of the two codes, and the project's stretch row ``gm_hand`` bars it at 8 %. A gm that is half or twice the formula's reads 50 or 100 %, and a division ratio of 7 or 9 in the netlist under test reads about 14 or 11 % beyond the bench's own distance. ``tests/test_core_figures.py`` holds the formula against a closed form of the fit at code 63 and checks those cases.

The start-up bench checks R2-1 of the design review. The input pair's sources sit on VSS, so a raised input common mode raises the current that the second core sources into the shared outputs. Switches hold both outputs at a rail until 0.1 ms and then let go, and the run goes on until 10 ms. The operating point starts from a guess of VCM on both outputs, since ngspice otherwise settled the SG13G2 section at code 63 and ss and -40 C with both outputs at VSS, a state that both transients left for VCM. A start that did not begin within 50 mV of its rail fails the post script. The project's stretch row ``startup_return`` bars ``return_mv`` at 1 mV. The CMFB is sized for the case. At the operating point one sixth of each CMFB tail flows in the output-side unit, so when the outputs rise the sinks reach six times their operating current, against about 4.6 times the operating current that the second core's input pair can source with its gates at VDD at ss and -40 C on SKY130.

The power-up bench replaces the bias cell's power-up bench on both kits, and the page ``cbt_bias`` describes its figures. It adds the branches of the transconductor, and its output current is the tuning current in the replica's cascode MCR, read as a device current, which ngspice names only in the schematic.

.. list-table:: Branches of the transconductor in the power-up bench
   :header-rows: 1

   * - name
     - node
     - branch
   * - ``replica_top``, ``replica_drain``
     - IT, XR
     - the mirror's output into MCR and M1R
   * - ``drain_a``, ``drain_b``
     - XA, XB
     - the input devices under their regulated cascodes
   * - ``cascode_gate_a``, ``cascode_gate_b``
     - GA, GB
     - the outputs of the VDS-copy amplifiers
   * - ``amplifier_tail_a``, ``amplifier_tail_b``
     - SA, SB
     - the amplifiers' tails on VB
   * - ``amplifier_load_a``, ``amplifier_load_b``
     - LA, LB
     - the amplifiers' load diodes
   * - ``division_gate_a``, ``division_gate_b``, ``division_vb``
     - DA, DB, VBD
     - the division mirrors and their shared VB diode
   * - ``bias_line``
     - VN
     - the NMOS bias line
   * - ``cmfb_tail_p``, ``cmfb_tail_n``
     - CP, CN
     - the tails of the CMFB's two pairs
   * - ``cmfb_fold``, ``sink_gate``, ``outp``, ``outn``
     - FO, CM, OUTP, OUTN
     - the CMFB, the sinks and the outputs

THD and drift benches
---------------------

The thd bench follows section 4.4.2 (Linearity, figure 4.18) of the Gm-C low-pass filter thesis. It joins two cores as the section of the start-up and section benches, at the code trimmed at the run's process corner and 27 C, with 31.8 pF across the outputs. The first core's inputs take the tone about VCM, and the second core's inputs sit on the shared outputs through two 0 V sources, which read its gate currents. The operating point must pass the loop bench's check against the lone replica and VCM before anything else runs.

An AC run from 10 mHz to 100 Hz gives the gain below the corner and fc, where the gain has fallen to 1 / sqrt(2) of it. The tone then runs at fc/15. Each transient waits five time constants, 1 / (2 pi fc) each, and keeps the last whole period at a step of T/500 or finer. The bench resamples the differential output on 4,096 even points and takes harmonics 1 to 10 by a discrete Fourier sum at their own frequencies. THD is the root sum of harmonics 2 to 10 over the fundamental. The amplitudes run from 0.1 to 1.0 Vpp in steps of 0.1 Vpp and then to 1.2 Vpp, run two to an ngspice session, and the bench stops after the session in which THD reaches 1 %. ``vin_pp_1pct`` is interpolated linearly between the two amplitudes that bracket 1 %. If THD is already at 1 % at 0.1 Vpp, or still under it at 1.2 Vpp, the bench fails and prints no figure.

The passband gain is the fundamental of the output over that of the input at the first amplitude. The project's stretch row ``thd_passband`` holds it within 4 % of the gain below the corner, and ``section_corner`` holds fc between 9 and 11 Hz (DR-5). Both gate nothing.

The drift bench takes gm as the gm bench does, with the outputs joined through Vjoin and Vid at -50, 0 and +50 mV, at the code trimmed at the run's process corner and 27 C. It sets each temperature with ``option temp`` in one session and never resets, since a reset returns ngspice to the deck's temperature without a message (DR-23). A behavioural source in the bench puts ngspice's ``temper`` on a net, and a sweep that reports another temperature than the one set fails the bench.

``tests/test_thd.py`` holds the THD reduction against a synthetic tone with a 1 % third and a 0.5 % second harmonic on an uneven time grid, over one and two whole periods and over 1.3 and 2.02 periods, and checks that the 1.3 periods read whole would give another THD. It also checks that the tenth harmonic counts and the eleventh does not, amplitudes just either side of 1 %, a curve that dips under 1 % again, listed in both orders, and short, garbled and flat records. ``tests/test_drift.py`` checks the larger deviation in both directions, deviations just past 15 % and a sweep at the wrong temperature. ``tests/test_thd_bench.py`` holds fc against gm / (2 pi A0 (C + Cp)), with gm from the gm bench's deck at the trimmed code, A0 the gain below the corner and Cp the outputs' own capacitance from a second run with C doubled, within 1.5 % at tt and 27 C. It also holds the drift bench's gm at code 63 at -40 and 85 C against the gm bench's deck run at those temperatures, within 0.2 %.

Loop bench
----------

The loop bench measures the rows ``stability_cm`` and ``stability_dm``. It follows Appendix A of the Gm-C low-pass filter thesis ("Stability of a symmetric linear network"): a symmetric network is stable when its symmetric and its antisymmetric solutions are, so you can study each loop in the common-mode and in the differential half on its own.

The bench reads the netlist under test from the sign-off and builds four circuits at each code. Three hold one core with its inputs at VCM, its outputs unloaded, with 31.8 pF across them, or with 63.6 pF from each to ground. The fourth is the two-core section of the start-up bench, the second core in unity feedback and 31.8 pF across the shared outputs XP and XN. Each circuit runs at codes 0, 63 and the trimmed code, which ``[trim] code`` of ``design/<kit>.toml`` gives (17 on SKY130, 19 on SG13G2). ``test_trim_key_against_the_trim_bench`` runs the trim bench at tt and 27 C and fails when the key no longer matches it.

``caybiastune/halves.py`` writes the halves. It flattens the circuit, then pairs the a and b elements by walking out from the outputs, so that an element on a known side net must have one kind of mirror among the elements of its sizes, and that mirror names the mirrors of its other nets. The walk uses net names and the netlist's structure only, not device names. Nets that the walk does not reach lie on the symmetry plane. An element without a mirror stops the bench with its name.

.. list-table:: How each half treats the circuit
   :header-rows: 1

   * - part
     - common-mode half
     - differential half
   * - a side element
     - kept twice
     - kept twice
   * - its net on side b (the second core's crossed inputs)
     - joined to the mirror net on side a
     - a mirror that follows the a net at DC and inverts it in AC, with the current returned the same way
   * - branch across the plane (the 31.8 pF)
     - opened
     - twice its capacitance to ground, twice
   * - plane element
     - kept whole
     - kept whole, each plane net held at AC ground by 1 F

Each half is written at twice its scale, with the plane whole and every side element twice. Its operating point is the full circuit's and its loop gains are the half's. The plan was to halve the plane's devices, in width where a count of units is odd. Half the width of a 0.5 um SKY130 device has no model bin, and two trials on SG13G2 at ss, -40 C and code 63 failed. Odd counts halved in width where the kit allowed it, and in W/L by twice the segments elsewhere, put the replica's drain at 142 mV against 77 mV. Every odd count halved in W/L left the CMFB margin of the section's common-mode half at 28.5 degrees against 48.9 degrees in the full circuit, since a device twice as long carries four times the gate capacitance of a true half. Neither was kept. The differential mirror is written only at gates. An element that crosses the plane through its channel stops the bench, because a trial with the mirror on the second core's cascode source gave a margin far from the full circuit's.

The probe is a Tian probe. A 0 V source moves the loads of the loop to the far side of the break, and a current source injects into the near side. One AC run drives the voltage source and one the current source, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(near) / v(far) and Ti = (1 - i) / i for the current i that enters the far side. The probe goes only where the moved terminals are gates, and a break whose far side would hold a drain or a source is refused with the net's name.

.. list-table:: Loops of each half
   :header-rows: 1

   * - loop
     - break
     - halves
   * - ``x1.cascode``, ``x2.cascode``
     - the gates on GA of each core, the cascode MCA and the compensation capacitor
     - both
   * - ``cmfb``
     - the gates on the outputs whose drain is the CMFB's fold FO, in the section those of both cores
     - common mode only, since FO lies on the plane

The sweep runs from 10 mHz to 100 MHz at 10 points a decade. The margin is 180 degrees plus the phase at the 0 dB crossing, with the phase unwrapped from DC. It starts at 0 degrees for T(0) > 0 and at -180 degrees for T(0) < 0. With the second core in place the section's common-mode plant is unstable on its own (R2-1), T(0) lies at -180 degrees, and the margin at crossover counts the right-half-plane pole. That loop fails when its gain falls, so the bench's log gives the low-frequency gain margin, |T(0)|, beside it, and the figure ``pm_cm_dc_gain_db`` carries it. A loop that never crosses 0 dB gives no margin and is logged as such. A loop that crosses more than once gives the least margin of its crossings, and a loop still above 0 dB at 100 MHz stops the bench.

Before any AC run the bench checks every operating point. Each core's replica drain XR must lie within 3 % of a lone replica's, the bias cell and the replica stack alone, and the output common mode within 50 mV of VCM. The start-up bench's section ends 17 to 32 mV from VCM on both kits, and a section in the wrong state sits hundreds of millivolts away. The section's operating point starts from the single core's at every node, and each half's from the operating point of its own full circuit. In the SG13G2 section's common-mode half at ss, -40 C and code 63, that cut the Newton iterations of each AC run's operating point from 52 to 11. A point that fails the check stops the bench, so a wrong operating point never gives a margin.

``tests/test_loop_bench.py`` holds the margins of the halves against the same probe in the full circuit, two probes driven in phase for the common mode and against each other for the differential mode, at tt, 27 C and the trimmed code, every loop and load. ``tests/test_loop.py`` holds the probe against a two-pole loop in ngspice whose margin comes in closed form, and the margin reader against closed forms, a margin just either side of 45 degrees and an unstable plant.

The mirror's output voltage
---------------------------

In the core, the mirror's output IOUT feeds IT, the top of the replica's stack. The mirror and match benches of ``cbt_mirror`` therefore hold IOUT at the voltage that the core gives it at each code, in place of VDD/2. Each bench holds a copy of the replica stack, MCR over the segments of M1R with the gate on VCM, five on SKY130 and two on SG13G2, rendered from ``design/<kit>.toml`` with the kit's devices for each role. The mirror bench feeds it the code's tuning current I_u (N0 + code), takes an operating point, and sweeps the headroom up to VDD less the top of the stack, rounded to 1 mV. The match bench holds IOUT at the top of the stack through a voltage-controlled source. ``test_operating_headroom_against_the_core`` in ``tests/test_mirror_bench.py`` simulates ``cbt_core`` itself at codes 0 and 63, tt and 27 C, and finds IT within 0.5 mV of the bench's headroom at code 0 and within 2.7 mV at code 63, where the core's DAC gives about 2 % more than I_u (N0 + code). The headroom is 1.41 V at code 0 and 1.18 V at code 63 there.

Results
-------

The figures below come from ``taskset -c 0,1 signoff run signoff/cbt_sky130.toml -j 2`` at commit 71440d4, on the schematic of ``cbt_core``. The whole sign-off took 7 min 53 s on 2 cores.

.. list-table:: SKY130, binding rows of cbt_core on the schematic
   :header-rows: 1

   * - corner
     - temperature
     - gm_ratio (at least 10)
     - idd_top_ua (at most 1)
     - gm_error_pct at 27 C (at most 4), code
   * - tt
     - -40 C
     - 17.21
     - 0.454
     -
   * - tt
     - 27 C
     - 17.49
     - 0.451
     - 0.91, code 17
   * - tt
     - 85 C
     - 17.71
     - 0.444
     -
   * - ss
     - -40 C
     - 18.28
     - 0.442
     -
   * - ss
     - 27 C
     - 18.64
     - 0.440
     - 2.47, code 16
   * - ss
     - 85 C
     - 18.95
     - 0.433
     -
   * - ff
     - -40 C
     - 16.58
     - 0.466
     -
   * - ff
     - 27 C
     - 16.81
     - 0.463
     - 0.44, code 18
   * - ff
     - 85 C
     - 16.98
     - 0.455
     -

Every row is met on the schematic at every corner point. The rows stay on ``signoff/pending`` until the layout of ``cbt_core`` is drawn and extracted, because the specification holds them after extraction. The ratio lies above the nominal 13.6 of the DAC because VDS1 grows faster than I_T in triode, as the architecture's simulation of the topology found (15.6 to 18.0).

.. list-table:: SKY130, gm bench against the hand formula
   :header-rows: 1

   * - corner
     - temperature
     - gm, code 0 (nS)
     - VDS1, code 0 (mV)
     - gm, code 63 (nS)
     - VDS1, code 63 (mV)
     - hand_error_pct
   * - tt
     - -40 C
     - 0.502
     - 5.17
     - 8.64
     - 85.8
     - 4.20
   * - tt
     - 27 C
     - 0.420
     - 6.35
     - 7.35
     - 106.1
     - 4.10
   * - tt
     - 85 C
     - 0.374
     - 7.36
     - 6.62
     - 123.6
     - 3.88
   * - ss
     - -40 C
     - 0.532
     - 6.11
     - 9.73
     - 109.1
     - 3.56
   * - ss
     - 27 C
     - 0.446
     - 7.39
     - 8.32
     - 132.7
     - 3.51
   * - ss
     - 85 C
     - 0.398
     - 8.50
     - 7.54
     - 153.5
     - 3.32
   * - ff
     - -40 C
     - 0.474
     - 4.42
     - 7.86
     - 70.1
     - 4.90
   * - ff
     - 27 C
     - 0.397
     - 5.51
     - 6.68
     - 88.0
     - 4.75
   * - ff
     - 85 C
     - 0.352
     - 6.44
     - 5.98
     - 103.3
     - 4.50

The larger distance lies at code 0 at every corner point, where the bench reads below the formula because the finite gain of the VDS-copy amplifiers lets VDS1 fall as the input rises (page ``cbt_gm``). At code 63 bench and formula agree within 0.5 % at tt and 27 C. The core transconductance before division is 8.00 times gm at both codes, as N = 8 gives. VDS1 at code 63 reaches 154 mV at ss and 85 C, above the architecture's estimate of 90 mV. The input pair then still has VCM - Vt - Vid/2 of about 0.26 V at 0.4 Vpp, against the 154 mV it must exceed.

The start-up bench returned the section from both rails at codes 0 and 63 at every corner point. ``return_mv`` was at most 0.0019 mV, and the common mode ended 17.4 to 28.8 mV from VCM, which is the CMFB's own resting error. With the output sinks of three segments and three compensation capacitors on each output (page ``cbt_gm``), the CI run of commit 8425aca gives ``return_mv`` of 0.046 to 0.774 mV, the most at ff and 85 C, where the section is still settling at the end of the 10 ms run, and the common mode ends 16.3 to 27.7 mV from VCM. The power-up bench gives ``node_error_mv`` of at most 0.011 mV, ``current_error_pct`` of at most 0.0016 % and ``operating_error_pct`` of 1.30 to 2.70 %, all at code 0.

On SG13G2 the figures below come from ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2`` at commit 8eb3c0e, on the schematic of ``cbt_core`` with the thick-oxide input pair at a VCM of 0.95 V (page ``cbt_gm``). The whole sign-off took 18 min 15 s on 2 cores.

.. list-table:: SG13G2, binding rows of cbt_core on the schematic
   :header-rows: 1

   * - corner
     - temperature
     - gm_ratio (at least 10)
     - idd_top_ua (at most 1)
     - gm_error_pct at 27 C (at most 4), code
   * - tt
     - -40 C
     - 14.93
     - 0.321
     - -
   * - tt
     - 27 C
     - 14.78
     - 0.316
     - 0.58, code 19
   * - tt
     - 85 C
     - 14.71
     - 0.314
     - -
   * - ss
     - -40 C
     - 15.76
     - 0.318
     - -
   * - ss
     - 27 C
     - 15.30
     - 0.314
     - 2.05, code 17
   * - ss
     - 85 C
     - 15.09
     - 0.312
     - -
   * - ff
     - -40 C
     - 14.49
     - 0.323
     - -
   * - ff
     - 27 C
     - 14.43
     - 0.318
     - 0.26, code 22
   * - ff
     - 85 C
     - 14.39
     - 0.317
     - -

Every row is met on the schematic at every corner point, and each stays on ``signoff/pending`` until the SG13G2 layout of the next release. The ratio of 14.39 to 15.76 lies above the DAC's 13.6 at every corner point, because VDS1 grows faster than I_T in triode. The trim error of 2.05 % at ss is that of code 17, the nearest code, since one step there moves gm by about 1 / (N0 + 17), 4.5 %.

.. list-table:: SG13G2, gm bench against the hand formula
   :header-rows: 1

   * - corner
     - temperature
     - gm, code 0 (nS)
     - VDS1, code 0 (mV)
     - gm, code 63 (nS)
     - VDS1, code 63 (mV)
     - hand_error_pct
     - INP current, code 0 (pA)
   * - tt
     - -40 C
     - 0.510
     - 3.54
     - 7.61
     - 55.8
     - 0.29
     - 0.28
   * - tt
     - 27 C
     - 0.405
     - 3.51
     - 5.98
     - 53.4
     - 0.38
     - 0.28
   * - tt
     - 85 C
     - 0.333
     - 3.63
     - 4.90
     - 54.2
     - 0.54
     - 0.28
   * - ss
     - -40 C
     - 0.576
     - 4.55
     - 9.08
     - 78.7
     - 0.25
     - 0.28
   * - ss
     - 27 C
     - 0.451
     - 4.30
     - 6.90
     - 69.0
     - 0.33
     - 0.28
   * - ss
     - 85 C
     - 0.367
     - 4.30
     - 5.53
     - 66.7
     - 0.46
     - 0.28
   * - ff
     - -40 C
     - 0.453
     - 2.78
     - 6.57
     - 41.6
     - 0.34
     - 0.28
   * - ff
     - 27 C
     - 0.364
     - 2.88
     - 5.26
     - 42.3
     - 0.44
     - 0.28
   * - ff
     - 85 C
     - 0.305
     - 3.07
     - 4.38
     - 44.5
     - 0.68
     - 0.28

The core transconductance before division is 8.00 times gm at code 63, as N = 8 gives. The bench lies 0.25 to 0.68 % from the formula at every corner point, the most at code 0 at ff and 85 C. VDS1 at code 63 reaches 79 mV at ss and -40 C. The current into INP, 0.28 pA at both codes, is the size of the simulator's shunts of 1e13 ohm from the input's nodes to ground, 0.095 pA each at 0.95 V, so the bench sees no gate current in the thick-oxide pair.

The start-up bench returned the SG13G2 section from both rails at codes 0 and 63 at every corner point. ``return_mv`` is at most 0.65 mV, at ff and 27 C and code 0, and the common mode ends 2.3 to 8.3 mV from VCM. A start from VSS at code 0 is the slowest, because the second core's VDS-copy amplifiers must slew their compensation capacitors back (page ``cbt_gm``). The power-up bench gives ``node_error_mv`` of at most 0.0043 mV, ``current_error_pct`` of at most 0.0012 % and ``operating_error_pct`` of 0.089 to 0.84 %. The mirror's rows in the same run give a copy error of at most 0.186 %, a compliance of at most 0.117 V, a window margin of at least 65.4 mV and a worst mismatch sample of 1.713 % at -40 C (page ``cbt_mirror``), and the faults ``m3_halved`` and ``small_mirror_units`` are caught.

Loop and section results
------------------------

The SKY130 table below comes from the loop and section benches of ``bash .ci/run`` on a clean clone of commit 8425aca, and the SG13G2 table from ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2`` at commit 8eb3c0e, both on the schematic. "where" names the loop, load, code and crossover of the least margin. All nine corner points meet ``stability_cm``, ``stability_dm`` and ``section_gain`` on both kits. On SG13G2 the least margin, 51.8 degrees at ss and -40 C, lies in a cascode loop, whose capacitors are sized for the start-up bench (page ``cbt_gm``), and the CMFB loop keeps 64.4 degrees or more.

.. list-table:: SKY130, least loop margins and the section's gain on the schematic
   :header-rows: 1

   * - corner
     - temperature
     - pm_cm_deg
     - where
     - pm_dm_deg
     - where
     - dc_gain
     - chord_gain
   * - tt
     - -40 C
     - 69.7
     - cmfb loop, section, code 63, 6.1 kHz, T(0) 21.5 dB at -180 degrees
     - 80.7
     - cascode loop, unloaded, code 63, 11.9 kHz
     - 0.9731
     - 0.9865
   * - tt
     - 27 C
     - 70.3
     - cmfb loop, section, code 63, 5.1 kHz, T(0) 21.3 dB at -180 degrees
     - 81.3
     - cascode loop, section, code 63, 9.7 kHz
     - 0.9713
     - 0.9601
   * - tt
     - 85 C
     - 70.6
     - cmfb loop, section, code 63, 4.4 kHz, T(0) 20.9 dB at -180 degrees
     - 81.3
     - cascode loop, section, code 63, 8.6 kHz
     - 0.9700
     - 0.9483
   * - ss
     - -40 C
     - 69.1
     - cmfb loop, section, code 63, 6.0 kHz, T(0) 20.4 dB at -180 degrees
     - 80.3
     - cascode loop, unloaded, code 63, 11.8 kHz
     - 0.9746
     - 0.9960
   * - ss
     - 27 C
     - 69.7
     - cmfb loop, section, code 63, 5.1 kHz, T(0) 20.1 dB at -180 degrees
     - 81.0
     - cascode loop, unloaded, code 63, 9.7 kHz
     - 0.9733
     - 0.9639
   * - ss
     - 85 C
     - 69.9
     - cmfb loop, section, code 63, 4.4 kHz, T(0) 19.6 dB at -180 degrees
     - 80.9
     - cascode loop, unloaded, code 63, 8.6 kHz
     - 0.9728
     - 0.9518
   * - ff
     - -40 C
     - 70.1
     - cmfb loop, section, code 63, 6.2 kHz, T(0) 22.5 dB at -180 degrees
     - 81.1
     - cascode loop, unloaded, code 63, 12.0 kHz
     - 0.9715
     - 0.9787
   * - ff
     - 27 C
     - 70.7
     - cmfb loop, section, code 63, 5.2 kHz, T(0) 22.3 dB at -180 degrees
     - 81.7
     - second core cascode loop, section, code 63, 9.8 kHz
     - 0.9694
     - 0.9572
   * - ff
     - 85 C
     - 71.0
     - cmfb loop, section, code 63, 4.5 kHz, T(0) 21.9 dB at -180 degrees
     - 81.6
     - cascode loop, unloaded, code 63, 8.6 kHz
     - 0.9675
     - 0.9458

.. list-table:: SG13G2, least loop margins and the section's gain on the schematic
   :header-rows: 1

   * - corner
     - temperature
     - pm_cm_deg
     - where
     - pm_dm_deg
     - where
     - dc_gain
     - chord_gain
   * - tt
     - -40 C
     - 57.0
     - cascode loop, unloaded, code 63, 32.4 kHz
     - 63.3
     - cascode loop, unloaded, code 63, 33.0 kHz
     - 0.9970
     - 1.1423
   * - tt
     - 27 C
     - 69.3
     - cmfb loop, section, code 63, 19.2 kHz, T(0) 16.4 dB at -180 degrees
     - 74.2
     - second core cascode loop, section, code 63, 16.4 kHz
     - 0.9941
     - 1.0552
   * - tt
     - 85 C
     - 69.5
     - cmfb loop, unloaded, code 0, 3.2 kHz
     - 79.5
     - second core cascode loop, section, code 63, 9.5 kHz
     - 0.9900
     - 1.0190
   * - ss
     - -40 C
     - 51.9
     - cascode loop, section, code 63, 33.6 kHz
     - 61.6
     - cascode loop, section, code 63, 35.0 kHz
     - 0.9959
     - 1.1910
   * - ss
     - 27 C
     - 60.8
     - cascode loop, unloaded, code 63, 24.4 kHz
     - 66.6
     - cascode loop, unloaded, code 63, 24.8 kHz
     - 0.9933
     - 1.0725
   * - ss
     - 85 C
     - 69.6
     - cmfb loop, section, code 63, 17.2 kHz, T(0) 16.1 dB at -180 degrees
     - 76.3
     - second core cascode loop, section, code 63, 12.4 kHz
     - 0.9897
     - 1.0271
   * - ff
     - -40 C
     - 65.9
     - cascode loop, section, code 63, 24.8 kHz
     - 69.5
     - second core cascode loop, section, code 63, 24.9 kHz
     - 0.9972
     - 1.1085
   * - ff
     - 27 C
     - 69.8
     - cmfb loop, unloaded, code 0, 3.7 kHz
     - 79.3
     - second core cascode loop, section, code 63, 11.0 kHz
     - 0.9943
     - 1.0413
   * - ff
     - 85 C
     - 69.2
     - cmfb loop, unloaded, code 0, 3.2 kHz
     - 81.1
     - second core cascode loop, section, code 63, 8.0 kHz
     - 0.9899
     - 1.0121

In the section the common-mode plant is unstable on its own, because the second core's inputs sit on the outputs. On SKY130 that holds at every corner point and code, with T(0) of 19.6 to 25.8 dB at -180 degrees. On SG13G2, whose pair no longer conducts through its gate, it holds at all 27 points and codes too, with T(0) of 13.5 to 23.8 dB. The margin at crossover counts the right-half-plane pole where there is one, and such a loop also fails if its gain falls by |T(0)|. The section's differential gain from plus and minus 200 mV, ``chord_gain``, lies a few percent from ``dc_gain`` on SKY130, as DR-36 expects, since the CMFB moves with the swing. On SG13G2 it lies 1 to 19 % above ``dc_gain``, the most at -40 C, where the output common mode falls furthest at a wide swing and the second core's gm falls with its gates.

Linearity and drift results
---------------------------

The figures below come from ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2`` and ``taskset -c 2,3 signoff run signoff/cbt_sky130.toml -j 2`` at commit e65e37c, run side by side, on the schematic of ``cbt_core``. The thd and drift benches run at tt, ss and ff and 27 C, each at the code trimmed at its process corner. The thd bench stops after the ngspice session in which THD reaches 1 %, so the later amplitudes of a corner are not run. The common shift is the mean of the output common mode over the kept period against its level at rest.

.. list-table:: SKY130, THD of the section at fc/15 against the differential input, at 27 C
   :header-rows: 1

   * - input (Vpp)
     - tt THD (%)
     - tt common shift (mV)
     - ss THD (%)
     - ss common shift (mV)
     - ff THD (%)
     - ff common shift (mV)
   * - 0.1
     - 0.037
     - -2.8
     - 0.039
     - -2.8
     - 0.036
     - -2.8
   * - 0.2
     - 0.129
     - -10.7
     - 0.134
     - -10.7
     - 0.125
     - -10.8
   * - 0.3
     - 0.221
     - -22.5
     - 0.214
     - -22.4
     - 0.223
     - -22.6
   * - 0.4
     - 0.222
     - -36.4
     - 0.173
     - -36.4
     - 0.257
     - -36.4
   * - 0.5
     - 0.237
     - -51.7
     - 0.463
     - -52.1
     - 0.186
     - -51.5
   * - 0.6
     - 1.210
     - -68.5
     - 2.087
     - -69.9
     - 0.680
     - -67.7
   * - 0.7
     - not run
     - not run
     - not run
     - not run
     - 2.710
     - -86.2
   * - 0.8
     - not run
     - not run
     - not run
     - not run
     - 11.843
     - -116.9

.. list-table:: SG13G2, THD of the section at fc/15 against the differential input
   :header-rows: 1

   * - input (Vpp)
     - tt THD (%)
     - tt common shift (mV)
     - ss THD (%)
     - ss common shift (mV)
     - ff THD (%)
     - ff common shift (mV)
   * - 0.1
     - 0.062
     - -1.6
     - 0.077
     - -1.6
     - 0.049
     - -1.6
   * - 0.2
     - 0.282
     - -6.7
     - 0.351
     - -6.8
     - 0.223
     - -6.6
   * - 0.3
     - 0.751
     - -16.1
     - 0.947
     - -16.4
     - 0.589
     - -15.6
   * - 0.4
     - 1.562
     - -30.1
     - 2.016
     - -31.0
     - 1.210
     - -29.0

.. list-table:: The section at its trimmed code, at zero input and at 1 % THD, at 27 C
   :header-rows: 1

   * - kit
     - corner
     - code
     - fc (Hz)
     - gain below fc
     - passband gain, 0.1 Vpp
     - offset (mV)
     - vin_pp_1pct (at least 0.4)
   * - SKY130
     - tt
     - 17
     - 9.675
     - 0.9714
     - 0.9682
     - -0.000008
     - 0.578
   * - SKY130
     - ss
     - 16
     - 9.807
     - 0.9733
     - 0.9700
     - 0.000001
     - 0.533
   * - SKY130
     - ff
     - 18
     - 9.563
     - 0.9695
     - 0.9663
     - 0.000003
     - 0.616
   * - SG13G2
     - tt
     - 19
     - 9.945
     - 0.9939
     - 0.9936
     - 0.000002
     - 0.331
   * - SG13G2
     - ss
     - 17
     - 10.212
     - 0.9932
     - 0.9933
     - 0.000011
     - 0.305
   * - SG13G2
     - ff
     - 22
     - 10.028
     - 0.9942
     - 0.9934
     - 0.000010
     - 0.366

fc lies within 4.4 % of 10 Hz at every point, so DR-5's bound of 10 % holds on the schematic. On SKY130 the outputs carry about 2.4 pF of their own across them at tt, as a second run with C doubled finds (``test_corner_against_the_gm_bench``), which puts fc about 7 % under gm / (2 pi C A0). On SG13G2 they carry 0.22 pF. The passband gain at 0.1 Vpp lies within 0.34 % of the gain below the corner on SKY130 and within 0.08 % on SG13G2, against the 4 % of ``thd_passband``. The first-order roll-off at fc/15 alone accounts for 0.22 %.

The section's differential offset at zero input is zero to within 11 nV at every point on both kits. The schematic is symmetric and the sign-off runs no mismatch sample of the thd bench, so that figure says nothing about the offset of a real section, which the gmfix bench's samples will show. The second core draws no gate current that the bench can see. On SKY130 the 0 V sources read less than 1e-10 pA. On SG13G2 they read 0.285 pA at every point, the same as the gm bench's ``input_gate_code0_pa`` at all nine corner points, including ff and 85 C. That is the current of the sign-off's ``rshunt`` of 1e13 ohm on the input net and the inner gate nodes of its two segments, three nodes at 0.95 V, and not a current through the thick oxide.

SKY130 meets ``thd_range`` at tt, ss and ff at 27 C, with 0.533 Vpp at ss, and its THD stays under 0.5 % up to 0.5 Vpp there and then rises steeply, while the output common mode falls on average by 52 mV at 0.5 Vpp and by 68 to 86 mV at 0.6 and 0.7 Vpp. The architecture names that fall as what limits THD on SKY130. The thd bench runs at 27 C only. At -40 C THD rises faster with the input, so the input at 1 % THD is smaller than these figures. SG13G2 misses ``thd_range`` at every corner, with 0.305 Vpp at ss against 0.4 Vpp. Its gain rises with the amplitude, to 1.046 at 0.4 Vpp at ss against 0.993 at 0.1 Vpp, while the output common mode falls by 31 mV on average. The same rise with the swing lifts the section's chord gain above its small-step gain (section Loop and section results), and a CMFB whose sense stays linear over the swing is the fix that DR-37 names. The row is stretch and gates nothing. ``signoff/pending`` states the miss under DR-37.

.. list-table:: gm at the code trimmed at 27 C, against temperature
   :header-rows: 1

   * - kit
     - corner
     - code
     - gm at -40 C (nS)
     - gm at 27 C (nS)
     - gm at 85 C (nS)
     - change at -40 C (%)
     - change at 85 C (%)
     - gm_drift_pct (at most 15)
   * - SKY130
     - tt
     - 17
     - 2.4066
     - 2.0183
     - 1.7920
     - +19.24
     - -11.21
     - 19.24
   * - SKY130
     - ss
     - 16
     - 2.4402
     - 2.0495
     - 1.8269
     - +19.07
     - -10.86
     - 19.07
   * - SKY130
     - ff
     - 18
     - 2.3712
     - 1.9911
     - 1.7642
     - +19.09
     - -11.39
     - 19.09
   * - SG13G2
     - tt
     - 19
     - 2.5103
     - 1.9884
     - 1.6377
     - +26.24
     - -17.64
     - 26.24
   * - SG13G2
     - ss
     - 17
     - 2.6185
     - 2.0411
     - 1.6563
     - +28.29
     - -18.85
     - 28.29
   * - SG13G2
     - ff
     - 22
     - 2.4982
     - 2.0053
     - 1.6754
     - +24.58
     - -16.45
     - 24.58

Both kits miss ``gm_drift`` at every corner, as the architecture expects with a constant IREF. gm follows I_T / (VCM - Vt), and VCM - Vt grows with temperature. SKY130 drifts +19.1 to +19.2 % at -40 C, close to the +19.6 % of the ideal topology. SG13G2 drifts +24.6 to +28.3 %, more, because the thick-oxide pair's VCM - Vt changes by a larger share (page ``cbt_gm``). The row is stretch and gates nothing, and ``signoff/pending`` states the miss under the master-slave gm lock of the next release, which is the planned fix.

Results after the resize for the spread of gm
---------------------------------------------

The result sections above come from commits before the VDS-copy amplifiers were resized for the spread of gm (page ``cbt_gm``, section Spread of gm). The table below gives the least or largest figure of each row over its corner points from the timed runs of the section Run time at commit 9e5e4ad, on the schematic. Every binding row is met on both kits.

.. list-table:: Rows of cbt_core at commit 9e5e4ad
   :header-rows: 1

   * - row
     - SKY130
     - SG13G2
   * - tuning_ratio, least
     - 16.70 at ff, -40 C
     - 14.58 at ff, 85 C
   * - tuning_ratio_mismatch, least of 120 samples
     - 14.97 at tt, -40 C
     - 12.65 at tt, 85 C
   * - trim_error, largest
     - 2.21 % at ss
     - 1.77 % at ss
   * - supply_current, largest
     - 0.467 uA at ff, -40 C
     - 0.338 uA at ff, -40 C
   * - stability_cm, least
     - 61.0 deg at ss, -40 C
     - 51.6 deg at ss, -40 C
   * - stability_dm, least
     - 71.7 deg at ss, -40 C
     - 62.1 deg at tt, -40 C
   * - section_gain, least
     - 0.9675 at ff, 85 C
     - 0.9898 at ss, 85 C
   * - gm_sigma, stretch
     - 1.62 %
     - 3.50 %, missed
   * - thd_range, stretch, least
     - 0.533 Vpp at ss, 27 C only
     - 0.303 Vpp at ss, missed
   * - startup_return, stretch, largest
     - 4.06 mV at ff, 85 C, missed
     - 0.17 mV at ff, 27 C
   * - gm_hand, stretch, largest
     - 4.84 % at ff, -40 C
     - 0.38 % at ff, 85 C

On SKY130 the larger amplifiers cost 8 degrees of the common-mode loops' margin and slow the section's start from VSS, so ``startup_return`` misses at all nine corner points (page ``cbt_gm``). ``signoff/pending`` states both misses of the stretch rows.

Run time
--------

Both sign-offs were timed at commit 9e5e4ad, side by side on the machine of eight cores, with ``taskset -c 0,1 signoff run signoff/cbt_sky130.toml -j 2`` and ``taskset -c 2,3 signoff run signoff/cbt_sg13g2.toml -j 2``. Other jobs ran on the other four cores meanwhile, the test suite and studies of the spread of gm, so the times may read somewhat high. The table gives the CPU time of each bench, the sum of its runs' spans. The figures of the earlier timing at commit e65e37c, with nothing else running, stand beside them.

.. list-table:: Run time on 2 cores
   :header-rows: 1

   * - bench
     - SKY130 (s)
     - SG13G2 (s)
     - SKY130 at e65e37c (s)
     - SG13G2 at e65e37c (s)
   * - gmfix, 160 runs
     - 530
     - 500
     - not built
     - not built
   * - loop
     - 495
     - 476
     - 435
     - 485
   * - startup
     - 217
     - 402
     - 168
     - 403
   * - trim
     - 195
     - 432
     - 172
     - 385
   * - powerup
     - 309
     - 166
     - 148
     - 144
   * - mirror
     - 143
     - 133
     - 155
     - 131
   * - thd, 3 runs
     - 116
     - 139
     - 105
     - 129
   * - section
     - 86
     - 120
     - 76
     - 91
   * - match, 120 runs
     - 87
     - 73
     - 82
     - 65
   * - drift, 3 runs
     - 16
     - 23
     - 12
     - 21
   * - tune, gm, dac, supply and window
     - 139
     - 300
     - 129
     - 242
   * - faults, wall clock
     - 188
     - 114
     - 124
     - 81
   * - whole sign-off, wall clock
     - 22 min 49 s
     - 25 min 7 s
     - 14 min 40 s
     - 18 min 57 s

Neither kit meets the budget of 20 minutes a sign-off on 2 cores with the gmfix runs, and ``signoff/pending`` states the miss under DR-12. The sign-off runs the gmfix bench 160 times, 40 samples at tt for ``gm_sigma`` and 40 at each of -40, 27 and 85 C for ``tuning_ratio_mismatch``, where the architecture's budget counted 40. Each run first took about 6 s of CPU on SG13G2, almost all of it in three cold operating points of about 950 Newton iterations each. Starting each code from the nominal node voltages in ``build/guesses/`` brought that to about 20 iterations and the bench to 500 s. A tighter or looser tolerance changed nothing. In a test at tt, a trim sweep with the code as the inner variable was still running after the 152 s that the committed order took, so it was stopped. The next savings lie in the SG13G2 loop, trim and start-up benches, whose operating points take most of their time, and in the SKY130 power-up run at ff and 85 C, whose transient stalled again for 145 s against about 25 s at the other points.

What is not done
----------------

The layouts of ``cbt_gm`` and ``cbt_core`` are not drawn, so no row of the block is measured after extraction, and the halves have not been written from an extracted netlist. The gmfix bench and the trim step are not built on either kit. ``signoff/pending`` lists each of them.
