cbt_mirror, wide-swing cascode mirror
=====================================

``cbt_mirror`` copies the tuning current I_T from the DAC to the transconductor. It is the wide-swing cascode mirror of the Gm-C low-pass filter thesis, Appendix C, drawn in PMOS so that all its voltages are taken from VDD. The DAC sinks I_T from IIN, and IOUT sources the copy.

Circuit
-------

M1 and M2 are the mirror pair and M3 and M4 their cascodes, biased from VB. The gates of M1 and M2 sit on IIN, the drain of M3, which gives the wide-swing connection. M5 is the VB diode. It is one unit of the size of the units that make up M1, so with I_T through it it runs at ``units`` times the current density of M1, and VB sits far enough beyond VG to hold M1 in saturation. M6, a plain copy of M1 on the same gate, makes that copy of I_T, and the NMOS pair M7 and M8 turns it round so that it sinks from M5. VB then follows the tuning current across the decade, and it has no loop through itself.

Every multiple is a repeated instance of a kit device, never an ``m=``. A device longer than one segment is a series stack of equal segments. The sizes below come from ``design/sky130.toml``. They are starting sizes for I_T from 2.5 to 34 nA, taken from a few operating-point and sweep simulations at tt and 27 C, and the optimiser will size the cell again.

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
     - 1 / 4
   * - M2
     - mirror output
     - pfet_01v8
     - 8
     - 1 / 4
   * - M3
     - input cascode
     - pfet_01v8
     - 4
     - 2 / 1
   * - M4
     - output cascode
     - pfet_01v8
     - 4
     - 2 / 1
   * - M5
     - VB diode
     - pfet_01v8
     - 1
     - 1 / 4
   * - M6
     - copy of I_T for the VB diode
     - pfet_01v8
     - 8
     - 1 / 4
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
     - 1.8 V on SKY130
   * - VSS
     - supply
     - ground, for the NMOS turn-round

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

The ``mirror`` bench (``benches/sky130/mirror.sp``, rendered from ``templates/benches/mirror.sp.j2``) steps the input current through I_u (N0 + code) for all 64 codes, 2.5 to 34 nA. At each code it sweeps the headroom from IOUT to VDD from 0 to VDD/2 in 360 steps and writes the output current to ``mirror.dat``. The post script ``python3 -m caybiastune.figures mirror`` reduces the sweeps to two figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``copy_error_pct``
     - largest 100 abs(I_out / I_in - 1) over the 64 codes, with IOUT at VDD/2
   * - ``compliance_v``
     - largest headroom, over the 64 codes, at which the copy error reaches 2 %, interpolated between sweep points
   * - ``copy_error_code``, ``compliance_code``
     - the code that gave each figure

Until the transconductor sets the output's operating voltage, IOUT is held at VDD/2, and the bench prints a line that says so.

Results
-------

The figures below come from ``bash .ci/run`` on a clean clone of commit f41fdbe, which ran ``signoff run signoff/cbt_sky130.toml`` on the extracted netlist at all nine corner points. The same run passed DRC (Magic and KLayout), LVS (37 devices and 5 ports) and extraction (218.7 fF of wiring) for ``cbt_mirror``. The run at commit ae157bf, with the same design and layout writer, gave the same figures.

.. list-table:: Worst figure at each corner point, extracted netlist
   :header-rows: 1

   * - corner
     - copy_error_pct at -40, 27, 85 C
     - compliance_v at -40, 27, 85 C
   * - tt
     - 0.0088, 0.039, 0.063
     - 0.091, 0.103, 0.111
   * - ss
     - 0.0067, 0.037, 0.061
     - 0.091, 0.103, 0.112
   * - ff
     - 0.011, 0.041, 0.065
     - 0.091, 0.103, 0.111

Both rows are met. The worst copy error is 0.065 % at ff and 85 C against the limit of 2 %, and the worst compliance is 0.112 V at ss and 85 C against the limit of 0.35 V. The compliance grows with temperature because the devices run in weak inversion at these currents, where the drain-source voltage needed for saturation scales with the thermal voltage. The copy error row has no mismatch in it. Mismatch enters through the Monte Carlo row of ``cbt_core``, which is not built yet.

Two tests compare the bench with an independent figure, at tt and 27 C on the schematic netlist. The results below come from ``.venv/bin/python -m pytest -q -s tests/test_mirror_bench.py`` at commit f41fdbe.

.. list-table::
   :header-rows: 1

   * - test
     - comparison
     - result
   * - ``test_copy_error_of_unequal_output``
     - the mirror with 9 units in M2 against 8 in M1, where the hand calculation gives 9/8 - 1 = 12.5 %
     - 12.41 %, within 0.3 % as the test asks
   * - ``test_compliance_against_ngspice_measure``
     - compliance at code 63 from the post script against ngspice's own ``meas`` on a 0.5 mV sweep
     - 0.1032 V against 0.1031 V, within 2 mV as the test asks

Open items
----------

The window bench, which holds VB inside the hand model's window, comes with the hand model and the device fits. The power-up bench of DR-8 comes with ``cbt_bias``. Both are rows of ``signoff/pending``.
