cbt_mirror, wide-swing cascode mirror
=====================================

``cbt_mirror`` copies the tuning current I_T from the DAC to the transconductor. It is the wide-swing cascode mirror of the Gm-C low-pass filter thesis, Appendix C, drawn in PMOS so that all its voltages are taken from VDD. The DAC sinks I_T from IIN, and IOUT sources the copy.

Circuit
-------

M1 and M2 are the mirror pair and M3 and M4 their cascodes, biased from VB. The gates of M1 and M2 sit on IIN, the drain of M3, which gives the wide-swing connection. M5 is the VB diode. It is one unit of the size of the units that make up M1. M6 sits on the same gate as M1 and feeds M5 with a copy of I_T through the NMOS turn-round M7 and M8. M5 then runs at ``units`` times the current density of a unit of M1, and more, and VB sits far enough beyond VG to hold M1 in saturation. VB follows the tuning current across the decade, and it has no loop through itself.

M6 is a short device with twice the aspect ratio of the whole of M1, not a copy built of M1's units, because M1's units are large. At L = 2 um it copies about 2.5 times I_T, 84 nA at code 63, ff and 85 C. The short device's lower threshold adds to the ratio of the aspect ratios. The extra current lifts VB by about n UT ln 2 over a plain copy, which the VB window needs (page Hand model of the VB window), and it counts in the VB branch of the supply budget. M5, M6, M7 and M8 set VB alone, so their mismatch moves VB by a few millivolts and leaves the copy error alone.

Every multiple is a repeated instance of a kit device, never an ``m=``. A device longer than one segment is a series stack of equal segments. The sizes below come from ``design/sky130.toml``, and the cell body that both kits' templates extend is ``templates/cells/cbt_mirror.spice.j2``. M1 and M2 are sized for the mismatch row, as the section Matching describes. The other sizes come from operating-point and sweep simulations at tt and 27 C, and the optimiser will size the cell again.

.. list-table:: Devices on SKY130
   :header-rows: 1

   * - device
     - function
     - kit device
     - units
     - W/L of a unit (um)
   * - M1
     - mirror input
     - pfet_01v8
     - 8
     - 10 / 20
   * - M2
     - mirror output
     - pfet_01v8
     - 8
     - 10 / 20
   * - M3
     - input cascode
     - pfet_01v8
     - 4
     - 8 / 2
   * - M4
     - output cascode
     - pfet_01v8
     - 4
     - 8 / 2
   * - M5
     - VB diode
     - pfet_01v8
     - 1
     - 10 / 20
   * - M6
     - copy of I_T for the VB diode
     - pfet_01v8
     - 1
     - 16 / 2
   * - M7
     - turn-round diode
     - nfet_01v8
     - 2
     - 1 / 4
   * - M8
     - VB sink
     - nfet_01v8
     - 2
     - 1 / 4

The SG13G2 mirror has the same circuit, built of thick-oxide devices throughout. Its sizes come from ``design/sg13g2.toml``. They were set by sweeps of the window and mirror benches on the schematic, and then scaled up for the mismatch row.

.. list-table:: Devices on SG13G2
   :header-rows: 1

   * - device
     - function
     - kit device
     - units
     - W/L of a unit (um)
   * - M1
     - mirror input
     - sg13_hv_pmos
     - 6
     - 8 / 20, two segments
   * - M2
     - mirror output
     - sg13_hv_pmos
     - 6
     - 8 / 20, two segments
   * - M3
     - input cascode
     - sg13_hv_pmos
     - 2
     - 12 / 2
   * - M4
     - output cascode
     - sg13_hv_pmos
     - 2
     - 12 / 2
   * - M5
     - VB diode
     - sg13_hv_pmos
     - 1
     - 8 / 20, two segments
   * - M6
     - copy of I_T for the VB diode
     - sg13_hv_pmos
     - 2
     - 6 / 5
   * - M7
     - turn-round diode
     - sg13_hv_nmos
     - 1
     - 1 / 4
   * - M8
     - VB sink
     - sg13_hv_nmos
     - 1
     - 1 / 4

M6 has twice the aspect ratio of the whole of M1, so it copies about twice I_T, and M5 runs at twelve times the current density of a unit of M1. M1 and M2 are sized for the mismatch row, as the section Matching describes. Each has 1,920 um2 of gate, built as units of two 8/20 um segments, so that the matched area does not push M1 far deeper into weak inversion, where the SG13G2 window closes at ff and 85 C. The SG13G2 mirror has no layout in this release. Its devices hold 4,324 um2 of gate, 3,840 um2 of it in M1 and M2.

The thin-oxide sg13_lv_pmos and sg13_lv_nmos failed in three ways at these currents. The window of the hand model is Vt1 - sqrt(b1/b3)(VG - Vt1) wide, and at ff and 85 C the local Vt1 of an sg13_lv_pmos is only 0.07 V at 10 nA a square and 0.15 V at 0.1 uA a square. Its gate loses about 0.28 pA per um2 to tunnelling at 27 C and 0.46 pA per um2 at 85 C, which the input current pays and the output does not. An sg13_lv_nmos diode at 2 nA sits at 17 mV at ff and 85 C, below saturation, so the turn-round M8 sank 6.9 nA where M7 carried 1.9 nA. The table lists the attempts in the order they were made. Each row comes from ``signoff sim signoff/cbt_sg13g2.toml window mirror --corner tt,ss,ff --at temp=-40,27,85 --schematic`` with the sizes written into ``design/sg13g2.toml`` and fitted again. The first six rows were run on trees that were not committed. The rows that follow them name their commit, and their matching figures come from ``signoff sim signoff/cbt_sg13g2.toml mirror match --schematic`` and ``caybiastune matching sg13g2`` at that commit.

.. list-table:: Sizing attempts on SG13G2, worst over the nine corner points
   :header-rows: 1

   * - devices and sizes
     - vb_margin_mv
     - copy_error_pct
   * - thin oxide, M1 4 x 1/20, M3 2 x 2/2, M6 4 x 1/20, M7 and M8 1/4 (the first test case)
     - -100.6 at ff, 85 C, upper edge
     - 1.44
   * - thin oxide, M1 2 x 0.5/120, M3 2 x 2/20, M6 1 x 0.5/120
     - -46.5 at ss, 27 C, lower edge
     - 5.49
   * - the same with M6 2 x 0.5/120
     - -38.5 at ff, 85 C, upper edge, with M8 sinking 3.7 times M7's current; no figure at tt, -40 C, where the window bench found no operating point
     - 6.53, and 99.99 at tt, -40 C, where the mirror bench found a false operating point
   * - the same with thick-oxide M7 and M8
     - 14.2 at ff, -40 C, lower edge
     - 6.87
   * - the same with M6 3 x 0.5/120
     - 33.6 at ff, 85 C, upper edge
     - 7.86
   * - the same with M6 4 x 0.5/120
     - -39.6 at ff, 85 C, upper edge
     - 8.86
   * - thick oxide throughout, M1 and M2 4 x 2/20, M3 and M4 2 x 4/2, M5 2/20, M6 2 x 2/5, M7 and M8 1/4 (commit 2edda28)
     - 60.3 at ss, -40 C, lower edge, with the tangent fit; 56.0 with the knee fit
     - 0.0088, but 12 of the 120 mismatch samples over 2 %, the worst 3.14 %
   * - the same with M1 and M2 4 x 16/20, M3 and M4 2 x 32/2, M5 16/20, M6 2 x 16/5, on a tree that was not committed
     - not measured
     - a worst mismatch sample of 1.19 %, but a reserve of 3.18 sigma (predicted sigma 0.548 %, worst nominal error 0.260 %), under the 3.5 of the sizing rule. Rejected.
   * - M1 and M2 6 x 16/20, M6 2 x 24/5 (commit 13e53b3)
     - 48.1 at ss, -40 C, lower edge, and 50.3 at ff, 85 C, upper edge. Rejected.
     - 0.114, a worst mismatch sample of 1.33 %, a reserve of 3.84 sigma
   * - M1 and M2 6 x 8/20 in two segments, M3 and M4 2 x 8/2, M5 8/20 in two segments, M6 2 x 6/5 (commit 0507b98)
     - 53.3 at ss, -40 C, lower edge
     - 0.024, a worst mismatch sample of 1.78 %, a reserve of 4.35 sigma
   * - the same with M3 and M4 2 x 12/2 (commit 53d7977)
     - 65.5 at ss, -40 C, lower edge, the upper edge 127 mV or more from VB
     - 0.033, a worst mismatch sample of 1.78 %, a reserve of 4.28 sigma. This is the design.

Scaling M1 and M2 up in width alone lowers their current density in proportion, and VG with it, by about n UT ln 12 at 85 C. With 16 um units the upper edge then came within 50.3 mV of VB at ff and 85 C, so the units became two segments of 8/20 um, which keep the area at a quarter of the squares. The wider cascode of the last row lowers VGS3 and with it the lower edge by about 12 mV, for reserve over the halved-cascode fault's 20.9 mV. With the thin-oxide pair of 2 x 0.5/120 um the copy error at code 0 is the gate current of M1, M2 and M6, about 85 pA of 2 nA. The thick-oxide devices draw no gate current in the kit's models, and their threshold of about 0.5 V widens the window at ff and 85 C. The switches and inverters of the DAC stay thin-oxide.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IIN
     - input
     - I_T, sunk from this pin by the DAC. It is also the gate line of M1, M2 and M6.
   * - IOUT
     - output
     - the copy of I_T, sourced into the transconductor
   * - VB
     - output
     - cascode bias, brought out so that the window bench can read it and the division mirrors of ``cbt_gm`` can share it
   * - VDD
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2
   * - VSS
     - supply
     - ground, for the NMOS turn-round

Matching
--------

The row ``copy_error_mismatch`` holds the copy error within 2 % in each of 40 fixed-seed mismatch samples at -40, 27 and 85 C. At these currents M1 and M2 run in weak inversion, where the copy error is the threshold mismatch of the pair times gm/I_D. In the SKY130 models the mismatch of a pfet_01v8 is a threshold shift alone, scaled by 1 / sqrt(W L) of each instance.

The sizing rule keeps 3.5 sigma of reserve between the worst nominal copy error and the limit. The output voltage that ``cbt_gm`` will give the mirror is not known yet, so the nominal error is taken over a headroom from 0.35 V, the compliance limit, up to VDD - 0.1 V, at tt, ss and ff and -40, 27 and 85 C. That range holds the headrooms up to VDD/2 + 0.3 V on SKY130 and VDD/2 + 0.2 V on SG13G2, where ``cbt_gm`` can put the output. The first SKY130 mirror, with 32 um2 a device, had a sigma of about 3.4 %.

``caybiastune matching KIT`` (``caybiastune/matching.py``) makes the study in three steps.

1. It reads the pair constants A_VT and A_beta of M1's device from ``fits/KIT.json``. ``caybiastune fit`` fits them from 200 pairs of each model's largest device in one run at tt and 27 C with the kit's mismatch models and seed 11. Each device of a pair is a diode fed at a weak and a strong bias, and the two VGS differences give the threshold and the current factor term of the pair.
2. It takes gm/I_D of M1 at codes 0, 32 and 63 and at every corner and temperature from the fits, as 2 over the tangent's 2 I_D / gm at M1's current density, and predicts sigma = gm/I_D * A_VT / sqrt(W L) of the whole of M1, with the beta term added in quadrature. The sizes of M1 come from the cell netlist.
3. It runs the committed match bench at seeds 1 to 40 and each temperature at tt, takes the spread of the signed error at codes 0 and 63, and sweeps the nominal error over the output range for the rule.

The figures below come from ``caybiastune matching sky130`` at commit ff6f7f1 with the fits of commit 13e53b3, which took 39 s on one core, and from ``caybiastune matching sg13g2`` at commit 53d7977, which took 12 s.

.. list-table:: Pair constants of M1's device and the sizing rule
   :header-rows: 1

   * - kit
     - device of the pairs
     - A_VT
     - A_beta
     - gate of M1
     - worst nominal error
     - largest predicted sigma
     - reserve
   * - SKY130
     - pfet_01v8, W = 10 um, L = 20 um
     - 8.42 mV um
     - 0.26 % um
     - 1,600 um2
     - 0.247 % at ff, 85 C, code 0
     - 0.455 % at ff, -40 C, code 0
     - 3.86 sigma
   * - SG13G2
     - sg13_hv_pmos, W = 8 um, L = 20 um
     - 5.91 mV um
     - 0.93 % um
     - 1,920 um2
     - 0.092 % at ff, 85 C, code 0
     - 0.446 % at ff, -40 C, code 0
     - 4.28 sigma

The SKY130 constant agrees with the kit's 8.28 mV um for a pair, 5.856 mV um for one device times sqrt(2), and ``test_fit_recovers_the_kit_constant`` holds that within 10 %. Both mirrors meet the rule.

.. list-table:: Predicted sigma of the copy error at tt against 40 samples of the match bench
   :header-rows: 1

   * - temperature
     - code
     - SKY130 gm/I_D of M1 (1/V)
     - SKY130 predicted and bench sigma (%)
     - SG13G2 gm/I_D of M1 (1/V)
     - SG13G2 predicted and bench sigma (%)
   * - -40 C
     - 0
     - 21.59
     - 0.455, 0.484
     - 32.74
     - 0.442, 0.472
   * - -40 C
     - 63
     - 21.25
     - 0.447, 0.484
     - 26.97
     - 0.364, 0.397
   * - 27 C
     - 0
     - 21.37
     - 0.450, 0.477
     - 24.88
     - 0.336, 0.361
   * - 27 C
     - 63
     - 17.30
     - 0.364, 0.393
     - 21.40
     - 0.289, 0.316
   * - 85 C
     - 0
     - 21.17
     - 0.446, 0.476
     - 20.30
     - 0.274, 0.296
   * - 85 C
     - 63
     - 16.15
     - 0.340, 0.367
     - 18.01
     - 0.244, 0.266

The prediction lies 6 to 9 % under the bench on both kits, inside the 25 % that ``test_prediction_against_match_bench`` asks at tt, 85 C and codes 0 and 63. ``test_fitted_gm_over_id_against_the_cell`` holds the fits' gm/I_D of M1 within 5 % of operating points of the cell netlist, a second simulation. A gm/I_D near 21 /V at code 0 is the weak-inversion value of the SKY130 pfet_01v8, so the bottom code sets the area. The SG13G2 sg13_hv_pmos reaches 33 /V at -40 C, which is why its mirror needs more gate than the SKY130 one for the same reserve. The study runs without the kit's ``hsa`` mode, which gives other single draws than the sign-off, and its decks load the corner's cards written out in full, which takes about 0.3 s against about 4 s through ``.lib``.

Layout
------

``make layout`` runs ``caybiastune.layout``, which writes a Magic Tcl script from the design file and runs Magic on it. The devices come from the kit's own generators in Magic. The cell has five rows of unit devices, each with one dummy at each end. Dummies have every terminal on their rail, so that LVS drops them. The table gives the rows for the committed design.

.. list-table:: Rows, left to right
   :header-rows: 1

   * - row
     - sequence
   * - upper mirror
     - dummy, M1 M2 M1 M2, M5, M2 M1 M2 M1, dummy
   * - lower mirror
     - dummy, M2 M1 M2 M1, dummy, M1 M2 M1 M2, dummy
   * - cascode
     - dummy, M3 M4 M3 M4 M4 M3 M4 M3, dummy
   * - feed
     - dummy, M6, dummy
   * - turn-round
     - dummy, M7 M8 M8 M7, dummy

The two mirror rows form one array of M1 and M2, with M5 at the centre of the upper row and a dummy under it. The rows are cross-coupled. Each column holds one unit of M1 and one of M2, and each row holds half the units of each, so the centroids of M1 and M2 both lie at the centre of the array. With 4 or 8 units, the right half of each row mirrors the left half, so each row is also common-centroid on its own. With 6 units the right half is mirrored with M1 and M2 swapped, which keeps three of each in a row. Each row's centroid is then off its centre, but the centroid over both rows is not. The writer refuses an odd ``units`` with an error that names ``mirror.units``. The cascode, feed and turn-round rows are each mirrored about their centre, so every device's centroid lies at the centre of its row. M6 has a row of its own because it no longer shares the unit of M1.

The lower mirror row sits under the upper one, with its gate line just below the upper row's tap rail. To the right of the mirror rows, a channel 2.4 um wide holds the metal3 links that join the X1, X2 and VB lines of the mirror rows. IIN joins the gate lines of both mirror rows through a link over their right-hand dummies. The cascode, feed and turn-round rows stand in a column right of the channel, with the top of the cascode diffusion level with the top of the upper mirror diffusion. Four metal2 tracks carry IIN, X1, X2 and VB from the links of the mirror rows to the links of the column. They run at the height of the diffusion, the only height that is free of metal2 all the way. The n-wells of the four PMOS rows join through the channel, and the NMOS row lies under the feed row, clear of the n-well. The cell measures 263.34 by 26.01 um, 6,849 um2. If you make the mirror unit narrower than about 10 um and keep the other sizes, the column is taller than the mirror rows and sets the height of the cell.

Each PMOS row has an n-well tap rail on VDD under it, and the NMOS row has a substrate tap rail on VSS. The VDD rails are strapped together in metal1. If you make the mirror unit wider than about 12 um, the upper mirror row also gets a tap rail above its gate line, so that no diffusion lies more than 14 um from a tap, inside the 15 um of LU.3. The lower mirror row needs no such rail, because the upper row's rail lies just above it. A cascode unit wider than about 12 um gets the same rail. The cell has no guard ring. The guard ring is drawn with ``cbt_bias``.

Bench
-----

The ``mirror`` bench (``benches/sky130/mirror.sp``, rendered from ``templates/benches/mirror.sp.j2``) steps the input current through I_u (N0 + code) for all 64 codes, 2.5 to 34 nA. At each code it sweeps the headroom from IOUT to VDD in two pieces and writes the output current to ``mirror.dat``. The fine piece runs from 0 to 0.35 V, the compliance limit, in steps of 5 mV, and the coarse piece carries the output on to the operating headroom in steps of 50 mV. The post script ``python3 -m caybiastune.figures mirror`` joins the pieces of each code into one sweep and reduces the sweeps to two figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``copy_error_pct``
     - largest 100 abs(I_out / I_in - 1) over the 64 codes, with IOUT at its operating voltage
   * - ``compliance_v``
     - largest headroom, over the 64 codes, at which the copy error reaches 2 %, interpolated between sweep points
   * - ``copy_error_code``, ``compliance_code``
     - the code that gave each figure

The operating voltage is the one that ``cbt_core`` gives IOUT at each code. The bench holds a copy of the core's replica stack, feeds it the code's tuning current, and takes the top of the stack from an operating point, 0.39 V at code 0 and 0.62 V at code 63 on SKY130 and about 0.41 V and 0.60 V on SG13G2, at tt and 27 C. The page ``cbt_core`` says how that copy was held against the core itself. The input source starts at the code-0 current before the first sweep, because the mirror has no operating point at zero input current, and on SG13G2 at -40 C ngspice found none.

The bench puts its points where a figure is decided, because signoff runs SKY130 in the kit's ``hsa`` mode, which makes a DC sweep about ten times slower. The two pieces take 82 points a code, where the first bench took 361 at a step of VDD/720. On the schematic, ``signoff sim signoff/cbt_sky130.toml mirror --corner tt --at temp=27 --schematic -j 1`` took 18.6 s at commit 969b959, before the change, and 5.9 s at commit 9f0405c, after it. The nine corner points, with ``--corner tt,ss,ff -j 2``, took 80.7 s before and 21.9 s after. At the nine corner points the compliance moved by at most 0.08 mV and the worst code stayed the same. The copy error moved by less than 1e-5 %, as it does when the old bench only halves its step.

The ``match`` bench (``benches/sky130/match.sp``) serves the mismatch row. signoff runs it in 40 mismatch samples at tt and each of -40, 27 and 85 C. It sweeps the code from 0 to 63 in one DC sweep of operating points, with IOUT at its operating voltage, and writes ``match.dat``. IOUT follows the top of the same replica stack through a voltage-controlled source. The post script ``python3 -m caybiastune.figures match`` prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``copy_error_pct``
     - largest 100 abs(I_out / I_in - 1) over the 64 codes in this sample, judged by the row ``copy_error_mismatch``
   * - ``copy_error_code``
     - the code that gave it
   * - ``signed_error_code0_pct``, ``signed_error_code63_pct``
     - 100 (I_out / I_in - 1) at codes 0 and 63, for the spread against the hand model

The ``window`` bench (``benches/sky130/window.sp``) serves the row ``vb_window``. It sweeps the code with IOUT at VDD/2, which moves neither VG nor VB, and writes VG and VB at each code, and the command ``caybiastune.window`` holds VB against the hand model's window. The page Hand model of the VB window describes it.

Results
-------

The figures below come from ``taskset -c 0,1 signoff run signoff/cbt_sky130.toml -j 2 -v`` at commit b8c4f30, on the extracted netlist. The same run passed DRC (Magic and KLayout), LVS (31 devices and 5 ports) and extraction (1,159 fF of wiring) for ``cbt_mirror``. It took 184 s on 2 cores, against the 20 minutes that one sign-off run may take. The same command at commit 53d7977, with the knee fits and the window bench's shift figure, took 171 s on 2 cores, with the same copy error, compliance and mismatch figures. Both faults of the mismatch row were caught. The faults of the window row are on the page Hand model of the VB window. The column vb_margin_mv comes from ``signoff run signoff/cbt_sky130.toml -j 4`` at commit 3d165a9, on the same extracted netlist, with the hand model on the knee fits of commit 84747a5. That run gives a worst copy error of 0.0474 % and a worst compliance of 0.1247 V, both at ff and 85 C, as the run at b8c4f30 did.

.. list-table:: Worst figure at each corner point, extracted netlist
   :header-rows: 1

   * - corner
     - copy_error_pct at -40, 27, 85 C
     - compliance_v at -40, 27, 85 C
     - vb_margin_mv at -40, 27, 85 C
   * - tt
     - 0.0053, 0.024, 0.046
     - 0.106, 0.118, 0.124
     - 93.3, 98.5, 99.4
   * - ss
     - 0.0063, 0.023, 0.044
     - 0.105, 0.117, 0.124
     - 90.6, 95.6, 96.4
   * - ff
     - 0.0045, 0.026, 0.047
     - 0.107, 0.119, 0.125
     - 96.0, 101.4, 102.3

.. list-table:: Row copy_error_mismatch, 40 samples at tt, extracted netlist
   :header-rows: 1

   * - temperature
     - worst copy_error_pct (%)
     - samples over 2 %
     - sigma of the signed error at code 0 and 63 (%)
   * - -40 C
     - 1.288
     - 0
     - 0.45, 0.45
   * - 27 C
     - 1.242
     - 0
     - 0.44, 0.36
   * - 85 C
     - 1.197
     - 0
     - 0.43, 0.34

All four rows are met. The worst copy error is 0.047 % at ff and 85 C, the worst compliance is 0.125 V at ff and 85 C against the limit of 0.35 V, the worst sample of the mismatch row is 1.288 % at -40 C against the limit of 2 %, and VB stays at least 90.6 mV inside the window, at ss and -40 C, against the 50 mV of ``vb_window``. The compliance grows with temperature because the devices run in weak inversion at these currents, where the drain-source voltage needed for saturation scales with the thermal voltage. It rose by about 8 mV over the first sign-off of this cell, because the larger M6 copy lifts VB and with it M2's drain-source voltage.

The spreads of this run lie within 3 % of the hand model's prediction. The kit draws new samples whenever the layout's instance order changes, and the earlier layout of the same M1 and M2 gave spreads 8 to 13 % above the prediction. The row therefore stands on the reserve of the sizing rule, 3.86 sigma, and not on this draw.

At commit 71440d4 the SKY130 mirror and match benches hold IOUT at the voltage of the core's replica stack, 1.18 to 1.41 V below VDD at tt and 27 C, in place of VDD/2. ``taskset -c 0,1 signoff run signoff/cbt_sky130.toml -j 2`` at that commit, on the same extracted netlist, gives the figures below. The copy error is worst at code 0 at every corner point and rises to 0.148 % at ff and 85 C, against 0.047 % with IOUT at VDD/2, because the output now sits further from VDD, where the cascode's finite output resistance shows. The compliance and vb_margin_mv did not move.

.. list-table:: Worst figure at each corner point, extracted netlist, IOUT at the core's voltage
   :header-rows: 1

   * - corner
     - copy_error_pct at -40, 27, 85 C
     - compliance_v at -40, 27, 85 C
   * - tt
     - 0.071, 0.111, 0.144
     - 0.106, 0.118, 0.124
   * - ss
     - 0.066, 0.106, 0.139
     - 0.105, 0.117, 0.124
   * - ff
     - 0.076, 0.116, 0.148
     - 0.107, 0.119, 0.125

.. list-table:: Row copy_error_mismatch, 40 samples at tt, extracted netlist, IOUT at the core's voltage
   :header-rows: 1

   * - temperature
     - worst copy_error_pct (%)
     - samples over 2 %
     - sigma of the signed error at code 0 and 63 (%)
   * - -40 C
     - 1.281
     - 0
     - 0.45, 0.45
   * - 27 C
     - 1.155
     - 0
     - 0.44, 0.36
   * - 85 C
     - 1.109
     - 0
     - 0.43, 0.34

The sizing rule took the nominal copy error over headrooms up to VDD - 0.1 V, so these operating voltages lay inside it, and the row keeps its reserve.


On SG13G2 the figures below come from ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2 -v`` at commit 53d7977, on the schematic of the mirror sized for matching, since the SG13G2 cells have no layout in this release. The run took 160 s on 2 cores, with 120 match runs. Both SG13G2 faults were caught. ``m3_halved`` pulls VB to 44.3 mV from the lower edge, and ``small_mirror_units`` gives a worst sample of 9.37 %. That run held IOUT at VDD/2, before ``cbt_gm`` existed on SG13G2. With IOUT at the core's voltage, ``signoff run signoff/cbt_sg13g2.toml -j 6`` at commit 00cc51b gives a copy error of at most 0.186 % at ff and 85 C, a compliance of at most 0.117 V, a window margin of at least 65.4 mV and a worst mismatch sample of 1.713 % at -40 C, and catches both faults again.

.. list-table:: SG13G2, worst figure at each corner point, schematic
   :header-rows: 1

   * - corner
     - copy_error_pct at -40, 27, 85 C
     - compliance_v at -40, 27, 85 C
     - vb_margin_mv at -40, 27, 85 C
   * - tt
     - 2.1e-05, 0.00016, 0.025
     - 0.078, 0.099, 0.117
     - 66.0, 78.5, 90.5
   * - ss
     - 5.3e-05, 7.7e-05, 0.018
     - 0.078, 0.099, 0.117
     - 65.5, 78.2, 90.3
   * - ff
     - 1.9e-05, 0.00024, 0.033
     - 0.077, 0.098, 0.117
     - 66.6, 78.9, 90.7

.. list-table:: SG13G2, row copy_error_mismatch, 40 samples at tt, schematic
   :header-rows: 1

   * - temperature
     - worst copy_error_pct (%)
     - samples over 2 %
   * - -40 C
     - 1.778
     - 0
   * - 27 C
     - 1.367
     - 0
   * - 85 C
     - 1.105
     - 0

All four rows are met on the schematic. The copy error stays under 0.04 % and the compliance under 0.12 V, VB stays at least 65.5 mV inside the window, at ss, -40 C and code 0, and the worst sample of the mismatch row is 1.778 % at -40 C. That sample lies 3.8 sigma out by the bench's own spread of 0.472 % at code 0, so this draw leaves less room than the rule's 4.28 sigma suggests. The row stands on the rule's reserve, and the draws change with instance order, so the layout of the next release draws new samples. Each row stays open in ``signoff/pending`` until the SG13G2 layout exists.

Before the resize, at commit 2edda28, the mirror with 160 um2 of gate in each of M1 and M2 met the three nominal rows, but 12 of the 120 mismatch samples exceeded 2 %, the worst 3.136 % at -40 C. The sizing attempts on SG13G2 above give each step between the two.

Several tests compare the benches and the hand model with an independent figure, at tt and 27 C unless the table says otherwise, on the schematic netlist. The results below come from ``.venv/bin/python -m pytest -q -s tests/test_mirror_bench.py tests/test_matching.py`` at commit f901377.

.. list-table::
   :header-rows: 1

   * - test
     - comparison
     - result
   * - ``test_copy_error_of_unequal_output``
     - the mirror bench on a mirror with 9 units in M2 against 8 in M1, where the hand calculation gives 9/8 - 1 = 12.5 %
     - 12.41 %, within 0.3 % as the test asks
   * - ``test_compliance_against_ngspice_measure``
     - compliance at code 63 from the post script against ngspice's own ``meas`` on a 0.5 mV sweep
     - 0.1092 V against 0.1092 V, within 2 mV as the test asks
   * - ``test_match_bench_sees_an_unequal_output``
     - the match bench on the same unequal mirror, without mismatch
     - 12.41 % against 12.5 %
   * - ``test_nominal_error_of_an_unequal_mirror``
     - the largest nominal error over the output range on the same unequal mirror
     - 12.56 % against 12.5 %
   * - ``test_fit_recovers_the_kit_constant``
     - A_VT fitted from 200 pairs of W = 2 um, L = 2 um against the kit's constant times sqrt(2)
     - 8.45 against 8.28 mV um, within 10 % as the test asks
   * - ``test_prediction_against_match_bench``
     - predicted sigma at 85 C against 40 samples of the match bench
     - 0.444 against 0.475 % at code 0, 0.341 against 0.366 % at code 63, within 25 % as the test asks

Open items
----------

The SKY130 ``m3_halved`` fault is a listed miss, since the design's reserve in the window is larger than the shift that the fault gives. The SG13G2 mirror meets its four rows on the schematic, and it has no layout in this release.

The output range over which the sizing rule takes the nominal copy error is an assumption until ``cbt_gm`` sets the output's operating voltage. When it does, the mirror and match benches move their operating point there, and ``caybiastune matching KIT`` is run again on each kit.
