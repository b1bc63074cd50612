cbt_dac, current-steering tuning DAC
====================================

``cbt_dac`` turns the 6-bit tuning code into the tuning current I_T, which it sinks from the input of ``cbt_mirror``. IREF feeds a diode of reference units, and every unit source is a copy of one reference unit, so a unit sinks I_u, which is IREF over the number of reference units. The output then sinks

    I_T(code) = I_u (N0 + code),   code = 0 ... 63

with N0 = 5 offset units that are always on. The code steps I_T over the tuning decade, from 5 I_u to 68 I_u.

Circuit
-------

Bit k steers a group of 2^k unit sources. Each group sinks through a pair of NMOS switches, one to OUT and one to the dump node DUMP, whose gates an inverter drives from D_k in opposite senses. A unit therefore conducts at every code, either from OUT or from DUMP, and no unit node ever falls to ground. A PMOS diode holds DUMP near the voltage of OUT, so a switch that is off sees a few tens of millivolts across it and a gate about a volt below its source. A DAC that switched its units off would instead leave each off switch with its full drain voltage and its gate at its source. Six such switches leak more than 1 nA into the output at ff and 85 C, enough to pull the tuning ratio below 10 (DR-4).

The offset group sinks through a switch whose gate is on VDD, so that its units see the same drain voltage as the units of the binary groups. One more unit, the keep-alive group, always sinks from DUMP through a switch on VDD. Without it the dump diode carries no current at code 63 and DUMP floats. A DC sweep of the first SG13G2 DAC, which had no keep-alive unit, found a false solution at code 63, ss and -40 C, with 262 nA flowing out of the output.

Every unit source and reference unit is its own instance of a kit device. A unit of SKY130 is a stack of two segments, and the netlist writes each segment as a device.

.. list-table:: Devices
   :header-rows: 1

   * - part
     - count
     - SKY130
     - SG13G2
   * - reference units, diode on IREF
     - IREF / I_u: 20 on SKY130, 25 on SG13G2
     - nfet_01v8, two segments of 0.5 / 20 um
     - sg13_hv_nmos, 1 / 20 um
   * - offset group
     - 5 units and one switch
     - as the reference units
     - as the reference units
   * - bit k, k = 0 to 5
     - 2^k units, two switches and an inverter
     - as the reference units
     - as the reference units
   * - keep-alive group
     - 1 unit and one switch
     - as the reference units
     - as the reference units
   * - steering switches
     - 14
     - nfet_01v8, 0.5 / 0.5 um
     - sg13_lv_nmos, 1 / 0.5 um
   * - inverters
     - 6
     - pfet_01v8 1 / 0.5 um, nfet_01v8 0.5 / 0.5 um
     - sg13_lv_pmos 1 / 0.5 um, sg13_lv_nmos 0.5 / 0.5 um
   * - dump diode
     - 1
     - pfet_01v8, 8 / 2 um
     - sg13_hv_pmos, 1 / 5 um

The sizes come from ``design/sky130.toml`` and ``design/sg13g2.toml``, and the templates are ``templates/<kit>/cbt_dac.spice.j2``, which extend the shared body ``templates/cells/cbt_dac.spice.j2``.

On SKY130 the unit is two segments of 0.5 / 20 um, not one of 1 / 20 um. The units sit at the output voltage, near 1 V, while the reference diode sits near 0.45 V, and a 1 / 20 um nfet_01v8 carries 5.7 % more current per volt of drain voltage in weak inversion. With such units, code 0 ran 7.6 % above I_u at tt and 27 C. In a probe of one copy at 1 V against its diode at tt and 27 C, the stack of the same gate area ran 1.4 % high, against 6.6 % for the 1 / 20 um device. With the stack, the largest error over the codes is 1.2 to 2.6 % at the nine corner points.

On SG13G2 the unit sources, the reference units and the dump diode are thick-oxide devices, and the switches and inverters thin-oxide ones. A 1 / 20 um sg13_lv_nmos diode at 0.4 nA sits at 22 mV at 85 C and 140 mV at -40 C, below saturation at the hot end, and its copies ran 33 to 167 % above I_u. The sg13_hv_nmos diode sits at 0.37 to 0.54 V, and its copies run within 1.6 % of I_u.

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
   * - OUT
     - output
     - I_T, sunk from the input of ``cbt_mirror``
   * - VDD, VSS
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2

Bench
-----

The ``dac`` bench (``benches/<kit>/dac.sp``, rendered from ``templates/benches/dac.sp.j2``) lets the DAC sink from the input of ``cbt_mirror``, as it does in ``cbt_bias``, through a 0 V source that reads the current. OUT then sits at the mirror's input voltage at each code. The bench sweeps the code from 0 to 63 in one DC sweep of operating points, and behavioural sources turn the swept code into the levels of D0 to D5. The post script ``python3 -m caybiastune.figures dac`` prints the current at every code against I_u (N0 + code), with I_u the bench's IREF over the reference units, and then these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``dac_error_pct``
     - largest 100 abs(I_T / (I_u (N0 + code)) - 1) over the 64 codes
   * - ``dac_error_code``
     - the code that gave it
   * - ``code0_na``, ``code63_na``
     - I_T at codes 0 and 63, in nA
   * - ``off_current_na``
     - the off-state current reaching the output at code 0, in nA

The off-state current cannot be read from a pin, and the probes of single devices do not survive extraction. The post script therefore takes it from the DAC's own line. The currents at codes 0 and 63 give the unit current that the binary groups steer, and what code 0 carries beyond N0 of those units is the off-state current. It holds the leakage of the six off switches together with anything else that lifts code 0 off the line, such as the units' drain voltage, which is highest at code 0. A leak L at code 0 alone reads as L (1 + N0 / 63), 8 % high, and the post script prints the size of the figure, whichever its sense.

The sign-off runs the bench through the stretch row ``dac_off_current``, which holds the figure to the architecture's budget of 1 nA at every corner point. The row is the project's own and gates nothing. It sits in ``signoff/cbt_<kit>.toml`` beside the locked rows, so that each sign-off prints the figure at all nine corner points.

Results
-------

The figures below come from ``taskset -c 0,1 signoff run signoff/cbt_<kit>.toml -j 2 -v`` at commit 2edda28, on the schematic, since neither kit has a DAC layout yet.

.. list-table:: SKY130, dac bench at each corner point
   :header-rows: 1

   * - corner
     - temperature
     - off_current_na
     - dac_error_pct (code)
     - code0_na
     - code63_na
   * - tt
     - -40 C
     - 0.0177
     - 1.53 (0)
     - 2.5381
     - 34.295
   * - tt
     - 27 C
     - 0.0180
     - 1.99 (0)
     - 2.5497
     - 34.449
   * - tt
     - 85 C
     - 0.0174
     - 2.24 (0)
     - 2.5561
     - 34.543
   * - ss
     - -40 C
     - 0.0160
     - 1.25 (0)
     - 2.5312
     - 34.223
   * - ss
     - 27 C
     - 0.0164
     - 1.67 (0)
     - 2.5416
     - 34.359
   * - ss
     - 85 C
     - 0.0159
     - 1.89 (1)
     - 2.5473
     - 34.443
   * - ff
     - -40 C
     - 0.0192
     - 1.80 (0)
     - 2.5450
     - 34.370
   * - ff
     - 27 C
     - 0.0193
     - 2.29 (0)
     - 2.5573
     - 34.536
   * - ff
     - 85 C
     - 0.0187
     - 2.57 (0)
     - 2.5642
     - 34.638

.. list-table:: SG13G2, dac bench at each corner point
   :header-rows: 1

   * - corner
     - temperature
     - off_current_na
     - dac_error_pct (code)
     - code0_na
     - code63_na
   * - tt
     - -40 C
     - 0.0023
     - 0.64 (7)
     - 1.9942
     - 27.093
   * - tt
     - 27 C
     - 0.0040
     - 0.37 (7)
     - 1.9987
     - 27.132
   * - tt
     - 85 C
     - 0.0060
     - 0.17 (0)
     - 2.0033
     - 27.169
   * - ss
     - -40 C
     - 0.0021
     - 0.32 (7)
     - 1.9963
     - 27.124
   * - ss
     - 27 C
     - 0.0022
     - 0.13 (7)
     - 1.9997
     - 27.169
   * - ss
     - 85 C
     - 0.0028
     - 0.11 (0)
     - 2.0023
     - 27.196
   * - ff
     - -40 C
     - 0.0040
     - 1.58 (7)
     - 1.9869
     - 26.972
   * - ff
     - 27 C
     - 0.0108
     - 1.03 (7)
     - 1.9963
     - 27.014
   * - ff
     - 85 C
     - 0.0184
     - 0.47 (31)
     - 2.0083
     - 27.081

The code in brackets is the one that gave the largest error. I_u is 0.5 nA on SKY130 and 0.4 nA on SG13G2, so the ideal currents are 2.5 and 34 nA on SKY130 and 2.0 and 27.2 nA on SG13G2. The SKY130 DAC runs 1.2 to 2.6 % high everywhere, largest at code 0, because its units sit at the output voltage and the reference diode lower. The SG13G2 DAC stays within 1.6 %, and its largest error lies at code 7, where the three lowest groups are on and bit 3 is off.

The off-state current at code 0, ff and 85 C is 0.0187 nA on SKY130 and 0.0184 nA on SG13G2, against the budget of 1 nA on each kit.

Three tests compare the bench with independent figures, on the SKY130 schematic. The results come from ``.venv/bin/python -m pytest -q -s tests/test_dac_bench.py`` at commit 2edda28.

.. list-table::
   :header-rows: 1

   * - test
     - comparison
     - result
   * - ``test_code_32_against_hand_calculation``
     - I_T at code 32, tt and 27 C, against IREF / 20 (5 + 32) = 18.5 nA, within 5 %
     - 18.761 nA, 1.4 % high
   * - ``test_planted_leak_reads_as_off_current``
     - a bench resistor of 2 GOhm from OUT to ground, which draws about 0.52 nA at code 0, against the change in ``off_current_na``, between 0.4 and 0.7 nA
     - 0.018 nA without the resistor, 0.538 nA with it
   * - ``test_off_switches_leak_less_than_the_estimate``
     - the drain currents of the six output switches at code 0, ff and 85 C, probed on the schematic, against ``off_current_na`` of the same run
     - 2.8e-25 A for all six together, against 0.0186 nA

So the switches themselves leak almost nothing, and the off-state figure of the SKY130 DAC is the units' drain-voltage effect at code 0.

Open items
----------

The DAC has no layout yet on either kit, and the fault ``dac_top_bit_open`` waits for it. The tune bench, which holds the tuning ratio at ff and 85 C for DR-4, comes with ``cbt_core``. Both are rows of ``signoff/pending``.
