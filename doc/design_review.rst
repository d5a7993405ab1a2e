NS-SAR8 design review record
============================

1 Findings of the plan review
-----------------------------

The plan of the converter was reviewed before design work by readers who broke it with
worked cases. Each finding is listed below with its failing case, its severity, the fix that
the plan carries and the test or run that covers it. A finding is marked open where the part
that it concerns is not built yet, and its pending row then stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The zero prediction left out alpha and C_A, which gives 0.20 where the charge
       sequence gives 0.18, a 10 % error against a 5 % row.
     - blocks ntf_zero
     - k1, k2 and the NTF carry alpha and C_A, read from extracted nodes.
     - zero prediction on a two-capacitor netlist; fit on an ideal-switch run
     - open; the prediction reads C_T, C_R, C_A and C_B from extracted nodes and matches
       the hand calculation on two capacitors (datasheet sections 5 and 6.4); the fit
       waits for the conversion bench
   * - R2
     - PMOS leakage at the fast corner took the total to 120 uA to 150 uA.
     - blocks total_current
     - VREFP switches at L >= 1 um, logic PMOS that can sit off with VDD across them at
       L 1 um or stacked, leakage counted from the device list.
     - leakage count against one ff, 85 C DC run
     - open; the leakage count of every built cell at ff, 85 C, 1.32 V sums to 21.7 uA
       against the 10 uA line of revision D, and the count of ``bpswitch_128`` agrees with
       a DC run of its two states within 10 %; the comparator draws 4.04 uA in reset
       (datasheet sections 2.6 and 7.6, finding S6)
   * - R3
     - Slow-corner timing did not fit the 200 ns period.
     - blocks transfer
     - Track 25 ns and a 12 ns bit cycle (3 ns comparator, 4 ns logic, 5 ns settling).
     - conversion bench at the slow corner, time of each phase
     - open; the comparator takes 6.2 ns at 10 mV and 8.3 ns at 1 mV at the slow corner
       (datasheet section 2)
   * - R4
     - CI took about 95 minutes.
     - blocks CI
     - One conversion transient per corner and short forms set from the time of one
       conversion.
     - first top-level run records its time per conversion
     - open; CI time of each landing is printed by ``.ci/run``
   * - R5
     - The offset budget had no margin against the 11 % scatter of a 40-sample sigma.
     - blocks offset_sigma
     - NMOS input pair of at least 8 um2 per device, total budget 4.0 mV.
     - offset bench over 40 samples and a Pelgrom estimate
     - closed; 3.51 mV over 40 samples (datasheet section 2.1)
   * - R6
     - The comparator was benched at 0.6 V while VCM is 0.54 V at the slow corner, below
       the lvt NMOS threshold there.
     - blocks decision_time
     - Every comparator bench takes its common mode as VDD/2, and the bit-cycle budget rests
       on the decision time at 0.54 V and 1 mV.
     - decision bench at 10 mV and 1 mV, common mode VDD/2, every corner
     - closed for the comparator; the double-tail latch takes 6.47 ns at 10 mV and
       7.62 ns at 1 mV beyond its trip point at the slow corner, within the 9 ns share of
       the 15 ns bit cycle (datasheet sections 2.2 and 2.3)
   * - R7
     - Statically closed bootstrapped switches lose their boosted gate to leakage.
     - blocks transfer
     - Every bootstrapped switch is re-armed once per period during track.
     - conversion bench from power-up, plain-mode run of 50 conversions
     - open; the residue cell opens S2 and S3 for a charge window after every CLK rise,
       and the droop bench holds S3 for 50 periods at the fast corner with 0.86 mV of
       droop per period on the extracted cell (datasheet section 7.5); the power-up run
       waits for the top cell
   * - R8
     - Kickback adds up over eight bit cycles to about one LSB at 1.08 V.
     - degrades transfer
     - The change of TOP minus B over a conversion is budgeted at LSB/8.
     - kickback bench over eight decisions, both patterns, slow and fast corners
     - closed for the comparator; with the tail held at VDD in reset, TOP minus B drifts
       by at most 134 uV over nine decisions with 1.5 ns resets at every corner, row
       kickback_drift (datasheet section 2.5)
   * - R9
     - The comparator's gate capacitance on B exceeds its share of the zero budget.
     - degrades ntf_zero
     - Device capacitance per node from the model at the reset bias, unit grows to 2.5 um
       if the total passes 3 %.
     - device capacitance per node printed beside the zero error
     - open
   * - R10
     - LVS cannot see a missing guard ring.
     - blocks CI
     - The project's guard ring rule catches it through fault entries with a command.
     - guard ring rule tests; faults guard_ring_p and guard_ring_n in sign-off
     - closed; both faults caught in sign-off
   * - R11
     - An offset bisection that saturates at its range end reads a low sigma.
     - degrades offset_sigma
     - A sample whose search reaches either end of its range fails the run.
     - offset bench test with a planted 400 mV offset
     - closed; a step that makes no decision fails the run too
   * - R12
     - NS_EN could change during a conversion and step B.
     - minor
     - NS_EN is latched at the rising edge of CLK.
     - conversion bench toggles NS_EN between conversions
     - open; the residue cell latches NS_EN in a flip-flop on CLK rising, and a unit test
       raises NS_EN in mid-period and sees the latch change at the next rise only
   * - R13
     - The zero fit needs residues to about 25 uV, below the default tolerance.
     - degrades ntf_zero
     - The conversion bench runs with reltol 1e-5 and vntol 1e-7 and prints the fit's
       residual.
     - ideal-switch run of the fit at the same options
     - open

2 Cases of the second reading
-----------------------------

A second reading of the plan gave four more cases. Each was worked through the plan, and
each held. They are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - With noise shaping on, B floats through the bit cycles among the switching DAC
       plates. Coupling of 5 fF from b7 beyond its binary share moves B by about 5 mV
       (one LSB), and no binding row judges a noise-shaped decision. A B wired with the
       wrong sign passes too.
     - blocks a correct noise-shaped converter
     - A project row on noise-shaped conversions that toggle b7: r(n) + alpha V_R(n-1),
       less its mean, within 0.75 LSB. The coupling of each DAC group to B is budgeted
       in the array.
     - conversion bench, own row ``ns_decision``
     - open
   * - C2
     - A dead LSB (b0 always 0) leaves errors of -1, -1, -1, 0, -1 and -1 LSB at the
       transfer codes, and the offset fit brings the largest error to about 0.83 LSB, so
       a 7-bit converter passes the transfer row.
     - blocks a correct converter
     - A project row: plain conversions at the offset-corrected centres of codes 126 to
       129 must each return their own code.
     - conversion bench, own row ``adjacent_codes``
     - open
   * - C3
     - When the input bus is boosted to VIN + VDD while a group of bottom plates still sits
       at VSS, the input switch sees up to 2.3 V from gate to drain at 1.32 V (2.64 V with
       VIN at VREFP), above the 1.8 V limit.
     - blocks reliability
     - At the start of track, S0 closes and every bottom plate, the termination unit too,
       is driven to VREFP before the input bus is boosted. The step is added to the time
       and current budgets.
     - safe-operating-area check over the conversion bench
     - open; the soa bench runs a code 0 conversion and the next track phase on the
       extracted switch cells, within 1.8 V at every corner (datasheet section 7.5); the
       conversion bench waits for the top cell
   * - C4
     - The crossing of fast process, 85 C and 1.08 V, which combines the highest leakage
       with the smallest boosted gate, was never run.
     - degrades the corner closure
     - ff, 85 C and 1.08 V joins the crossings run for every block.
     - crossing runs of each block's shortest bench outside CI
     - comparator run at 10 mV (datasheet section 3); other blocks open

3 Findings on revision C
------------------------

A reading of revision C, with the comparator's datasheet, gave four more findings. They are
listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - Plates driven to VREFP while S0 is still open lift a floating TOP by VREFP, to
       1.94 V at code 0 and 1.32 V, and the lowest bench code (31) hides it at 1.78 V.
     - blocks the safe-operating-area row
     - S0 closes first, then every plate goes to VREFP, then the input bus is boosted;
       code 0 joins the conversion bench.
     - safe-operating-area check on the conversion bench at the fast corner and at ff,
       -40 C, 1.32 V with code 0
     - open; the soa bench closes S0 2.5 ns before the precharge, and S0's boost takes
       about 3 ns at the slow corner (finding S4); the ff, -40 C run and the conversion
       bench wait for the top cell
   * - D2
     - Signed memory and drift figures let -2000 uV pass a 500 uV maximum while the loop
       sees 2 mV.
     - degrades hysteresis and kickback_drift
     - Both figures are magnitudes.
     - tests of both benches with values in both orders, (-1.0, +1.0) and (+1.0, -1.0) mV
       of memory, and a larger negative drift picked over a smaller positive one
     - closed; the tests are in ``tests/test_hysteresis_bench.py`` and
       ``tests/test_kickback_bench.py`` (datasheet section 5)
   * - D3
     - The comparator's current was budgeted at a third of its switched charge, 4 uA
       against about 223 fF per decision, 11.8 uA at 1.32 V.
     - degrades the total_current margin
     - Comparator line of 11 uA and 12 uA, totals 48 uA and 70 uA.
     - supply bench, eight decisions in 200 ns at tt and fast with the clock driver,
       against a hand count
     - open; the bench gives 29.5 uA at tt and 39.1 uA at fast, and a fuller hand count
       of 545 fF per decision agrees within 11 %, so the comparator line is short by 19 uA
       and 27 uA and the fast total of the budget reaches about 97 uA (datasheet section
       2.6)
   * - D4
     - The ns_decision figure taken about the sample mean fails a correct converter: from
       an empty C_R at the mid-scale code edge e runs -1.000, -0.659, -0.210, -0.067 LSB,
       0.754 LSB from its mean.
     - degrades ns_decision
     - e is taken against the centre of its ideal window, with the offset from the
       plain-mode fit.
     - test of the figure on that sequence (must pass) and on the same with one value
       0.3 LSB outside the window (must fail)
     - open; the conversion bench is not built

4 Findings of the switch work
-----------------------------

Building the switch cells and the residue network, and simulating them on their extracted
netlists, gave the findings below. Each is listed with its failing case, its severity, the
fix that the cells or the benches now carry and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - In the set phase at a code near full scale, the other groups reach VSS before the
       b7 switch to VREFP conducts, so b7's floating plate follows them and pulls TOP to
       -0.55 V, which forward biases S0's junction.
     - blocks the safe-operating-area row
     - The set phase connects b7 to VREFP 1 ns before the other groups go to VSS. The SAR
       logic must keep that order.
     - soa bench, code 255, every corner
     - closed for the cells; the SAR logic must carry it
   * - S2
     - A returning group's plate floats between its VREFP switch turning off and its VSS
       switch turning on, and the next trial group's step pushes it 0.36 V above VREFP
       (tt, extracted).
     - blocks the safe-operating-area row
     - Revision C read PG back through an inverter with a low threshold, so that the VSS
       switch turned on as soon as the VREFP switch was off. The gate-cell driver of
       revision D turns NG on two gates after PG crosses the threshold of the NAND2 that
       enables it, 1.3 ns after PG at the slow corner.
     - soa bench, every corner
     - closed; the plate switches of revision D read PG back through the NAND2 that
       enables NG, and the largest forward bias is 0.261 V at tt (b7's VREFP switch drain),
       0.270 V at the slow corner and 0.272 V at the fast corner, within the 0.3 V row
   * - S3
     - At turn-on of a bootstrap, the two capacitor plates, which have almost no
       capacitance to ground, were dragged to -0.48 V while the gate charged, and the
       gate's pull-down was still on when the top plate reached the gate.
     - blocks the safe-operating-area row
     - A plain NMOS holds the bottom plate at the reference while the gate charges, and two
       cross-coupled NOR gates keep the release of the top plate and the gate's pull-down
       from overlapping.
     - soa bench, every corner
     - closed
   * - S4
     - S0's boosted gate needs about 3 ns at the slow corner, so a precharge that starts
       earlier lifts TOP to 1.4 V while S0 is still open.
     - degrades the safe-operating-area margin and tracking
     - The benches close S0 at the start of track and precharge 2.5 ns later. The SAR
       logic must wait for S0 at least as long.
     - settle and soa benches
     - open; S0 is 10 um with a 403 fF capacitor, its turn-on time at the slow corner was
       not measured in this step, and the SAR logic is not built
   * - S5
     - With the VREFP switch at L 1 um, the plate switches settled TOP within 0.1 LSB in
       3.7 ns to 8.0 ns at the slow corner after extraction, against 5 ns, and their drivers
       drew 62 uA at tt and 82 uA at fast over a code 0 conversion.
     - blocks total_current; degrades transfer at the slow corner
     - Revision D: VREFP switch at L 0.5 um, widths set per group from the settle bench,
       drivers from the gate cells in placed rows, and the other groups' D settled while EN
       is low in the benches, since a D that falls as EN rises glitches the VREFP switch on.
       Every step of the settle bench, which holds b7 at VREFP while b6 to b0 step, now
       settles within 4.91 ns at the slow corner. With b7 at VSS, and in a bit cycle where
       one group falls as the next rises, the up steps there take longer than 5 ns. The
       drivers draw 26.8 uA at tt and 37.1 uA at fast against the 17 uA row, and five
       driver designs are recorded in datasheet section 7.7.
     - settle and switch_current benches on the extracted cells
     - settling closed for the settle bench's steps and open for the bit cycle's move at
       the slow corner; driver current open (own row drivers_current at 15 uA, on the
       locked pending list)
   * - S6
     - The leakage count at ff, 85 C, 1.32 V was 19.0 uA over the built cells against the
       15 uA line. With the plate switch drivers redrawn from the gate cells, whose PMOS are
       1 um wide at L 0.5 um, it is 21.7 uA against the 10 uA line of revision D: 12.5 uA
       in the plate switch cells, 3.7 uA in the residue cell, 0.8 uA in the two other
       bootstraps and 4.8 uA in the comparator.
     - degrades the total_current margin
     - None in this step. The count of ``bpswitch_128`` (4.09 uA) agrees with a DC run of
       its two states (4.56 uA) within 10 %. At the fast corner the drivers leak 2.9 uA and
       the VREFP switches 3.0 uA with every switch holding at code 0.
     - leakage count printed by the build, checked against a DC run
     - open
   * - S7
     - The residue sequencer is drawn as a row of ringed groups with met2 channels, which
       gives a median of 29 fF of wiring on each net. Its share then takes 58.5 ns at
       the slow corner, 26.3 ns at tt and 18.5 ns at the fast corner after extraction,
       against the 20 ns of the plan, which leaves no idle time in the slow corner's
       period.
     - degrades the time budget of the conversion at the slow corner
     - The sequencer is drawn from the gate cells in four placed rows over one row of device
       groups (7937 um2, median 5.2 fF per net), S1 and S3 close in one step, and each
       driver holds CB at VSS until one gate after PON rises, so that P falls at the slow
       corner.
     - share bench on the extracted cell, every corner (datasheet section 7.3)
     - closed; 11.1 ns, 18.5 ns and 8.5 ns at tt, slow and fast against the 20 ns row

   * - S8
     - Drivers built from the gate cells that settle every step within 5 ns at the slow
       corner draw 26.8 uA at tt and 37.1 uA at fast over a code 0 conversion, against the
       drivers_current row (17 uA in revision D, 15 uA in revision E). The switch gates
       alone count 11.6 uA at tt, and five gates at a fanout near 2.5, which the 5 ns needs
       at FO4 0.85 ns, add as much again; 2.9 uA at fast is the gate cells' leakage.
     - blocks total_current
     - None in this step; five driver designs are recorded in datasheet section 7.7.
       Candidates for the next review are a precharge that does not use the VREFP
       switches, which would halve their gate charge at code 0, and gate cells whose PMOS
       leak less.
     - switch_current bench and the hand count, every corner
     - open
   * - S9
     - The array draws 26.7 uA at tt and 29.4 uA at fast from VREFP at code 0, against the
       array_current row (22 uA in revision D, 11 uA in revision E). Without wiring the
       precharge and bit cycles count 16.3 uA, and the plates' wiring and coupling to each
       other (75 fF from b7 to b6) add 9 uA, because consecutive groups switch in opposite
       senses in the same bit cycle.
     - blocks total_current
     - None in this step; wider track pitch, wider bus spacing, no channel cover and a
       track order without consecutive neighbours gained at most 4 % (datasheet section
       7.7). The precharge, which draws C_DAC VREFP for every plate left at VSS, is the
       lever for the next review.
     - switch_current bench and the hand count, every corner
     - open

5 Findings on revision D
------------------------

Revision D of the plan was read once before work on it began, from the requirements, the plan
and the datasheet of the blocks built in revision C, and nothing was simulated in that reading.
The comparator's input capacitance in reset was then measured on its extracted netlist (25 fF
per input at every corner), which confirms the figure that E1 rests on. Each finding is listed
below with the fix that revision D carries and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - With 128 residue units of 1.5 um, C_R is 0.73 pF, and the comparator's gate in reset
       with the S3 junction takes about 3 % of alpha on B and the devices about 5 % of k2,
       the whole ntf_zero row. A 2.0 um unit puts the array over its current line.
     - blocks ntf_zero or total_current
     - C_R is 256 units (about 1.45 pF, zero near 0.42, pole near -0.06), the device budget
       is stated as shares of k2, and C_R grows in steps of 64 units if the devices pass 3 %.
     - device capacitance of TOP, A and B and their share of k2 printed by the build;
       ntf_zero on the conversion bench
     - open; the array is drawn with the 1.5 um unit and 256 residue units (C_R 1481 fF at
       tt), and the build prints 31.1 fF on TOP, 6.9 fF on A and 23.1 fF on B, 2.58 % of k2
       with every budget row held at tt (datasheet section 6.5); at the fast corner the
       share is 3.05 %, and ntf_zero waits for the conversion bench
   * - E2
     - In plain mode S3 held B at VCM while in noise-shaped mode B floated, so the charge
       that the comparator draws from both inputs at the start of an evaluation (about
       12 fC each) moved B by about 16 mV in one mode only, and the plain-mode fit was the
       wrong centre for ns_error.
     - blocks ns_decision
     - S3 closes only in the share and in reset, in both modes, and S1 never closes in
       plain mode, so B floats at VCM through the bit cycles in both modes.
     - conversion bench with the fitted offset of both modes; kickback bench with both
       inputs floating on the extracted array's capacitances
     - open; the residue cell closes S3 only in the share and in reset in both modes and
       never closes S1 in plain mode. In plain mode S2 stays closed through the share and S3
       stays closed until SHARE falls, because a plain share that opens S2 keeps C_R's
       voltage; one plain share leaves 1.6 mV to 5.3 mV, S3's injection, of the 33 mV to
       36 mV that the share bench stores (datasheet section 7.3). The kickback bench still
       floats TOP and B on 2.598 pF and 1.308 pF, and the conversion bench waits
   * - E3
     - At code 0 every VREFP switch gate charges twice per conversion, so 0.76 pF of
       switch gate takes about 9 uA at tt before the driver chains, the whole driver line,
       and a hand count with 1.5 charges per gate differs from a code 0 bench by 24 %.
     - degrades the total_current margin
     - Driver line 14 uA at tt and 17 uA at fast, and the hand count made per code.
     - switch current bench at codes 0, 128 and 255 against a hand count of gate charge
     - open; the bench and the count (``python -m matsar.analysis.charge``) agree within
       6 % for the drivers and 17 % for the array at every code at tt, but the drivers
       draw 26.8 uA at tt and 37.1 uA at fast and the array 26.7 uA and 29.4 uA, against
       rows of 17 uA and 22 uA in revision D and 15 uA and 11 uA in revision E (datasheet
       sections 7.6 and 7.7, findings S8 and S9)
   * - E4
     - RDY clocking nine flip-flops of about 18 fF each at every bit cycle gives 6 uA to
       10 uA at tt, and at L 0.35 um three off PMOS per flip-flop leak about 11 uA at fast
       over the logic.
     - degrades the total_current margin
     - Only the active stage of the one-hot sequencer is clocked, the logic PMOS are at
       L 0.5 um or stacked, and the logic line is 8 uA at tt and 10 uA at fast.
     - SAR logic current over whole conversions; leakage count of the logic against a DC
       run
     - open; the gate cells are built with every PMOS at L 0.5 um or longer, and their
       leakage count is compared with a DC run (datasheet section 8.5); the clocking and
       the current wait for the SAR logic
   * - E5
     - The table puts L 0.5 um at 12 to 15 times the leakage of L 1 um, which scales the
       droop of 0.86 mV per period to 10 mV to 13 mV against the 10 mV row, before the
       smaller capacitors.
     - blocks the droop row
     - The PMOS that charges the boost capacitor from VDD stays at L 1 um, the one that
       connects it to the gate may be L 0.5 um, and each capacitor is sized for droop.
     - droop bench on S2 at the fast corner and at ff, 85 C, 1.08 V
     - closed; every charging PMOS is at L 1 um and every PMOS from CT to the gate at
       L 0.5 um, and S2 droops by 1.26 mV per period at the fast corner and 1.25 mV at ff,
       85 C, 1.08 V (datasheet section 7.5)
