cbt_gm, triode transconductor
=============================

``cbt_gm`` is the fully differential transconductor of ``cbt_core``. Its input pair works in triode at a drain-source voltage VDS1 that the tuning current sets, so its transconductance follows the code. The bias cell ``cbt_bias`` hands it the tuning current I_T at IT and the cascode bias VB of its mirror.

Circuit
-------

The input devices M1A and M1B are long NMOS devices with their sources on VSS and their gates on INP and INN. In triode, at a fixed VDS1, the drain current of each is linear in its gate voltage, I = beta1 VDS1 (VGS - Vt - VDS1 / 2).

The replica M1R is a copy of M1A with its gate on VCM. I_T enters at IT and flows down through the replica's cascode MCR into M1R. MCR is diode-connected, so IT settles at the replica's drain voltage plus the VGS of MCR, and the replica's drain XR sits at the VDS1 at which M1R carries I_T. MCR needs no amplifier, because the mirror forces the current and there is nothing for a loop to hold. An amplifier there would only add its own offset to VDS1 on both sides at once.

Each input device has a regulated cascode. The amplifier AA compares the drain XA of M1A with XR and drives the gate of the cascode MCA, and AB does the same for M1B. The drains sit 6 to 124 mV above VSS on SKY130 and 2.8 to 79 mV on SG13G2, so the amplifiers have PMOS inputs, each pair in a well of its own tied to its tail, with an NMOS mirror load. Their tails are PMOS devices on VB of the length of a mirror unit, so the tail current follows I_T. Each input device equals the replica, so at Vid = 0 it carries I_T, because it sits at the same gate and drain voltages. The cascodes MCA and MCB then carry the same current as MCR, and the amplifiers' outputs sit where MCR's gate sits.

The core currents flow from VDD through the division mirrors into the cascodes. Each division mirror is a wide-swing cascode mirror with N input units and one output unit, N = 8 on both kits, so it copies its core current to OUTP or OUTN at 1/N and returns the rest to VDD. Both mirrors share one VB diode, D5, which a copy of I_T from the NMOS bias line VN feeds. VN is an NMOS diode fed from VB by the PMOS PN.

The output sinks SKP and SKN take the common-mode current from the outputs. The CMFB amplifier sets them. It has two NMOS pairs, one for each output, each with one output-side unit against five units on VCM and a tail from VN, three units on SKY130 and four on SG13G2. The output-side current of both pairs returns through the PMOS fold MF1 and MF2 into the NMOS diode MS, whose gate drives the sinks. The VCM-side current goes to VDD. At the operating point one sixth of each tail flows in the output-side unit, so the sinks can reach six times their operating current when the outputs rise. Gate capacitors of 10/10 um on each output compensate the common-mode loop, three NMOS to VSS on SKY130 and one PMOS to VDD on SG13G2. SKY130 needs three since its sinks were lengthened (section Conductance at the ports). On SG13G2 one is enough, and the loop bench finds the CMFB loop's margin at 64.4 degrees or more (page ``cbt_core``). Without them the unloaded outputs carry only their parasitics, the loop's crossover lies above the poles of the fold and of the sink gate, and the CMFB rang in a limit cycle of about 4.4 ms in the power-up bench.

With an ideal copy of VDS1 and N the division ratio, the transconductance is

    gm = beta1 VDS1 / (2 N)

and with OUTP and OUTN joined, the differential output current is (I1 - I2) / (2 N). beta1 is the beta of one input device.

Input of SG13G2 and its headroom
--------------------------------

The SG13G2 input pair and replica are thick-oxide sg13_hv_nmos devices, and VCM sits at 0.95 V. The first release drew them thin-oxide at a VCM of VDD/2, where a thick-oxide NMOS had too little VCM - Vt. A thin-oxide gate tunnels, though, and the section Conductance at the ports shows what that cost. The pair's input conductance reached 1.79 nS at ff and 85 C against a gm of 2 nS, and the section's gain fell to 0.48. The architecture offers two inputs that do not conduct through their gate. A thick-oxide NMOS pair keeps the cell as it is and needs only a higher VCM and a larger VGS at the CMFB inputs. A PMOS input needs the whole cell mirrored with a PMOS-input CMFB, and a thin-oxide sg13_lv_pmos still draws 69 to 111 pS of gate conductance at ff and 85 C (DR-35), most of the 106 pS that ``section_gain`` allows. So SG13G2 takes the thick-oxide NMOS pair.

Each input device is two segments of 0.6/20 um and equals the replica, as on SKY130, and the division ratio is 8. Sweeps of a 1/20 um sg13_hv_nmos in triode with its gate at 0.75 to 1.0 V, on a tree that was not committed, set the candidate VCM before the sizes were chosen. ``caybiastune fit sg13g2`` at commit e67b981 then fits the sized device in triode with its gate at VCM = 0.95 V. The table gives VCM - Vt and the beta per square at a VDS of 31.6 mV.

.. list-table:: The SG13G2 input device in triode at VGS = 0.95 V, VDS = 31.6 mV
   :header-rows: 1

   * - corner
     - VCM - Vt at -40 C
     - VCM - Vt at 27 C
     - VCM - Vt at 85 C
     - beta per square at 27 C
   * - ss
     - 0.221 V
     - 0.279 V
     - 0.341 V
     - 110 uA/V2
   * - tt
     - 0.248 V
     - 0.309 V
     - 0.374 V
     - 121 uA/V2
   * - ff
     - 0.277 V
     - 0.343 V
     - 0.409 V
     - 133.5 uA/V2

VCM has a window, and ``caybiastune headroom sg13g2 --vcm V`` finds its edges. The study sweeps the two-core section of the start-up bench to plus and minus 200 mV of differential input, which gives about 0.4 Vpp at the outputs, and reads the nodes of the table below at each step. It fits the input device in triode again at the lowest gate voltage that the second core reaches, since the CMFB lets the output common mode fall at a wide swing (DR-37). The pair stays in triode while VG - Vt - VDS1 at that gate is above zero. It also holds both outputs with a source, sweeps them from VCM to VDD, and reads the drain current of the division output D4A. The division output must keep its current within 2 % up to the highest output that the section reaches. At commit de7414e the pair's reserve at ss, -40 C and code 63 is -2.2 mV at a VCM of 0.91 V and 12.5 mV at 0.92 V. The division output loses 1.98 % at ss, 85 C and code 63 at 1.01 V and 2.22 % at ff and 85 C at 1.02 V. So VCM may lie from about 0.912 to 1.01 V. At 0.95 V the design keeps 39 mV from the lower edge and 60 mV from the upper one.

A thick-oxide pair at 0.95 V keeps less triode reserve than the thin-oxide one did. The thin-oxide pair had 0.112 V at VCM - Vid/2, which DR-37 showed to be 0.059 V at the lowest gate. The thick-oxide pair keeps 48 mV at its lowest gate at ss, -40 C and code 63. The CMFB inputs are long, three segments of 0.5/20 um, so that their larger VGS leaves their tails well above VSS. The output common mode then also falls less at a wide swing, 57 mV at ss, -40 C and code 63. Four tail units in place of three make one sixth of the tail about equal to the division output's I_T / 8, so the outputs rest within 8.3 mV of VCM. Trials on a tree that was not committed, with the first release's three tail units and short CMFB inputs of 20/0.5 um, showed why. The common mode fell by 100 to 112 mV at that point, and the outputs rested 25 to 28 mV above VCM at 27 C. The second core, whose gates sit on the outputs, then had about 2 % more gm than the first, and the section's gain was only 0.969 to 0.979 at 27 C and code 20.

The thick-oxide pair costs temperature stability. At tt its VCM - Vt runs from 0.248 V at -40 C to 0.374 V at 85 C, 41 % of its value at 27 C, against 0.362 to 0.481 V, 28 %, for the thin-oxide pair at 0.6 V. gm at a fixed code follows I_T / (VCM - Vt), so it moves more with temperature. At the trimmed code at tt, one core's gm is 2.51 nS at -40 C and 1.64 nS at 85 C. The drift bench measures it as the stretch row ``gm_drift``, which both kits miss (page cbt_core).

The figures below come from ``caybiastune headroom sg13g2 --jobs 3`` at commit de7414e, over the nine corner points at codes 0 and 63. Each is the worst over those points.

.. list-table:: Headroom of cbt_gm on SG13G2, schematic
   :header-rows: 1

   * - quantity
     - worst value
     - where
     - need
   * - VCM - Vt of the input pair at its resting VDS1
     - 0.218 V
     - ss, -40 C, code 0
     - well above VDS1 and Vid/2
   * - VDS1 at XR
     - 79 mV
     - ss, -40 C, code 63
     - inside the triode fit's grid of 1 to 215 mV
   * - VG - Vt - VDS1 of the input pair at the lowest gate at 0.4 Vpp
     - 48 mV, at a gate of 0.784 V
     - ss, -40 C, code 63
     - above 0, so that the pair stays in triode
   * - highest output at 0.4 Vpp
     - 1.023 V
     - ss, 85 C, code 63
     - below the division output's 2 % compliance
   * - loss of the division output's current at the highest output
     - 0.26 %
     - ss, 85 C, code 63
     - at most 2 %
   * - output at which the division output loses 2 %
     - 1.080 V
     - tt, 85 C, code 63
     - above the highest output
   * - amplifier tail VDS, VDD - SA
     - 0.229 V
     - ss, -40 C, code 63
     - above about 4 UT, 0.08 V at -40 C
   * - amplifier input VSD at the output side, SA - GA
     - 0.199 V
     - ff, -40 C, code 0
     - above about 4 UT, 0.08 V at -40 C
   * - amplifier output, the load's VDS, GA
     - 0.265 V
     - ff, 85 C, code 0
     - above about 4 UT, 0.12 V at 85 C
   * - division mirror input VSG, VDD - DA
     - 0.329 V
     - ff, 85 C, code 0
     - the input units' VSG, so D1 leaves room for D3
   * - division cascode gate line, VDD - VBD
     - 0.413 V
     - ff, 85 C, code 0
     - room for D3 and D4 below VDD
   * - mirror output headroom, VDD - IT
     - 0.480 V
     - ss, -40 C, code 63
     - above the mirror's compliance, at most 0.117 V
   * - CMFB tail VDS at 0.4 Vpp, CP and CN
     - 0.138 V
     - ss, -40 C, code 63
     - above about 4 UT, 0.08 V at -40 C
   * - CMFB input VDS at 0.4 Vpp, FO - CP and FO - CN
     - 0.272 V
     - ss, -40 C, code 63
     - above about 4 UT
   * - output common mode against VCM at rest
     - 8.3 mV above
     - ss, 85 C, code 63
     - no row, the CMFB's resting error
   * - fall of the output common mode at 0.4 Vpp
     - 102 mV
     - ss, -40 C, code 0
     - small beside the triode reserve

The largest fall of the output common mode lies at code 0, where the CMFB's current is least and its inputs are in weak inversion, but VDS1 is then only 4.6 mV and the triode reserve 75 mV. At code 63 the fall is at most 57 mV. Every other device of the cell is thick-oxide too, as in the first release. A thin-oxide gate loses current to tunnelling at these currents, and at an amplifier's node that current is an offset. Thin-oxide loads of 0.3/200 um left the amplifiers 0.9 mV of systematic offset at tt and 27 C, and thin-oxide cascodes of 0.45/60 um up to 5.5 mV at code 63, in trials on trees that were not committed.

``tests/test_headroom.py`` runs the study at ss, -40 C and code 63. It holds VCM - Vt against the committed fit at the same VDS1 within 1 mV, the lowest gate against the common mode and the chord gain of the section bench at the same point within 5 mV, and the division output's current against I_u (N0 + 63) / N within 10 %.

Devices
-------

Every multiple is a repeated instance of a kit device, never an ``m=``, and a device longer than one segment is a series stack of equal segments of at most 20 um. The sizes come from ``design/<kit>.toml``, and the cell body that both kits' templates extend is ``templates/cells/cbt_gm.spice.j2``. The sizes come from operating-point, sweep and transient simulations on the schematic, and the optimiser will size the cell again.

.. list-table:: Devices on SKY130
   :header-rows: 1

   * - device
     - function
     - kit device
     - units
     - W/L of a unit (um)
   * - M1A, M1B
     - input pair, in triode
     - nfet_01v8
     - 1 each
     - 0.5 / 20, five segments
   * - M1R
     - replica on VCM
     - nfet_01v8
     - 1
     - 0.5 / 20, five segments
   * - MCA, MCB
     - regulated cascodes
     - nfet_01v8
     - 1 each
     - 2.5 / 5
   * - MCR
     - replica cascode, diode-connected
     - nfet_01v8
     - 1
     - 2.5 / 5
   * - TA, TB
     - amplifier tails on VB
     - pfet_01v8
     - 1 each
     - 1.4 / 20, two segments
   * - IRA, IXA, IRB, IXB
     - amplifier inputs on XR and on XA or XB
     - pfet_01v8
     - 1 each
     - 4 / 20
   * - LDA, LOA, LDB, LOB
     - amplifier mirror loads
     - nfet_01v8
     - 1 each
     - 4 / 20
   * - CGA, CGB
     - compensation of the cascode loops, gate capacitors
     - nfet_01v8
     - 1 each
     - 10 / 20
   * - D1A, D1B
     - division mirror inputs
     - pfet_01v8
     - 8 each
     - 5 / 20
   * - D3A, D3B
     - division input cascodes
     - pfet_01v8
     - 8 each
     - 2 / 2
   * - D2A, D2B
     - division mirror outputs
     - pfet_01v8
     - 1 each
     - 5 / 20
   * - D4A, D4B
     - division output cascodes
     - pfet_01v8
     - 1 each
     - 2 / 2
   * - D5
     - shared VB diode of the division mirrors
     - pfet_01v8
     - 1
     - 2.5 / 20
   * - D8
     - feed of D5 from VN
     - nfet_01v8
     - 2
     - 1 / 20
   * - PN
     - copy of I_T from VB into VN
     - pfet_01v8
     - 1
     - 0.6 / 20, three segments
   * - MN
     - VN diode
     - nfet_01v8
     - 1
     - 1 / 20
   * - CTP, CTN
     - CMFB tails on VN
     - nfet_01v8
     - 3 each
     - 1 / 20
   * - COP, CON
     - CMFB output-side inputs
     - nfet_01v8
     - 1 each
     - 1 / 10
   * - CVP, CVN
     - CMFB VCM-side inputs
     - nfet_01v8
     - 5 each
     - 1 / 10
   * - MF1, MF2
     - CMFB fold
     - pfet_01v8
     - 1 each
     - 2 / 10
   * - MS
     - sink gate diode
     - nfet_01v8
     - 2
     - 1 / 20, three segments
   * - SKP, SKN
     - output sinks
     - nfet_01v8
     - 1 each
     - 1 / 20, three segments
   * - CCP, CCN
     - common-mode compensation, gate capacitors
     - nfet_01v8
     - 3 each
     - 10 / 10

On SG13G2 every device is thick-oxide, for the reasons that the section Input of SG13G2 and its headroom gives. The tails and PN sit on the mirror's VB, so their length is a whole number of mirror-unit lengths of 40 um, two for the tails and three for PN.

.. list-table:: Devices on SG13G2
   :header-rows: 1

   * - device
     - function
     - kit device
     - units
     - W/L of a unit (um)
   * - M1A, M1B
     - input pair, in triode
     - sg13_hv_nmos
     - 1 each
     - 0.6 / 20, two segments
   * - M1R
     - replica on VCM
     - sg13_hv_nmos
     - 1
     - 0.6 / 20, two segments
   * - MCA, MCB
     - regulated cascodes
     - sg13_hv_nmos
     - 1 each
     - 4 / 2
   * - MCR
     - replica cascode, diode-connected
     - sg13_hv_nmos
     - 1
     - 4 / 2
   * - TA, TB
     - amplifier tails on VB
     - sg13_hv_pmos
     - 1 each
     - 2.2 / 20, four segments
   * - IRA, IXA, IRB, IXB
     - amplifier inputs on XR and on XA or XB
     - sg13_hv_pmos
     - 1 each
     - 1 / 20, four segments
   * - LDA, LOA, LDB, LOB
     - amplifier mirror loads
     - sg13_hv_nmos
     - 1 each
     - 4 / 20
   * - CGA, CGB
     - compensation of the cascode loops, gate capacitors to VDD
     - sg13_hv_pmos
     - 1 each
     - 10 / 8
   * - D1A, D1B
     - division mirror inputs
     - sg13_hv_pmos
     - 8 each
     - 5 / 20
   * - D3A, D3B
     - division input cascodes
     - sg13_hv_pmos
     - 8 each
     - 2 / 2
   * - D2A, D2B
     - division mirror outputs
     - sg13_hv_pmos
     - 1 each
     - 5 / 20
   * - D4A, D4B
     - division output cascodes
     - sg13_hv_pmos
     - 1 each
     - 2 / 2
   * - D5
     - shared VB diode of the division mirrors
     - sg13_hv_pmos
     - 1
     - 2.5 / 20
   * - D8
     - feed of D5 from VN
     - sg13_hv_nmos
     - 2
     - 1 / 20
   * - PN
     - copy of I_T from VB into VN
     - sg13_hv_pmos
     - 1
     - 2 / 20, six segments
   * - MN
     - VN diode
     - sg13_hv_nmos
     - 1
     - 1 / 20
   * - CTP, CTN
     - CMFB tails on VN
     - sg13_hv_nmos
     - 4 each
     - 1 / 20
   * - COP, CON
     - CMFB output-side inputs
     - sg13_hv_nmos
     - 1 each
     - 0.5 / 20, three segments
   * - CVP, CVN
     - CMFB VCM-side inputs
     - sg13_hv_nmos
     - 5 each
     - 0.5 / 20, three segments
   * - MF1, MF2
     - CMFB fold
     - sg13_hv_pmos
     - 1 each
     - 2 / 10
   * - MS
     - sink gate diode
     - sg13_hv_nmos
     - 2
     - 1 / 20
   * - SKP, SKN
     - output sinks
     - sg13_hv_nmos
     - 1 each
     - 1 / 20
   * - CCP, CCN
     - common-mode compensation, gate capacitors to VDD
     - sg13_hv_pmos
     - 1 each
     - 10 / 10

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IT
     - input
     - I_T from the bias cell's IOUT, into the replica
   * - VB
     - input
     - cascode bias of the bias cell's mirror, gate line of the amplifier tails and of PN
   * - INP, INN
     - input
     - differential input, common mode at VCM, draws no DC current
   * - VCM
     - input
     - gate of the replica and reference of the CMFB, draws no DC current, 0.9 V on SKY130 and 0.95 V on SG13G2
   * - OUTP, OUTN
     - output
     - differential output current, common mode held near VCM
   * - VDD, VSS
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2

Offset of the VDS-copy amplifiers
---------------------------------

The offset of AA or AB adds straight to VDS1 on its side. With independent offsets on the two sides, sigma(gm) / gm is about sigma_os / (sqrt(2) VDS1), so the stretch row gm_sigma of 3 % asks for sigma_os of at most 1.36 mV at the trimmed code, where VDS1 is about 30 mV (DR-14). In weak inversion gm/I_D of the inputs and of the loads are nearly equal, so sigma_os is the root sum of the threshold spreads of the input pair and of the load pair. The fits of commit ff6f7f1 give A_VT of 8.42 mV um for a pfet_01v8 pair and 5.96 mV um for an nfet_01v8 pair. With 80 um2 of gate in each input and each load device, that is 0.94 mV and 0.67 mV, so sigma_os is about 1.15 mV. 50 um2 a device, as the architecture's first estimate had it, would give 1.46 mV. The inputs and loads of both amplifiers hold 640 um2 of gate. The gmfix row, which measures this spread, is not built yet.

On SG13G2 the inputs are sg13_hv_pmos of 1/20 um in four segments and the loads sg13_hv_nmos of 4/20 um, 80 um2 of gate each. The fits of commit a5fbd67 give A_VT of 5.91 mV um for an sg13_hv_pmos pair and 9.12 mV um for an sg13_hv_nmos pair, the latter fitted at 1/4 um. That is 0.66 mV for the inputs and 1.02 mV for the loads, so sigma_os is about 1.21 mV, inside the 1.36 mV of DR-14. The inputs and loads of both amplifiers hold 640 um2 of gate, as on SKY130. The loads' larger constant sets most of the spread, so a future resize should grow the loads first.

Each amplifier also has a systematic offset, because its output, the gate of MCA, does not sit at the voltage of its own load diode. In an operating point of ``cbt_core`` at tt and 27 C on the schematic, XA lies 0.19 mV below XR at code 0 (2.9 % of VDS1), 0.42 mV below it at code 17 (1.4 %) and 1.0 mV below it at code 63 (1.0 %). The offset lowers gm most at code 0, so it raises the tuning ratio, and the trim takes it out at the trimmed code. The gm bench reads VDS1 at XA and XB, so the offset does not reach its comparison with the hand formula.

On SG13G2, in the power-up bench's operating points of ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2`` at commit 8eb3c0e, XA lies 0.005 to 0.011 mV below XR at code 0 (0.12 to 0.34 % of VDS1, the most at ff and 85 C) and 0.053 to 0.091 mV below it at code 63 (0.11 to 0.14 %).

The finite gain of the amplifiers does reach that comparison. At code 0, tt and 27 C, XA falls by 35 uV while INP rises by 100 mV, which takes beta1 (VGS - Vt) dVDS1 from the core current's slope of beta1 VDS1 / 2, about 3.8 % at a VDS1 of 6.5 mV. At code 63 VDS1 is sixteen times larger and the loss is small. This is most of the 3.3 to 4.9 % by which the gm bench lies under the formula at code 0 (page ``cbt_core``).

On SG13G2 the gm bench lies 0.25 to 0.68 % from the formula in the same run, the most at code 0 at ff and 85 C, where the amplifier's output sits lowest, at 0.27 V, and its gain is least.

The loop through each amplifier and its cascode has three slow nodes, the amplifier's output, the amplifier's load diode and the drain of the input device, which carries the gate of an 80 um2 PMOS. Without compensation it rang in a limit cycle of several hundred millivolts at the amplifier's output at -40 C and code 63 on SKY130, and the power-up transient then took 11 minutes at that corner point. An NMOS gate capacitor of 10/20 um on each amplifier's output makes that node dominant. The phase margins of this loop and of the CMFB loop are the rows ``stability_dm`` and ``stability_cm``, which the loop bench measures (page ``cbt_core``). The capacitors were first sized by the transients alone. With them, power-up transients of ``cbt_core`` at code 63 at tt, ss and ff and -40 C and at ff and 85 C, and at code 0 at tt and -40 C, run without the kit's ``hsa`` mode, left less than 1 uV of swing at the amplifier's output, at XA and at the outputs in the last 2 ms of the run. The sign-off's own power-up bench then settles at all nine corner points, as the page ``cbt_core`` shows. On SG13G2 the capacitors are thick-oxide PMOS gates to VDD, since an NMOS gate at the amplifier's output of 0.27 to 0.72 V would be barely inverted, and they are only 10/8 um. The start-up bench sets that size. A start from VSS holds the second core's inputs under the thick-oxide pair's threshold of about 0.7 V until the outputs are nearly at VCM, and meanwhile each of that core's amplifiers drives its output to about 20 mV. At code 0 the amplifier's tail then slews the capacitor back by about 0.4 V. With 10/20 um capacitors that took about 20 ms at tt and 27 C, and the section ended 20 to 30 mV from its operating point after the bench's 10 ms at eight of the nine corner points. With 10/10 um it still ended 1.6 to 4.7 mV away at five of the eight corner points tried. 10/8 um brings every start within 0.65 mV. The cost is phase margin. The cascode loop's least margin at ss, -40 C and code 63 falls from 71.3 degrees with 10/20 um to 57.3 degrees with 10/10 um and 51.8 degrees with 10/8 um, and 10/5 um gave 39.6 degrees. These trials ran on trees that were not committed, from the sign-off's own start-up decks and the loop bench.

Conductance at the ports
------------------------

In a Gm-C section every output drives a capacitor node that the next core's inputs sense, so the core's own output and input conductance load the integrator. A first-order section of two cores has a DC gain of gm / (gm + G). G is defined like gm, as the differential current per volt of differential voltage, (i_P - i_N) / 2 over V_P - V_N, and it holds both cores' outputs and the second core's inputs, G = 2 G_out + G_in. The row ``section_gain`` asks for a gain of at least 0.95 at every corner point, so G may be at most 0.053 gm.

``caybiastune ports KIT --corner C --temp T`` measures the three terms on one core at code 0 and at the code trimmed at that process corner and 27 C. It joins the outputs through a 0 V source and steps the input by plus and minus 10 mV for gm and for the gate currents of INP and INN, then holds the inputs at VCM and steps the voltage of the joining source by plus and minus 10 mV for the outputs. ``test_section_gain_against_the_ports`` in ``tests/test_section.py`` holds the section bench's gain against gm / (gm + G) from these figures at tt and 27 C on both kits, within 0.01.

With single-segment output sinks, as first drawn, one SKY130 core had 71 pS of output conductance at tt, 27 C and code 17, almost all of it in the NMOS sinks, and the section bench gave 0.933 there. The sinks and their diode MS are now three segments of 1/20 um, which brings the output to 28 pS and the section to 0.971. Four segments gave 22 pS and 0.977, but the power-up transient at 85 C then ran for more than 5 minutes a corner point in place of about 30 s. The longer sink gate slows the CMFB loop. With four segments and one compensation capacitor on each output its margin fell to 40.2 to 42.8 degrees at the four corner points tried, so each output now has three, and the loop bench finds at least 69 degrees. The input pair's gate draws nothing measurable on SKY130.

On SG13G2 the thin-oxide pair of the first release set G by its gate tunnelling. Its input conductance was 0.32 nS at tt and 27 C, 0.64 nS on each input alone, and 1.79 nS at ff and 85 C, against an output conductance under 15 pS, and gm / (gm + G) fell to 0.51 there. The thick-oxide pair that replaced it (section Input of SG13G2 and its headroom) draws nothing through its gate. The input conductance in the table below, 0.15 pS at every point, is the simulator's shunt of 1e13 ohm on the input nodes. The output conductance, at most 7.5 pS, now sets G, and the predicted section gain is 0.990 to 0.996.

The SKY130 figures below come from ``caybiastune ports KIT --corner C --temp T`` on the committed netlists of commit 92219d3, and the SG13G2 ones from the same command at commit de7414e.

.. list-table:: SKY130, ports of one core and the predicted section gain
   :header-rows: 1

   * - corner
     - temperature
     - code
     - gm (nS)
     - output G (pS)
     - input G (pS)
     - section G (pS)
     - gm / (gm + G)
   * - tt
     - -40 C
     - 0
     - 0.502
     - 8.5
     - 0.0
     - 16.9
     - 0.9674
   * - tt
     - -40 C
     - 17
     - 2.407
     - 32.8
     - 0.0
     - 65.6
     - 0.9735
   * - tt
     - 27 C
     - 0
     - 0.420
     - 7.4
     - 0.0
     - 14.7
     - 0.9661
   * - tt
     - 27 C
     - 17
     - 2.018
     - 27.9
     - 0.0
     - 55.9
     - 0.9730
   * - tt
     - 85 C
     - 0
     - 0.374
     - 6.7
     - 0.0
     - 13.4
     - 0.9655
   * - tt
     - 85 C
     - 17
     - 1.792
     - 25.0
     - 0.0
     - 49.9
     - 0.9729
   * - ss
     - -40 C
     - 0
     - 0.532
     - 8.5
     - 0.0
     - 17.1
     - 0.9689
   * - ss
     - -40 C
     - 16
     - 2.441
     - 31.6
     - 0.0
     - 63.3
     - 0.9747
   * - ss
     - 27 C
     - 0
     - 0.446
     - 7.4
     - 0.0
     - 14.8
     - 0.9678
   * - ss
     - 27 C
     - 16
     - 2.050
     - 27.0
     - 0.0
     - 54.0
     - 0.9743
   * - ss
     - 85 C
     - 0
     - 0.398
     - 6.7
     - 0.0
     - 13.5
     - 0.9673
   * - ss
     - 85 C
     - 16
     - 1.827
     - 24.1
     - 0.0
     - 48.2
     - 0.9743
   * - ff
     - -40 C
     - 0
     - 0.474
     - 8.4
     - 0.0
     - 16.8
     - 0.9657
   * - ff
     - -40 C
     - 18
     - 2.372
     - 33.9
     - 0.0
     - 67.9
     - 0.9722
   * - ff
     - 27 C
     - 0
     - 0.397
     - 7.3
     - 0.0
     - 14.6
     - 0.9645
   * - ff
     - 27 C
     - 18
     - 1.991
     - 28.9
     - 0.0
     - 57.8
     - 0.9718
   * - ff
     - 85 C
     - 0
     - 0.352
     - 6.6
     - 0.0
     - 13.3
     - 0.9637
   * - ff
     - 85 C
     - 18
     - 1.764
     - 25.8
     - 0.0
     - 51.6
     - 0.9716

.. list-table:: SG13G2, ports of one core and the predicted section gain
   :header-rows: 1

   * - corner
     - temperature
     - code
     - gm (nS)
     - output G (pS)
     - input G (pS)
     - section G (pS)
     - gm / (gm + G)
   * - tt
     - -40 C
     - 0
     - 0.510
     - 1.0
     - 0.15
     - 2.2
     - 0.9958
   * - tt
     - -40 C
     - 19
     - 2.511
     - 6.0
     - 0.15
     - 12.1
     - 0.9952
   * - tt
     - 27 C
     - 0
     - 0.405
     - 0.9
     - 0.15
     - 1.9
     - 0.9952
   * - tt
     - 27 C
     - 19
     - 1.989
     - 4.6
     - 0.15
     - 9.4
     - 0.9953
   * - tt
     - 85 C
     - 0
     - 0.333
     - 1.4
     - 0.15
     - 3.0
     - 0.9910
   * - tt
     - 85 C
     - 19
     - 1.638
     - 6.7
     - 0.15
     - 13.6
     - 0.9918
   * - ss
     - -40 C
     - 0
     - 0.576
     - 1.0
     - 0.15
     - 2.2
     - 0.9962
   * - ss
     - -40 C
     - 17
     - 2.619
     - 5.4
     - 0.15
     - 11.0
     - 0.9958
   * - ss
     - 27 C
     - 0
     - 0.451
     - 0.9
     - 0.15
     - 2.0
     - 0.9957
   * - ss
     - 27 C
     - 17
     - 2.042
     - 4.3
     - 0.15
     - 8.7
     - 0.9958
   * - ss
     - 85 C
     - 0
     - 0.367
     - 1.4
     - 0.15
     - 3.1
     - 0.9918
   * - ss
     - 85 C
     - 17
     - 1.657
     - 6.3
     - 0.15
     - 12.7
     - 0.9924
   * - ff
     - -40 C
     - 0
     - 0.453
     - 1.0
     - 0.15
     - 2.1
     - 0.9953
   * - ff
     - -40 C
     - 22
     - 2.499
     - 6.8
     - 0.15
     - 13.8
     - 0.9945
   * - ff
     - 27 C
     - 0
     - 0.364
     - 0.9
     - 0.15
     - 1.9
     - 0.9948
   * - ff
     - 27 C
     - 22
     - 2.006
     - 5.2
     - 0.15
     - 10.6
     - 0.9947
   * - ff
     - 85 C
     - 0
     - 0.305
     - 1.4
     - 0.15
     - 3.0
     - 0.9902
   * - ff
     - 85 C
     - 22
     - 1.676
     - 7.5
     - 0.15
     - 15.2
     - 0.9910