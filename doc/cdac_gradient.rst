Capacitor array under gradient and mismatch
===========================================

1 Method
--------

The array's DNL is taken from the extracted weights of ``cdac`` at the typical corner, as
the dnl bench reads them (``build/extracted/cdac.spice`` from ``signoff extract
signoff/nssar.toml cdac``), and each unit's capacitance is then changed by a gradient or by
a random draw. The change of each unit is added to its group's weight and to TOP's total,
and the behavioural SAR loop of the dnl bench gives DNL and INL. The unit capacitance of
9.245 fF comes from the same AC run at tt. All figures in sections 2 and 3 were printed by

::

    .venv/bin/python -m matsar.analysis.gradient

with its defaults (1 %/100 um, 1000 samples, seed 1) on the layout of this revision. Without
any change the extracted array gives 0.0512 LSB of DNL and 0.0457 LSB of INL, which the
wiring sets (datasheet section 6.3).

2 Linear gradient
-----------------

A gradient of 1 %/100 um was applied about the centre of the DAC places, in steps of
15 degrees from the x axis. As a reference, the same places were filled row by row from the
top, b7 first, which has no common centroid. The table gives the largest DNL and INL in LSB.

.. list-table::
   :header-rows: 1

   * - Angle (deg)
     - DNL, centroid map
     - INL, centroid map
     - DNL, row fill
     - INL, row fill
   * - 0
     - 0.0513
     - 0.0455
     - 0.0520
     - 0.0402
   * - 30
     - 0.0513
     - 0.0455
     - 0.1857
     - 0.1031
   * - 60
     - 0.0513
     - 0.0456
     - 0.3260
     - 0.1665
   * - 90
     - 0.0512
     - 0.0457
     - 0.3926
     - 0.1970
   * - 120
     - 0.0511
     - 0.0457
     - 0.3677
     - 0.1842
   * - 150
     - 0.0510
     - 0.0458
     - 0.2581
     - 0.1328

Every group except b0 and the termination unit is placed symmetrically in both axes, so a
linear gradient scales each group's weight by the same factor and leaves the DNL within
0.0003 LSB of the value without the gradient. b0 and the termination unit sit one pitch
apart on the centre row, 1.74 um either side of the centre, so a gradient along x changes
them by plus and minus 0.017 % of a unit, which is too small to show. The row fill reaches
0.39 LSB at 90 degrees, at the code 127 to 128 carry.

The loop's figure for the row fill at 90 degrees was compared with a first-order hand
calculation, in which code 127 is (2 dw7 + dwT)/C wide beyond one LSB, each dw being the unit
capacitance times the slope times the sum of the heights of that group's places above the
centre. The two agree within 3 % (``tests/test_gradient.py``).

3 Unit mismatch
---------------

The kit's model gives each ``cap_mim_m3_1`` a random relative error of 0.47 % um divided by
the square root of its drawn area grown by 0.15 um on each side, which is 0.219 % for the
2.0 um unit. One thousand arrays were drawn with that error on every unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (LSB)
     - Sigma (LSB)
     - 99th percentile (LSB)
     - Largest (LSB)
   * - DNL
     - 0.0626
     - 0.0243
     - 0.1229
     - 0.1859
   * - INL
     - 0.0520
     - 0.0147
     - 0.0868
     - 0.1069

No sample came near the 0.5 LSB limit. The mismatch law was checked with a second
simulation, in which the kit applies its own mismatch to every MIM instance of the extracted
netlist:

::

    signoff sim signoff/nssar.toml dnl --corner tt --samples 40

Its 40 samples gave a DNL from 0.013 LSB to 0.141 LSB with a mean of 0.068 LSB, and a sigma
of C_DAC of 0.349 fF, where the area law above gives 0.324 fF for 256 units. C_R scattered
by 0.24 fF against 0.229 fF.

4 Not covered
-------------

A gradient that is not linear (for example a quadratic one from the array's edge) was not
run. The wiring of the bottom plates and the dummy ring are held fixed in every case above,
and only the units' capacitance changes.
