Capacitor array under gradient and mismatch
===========================================

1 Method
--------

The array's DNL is taken from the extracted weights of ``cdac`` at the typical corner, as
the dnl bench reads them (``build/extracted/cdac.spice`` from ``signoff extract
signoff/nssar.toml cdac``), and each unit's capacitance is then changed by a gradient or by
a random draw. The change of each unit is added to its group's weight and to TOP's total,
and the behavioural SAR loop of the dnl bench gives DNL and INL. The array is the default
form, 1.5 um units with 256 C_R units. The unit capacitance of 5.445 fF comes from the same
AC run at tt. All figures in sections 2 and 3 were printed by

::

    .venv/bin/python -m matsar.analysis.gradient

with its defaults (1 %/100 um, 1000 samples, seed 1) on the layout of this revision. Without
any change the extracted array gives 0.0286 LSB of DNL and 0.0256 LSB of INL, which the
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
     - 0.0285
     - 0.0255
     - 0.0603
     - 0.0414
   * - 30
     - 0.0285
     - 0.0255
     - 0.0900
     - 0.0667
   * - 60
     - 0.0285
     - 0.0256
     - 0.2113
     - 0.1152
   * - 90
     - 0.0286
     - 0.0256
     - 0.2711
     - 0.1421
   * - 120
     - 0.0287
     - 0.0257
     - 0.2534
     - 0.1311
   * - 150
     - 0.0287
     - 0.0258
     - 0.1630
     - 0.0881

Every group except b0 and the termination unit is placed symmetrically in both axes, so a
linear gradient scales each group's weight by the same factor and leaves the DNL within
0.0002 LSB of the value without the gradient at every angle. b0 and the termination unit
sit one pitch apart on the centre row, 1.49 um either side of the centre, so a gradient
along x changes them by plus and minus 0.015 % of a unit, which is too small to show. The
row fill reaches 0.271 LSB at 90 degrees and 0.272 LSB at 105 degrees, the largest of the
twelve angles, both at the code 127 to 128 carry.

The loop's figure for the row fill at 90 degrees was compared with a first-order hand
calculation, in which code 127 is (2 dw7 + dwT)/C wide beyond one LSB, each dw being the unit
capacitance times the slope times the sum of the heights of that group's places above the
centre. The two agree within 3 % (``tests/test_gradient.py``).

3 Unit mismatch
---------------

The kit's model gives each ``cap_mim_m3_1`` a random relative error of 0.47 % um divided by
the square root of its drawn area, with 0.15 um added to its width and to its length, which
is 0.285 % for the 1.5 um unit. One thousand arrays were drawn with that error on every
unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (LSB)
     - Sigma (LSB)
     - 99th percentile (LSB)
     - Largest (LSB)
   * - DNL
     - 0.0546
     - 0.0212
     - 0.1169
     - 0.1501
   * - INL
     - 0.0453
     - 0.0122
     - 0.0774
     - 0.0857

No sample came near the 0.5 LSB limit. The mismatch law was checked with a second
simulation, in which the kit applies its own mismatch to every MIM instance of the extracted
netlist:

::

    signoff sim signoff/nssar.toml dnl --corner tt --samples 40

Its 40 samples gave a DNL from 0.025 LSB to 0.128 LSB with a mean of 0.058 LSB, and a sigma
of C_DAC of 0.223 fF, where the area law above gives 0.248 fF for 256 units. C_R scattered
by 0.233 fF against 0.248 fF. They lie 10 % and 6 % below the law, inside the 11 % by which
a sigma taken from 40 samples scatters.

4 Not covered
-------------

A gradient that is not linear (for example a quadratic one from the array's edge) was not
run. The wiring of the bottom plates and the dummy ring are held fixed in every case above,
and only the units' capacitance changes.
