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

Each input device was two segments of 0.6/20 um when VCM was chosen, and is three segments of 0.6/17 um since the spread of gm was taken up (section Spread of gm). It equals the replica, as on SKY130, and the division ratio is 8. Sweeps of a 1/20 um sg13_hv_nmos in triode with its gate at 0.75 to 1.0 V, on a tree that was not committed, set the candidate VCM before the sizes were chosen. ``caybiastune fit sg13g2`` at commit e67b981 then fits the sized device in triode with its gate at VCM = 0.95 V. The table gives VCM - Vt and the beta per square at a VDS of 31.6 mV.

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
     - 8 / 20, two segments
   * - LDA, LOA, LDB, LOB
     - amplifier mirror loads
     - nfet_01v8
     - 1 each
     - 8 / 20, two segments
   * - CGA, CGB
     - compensation of the cascode loops, gate capacitors
     - nfet_01v8
     - 1 each
     - 20 / 20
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
     - 0.6 / 17, three segments
   * - M1R
     - replica on VCM
     - sg13_hv_nmos
     - 1
     - 0.6 / 17, three segments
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
     - 4.4 / 20, four segments
   * - IRA, IXA, IRB, IXB
     - amplifier inputs on XR and on XA or XB
     - sg13_hv_pmos
     - 1 each
     - 1 / 20, four segments
   * - LDA, LOA, LDB, LOB
     - amplifier mirror loads
     - sg13_hv_nmos
     - 1 each
     - 16 / 20, two segments
   * - CGA, CGB
     - compensation of the cascode loops, gate capacitors to VDD
     - sg13_hv_pmos
     - 1 each
     - 20 / 8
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

The offset of AA or AB adds straight to VDS1 on its side, so it sets most of the spread of gm. The section Spread of gm below predicts it from the fits at each device's own size and measures it in mismatch samples. On SKY130 the inputs and loads are now 8/20 um in two segments, 320 um2 of gate each, and each amplifier's offset is predicted at 0.60 mV. On SG13G2 the inputs stay 1/20 um in four segments and the loads are 16/20 um in two segments, 640 um2 each, with an offset predicted at 1.12 mV at the trimmed code. The loads run at a higher gm/I_D than the inputs, 24.9 against 17.1 /V on SKY130 and 27.5 against 12.5 /V on SG13G2 at the trimmed code, so their threshold spread counts 1.5 and 2.2 times at the input. That is why the loads grew most.

Each amplifier also has a systematic offset, because its output, the gate of MCA, does not sit at the voltage of its own load diode. It is the same on both sides, so it is the part of the offset common to both amplifiers. With the sizes before the resize, in an operating point of ``cbt_core`` at tt and 27 C on the schematic, XA lay 0.19 mV below XR at code 0 (2.9 % of VDS1), 0.42 mV below it at code 17 (1.4 %) and 1.0 mV below it at code 63 (1.0 %). The section Spread of gm gives it for the present sizes. The offset lowers gm most at code 0, so it raises the tuning ratio, and the trim takes it out at the trimmed code. The gm bench reads VDS1 at XA and XB, so the offset does not reach its comparison with the hand formula.

On SG13G2, in the power-up bench's operating points of ``taskset -c 0,1 signoff run signoff/cbt_sg13g2.toml -j 2`` at commit 8eb3c0e, XA lies 0.005 to 0.011 mV below XR at code 0 (0.12 to 0.34 % of VDS1, the most at ff and 85 C) and 0.053 to 0.091 mV below it at code 63 (0.11 to 0.14 %).

The finite gain of the amplifiers does reach that comparison. At code 0, tt and 27 C, XA falls by 35 uV while INP rises by 100 mV, which takes beta1 (VGS - Vt) dVDS1 from the core current's slope of beta1 VDS1 / 2, about 3.8 % at a VDS1 of 6.5 mV. At code 63 VDS1 is sixteen times larger and the loss is small. This is most of the 3.3 to 4.9 % by which the gm bench lies under the formula at code 0 (page ``cbt_core``).

On SG13G2 the gm bench lies 0.25 to 0.68 % from the formula in the same run, the most at code 0 at ff and 85 C, where the amplifier's output sits lowest, at 0.27 V, and its gain is least.

The loop through each amplifier and its cascode has three slow nodes, the amplifier's output, the amplifier's load diode and the drain of the input device, which carries the gate of an 80 um2 PMOS. Without compensation it rang in a limit cycle of several hundred millivolts at the amplifier's output at -40 C and code 63 on SKY130, and the power-up transient then took 11 minutes at that corner point. An NMOS gate capacitor on each amplifier's output makes that node dominant. It was 10/20 um and is 20/20 um since the inputs and loads grew, for the reasons in the section Spread of gm. The phase margins of this loop and of the CMFB loop are the rows ``stability_dm`` and ``stability_cm``, which the loop bench measures (page ``cbt_core``). The capacitors were first sized by the transients alone. With them, power-up transients of ``cbt_core`` at code 63 at tt, ss and ff and -40 C and at ff and 85 C, and at code 0 at tt and -40 C, run without the kit's ``hsa`` mode, left less than 1 uV of swing at the amplifier's output, at XA and at the outputs in the last 2 ms of the run. The sign-off's own power-up bench then settles at all nine corner points, as the page ``cbt_core`` shows. On SG13G2 the capacitors are thick-oxide PMOS gates to VDD, since an NMOS gate at the amplifier's output of 0.27 to 0.72 V would be barely inverted, and they are only 10/8 um. The start-up bench sets that size. A start from VSS holds the second core's inputs under the thick-oxide pair's threshold of about 0.7 V until the outputs are nearly at VCM, and meanwhile each of that core's amplifiers drives its output to about 20 mV. At code 0 the amplifier's tail then slews the capacitor back by about 0.4 V. With 10/20 um capacitors that took about 20 ms at tt and 27 C, and the section ended 20 to 30 mV from its operating point after the bench's 10 ms at eight of the nine corner points. With 10/10 um it still ended 1.6 to 4.7 mV away at five of the eight corner points tried. 10/8 um brings every start within 0.65 mV. The cost is phase margin. The cascode loop's least margin at ss, -40 C and code 63 falls from 71.3 degrees with 10/20 um to 57.3 degrees with 10/10 um and 51.8 degrees with 10/8 um, and 10/5 um gave 39.6 degrees. These trials ran on trees that were not committed, from the sign-off's own start-up decks and the loop bench. They hold for the sizes before the spread of gm was taken up. The capacitors are now 20/8 um, with tails twice as wide, which slew them as fast as before (section Spread of gm).

Spread of gm
------------

gm is beta1 VDS1 / (2 N), and VDS1 on each side is the replica's drain voltage XR plus the offset of the amplifier that copies it. A sample's gm therefore moves with I_T, which sets XR, with the replica's own threshold and beta, with each input device's triode slope, with each amplifier's offset and with each division mirror's ratio. No trim takes this spread out, because the trim is set once at tt. The stretch row ``gm_sigma`` holds sigma(gm)/gm at the trimmed code at 3 % over 40 fixed-seed samples at tt and 27 C, the design aims at 2 %, and the binding row ``tuning_ratio_mismatch`` holds gm(63)/gm(0) of every sample at 10 or more at -40, 27 and 85 C.

The gmfix bench
~~~~~~~~~~~~~~~

``python -m caybiastune.gmfix KIT`` is a sign-off bench command. In each mismatch sample it runs the gm bench's circuit at codes 0, ``[trim] code`` and 63, one ngspice run a code, and prints the figures below. It reads only its own sources and the nets XA, XB and XR of ``cbt_gm``, which the layout must label (DR-28). It reads I_T as the drain current of the replica's cascode MCR only where the netlist under test names that device as the schematic does, so an extracted core's run still gives every other figure.

.. list-table:: Figures of the gmfix bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``gm_ns``
     - gm at the trimmed code, the figure of ``gm_sigma``
   * - ``gm_ratio``
     - gm(63) / gm(0), the figure of ``tuning_ratio_mismatch``
   * - ``gm_code<N>_ns``
     - gm at code N, the slope of the joined outputs' current between Vid = -50 and +50 mV
   * - ``vds1_xa_code<N>_mv``, ``vds1_xb_code<N>_mv``, ``vds1_xr_code<N>_mv``
     - VDS1 at XA, XB and XR at code N, the mean of both steps
   * - ``replica_current_code<N>_na``
     - I_T at code N, on the schematic only
   * - ``code``
     - the trimmed code

A run whose XA or XB rests more than 20 mV from XR fails, since the amplifiers then do not hold their drains. In the sizing study a cold start of one SG13G2 sample at code 0 settled with XA at 96 mV and I_T at 0.16 nA. Each code starts from the nominal node voltages of that code and temperature, which ``make`` writes into ``build/guesses/`` with ``caybiastune guesses KIT``. From them an SG13G2 operating point takes about 20 Newton iterations against about 950 from a cold start, and a run of three codes takes about 2.5 s of CPU against 6 s.

Prediction
~~~~~~~~~~

``caybiastune matching KIT --part gm`` predicts sigma(gm)/gm term by term and holds the prediction against the gmfix bench. Each stack's gm/I_D comes from a nominal operating point of ``cbt_core`` at tt and 27 C, as a diode at its own current. Each stack's mismatch constants come from ``caybiastune fit KIT --geometries``, which fits 200 pairs of the stack as drawn, at its own width, length and number of segments (DR-22). The terms are these.

.. list-table:: Terms of the prediction
   :header-rows: 1

   * - term
     - model
   * - dac
     - the code's N0 + code unit sources against the IREF reference units, each unit at its gm/I_D
   * - mirror
     - the mirror's copy error, M1 against M2, from the mirror's own prediction
   * - replica
     - the replica's threshold over VCM - Vt - VDS1/2 and its beta, times k = (VCM - Vt - VDS1/2) / (VCM - Vt - VDS1), which also multiplies I_T
   * - pair
     - the input device's beta, the triode slope, averaged over both sides
   * - offset_a, offset_b
     - each amplifier's offset over VDS1, halved by the average of the two sides. The offset adds the inputs' threshold spread, the loads' through gm_load / gm_input, and both beta spreads through I_D / gm of the inputs
   * - common
     - the offset common to both amplifiers. No device is shared by the two amplifiers' paths, so it is predicted at zero
   * - division
     - the output unit against the N input units of each division mirror, averaged over both sides

The sum in power of XR's terms, the pair, both offsets, the common term and the division mirrors gives gm. The bench is then held against 40 samples at tt and 27 C (DR-25). The sigmas of XA - XR and XB - XR, of XR and of gm must each lie within 0.65 to 1.39 times their prediction, the 0.05 % and 99.95 % points of a sigma from 40 samples. The correlation of XA - XR and XB - XR stands in for the common term and must stay within 0.494 of zero, its 99.9 % band at 40 samples. ``tests/test_gmfix_bench.py`` runs the same comparison on both kits. It lists no miss, and a figure outside its band fails the test. It also holds the bench's gm without mismatch against the gm bench's deck at codes 0, trimmed and 63 within 0.2 %, and I_T against I_u (N0 + code) within 3 %.

``tests/test_spread.py`` holds the offset, the DAC and the replica terms against hand calculations, checks that the terms add in power and that twice VDS1 halves the offset's share, and holds the band's edges against the chi distribution. It checks bands, correlations and the largest term just either side of each edge and in both orders, and reads missing samples, missing codes, garbled fits and damaged sweeps, each of which must fail. The fault ``offset_without_loads`` leaves the loads out of the offset, and the hand case catches it.

Results before and after the resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes before are those of commit f20eef9, and after those of commit 9e5e4ad. Each figure comes from ``caybiastune matching KIT --part gm --workers 2`` at that commit, with seeds 1 to 40, as the sign-off draws them. The predicted terms are in % of gm, and the offset in mV is each amplifier's.

.. list-table:: Predicted terms on SKY130
   :header-rows: 1

   * - code
     - VDS1 (mV)
     - dac
     - mirror
     - replica
     - pair
     - offset_a, offset_b
     - division
     - XR
     - gm
     - offset (mV)
   * - 0, before
     - 6.54
     - 1.25
     - 0.45
     - 0.28
     - 0.15
     - 9.40
     - 0.90
     - 1.37
     - 13.40
     - 1.23
   * - 17, before
     - 29.86
     - 0.77
     - 0.39
     - 0.30
     - 0.15
     - 2.07
     - 0.79
     - 0.95
     - 3.18
     - 1.24
   * - 63, before
     - 107.15
     - 0.64
     - 0.37
     - 0.36
     - 0.15
     - 0.57
     - 0.77
     - 0.96
     - 1.48
     - 1.22
   * - 0, after
     - 6.54
     - 1.25
     - 0.45
     - 0.28
     - 0.15
     - 4.59
     - 0.90
     - 1.37
     - 6.69
     - 0.60
   * - 17, after
     - 29.86
     - 0.77
     - 0.39
     - 0.30
     - 0.15
     - 1.02
     - 0.79
     - 0.95
     - 1.90
     - 0.61
   * - 63, after
     - 107.15
     - 0.64
     - 0.37
     - 0.36
     - 0.15
     - 0.28
     - 0.77
     - 0.96
     - 1.30
     - 0.60

.. list-table:: Predicted terms on SG13G2
   :header-rows: 1

   * - code
     - VDS1 (mV)
     - dac
     - mirror
     - replica
     - pair
     - offset_a, offset_b
     - division
     - XR
     - gm
     - offset (mV)
   * - 0, before
     - 3.52
     - 1.95
     - 0.36
     - 0.56
     - 0.29
     - 21.73
     - 0.79
     - 2.06
     - 30.81
     - 1.53
   * - 19, before
     - 17.38
     - 1.14
     - 0.34
     - 0.57
     - 0.29
     - 5.64
     - 0.77
     - 1.34
     - 8.13
     - 1.96
   * - 63, before
     - 53.48
     - 0.93
     - 0.31
     - 0.62
     - 0.29
     - 2.36
     - 0.72
     - 1.23
     - 3.64
     - 2.53
   * - 0, after
     - 4.48
     - 1.95
     - 0.36
     - 0.49
     - 0.27
     - 10.21
     - 0.79
     - 2.05
     - 14.61
     - 0.92
   * - 19, after
     - 22.32
     - 1.14
     - 0.34
     - 0.51
     - 0.27
     - 2.51
     - 0.77
     - 1.32
     - 3.87
     - 1.12
   * - 63, after
     - 70.70
     - 0.93
     - 0.31
     - 0.56
     - 0.27
     - 1.00
     - 0.72
     - 1.23
     - 2.02
     - 1.41

The common term is zero in every row, so it is left out of the tables. The offsets set the largest term at every code on both kits, except at code 63 on SKY130, where the division mirrors do.

.. list-table:: Measured in 40 samples, tt, 27 C
   :header-rows: 1

   * - kit, code
     - sigma(gm)/gm before
     - after
     - XA - XR, XB - XR (mV) before
     - after
     - sigma of XR before
     - after
     - correlation before
     - after
   * - SKY130, 0
     - 11.39 %
     - 6.09 %
     - 1.12, 0.86
     - 0.53, 0.60
     - 1.30 %
     - 1.30 %
     - -0.04
     - -0.10
   * - SKY130, 17
     - 2.77 %
     - 1.62 %
     - 1.17, 0.90
     - 0.56, 0.64
     - 1.00 %
     - 1.00 %
     - -0.03
     - -0.10
   * - SKY130, 63
     - 1.51 %
     - 1.28 %
     - 1.17, 0.88
     - 0.56, 0.64
     - 1.01 %
     - 1.01 %
     - -0.03
     - -0.11
   * - SG13G2, 0
     - 30.67 %
     - 13.42 %
     - 1.22, 1.69
     - 0.84, 0.89
     - 2.82 %
     - 2.80 %
     - -0.14
     - -0.03
   * - SG13G2, 19
     - 8.32 %
     - 3.50 %
     - 1.63, 2.37
     - 1.04, 1.08
     - 1.53 %
     - 1.54 %
     - -0.12
     - -0.14
   * - SG13G2, 63
     - 3.74 %
     - 1.78 %
     - 2.14, 3.06
     - 1.34, 1.37
     - 1.52 %
     - 1.56 %
     - -0.11
     - -0.17

All 15 figures of each kit lie inside their bands, before and after. The ratio of measured to predicted runs from 0.70 to 1.36 before and from 0.85 to 1.36 after. The largest is SG13G2's XR at code 0, at 1.36 times its prediction. The least tuning ratio of the 40 samples at 27 C rose from 14.12 to 15.63 on SKY130 and from 10.14 to 12.66 on SG13G2.

The study of 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~

A sigma from 40 samples can't give the common term, which is a difference of variances. ``caybiastune matching KIT --part gm --samples 200 --first-seed 41 --workers 2``, with seeds the sign-off does not use, gives it as the signed root of the covariance of XA - XR and XB - XR. This study is not part of CI, and each run takes a few minutes on two cores.

.. list-table:: 200 samples, tt, 27 C, seeds 41 to 240
   :header-rows: 1

   * - kit, commit
     - sigma(gm)/gm at codes 0, trimmed, 63
     - correlation at the trimmed code
     - common term at the trimmed code
     - least tuning ratio
   * - SKY130, f20eef9
     - 14.69, 3.28, 1.44 %
     - +0.07
     - +0.34 mV
     - 13.04
   * - SKY130, 9e5e4ad
     - 7.04, 1.94, 1.29 %
     - -0.04
     - -0.12 mV
     - 14.84
   * - SG13G2, f20eef9
     - 32.54, 9.02, 4.07 %
     - -0.01
     - -0.18 mV
     - 8.58
   * - SG13G2, 9e5e4ad
     - 14.78, 3.89, 1.91 %
     - -0.05
     - -0.25 mV
     - 11.19

At 200 samples a correlation of independent offsets stays within 0.233 of zero in 99.9 % of draws, and every correlation above lies well inside that. These draws find no random offset common to both amplifiers. The architecture's draw reported 0.54 mV on SKY130 and 1.69 mV on SG13G2, from its own seeds and, on SG13G2, a core with the thin-oxide pair. These draws of the cores as they stand show no such term. All 60 comparisons of the four runs lie inside their bands.

The common part that remains is the systematic offset of the section Offset of the VDS-copy amplifiers. It is the same in every sample, so it moves the mean of gm and not its spread, and the trim takes it out at the trimmed code. It is the finite gain of each amplifier against the gap between the gate of MCA, which must sit at VDS1 above VGS of MCA, and the amplifier's own load diode. A run of the gmfix circuit without mismatch at tt and 27 C gives the values below.

.. list-table:: Systematic offset of XA and XB from XR, tt, 27 C
   :header-rows: 1

   * - kit
     - code 0
     - trimmed code
     - code 63
   * - SKY130, before
     - -0.19 mV (-2.9 %)
     - -0.42 mV (-1.4 %)
     - -1.03 mV (-1.0 %)
   * - SKY130, after
     - -0.23 mV (-3.6 %)
     - -0.49 mV (-1.6 %)
     - -1.16 mV (-1.1 %)
   * - SG13G2, before
     - -0.007 mV (-0.19 %)
     - -0.017 mV (-0.10 %)
     - -0.062 mV (-0.12 %)
   * - SG13G2, after
     - +0.001 mV (+0.03 %)
     - -0.012 mV (-0.05 %)
     - -0.048 mV (-0.07 %)

It is not removed on SKY130. A narrow 0.5/20 um load in eight segments reversed it to +0.6 to +1.1 mV and brought a correlation of +0.28 between the amplifiers. Removing it at every code would need the loads' sources to follow XR, a change of topology that ``signoff/pending`` keeps open under DR-21.

Sizes and area
~~~~~~~~~~~~~~

The resize uses the levers of the architecture. On SKY130 the amplifiers' inputs and loads grew from 4/20 um to 8/20 um in two segments. On SG13G2 the loads grew from 4/20 um to 16/20 um in two segments, and the pair and replica from two segments of 0.6/20 um to three of 0.6/17 um, which lowers beta by a factor of 0.78 and raises VDS1 at the trimmed code from 17.4 to 22.3 mV. On both kits the compensation capacitors are twice as wide, and on SG13G2 so are the tails. The gate area of ``cbt_gm``, summed over the rendered netlist, is below.

.. list-table:: Gate area of cbt_gm (um2)
   :header-rows: 1

   * - part
     - SKY130 before
     - after
     - SG13G2 before
     - after
   * - pair and replica
     - 150
     - 150
     - 72
     - 92
   * - amplifier inputs
     - 320
     - 1,280
     - 320
     - 320
   * - amplifier loads
     - 320
     - 1,280
     - 320
     - 2,560
   * - amplifier tails
     - 112
     - 112
     - 352
     - 704
   * - compensation capacitors
     - 400
     - 800
     - 160
     - 320
   * - rest
     - 3,176
     - 3,176
     - 3,086
     - 3,086
   * - total
     - 4,478
     - 6,798
     - 4,310
     - 7,082

SKY130 reaches 2 %, at 1.62 % in the sign-off's 40 samples and 1.94 % in the 200 of the study. The cost is phase margin. Each gain in the amplifiers' area lowered the least margin of the common-mode loops at ss and -40 C, and only a wider capacitor bought it back. The attempts, each measured on a tree that was not committed, are below. The margins are the least of the loop bench at ss, and the spreads from 40 samples at tt and 27 C.

.. list-table:: Attempts on SKY130
   :header-rows: 1

   * - sizes
     - sigma at trimmed code, code 0
     - least ratio, 27 C
     - margins cm, dm (deg)
   * - before: inputs 4/20, loads 4/20, capacitor 10/20
     - 2.77, 11.39 %
     - 14.12
     - 69.1, 80.3
   * - inputs and loads 8/40, capacitor 10/20
     - 1.62, 6.09 %
     - 15.63
     - 44.2, 60.5
   * - the same with capacitor 15/20
     - the same
     - the same
     - 54.3, 67.2
   * - the same with capacitor 20/20, kept
     - 1.62, 6.09 %
     - 15.63
     - 61.0, 71.7
   * - N = 12, inputs 8/20, loads 4/40, capacitor 20/20
     - 1.73, 8.03 %
     - 13.91
     - 69.1, 79.8
   * - N = 12, inputs 8/20, loads 0.5/160, capacitor 20/20
     - 1.94, 12.02 %
     - 12.30
     - 69.1, 77.8

A division ratio of 12 moves 2 nS to code 27, where VDS1 is 44.6 mV, and keeps the margins. It was not kept, because the smaller division output current slows the section's start from VSS so much that the stretch row ``startup_return`` missed by 100 to 158 mV at all nine corner points. The kept sizes miss it too, by less. The section ends 1.4 to 4.1 mV from its operating point after the bench's 10 ms, against the row's 1 mV, because the larger capacitors slew back more slowly. With 15/20 um capacitors it ended 0.30 to 2.04 mV away, at less margin. ``signoff/pending`` states this miss.

SG13G2 does not reach 2 %. The best figure is 3.50 % in the sign-off's 40 samples. The spread at code 0 fell from 30.7 to 13.4 %, under the 15 % that the per-sample ratio needs, and every binding row is met at all nine corner points. The amplifiers' offsets hold it up. Their mean has a sigma of about 0.7 mV, 3.1 % of the 22.3 mV of VDS1, while XR adds 1.5 %. Neither lever has room left. A larger input device loads XA and the margin of the common-mode loops collapses, by 38 degrees at ss and -40 C for four times the area. A longer pair raises VDS1 only until the pair's triode reserve at ss, -40 C and code 63, 22 mV with the kept sizes, runs out. The 0.6/60 um pair left -7.9 mV. 2 % needs a mean offset of about 0.3 mV, so an amplifier whose input does not load XA, or another compensation, which is a change of topology. The attempts below were measured on a tree that was not committed. The margins are the least of the common-mode and differential loops over -40, 27 and 85 C at ss, and the spreads come from 40 samples at tt and 27 C.

.. list-table:: Attempts on SG13G2
   :header-rows: 1

   * - sizes
     - sigma at code 0, trimmed, 63
     - least ratio, 27 C
     - margins cm, dm (deg)
   * - before: pair 0.6/40, inputs 1/80, loads 4/20, capacitors 10/8
     - 30.67, 8.32, 3.74 %
     - 10.14
     - 51.8, 61.6
   * - inputs 8/20, loads 1/200
     - a wrong operating point, XA at 68 mV with the inputs in triode
     - not run
     - not run
   * - inputs 4/80, loads 8/40
     - 17.9, 4.48, 2.23 %
     - 11.3
     - 14.0, 37.1
   * - loads 8/40
     - 24.3, 6.14, 2.86 %
     - 10.5
     - 48.1, 56.4
   * - loads 16/40, pair 0.6/60
     - 11.3, 2.90, 1.64 %
     - 13.3
     - 37.5, 58.4
   * - loads 16/40, pair 0.4/40
     - 13.0, 3.64, 2.26 %
     - 12.9
     - 49.6, 60.3
   * - loads 16/40, pair 0.6/60, tails and capacitors twice as wide
     - 11.45, 3.07, 1.70 %
     - 13.31
     - 53.7, 63.2, and the pair leaves triode by 7.9 mV
   * - loads 16/40, pair 0.6/51, tails and capacitors twice as wide, kept
     - 13.42, 3.50, 1.78 %
     - 12.66
     - 51.6, 62.6

``gm_sigma`` is a stretch row of 3 %, so SG13G2's 3.50 % gates nothing. ``signoff/pending`` states the miss with its term.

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