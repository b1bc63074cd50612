cbt_gm, triode transconductor
=============================

``cbt_gm`` is the fully differential transconductor of ``cbt_core``. Its input pair works in triode at a drain-source voltage VDS1 that the tuning current sets, so its transconductance follows the code. The bias cell ``cbt_bias`` hands it the tuning current I_T at IT and the cascode bias VB of its mirror.

Circuit
-------

The input devices M1A and M1B are long NMOS devices with their sources on VSS and their gates on INP and INN. In triode, at a fixed VDS1, the drain current of each is linear in its gate voltage, I = beta1 VDS1 (VGS - Vt - VDS1 / 2).

The replica M1R is a copy of M1A with its gate on VCM. I_T enters at IT and flows down through the replica's cascode MCR into M1R. MCR is diode-connected, so IT settles at the replica's drain voltage plus the VGS of MCR, and the replica's drain XR sits at the VDS1 at which M1R carries I_T. MCR needs no amplifier, because the mirror forces the current and there is nothing for a loop to hold. An amplifier there would only add its own offset to VDS1 on both sides at once.

Each input device has a regulated cascode. The amplifier AA compares the drain XA of M1A with XR and drives the gate of the cascode MCA, and AB does the same for M1B. The drains sit 6 to 124 mV above VSS, so the amplifiers have PMOS inputs, each pair in a well of its own tied to its tail, with an NMOS mirror load. Their tails are PMOS devices on VB of the length of a mirror unit, so the tail current follows I_T. At Vid = 0 each input device carries I_T, because it equals the replica and sits at the same gate and drain voltages. The cascodes MCA and MCB then carry the same current as MCR, and the amplifiers' outputs sit where MCR's gate sits.

The core currents flow from VDD through the division mirrors into the cascodes. Each division mirror is a wide-swing cascode mirror with N = 8 input units and one output unit, so it copies its core current to OUTP or OUTN at 1/N and returns the rest to VDD. Both mirrors share one VB diode, D5, which a copy of I_T from the NMOS bias line VN feeds. VN is an NMOS diode fed from VB by the PMOS PN.

The output sinks SKP and SKN take the common-mode current from the outputs. The CMFB amplifier sets them. It has two NMOS pairs, one for each output, each with one output-side unit against five units on VCM and a tail from VN. The output-side current of both pairs returns through the PMOS fold MF1 and MF2 into the NMOS diode MS, whose gate drives the sinks. The VCM-side current goes to VDD. At the operating point one sixth of each tail flows in the output-side unit, so the sinks can reach six times their operating current when the outputs rise. An NMOS gate capacitor of 10/10 um on each output compensates the common-mode loop. Without it the unloaded outputs carry only their parasitics, the loop's crossover lies above the poles of the fold and of the sink gate, and the CMFB rang in a limit cycle of about 4.4 ms in the power-up bench.

With an ideal copy of VDS1 and N the division ratio, the transconductance is

    gm = beta1 VDS1 / (2 N)

and with OUTP and OUTN joined, the differential output current is (I1 - I2) / (2 N).

Devices
-------

Every multiple is a repeated instance of a kit device, never an ``m=``, and a device longer than one segment is a series stack of equal segments of at most 20 um. The sizes come from ``design/sky130.toml``, and the cell body that both kits' templates extend is ``templates/cells/cbt_gm.spice.j2``. The sizes come from operating-point, sweep and transient simulations on the schematic, and the optimiser will size the cell again.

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
     - 1 / 20
   * - SKP, SKN
     - output sinks
     - nfet_01v8
     - 1 each
     - 1 / 20
   * - CCP, CCN
     - common-mode compensation, gate capacitors
     - nfet_01v8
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
     - differential input, common mode at VCM
   * - VCM
     - input
     - gate of the replica and reference of the CMFB, draws no DC current
   * - OUTP, OUTN
     - output
     - differential output current, common mode held near VCM
   * - VDD, VSS
     - supply
     - 1.8 V on SKY130

Offset of the VDS-copy amplifiers
---------------------------------

The offset of AA or AB adds straight to VDS1 on its side. With independent offsets on the two sides, sigma(gm) / gm is about sigma_os / (sqrt(2) VDS1), so the stretch row gm_sigma of 3 % asks for sigma_os of at most 1.36 mV at the trimmed code, where VDS1 is about 30 mV (DR-14). In weak inversion gm/I_D of the inputs and of the loads are nearly equal, so sigma_os is the root sum of the threshold spreads of the input pair and of the load pair. The fits of commit ff6f7f1 give A_VT of 8.42 mV um for a pfet_01v8 pair and 5.96 mV um for an nfet_01v8 pair. With 80 um2 of gate in each input and each load device, that is 0.94 mV and 0.67 mV, so sigma_os is about 1.15 mV. 50 um2 a device, as the architecture's first estimate had it, would give 1.46 mV. The inputs and loads of both amplifiers hold 640 um2 of gate. The gmfix row, which measures this spread, is not built yet.

Each amplifier also has a systematic offset, because its output, the gate of MCA, does not sit at the voltage of its own load diode. In an operating point of ``cbt_core`` at tt and 27 C on the schematic, XA lies 0.19 mV below XR at code 0 (2.9 % of VDS1), 0.42 mV below it at code 17 (1.4 %) and 1.0 mV below it at code 63 (1.0 %). The offset lowers gm most at code 0, so it raises the tuning ratio, and the trim takes it out at the trimmed code. The gm bench reads VDS1 at XA and XB, so the offset does not reach its comparison with the hand formula.

The finite gain of the amplifiers does. At code 0, tt and 27 C, XA falls by 35 uV while INP rises by 100 mV, which takes beta1 (VGS - Vt) dVDS1 from the core current's slope of beta1 VDS1 / 2, about 3.8 % at a VDS1 of 6.5 mV. At code 63 VDS1 is sixteen times larger and the loss is small. This is most of the 3.3 to 4.9 % by which the gm bench lies under the formula at code 0 (page ``cbt_core``).

The loop through each amplifier and its cascode has three slow nodes, the amplifier's output, the amplifier's load diode and the drain of the input device, which carries the gate of an 80 um2 PMOS. Without compensation it rang in a limit cycle of several hundred millivolts at the amplifier's output at -40 C and code 63 on SKY130, and the power-up transient then took 11 minutes at that corner point. An NMOS gate capacitor of 10/20 um on each amplifier's output makes that node dominant. The phase margins of this loop and of the CMFB loop are the rows ``stability_dm`` and ``stability_cm``, whose loop bench is not built yet, so the capacitors are sized only by the transients. With them, power-up transients of ``cbt_core`` at code 63 at tt, ss and ff and -40 C and at ff and 85 C, and at code 0 at tt and -40 C, run without the kit's ``hsa`` mode, left less than 1 uV of swing at the amplifier's output, at XA and at the outputs in the last 2 ms of the run. The sign-off's own power-up bench then settles at all nine corner points, as the page ``cbt_core`` shows.
