Hand model of the VB window
===========================

The cascode of ``cbt_mirror`` works only while VB holds both M1 and M3 in saturation. This page describes the hand model that gives that window of VB at every code, the device fits it stands on, the ``window`` bench that holds VB inside it, and the study that holds the model against ngspice.

The window
----------

The window is that of the wide-swing cascode mirror in the Gm-C low-pass filter thesis, Appendix C (Wide-swing cascode mirror). Every voltage is taken from the mirror's own rail, VDD, because the mirror is PMOS. VG is the gate voltage of M1 and VB the cascode bias.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - edge
     - expression
     - meaning
   * - lower
     - (1 + sqrt(b1/b3)) (VG - Vt1) + Vt3
     - below it, M1 leaves saturation
   * - upper
     - VG + Vt3
     - above it, M3 leaves saturation
   * - middle
     - (lower + upper) / 2
     - the line that a VB generator would follow

``caybiastune.handmodel`` writes these three expressions in sympy and turns them into plain functions for the numbers. The thesis leaves out the body effect of M3. Here M3 shares the well of M1, so Vt3 is taken at M3's own source-bulk voltage at each edge. At the lower edge M3's source sits VG - Vt1 below the rail. At the upper edge it sits M3's overdrive, sqrt(b1/b3) (VG - Vt1), below VG, and the model settles that voltage by iteration because b3 moves with it.

The mirror runs in weak inversion at most codes, where a square law with fixed Vt and beta does not hold. The model therefore takes Vt and beta locally, at each device's current density at the code and at its source-bulk voltage, and anchors them on the device's saturation knee. A lone device at that density has its VGS and its saturation voltage VDSsat, the knee of the section Agreement with ngspice. The fit sets VG - Vt = VDSsat, so Vt = VGS - VDSsat and beta = 2 I_D / VDSsat^2. With that choice the lower edge reduces to VDSsat1 + VGS3 and the upper edge to VG + VGS3 - VDSsat3, which are the edges that a sweep of VB finds, and the square-root ratio carries M3's knee, sqrt(b1/b3) VDSsat1 = VDSsat3. The densities come from the sizes of M1 and M3 in the netlist, I_T divided by each device's W/L.

The tangent of sqrt(I_D) against VGS, with VG - Vt = 2 I_D / gm, must not stand in for the knee. In weak inversion 2 I_D / gm falls to 2 n UT, while the 2 % knee stays near 4 UT. With the tangent, 21 of the 54 SKY130 edges missed the sweep by more than 30 mV (DR-16). The tangent's 2 I_D / gm stays in the fits file as the gm/I_D of the matching prediction.

Device fits
-----------

``caybiastune fit KIT`` fits every device geometry of the mirror netlist alone, at tt, ss and ff and at -40, 27 and 85 C. It steps the reverse source-bulk voltage from 0 in 50 mV steps, to 0.6 VDD on SKY130 and 0.7 VDD on SG13G2. Each corner takes three kinds of ngspice run, each with one model load and one thread.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - run
     - what it gives
   * - gate sweep
     - Each device with its drain at VDD/2, its gate swept from -0.3 V to VDD. The VGS at each density of the kit's grid, read in log current, and the tangent's 2 I_D / gm with its residual.
   * - knee sweep
     - One lone device a density, each gate at the VGS just found, the drains swept together from 0 to VDD/2 in 1 mV steps. The knee VDSsat of each, and from it Vt and beta per square.
   * - triode sweep
     - The kit's triode devices, with the gate at the kit's VCM and 2 mV either side, the drain swept to 0.23 V. beta = (dI_D/dVGS) / VDS and Vt = VCM - I_D / (beta VDS) - VDS / 2 at each VDS of a log grid from 1 mV to 0.215 V.

The fits file holds these tables for each device, corner and temperature, indexed by source-bulk step and density, or by VDS for a triode device.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - table
     - contents
   * - ``vgs_v``
     - VGS at the density, drain at VDD/2
   * - ``vdssat_v``
     - the 2 % knee
   * - ``vt_v``, ``beta_a_per_v2``
     - Vt = VGS - VDSsat, and beta = 2 I_D / VDSsat^2 per square, which the hand model reads
   * - ``two_id_over_gm_v``, ``residual``
     - the tangent's 2 I_D / gm and the rms misfit of its line over sqrt(I_D), for the matching prediction
   * - ``id_a_per_square``, ``beta_a_per_v2``, ``vt_v`` under ``triode``
     - the triode fit of the pair and replica at each VDS
   * - ``a_vt_mv_um``, ``a_beta_pct_um`` under ``mismatch``
     - the pair mismatch constants of each model's largest device, from 200 pairs at tt and 27 C with seed 11, for the matching prediction of the page cbt_mirror

The gate sweep starts at -0.3 V, because a thin-oxide sg13_lv_nmos carries more than the grid's lowest density with its gate at its source at ff and 27 C. A knee above 0.6 of VDD/3 (0.36 V on SKY130, 0.24 V on SG13G2) stops the fit, because a device still in triode at VDD/3 draws its saturation line through two triode points and shows a false knee just below VDD/3. The largest knee in the fits is 0.239 V, of the SKY130 cascode device at 1 uA a square and 85 C, and 0.200 V on SG13G2, of the sg13_lv_pmos switch at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 16 26 22 36

   * - kit
     - devices
     - current per square
     - run time
   * - SKY130
     - the mirror's pfet_01v8 and nfet_01v8, and the triode pair nfet_01v8 W = 0.5 um, five segments of 20 um
     - 10 pA to 1 uA
     - 44 s, three corners side by side
   * - SG13G2
     - the mirror's sg13_hv_pmos and sg13_hv_nmos, the DAC's sg13_lv_nmos and sg13_lv_pmos switches and inverters, and the triode pair sg13_hv_nmos W = 0.6 um, two segments of 20 um
     - 10 pA to 0.1 uA
     - 119 s, three corners side by side

``fits/sky130.json`` was made by ``caybiastune fit sky130`` at commit ff6f7f1, and ``fits/sg13g2.json`` by ``caybiastune fit sg13g2`` at commit e67b981, which holds the SG13G2 mirror sized for matching and the thick-oxide input pair at a VCM of 0.95 V. Its device tables and mismatch constants equal those of the file that it replaced, which ``caybiastune fit sg13g2`` wrote at commit 12a9d36. The SKY130 file's tables are those of the first knee fit at commit 84747a5, and the later run added the mismatch constants. The specification names the thin-oxide devices of SG13G2, which only the DAC's switches and inverters use, so they are fitted at the DAC's sizes. Their models sit in the kit's thin-oxide library, which the fit loads beside the thick-oxide one. The SG13G2 grid stops at 0.1 uA a square, since a 2 / 5 um sg13_hv_pmos with 0.7 V of source-bulk voltage reaches only 0.34 uA a square at ss and -40 C with its gate at VDD.

A few figures of one M1 unit of the SKY130 mirror (pfet_01v8, W = 10 um, L = 20 um, tt) show what the fits hold. At code 0, 0.63 nA a square, the knee and 2 I_D / gm agree, 92.6 and 93.6 mV at 27 C. At code 63, 8.5 nA a square, M1 moves toward moderate inversion, and 2 I_D / gm grows to 116 mV while the knee stays at 95 mV. Vt rises by about 185 mV at a source-bulk voltage of 0.8 V.

The triode fit of the SKY130 pair gives beta = 1.107 uA/V^2 at VDS1 = 31.6 mV, tt and 27 C, which is the figure of DR-17. Over the nine corner points beta at that VDS runs from 0.778 uA/V^2 (ss, 85 C) to 1.801 uA/V^2 (ff, -40 C), and Vt from 0.478 V to 0.621 V. At 0.215 V the pair carries 8.4 to 14.3 uA a square, which covers the pair's density at the top code.

The residual bound of the tangent is 0.05 of sqrt(I_D). The largest residual is now 4.7e-4 on SKY130 and 1.1e-3 on SG13G2.

Window bench
------------

The ``window`` bench prints ``vb_margin_mv``, the smallest distance of VB from either edge over all 64 codes, for the row ``vb_window`` (at least 50 mV).

signoff runs it as a command, ``.venv/bin/python -m caybiastune.window KIT benches/KIT/window.sp``, once for each corner point. The command puts signoff's model header and the netlist under test in front of the cards of ``benches/sky130/window.sp``, which sweep the code with the output at VDD/2 and write VG and VB at each code. It then reads the sizes of M1 and M3 from that same netlist, by how the devices connect, since an extracted netlist renumbers them. A change to the drawn cascode therefore reaches the figure, as DR-7 asks. The corner's fits come from ``fits/KIT.json``.

With the knee fits, the sign-off runs at commit 3d165a9 on SKY130 and at commit 53d7977 on SG13G2, after its resize for matching, give these worst margins. The lower edge binds at code 0 at every corner point of both kits.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 40

   * - kit
     - netlist
     - worst ``vb_margin_mv``
     - range over the nine corner points
   * - SKY130
     - extracted
     - 90.6 mV at ss, -40 C
     - 90.6 to 102.3 mV, the upper edge 400 mV or more from VB
   * - SG13G2
     - schematic
     - 65.5 mV at ss, -40 C
     - 65.5 to 90.7 mV, the upper edge 127 mV or more from VB

With the tangent fit the SKY130 margin read 82.5 mV. The knee fit moved the SKY130 lower edge down by 8 to 25 mV, which is what the agreement study found of the tangent. The SG13G2 mirror before its resize read 60.3 mV with the tangent fit and 56.0 mV with the knee fit.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - meaning
   * - ``vb_margin_mv``
     - smallest of VB - lower and upper - VB over the codes, in mV
   * - ``vb_margin_code``
     - the code where it occurs, the lowest on a tie
   * - ``vb_margin_upper``
     - 1 where the upper edge binds there, else 0
   * - ``lower_margin_mv``, ``upper_margin_mv``
     - smallest distance to each edge on its own
   * - ``halved_cascode_shift_mv``
     - the rise of the lower edge if M3 were drawn at half its width, from the fits at the code of least lower margin, which the fault ``m3_halved`` must beat

The command runs ngspice without signoff's ``.spiceinit``, so it does not use the kit's ``hsa`` mode. The bench takes operating points only, which agree between the two modes.

Resizing for the window
~~~~~~~~~~~~~~~~~~~~~~~

The mirror of the matching issue held VB only 50.7 mV above the lower edge at ss and -40 C, on the schematic, which is inside the row by 0.7 mV. The lower edge binds at every corner point, and the upper edge stays 460 mV or more away. VB had to rise against M1's drain, and the two usual levers were tried. The margins of this table were taken with the tangent fit of that time. Each figure below comes from ``signoff sim signoff/cbt_sky130.toml window --corner tt,ss,ff --at temp=-40,27,85 --schematic`` at the commit named, and the matching reserve from ``caybiastune matching sky130``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - sizes
     - worst margin
     - where
     - what else moved
   * - M3 and M4 4 units of 8/2 um, M6 one 8/2 um (commit 53d7593)
     - 50.7 mV
     - ss, -40 C
     - the first mirror
   * - M3 and M4 8 units of 8/2 um (commit 0a5c922)
     - 77.7 mV
     - ss, -40 C
     - The nominal copy error at ff, 85 C and code 0, output 0.1 V above VSS, rose from 0.261 % to 0.422 %, and the matching reserve fell to 3.48 sigma, under the 3.5 that DR-13 keeps. The error's slope over the output voltage doubled with the drain area of M4, which points to the drain leakage of M4. Rejected.
   * - M6 one 16/2 um device (commit 535e9f2)
     - 79.4 mV
     - ss, -40 C
     - M6 copies about 2.5 times I_T. The copy error and the matching reserve (3.86 sigma) stay as they were. The tall feed row raised the cell from 6,849 to 8,864 um2.
   * - M6 two 8/2 um units (commit dc484f3)
     - 82.5 mV
     - ss, -40 C
     - The same aspect ratio as one 16/2 um device, but the narrower units copy a little more and give 3 mV more margin. The feed row keeps the height of the cascode row, and the cell stays at 6,849 um2. This is the design.

A larger M6 copy puts M5 at a higher current density, which lifts VB by about n UT ln 2 over a plain copy. It costs about 50 nA more in the VB branch at code 63 (84 nA at ff and 85 C, where the architecture's budget carries 34 nA), which the 1 uA row has room for. A wider M3 lowers VGS3 by the same amount at no cost in current, but it widens M4 too, since the two must match.

The margin is nearly flat over the codes at -40 C, which is why the worst code of the first mirror sat at code 42, within 1 mV of code 0.

Agreement with ngspice
----------------------

``caybiastune agreement KIT`` finds the two edges by simulation and holds the hand model against them at codes 0, 32 and 63 at every corner and temperature.

A device's saturation voltage is the drain-source voltage at which its drain current, at its operating VGS and source-bulk voltage, lies 2 % below its saturation line. The line runs through the currents at VDS = VDD/2 and VDD/3, so the output conductance does not read as a missing saturation. The study finds it with a DC sweep of a lone device of the same geometry, with the same finder as the fits (``caybiastune/knee.py``). It then forces VB with a source, sweeps it from the rail to 0.8 V beyond the far rail (DR-20), and takes the lower edge where M1's drain-source voltage equals M1's saturation voltage and the upper edge where the same holds for M3. Each edge is settled by sweeping the lone device again at the voltages found there. The hand model gets the VG of the mirror with VB left to M5 and M8.

Each table gives BSIM's own VDSAT of one M1 segment at the lower edge and of one M3 segment at the upper edge, beside the edges. The study does not use it. In weak inversion it reads 31 to 53 mV on SKY130, where the device has lost far more than 2 % of its current, while the 2 % knee of the same device lies near 93 to 112 mV. PSP, the SG13G2 model, has no VDSAT, and the column gives its ``vdss`` instead.

Results
~~~~~~~

The SKY130 table below is the output of ``caybiastune agreement sky130`` at commit 3d165a9, with the knee fits of commit 84747a5, in 3 s on three cores. Voltages are in V from the rail, differences in mV, hand minus sweep.

SKY130, ``cells/sky130/cbt_mirror.spice``:

====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
corner temp_c code lower_hand_v lower_sweep_v lower_diff_mv vdsat_bsim_m1_v upper_hand_v upper_sweep_v upper_diff_mv vdsat_bsim_m3_v
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
tt     -40    0    0.9686       0.9571        11.5          0.0308          1.8483       1.8458        2.5           0.0343
tt     -40    32   1.0551       1.0449        10.2          0.0325          2.0454       2.0426        2.9           0.0350
tt     -40    63   1.0860       1.0748        11.2          0.0340          2.1058       2.1033        2.5           0.0355
tt     27     0    0.8210       0.8121        8.9           0.0396          1.4949       1.4941        0.8           0.0436
tt     27     32   0.9076       0.8986        9.0           0.0413          1.7053       1.7038        1.5           0.0444
tt     27     63   0.9403       0.9300        10.4          0.0429          1.7760       1.7749        1.1           0.0450
tt     85     0    0.7040       0.6965        7.5           0.0471          1.2173       1.2177        -0.3          0.0515
tt     85     32   0.7947       0.7872        7.5           0.0489          1.4331       1.4328        0.3           0.0523
tt     85     63   0.8281       0.8190        9.1           0.0505          1.5066       1.5066        0.0           0.0529
ss     -40    0    0.9798       0.9683        11.6          0.0308          1.8716       1.8690        2.6           0.0343
ss     -40    32   1.0665       1.0562        10.3          0.0325          2.0688       2.0659        2.9           0.0350
ss     -40    63   1.0974       1.0861        11.2          0.0341          2.1291       2.1265        2.6           0.0355
ss     27     0    0.8322       0.8233        8.9           0.0396          1.5184       1.5175        0.9           0.0436
ss     27     32   0.9190       0.9099        9.1           0.0413          1.7290       1.7274        1.6           0.0444
ss     27     63   0.9518       0.9414        10.4          0.0429          1.7997       1.7985        1.2           0.0450
ss     85     0    0.7153       0.7077        7.5           0.0471          1.2411       1.2413        -0.2          0.0515
ss     85     32   0.8061       0.7986        7.6           0.0489          1.4570       1.4566        0.4           0.0524
ss     85     63   0.8395       0.8304        9.2           0.0505          1.5305       1.5304        0.1           0.0530
ff     -40    0    0.9573       0.9459        11.4          0.0308          1.8249       1.8225        2.4           0.0343
ff     -40    32   1.0438       1.0336        10.2          0.0325          2.0221       2.0193        2.8           0.0350
ff     -40    63   1.0746       1.0635        11.1          0.0340          2.0824       2.0800        2.4           0.0355
ff     27     0    0.8098       0.8009        8.8           0.0396          1.4714       1.4707        0.7           0.0436
ff     27     32   0.8963       0.8873        9.0           0.0413          1.6817       1.6803        1.4           0.0444
ff     27     63   0.9289       0.9186        10.3          0.0428          1.7523       1.7513        1.0           0.0449
ff     85     0    0.6927       0.6852        7.4           0.0471          1.1936       1.1940        -0.4          0.0514
ff     85     32   0.7833       0.7759        7.5           0.0489          1.4093       1.4090        0.3           0.0523
ff     85     63   0.8166       0.8076        9.1           0.0504          1.4827       1.4828        -0.1          0.0529
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============

SG13G2, ``cells/sg13g2/cbt_mirror.spice``, the mirror sized for matching, from ``caybiastune agreement sg13g2`` at commit 53d7977 with the fits of commit 747c540:

====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
corner temp_c code lower_hand_v lower_sweep_v lower_diff_mv vdsat_bsim_m1_v upper_hand_v upper_sweep_v upper_diff_mv vdsat_bsim_m3_v
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
tt     -40    0    0.6421       0.6504        -8.3          0.0788          1.3411       1.3418        -0.6          0.0786
tt     -40    32   0.7056       0.7141        -8.4          0.0803          1.4854       1.4860        -0.6          0.0790
tt     -40    63   0.7274       0.7359        -8.4          0.0816          1.5321       1.5327        -0.6          0.0793
tt     27     0    0.5392       0.5502        -11.1         0.1014          1.0339       1.0347        -0.8          0.1012
tt     27     32   0.6214       0.6325        -11.2         0.1028          1.2255       1.2262        -0.7          0.1015
tt     27     63   0.6488       0.6600        -11.2         0.1041          1.2863       1.2870        -0.7          0.1018
tt     85     0    0.4368       0.4506        -13.8         0.1210          0.7275       0.7284        -0.9          0.1208
tt     85     32   0.5363       0.5501        -13.7         0.1224          0.9663       0.9672        -0.9          0.1211
tt     85     63   0.5691       0.5828        -13.7         0.1237          1.0409       1.0418        -0.9          0.1214
ss     -40    0    0.6929       0.7013        -8.3          0.0788          1.4685       1.4691        -0.6          0.0786
ss     -40    32   0.7571       0.7656        -8.5          0.0803          1.6145       1.6151        -0.6          0.0790
ss     -40    63   0.7793       0.7878        -8.5          0.0817          1.6618       1.6624        -0.6          0.0793
ss     27     0    0.5887       0.5998        -11.2         0.1014          1.1582       1.1590        -0.8          0.1012
ss     27     32   0.6718       0.6830        -11.3         0.1029          1.3518       1.3525        -0.7          0.1016
ss     27     63   0.6996       0.7109        -11.3         0.1042          1.4133       1.4140        -0.7          0.1019
ss     85     0    0.4851       0.4990        -13.9         0.1210          0.8493       0.8502        -0.9          0.1208
ss     85     32   0.5857       0.5995        -13.8         0.1224          1.0902       1.0910        -0.9          0.1211
ss     85     63   0.6188       0.6327        -13.8         0.1238          1.1656       1.1665        -0.9          0.1214
ff     -40    0    0.5914       0.5996        -8.2          0.0788          1.2149       1.2155        -0.6          0.0786
ff     -40    32   0.6542       0.6625        -8.4          0.0802          1.3575       1.3580        -0.6          0.0790
ff     -40    63   0.6757       0.6840        -8.4          0.0815          1.4035       1.4041        -0.6          0.0793
ff     27     0    0.4897       0.5007        -11.0         0.1014          0.9107       0.9115        -0.8          0.1012
ff     27     32   0.5710       0.5821        -11.1         0.1028          1.1003       1.1011        -0.7          0.1015
ff     27     63   0.5981       0.6092        -11.1         0.1041          1.1604       1.1611        -0.8          0.1018
ff     85     0    0.3885       0.4023        -13.8         0.1209          0.6065       0.6075        -0.9          0.1208
ff     85     32   0.4870       0.5007        -13.6         0.1223          0.8434       0.8443        -0.9          0.1211
ff     85     63   0.5194       0.5330        -13.6         0.1236          0.9173       0.9182        -0.9          0.1213
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============

Every edge of both kits lies within 30 mV of its sweep, and the sweep places every edge, also the SG13G2 upper edges at ss and -40 C, which lay 1.75 V from the rail at code 63 before the resize. On SKY130 the lower edge reads 7.4 to 11.6 mV high and the upper edge -0.4 to +2.9 mV. On SG13G2 the lower edge reads 8.2 to 13.9 mV low and the upper edge 0.6 to 0.9 mV low. Before the SG13G2 mirror was sized for matching, at commit 3d165a9, both its edges lay within 1.1 mV. The resized M1 is built of stacks of two 8/20 um segments, and the fits describe it by one 8/20 um segment at the same current per square. This study did not show that the stack is the cause. At the binding point of the window, ss, -40 C, code 0, the hand model's lower edge lies 8.3 mV below the sweep's, so the window bench overstates that margin by 8.3 mV. The SKY130 figures agree with the reviewer's check by simulation in the third round of the design review, +5 to +12 mV at the lower edge and +0.2 to +2.5 mV at the upper edge. This study did not break the lower edge's offset down further.

With the tangent fit, the same study at commit b8c4f30 put 21 of 54 SKY130 edges and 3 of 54 SG13G2 edges outside 30 mV, the largest 46.5 mV at the SKY130 upper edge, tt, 85 C, code 0. No edge is a listed miss any more, and ``tests/test_window_agreement.py`` holds the four SKY130 edges at tt and 27 C, codes 0 and 63, within 30 mV.

Faults
------

Two faults of the specification guard the window. Each is a patch in ``tests/faults/`` that signoff applies to a copy of the project. ``m3_halved`` runs on both kits, with a patch of each kit's design file.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - fault
     - change
     - result
   * - ``sqrt_ratio_inverted``
     - the lower edge takes sqrt(b3/b1)
     - caught. The hand-model test on a case with b1/b3 = 4 fails.
   * - ``m3_halved``, SKY130
     - the cascodes drawn at 4 um in place of 8 um
     - a listed miss. ``vb_window`` stays met at 60.6 mV.
   * - ``m3_halved``, SG13G2
     - the cascodes drawn at 6 um in place of 12 um
     - caught. ``vb_window/schematic`` falls from 65.5 mV to 44.3 mV at ss and -40 C.

In weak inversion the knee hardly depends on the width, so the fitted sqrt(b1/b3) stays near 1 whatever the sizes, and the sizes act through VGS3. An inverted ratio therefore moves the edges by a few tens of millivolts at most points, which the agreement study could not tell from a fit error. Only the hand model's unit test, on a case with b1/b3 = 4, catches it (DR-19).

Halving M3 doubles its current density, so the lower edge VDSsat1 + VGS3 rises by the rise of VGS3 at twice M3's density. The window bench prints that rise from the fits, at M3's source-bulk voltage at the lower edge and at the code of least lower margin, as ``halved_cascode_shift_mv`` (DR-18). These figures come from ``signoff run signoff/cbt_sky130.toml -j 4`` at commit 3d165a9 and ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2 -v`` at commit 53d7977.

.. list-table::
   :header-rows: 1
   :widths: 14 18 22 22 24

   * - kit
     - binding point
     - rise of VGS3 from the fits
     - reserve over 50 mV
     - margin with the fault
   * - SKY130
     - ss, -40 C, code 0
     - 28.1 mV
     - 40.6 mV (margin 90.6 mV)
     - 60.6 mV at code 45, met
   * - SG13G2
     - ss, -40 C, code 0
     - 20.9 mV
     - 15.5 mV (margin 65.5 mV)
     - 44.3 mV at code 0, failed

On SKY130 the reserve is larger than the shift, so the row stays met, and the fault stands as a listed miss in ``signoff/pending``. VB is not moved toward the limit to catch it. DR-18 put the SKY130 shift at about 15 mV. That is what a sweep of the halved mirror gives, 14.2 mV at ss, -40 C, code 0 (``caybiastune agreement sky130 --netlist`` on the netlist rendered from the fault's patch). The fits hold no 4 um cascode, so the hand model reads the halved M3 with the fits of the 8 um device. A 4 um wide pfet_01v8 at L = 2 um sits about 15 mV lower in VGS than an 8 um one at the same current per square (a fit of both at ss and -40 C, VSB 0.1 V), so the hand model's edge of the halved mirror rises by 28.9 mV where the sweep's rises by 14.2 mV, and it reads 26 mV high there. The fault's effect on the row is the hand model's 28 mV, since the window bench reads the committed fits.
