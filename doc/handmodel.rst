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

The mirror runs in weak inversion at most codes, where a square law with fixed Vt and beta does not hold. The model therefore takes Vt and beta locally, at each device's current density at the code. From the tangent of sqrt(I_D) against VGS, VG - Vt becomes 2 I_D / gm and beta becomes gm^2 / (2 I_D). The densities come from the sizes of M1 and M3 in the netlist, I_T divided by each device's W/L.

Device fits
-----------

``caybiastune fit KIT`` sweeps every device geometry of the mirror netlist alone, as a diode, at tt, ss and ff and at -40, 27 and 85 C. It steps the reverse source-bulk voltage from 0 in 50 mV steps, to 0.6 VDD on SKY130 and 0.7 VDD on SG13G2, and it writes Vt, beta per square and the residual of each tangent on a fixed grid of current per square into ``fits/KIT.json``. Each file names the command and commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - kit
     - command
     - current per square
     - run time
   * - SKY130
     - ``caybiastune fit sky130``
     - 10 pA to 1 uA
     - 8.8 s on three cores
   * - SG13G2
     - ``caybiastune fit sg13g2``
     - 10 pA to 0.1 uA
     - 10.7 s on three cores

``fits/sky130.json`` was made at commit 87c82f0 and ``fits/sg13g2.json`` at commit 41a95e3. The SG13G2 mirror is built of thick-oxide sg13_hv_pmos and sg13_hv_nmos devices, and those are the devices that its fits describe. Its grid stops at 0.1 uA a square, since a 2 / 5 um sg13_hv_pmos with 0.7 V of source-bulk voltage reaches only 0.34 uA a square at ss and -40 C with its gate at VDD. Its source-bulk steps go on to 0.7 VDD, because M3 sits 0.7 V above its well at the upper edge at ss and -40 C.

A few figures of the SKY130 pfet_01v8 (W = 10 um, L = 20 um, tt, 27 C) show what the fits hold. 2 I_D / gm is 94 mV at 0.68 nA a square and 114 mV at 6.8 nA a square, which are the densities of M1 at codes 0 and 63. Vt rises by 27 mV at a source-bulk voltage of 0.1 V and by about 185 mV at 0.8 V.

The residual bound is 0.05 of sqrt(I_D). It was set for the first SG13G2 fits of the thin-oxide sg13_lv_nmos, whose diode is not in saturation at its lowest densities (largest residual 0.017). The largest residual is now 4.7e-4 on SKY130 and 7.5e-4 on SG13G2. The mirror's NMOS devices M7 and M8 do not enter the window, and the model reads only the PMOS fits.

Window bench
------------

The ``window`` bench prints ``vb_margin_mv``, the smallest distance of VB from either edge over all 64 codes, for the row ``vb_window`` (at least 50 mV).

signoff runs it as a command, ``.venv/bin/python -m caybiastune.window sky130 benches/sky130/window.sp``, once for each corner point. The command puts signoff's model header and the netlist under test in front of the cards of ``benches/sky130/window.sp``, which sweep the code with the output at VDD/2 and write VG and VB at each code. It then reads the sizes of M1 and M3 from that same netlist, by how the devices connect, since an extracted netlist renumbers them. A change to the drawn cascode therefore reaches the figure, as DR-7 asks. The corner's fits come from ``fits/sky130.json``.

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

The command runs ngspice without signoff's ``.spiceinit``, so it does not use the kit's ``hsa`` mode. The bench takes operating points only, which agree between the two modes.

Resizing for the window
~~~~~~~~~~~~~~~~~~~~~~~

The mirror of the matching issue held VB only 50.7 mV above the lower edge at ss and -40 C, on the schematic, which is inside the row by 0.7 mV. The lower edge binds at every corner point, and the upper edge stays 460 mV or more away. VB had to rise against M1's drain, and the two usual levers were tried. Each figure below comes from ``signoff sim signoff/cbt_sky130.toml window --corner tt,ss,ff --at temp=-40,27,85 --schematic`` at the commit named, and the matching reserve from ``caybiastune matching sky130``.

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

A device's saturation voltage is the drain-source voltage at which its drain current, at its operating VGS and source-bulk voltage, lies 2 % below its saturation line. The line runs through the currents at VDS = VDD/2 and VDD/3, so the output conductance does not read as a missing saturation. The study finds it with a DC sweep of a lone device of the same geometry. It then forces VB with a source, sweeps it past both edges, and takes the lower edge where M1's drain-source voltage equals M1's saturation voltage and the upper edge where the same holds for M3. Each edge is settled by sweeping the lone device again at the voltages found there. The hand model gets the VG of the mirror with VB left to M5 and M8.

Each table gives BSIM's own VDSAT of one M1 segment at the lower edge and of one M3 segment at the upper edge, beside the edges. The study does not use it. In weak inversion it reads 31 to 53 mV on SKY130, where the device has lost far more than 2 % of its current, while the 2 % knee of the same device lies near 93 to 112 mV. PSP, the SG13G2 model, has no VDSAT, and the column gives its ``vdss`` instead.

Results
~~~~~~~

The SKY130 table below is the output of ``caybiastune agreement sky130`` at commit b8c4f30, 3 s on three cores, and the SG13G2 table that of ``caybiastune agreement sg13g2``. Voltages are in V from the rail, differences in mV, hand minus sweep.

SKY130, ``cells/sky130/cbt_mirror.spice``:

====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
corner temp_c code lower_hand_v lower_sweep_v lower_diff_mv vdsat_bsim_m1_v upper_hand_v upper_sweep_v upper_diff_mv vdsat_bsim_m3_v
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
tt     -40    0    0.9759       0.9571        18.8          0.0308          1.8775       1.8458        31.7          0.0343
tt     -40    32   1.0657       1.0449        20.8          0.0325          2.0620       2.0426        19.4          0.0350
tt     -40    63   1.0943       1.0748        19.5          0.0340          2.1213       2.1033        18.0          0.0355
tt     27     0    0.8193       0.8121        7.2           0.0396          1.5382       1.4941        44.1          0.0436
tt     27     32   0.9299       0.8986        31.3          0.0413          1.7260       1.7038        22.1          0.0444
tt     27     63   0.9638       0.9300        33.8          0.0429          1.7896       1.7749        14.7          0.0450
tt     85     0    0.6948       0.6965        -1.7          0.0471          1.2642       1.2177        46.5          0.0515
tt     85     32   0.8129       0.7872        25.6          0.0489          1.4636       1.4328        30.8          0.0523
tt     85     63   0.8525       0.8190        33.5          0.0505          1.5297       1.5066        23.1          0.0529
ss     -40    0    0.9873       0.9683        19.0          0.0308          1.9004       1.8690        31.3          0.0343
ss     -40    32   1.0772       1.0562        21.0          0.0325          2.0849       2.0659        19.1          0.0350
ss     -40    63   1.1058       1.0861        19.6          0.0341          2.1453       2.1265        18.8          0.0355
ss     27     0    0.8307       0.8233        7.4           0.0396          1.5615       1.5175        44.0          0.0436
ss     27     32   0.9415       0.9099        31.6          0.0413          1.7490       1.7274        21.5          0.0444
ss     27     63   0.9755       0.9414        34.1          0.0429          1.8126       1.7985        14.1          0.0450
ss     85     0    0.7059       0.7077        -1.8          0.0471          1.2875       1.2413        46.2          0.0515
ss     85     32   0.8245       0.7986        26.0          0.0489          1.4869       1.4566        30.4          0.0524
ss     85     63   0.8640       0.8304        33.6          0.0505          1.5532       1.5304        22.8          0.0530
ff     -40    0    0.9646       0.9459        18.7          0.0308          1.8541       1.8225        31.6          0.0343
ff     -40    32   1.0543       1.0336        20.7          0.0325          2.0392       2.0193        19.9          0.0350
ff     -40    63   1.0829       1.0635        19.4          0.0340          2.0985       2.0800        18.5          0.0355
ff     27     0    0.8079       0.8009        6.9           0.0396          1.5149       1.4707        44.2          0.0436
ff     27     32   0.9183       0.8873        31.1          0.0413          1.7025       1.6803        22.2          0.0444
ff     27     63   0.9528       0.9186        34.1          0.0428          1.7661       1.7513        14.8          0.0449
ff     85     0    0.6833       0.6852        -1.9          0.0471          1.2403       1.1940        46.3          0.0514
ff     85     32   0.8012       0.7759        25.3          0.0489          1.4400       1.4090        31.0          0.0523
ff     85     63   0.8408       0.8076        33.2          0.0504          1.5063       1.4828        23.5          0.0529
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============

SG13G2, ``cells/sg13g2/cbt_mirror.spice``, at commit 2edda28 in 3 s on three cores:

====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
corner temp_c code lower_hand_v lower_sweep_v lower_diff_mv vdsat_bsim_m1_v upper_hand_v upper_sweep_v upper_diff_mv vdsat_bsim_m3_v
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============
tt     -40    0    0.6708       0.6762        -5.4          0.0799          1.4372       1.4173        19.9          0.0787
tt     -40    32   0.7565       0.7470        9.5           0.0870          1.5881       1.5698        18.3          0.0797
tt     -40    63   0.7943       0.7743        20.1          0.0928          1.6395       1.6228        16.7          0.0806
tt     27     0    0.5791       0.5840        -4.9          0.1024          1.1600       1.1376        22.4          0.1013
tt     27     32   0.6849       0.6735        11.4          0.1096          1.3586       1.3370        21.6          0.1022
tt     27     63   0.7299       0.7069        23.1          0.1156          1.4241       1.4046        19.5          0.1031
tt     85     0    0.4889       0.4916        -2.7          0.1220          0.8810       0.8587        22.4          0.1209
tt     85     32   0.6127       0.5986        14.2          0.1293          1.1268       1.1040        22.8          0.1217
tt     85     63   0.6649       0.6375        27.4          0.1356          1.2074       1.1857        21.6          0.1226
ss     -40    0    0.7233       0.7276        -4.3          0.0799          1.5654       1.5459        19.5          0.0788
ss     -40    32   0.8107       0.7993        11.4          0.0872          1.7182       none          none          none
ss     -40    63   0.8494       0.8271        22.3          0.0931          1.7703       none          none          none
ss     27     0    0.6304       0.6342        -3.8          0.1025          1.2854       1.2633        22.1          0.1013
ss     27     32   0.7381       0.7249        13.2          0.1099          1.4862       1.4651        21.1          0.1023
ss     27     63   0.7845       0.7588        25.7          0.1160          1.5531       1.5337        19.4          0.1032
ss     85     0    0.5391       0.5406        -1.5          0.1220          1.0043       0.9819        22.4          0.1209
ss     85     32   0.6654       0.6489        16.4          0.1296          1.2523       1.2298        22.5          0.1218
ss     85     63   0.7191       0.6885        30.6          0.1360          1.3335       1.3127        20.8          0.1227
ff     -40    0    0.6186       0.6249        -6.3          0.0798          1.3101       1.2900        20.0          0.0787
ff     -40    32   0.7028       0.6947        8.0           0.0868          1.4592       1.4404        18.8          0.0797
ff     -40    63   0.7394       0.7216        17.8          0.0924          1.5097       1.4926        17.1          0.0805
ff     27     0    0.5276       0.5339        -6.3          0.1024          1.0363       1.0133        23.0          0.1013
ff     27     32   0.6314       0.6223        9.1           0.1094          1.2324       1.2102        22.2          0.1022
ff     27     63   0.6755       0.6551        20.4          0.1153          1.2975       1.2769        20.6          0.1030
ff     85     0    0.4377       0.4426        -4.9          0.1219          0.7597       0.7366        23.0          0.1209
ff     85     32   0.5601       0.5483        11.8          0.1291          1.0028       0.9795        23.3          0.1217
ff     85     63   0.6109       0.5866        24.3          0.1352          1.0819       1.0601        21.8          0.1225
====== ====== ==== ============ ============= ============= =============== ============ ============= ============= ===============

At ss and -40 C the upper edge at codes 32 and 63 lies more than 0.5 V beyond VDD, past the end of the study's sweep of VB, and the table gives none for it.

Misses
~~~~~~

An edge that lies more than 30 mV from its sweep is a listed miss. SKY130 has 21 of 54 edges beyond 30 mV, the largest 46.5 mV. SG13G2 has 3 of 54, the lower edge at code 63, ss and 85 C by 30.6 mV and the two upper edges at ss and -40 C that the sweep does not reach. The tables above give every figure. The row ``caybiastune:handmodel:agreement`` of ``signoff/pending`` stays open, and ``tests/test_window_agreement.py`` keeps the two misses at tt, 27 C as expected failures.

The misses come from the model's saturation voltage. In weak inversion the 2 % knee lies near 4 UT whatever the slope factor n, while 2 I_D / gm is 2 n UT. The two agree only where n is near 2, as for M1 of the SKY130 mirror with its source on its bulk. These SKY130 cases at tt and 27 C show the parts.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - edge
     - hand - sweep
     - where it comes from
   * - upper, code 0
     - 44.1 mV
     - 2 I_D / gm of M3 is 79 mV, against a knee of 112 mV, so Vt3 = VGS3 - 2 I_D / gm reads high by 32 mV. The rest comes from M3's source-bulk voltage, which the model puts 36 mV deeper than the sweep finds.
   * - lower, code 0
     - 7.2 mV
     - 2 I_D / gm of M1 is 96 mV against a knee of 93 mV, and M3's VGS in the diode fit lies 3.5 mV above its VGS at the edge.
   * - lower, code 63
     - 33.9 mV
     - M1 moves toward moderate inversion, where 2 I_D / gm (119 mV) grows faster than the knee (95 mV), which gives 23.5 mV. M3's VGS in the diode fit lies 10.4 mV above its VGS at the edge.

On SKY130 the lower edge binds, and there the model reads high, so the window bench understates the margin by up to 34 mV. The upper edge lies 460 mV or more away. On SG13G2 the lower edge binds as well, and the model reads it 1.5 to 6.3 mV low at code 0, where the margin is smallest, so the window bench overstates that margin by at most 6.3 mV. At codes 32 and 63 it reads high by 8 to 31 mV. The upper edge reads 17 to 23 mV high, and in the window bench it lies 240 mV or more from VB. The first SG13G2 test case, built of thin-oxide devices, missed at 30 of 54 edges. This study does not say why the thick-oxide mirror agrees so much better.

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
     - caught. The hand-model test with b1 different from b3 fails.
   * - ``m3_halved``, SKY130
     - the cascodes drawn at 4 um in place of 8 um
     - a listed miss. ``vb_window`` stays met at 50.5 mV.
   * - ``m3_halved``, SG13G2
     - the cascodes drawn at 2 um in place of 4 um
     - caught. ``vb_window/schematic`` falls from 60.3 mV to 39.0 mV at ss and -40 C, in the sign-off run at commit 2edda28.

Halving M3 doubles its current density, so VGS3 and with it the lower edge rise by about n UT ln 2, while VB and VG do not move. DR-7 gives the shift as (sqrt(2) - 1) sqrt(b1/b3) (VG - Vt1), 34.1 mV at code 0, ss and -40 C with the fitted values there, and the hand model itself, evaluated with ``caybiastune.handmodel.window`` at the schematic's VG, moves the lower edge by 28.6 mV at that point. In the sign-off run at commit b8c4f30 the smallest margin fell from 82.5 mV (ss, -40 C, code 17) to 50.5 mV (ss, -40 C, code 29), a rise of about 32 mV. The design's reserve over the 50 mV limit is 32.5 mV, which is larger, so the row stays met by 0.5 mV and the fault is a listed miss in ``signoff/pending``.

The design was not moved toward the limit to catch the fault. The feed device of two 8/2 um units gives about 3 mV more margin on the extracted netlist than the single 16/2 um device, under which the same fault was caught at 47.3 mV, and it was chosen for its smaller cell. DR-7 foresaw this case.

