cbt_bias, bias cell
===================

``cbt_bias`` is the bias cell of ``cbt_core``. The tuning DAC ``cbt_dac`` sinks I_T from the input of the mirror ``cbt_mirror``, and the mirror gives the transconductor a copy of I_T at IOUT and the cascode bias VB. The two cells have their own pages, and this page covers what belongs to the bias cell as a whole.

Circuit
-------

The netlist holds one instance of each cell, joined at the net IIN. The templates are ``templates/<kit>/cbt_bias.spice.j2``, which extend the shared body ``templates/cells/cbt_bias.spice.j2``. The guard ring around both cells comes with the layout, which is not drawn yet.

.. list-table:: Instances
   :header-rows: 1

   * - instance
     - cell
     - nets
   * - Xdac
     - ``cbt_dac``
     - IREF, D0 to D5, IIN as OUT, VDD, VSS
   * - Xmirror
     - ``cbt_mirror``
     - IIN, IOUT, VB, VDD, VSS

Ports
-----

These are the ports of ``cbt_core`` that belong to the bias cell, with the two nets that it hands to ``cbt_gm``.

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
   * - IOUT
     - output
     - the copy of I_T, sourced into the transconductor
   * - VB
     - output
     - cascode bias of the mirror, for the division mirrors of ``cbt_gm``
   * - VDD, VSS
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2

Power-up bench
--------------

A self-biased branch can rest in a state that carries no current, and an operating point started from 0 V does not show it (DR-8). The ``powerup`` bench (``benches/<kit>/powerup.sp``, rendered from ``templates/benches/powerup.sp.j2``) therefore ramps the cell up from zero. On SKY130 the bench now powers up the whole of ``cbt_core``, with the branches below and those of the transconductor, and the page ``cbt_core`` gives its figures. This section describes the bench as it runs on SG13G2, which has no ``cbt_gm`` yet, and as it ran on SKY130 at commit 2edda28. VDD, IREF and the code levels rise together over 100 us from 0 V and 0 A, and the run then waits until 20 ms. The gate line of M1, M2 and M6 carries the largest capacitance, and at code 0 it settles last, a few milliseconds after the ramp.

At codes 0 and 63 the bench writes the operating point at full supply and the state at the end of the ramp for each branch, and the post script ``python3 -m caybiastune.figures powerup`` compares them.

.. list-table:: Branches
   :header-rows: 1

   * - name
     - node
     - branch
   * - ``reference``
     - IREF
     - reference diode of the DAC
   * - ``mirror_gate``
     - IIN
     - DAC output, M1 and M3
   * - ``dump``
     - DUMP of the DAC
     - dump diode and the units steered to it
   * - ``input_cascode``, ``output_cascode``
     - X1 and X2 of the mirror
     - M1 and M3, M2 and M4
   * - ``turn_round``
     - D6 of the mirror
     - M6 and the turn-round M7
   * - ``vb``
     - VB
     - VB diode M5 and its sink M8
   * - ``output``
     - current of IOUT, held at VDD/2 (in ``cbt_core``, the current in the replica's cascode)
     - M2 and M4

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - definition
   * - ``node_error_mv``
     - largest distance of a branch node at the end of the ramp from its operating point, over both codes, in mV
   * - ``current_error_pct``
     - largest 100 abs(I_end / I_op - 1) of the output current over both codes
   * - ``operating_error_pct``
     - largest 100 abs(I_op / (I_u (N0 + code)) - 1) of the output current at the operating point, which shows that the operating point itself carries the tuning current

An operating point with no output current stops the post script with an error, since then nothing can be compared with it. The sign-off runs the bench through three stretch rows of the project's own at every corner point, ``powerup_nodes`` with a bar of 1 mV, ``powerup_current`` with a bar of 1 % and ``powerup_operating`` with a bar of 5 %. They gate nothing. The third is there because a cell that rested with no current both at its operating point and after the ramp would meet the first two. The run at commit 2edda28 below came before ``powerup_operating`` was added, and its post script already printed the figure. The bench relies on the sign-off's ``abstol = 1e-16`` and ``reltol = 1e-5``. With ngspice's default tolerances the output current at the end of the ramp read 10 % off its operating point at code 0, tt and 27 C on SKY130, while every node agreed within 0.1 mV.

Results
-------

The figures below come from ``taskset -c 0,1 signoff run signoff/cbt_<kit>.toml -j 2 -v`` at commit 2edda28, on the schematic.

.. list-table:: SKY130, power-up bench at each corner point
   :header-rows: 1

   * - corner
     - temperature
     - node_error_mv
     - current_error_pct (code)
     - operating_error_pct (code)
   * - tt
     - -40 C
     - 0.0045
     - 0.112 (0)
     - 1.52 (0)
   * - tt
     - 27 C
     - 3.9e-05
     - 0.060 (0)
     - 2.01 (0)
   * - tt
     - 85 C
     - 0.00013
     - 0.097 (63)
     - 2.29 (0)
   * - ss
     - -40 C
     - 3.4e-05
     - 0.146 (63)
     - 1.24 (0)
   * - ss
     - 27 C
     - 5.6e-05
     - 0.163 (63)
     - 1.69 (0)
   * - ss
     - 85 C
     - 0.00011
     - 0.071 (63)
     - 1.94 (0)
   * - ff
     - -40 C
     - 3.7e-05
     - 0.108 (63)
     - 1.80 (0)
   * - ff
     - 27 C
     - 9.6e-05
     - 0.131 (63)
     - 2.32 (0)
   * - ff
     - 85 C
     - 0.0001
     - 0.078 (63)
     - 2.61 (0)

.. list-table:: SG13G2, power-up bench at each corner point
   :header-rows: 1

   * - corner
     - temperature
     - node_error_mv
     - current_error_pct (code)
     - operating_error_pct (code)
   * - tt
     - -40 C
     - 0.00072
     - 0.146 (63)
     - 0.39 (63)
   * - tt
     - 27 C
     - 3.6e-05
     - 0.001 (63)
     - 0.25 (63)
   * - tt
     - 85 C
     - 0.00013
     - 0.004 (0)
     - 0.17 (0)
   * - ss
     - -40 C
     - 0.00084
     - 0.037 (0)
     - 0.28 (63)
   * - ss
     - 27 C
     - 3.2e-05
     - 0.016 (0)
     - 0.11 (63)
   * - ss
     - 85 C
     - 0.00053
     - 0.012 (0)
     - 0.12 (0)
   * - ff
     - -40 C
     - 0.00014
     - 0.126 (63)
     - 0.84 (63)
   * - ff
     - 27 C
     - 0.00041
     - 0.014 (63)
     - 0.68 (63)
   * - ff
     - 85 C
     - 0.00022
     - 0.008 (0)
     - 0.44 (63)

The code in brackets is the one that gave the figure. The operating error is the DAC's error and the mirror's copy error together, and on SKY130 it is mostly the DAC's gain error of about 2 %.

Every branch reaches its operating point from zero at both codes and all nine corner points of both kits.

Open items
----------

``cbt_bias`` has no layout and no guard ring yet, and the guard ring's check and its fault ``guard_ring_deleted`` come with them. The power-up bench of ``cbt_core`` adds the branches of ``cbt_gm``. Each is a row of ``signoff/pending``.
