NS-SAR8 datasheet
=================

1 Comparator
------------

1.1 Design
~~~~~~~~~~

The comparator is a double-tail latch. The first stage is an NMOS input pair on a clocked
tail, whose drains DN and DP are reset to VDD while CLK is low and discharge at rates set by
the inputs while CLK is high. The second stage is a cross-coupled latch with its own PMOS
tail, switched on by CLKB. Two NMOS devices gated by DN and DP hold the latch outputs OUTP
and OUTN at VSS during reset, and the side whose first-stage node falls first is released
first. Each latch output drives two inverters in series (SP, then SETP, and SN, then SETN),
a NOR SR latch on SETP and SETN holds the result, and RDY is the OR of SETP and SETN.

Two devices keep the comparator from carrying charge or state from one decision to the next.
A PMOS pulls the first-stage tail to VDD while CLK is low, so the input devices return to
the same terminal voltages after every reset whatever the length of the reset before it,
and draw no net charge from the floating inputs over a cycle. The inverters isolate the
regenerating nodes from the SR latch. Their outputs are reset together with OUTP and OUTN,
so the load on the latch does not depend on the last decision, as the load of a NOR gate
whose output holds that decision does.

The StrongARM latch of the plan was built and laid out first. Its input pair runs just below
threshold at the slow corner (common mode 0.54 V, threshold 0.56 V at ss and -40 C), and the
same pair had to discharge both the internal and the output nodes. After extraction it took
9.9 ns at 10 mV at the slow corner with a 48 um wide pair, against the 10 ns limit, and made
wrong second decisions after a 4 ns reset. The double-tail latch, which the plan names as the
fallback, regenerates from its own tail and does not depend on the input common mode there.

The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - Q is high after a decision when INP is above INN
   * - CLK
     - input
     - low resets, high evaluates
   * - Q, QB
     - output
     - decision, held through reset
   * - RDY
     - output
     - high once the latch has decided, low in reset
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

RDY passes through the two inverters, a NOR and one more inverter after the latch, one gate
more than the first edge of the SR latch, so it rises between the two edges of the SR
latch. Logic that stores Q on the rising edge of RDY must allow for the second edge.

The devices are listed below (W per finger and L in um). Every transistor is
``nfet_01v8_lvt`` or ``pfet_01v8_lvt``.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W x fingers / L
   * - input pair
     - matched pair ABBA, dummy at each end
     - 4.0 x 4 / 0.5 per side
   * - first-stage tail
     - NMOS, gate CLK
     - 2.0 x 4 / 0.35
   * - tail precharge
     - PMOS from TAIL to VDD, gate CLK
     - 2.0 x 2 / 0.5
   * - first-stage reset
     - PMOS on DN and DP, PMOS from DN to DP
     - 4.0 / 0.5, 1.0 / 0.5
   * - release devices
     - NMOS, gates DN and DP
     - 2.0 / 0.35
   * - latch pair
     - NMOS 0.84 / 0.35 and PMOS 1.68 / 0.35, dummies at each end
     - 1 finger per side
   * - second-stage tail
     - PMOS, gate CLKB
     - 2.0 x 4 / 0.35
   * - clock inverter
     - NMOS 2.0 / 0.35, PMOS 1.68 / 1.0
     -
   * - output buffers
     - first inverter NMOS 1.26 / 0.35, PMOS 1.68 / 0.35; second inverter NMOS
       1.68 / 0.35, PMOS 2.52 / 0.35
     - one of each per side
   * - SR latch
     - two NOR2, NMOS 0.84 / 0.35, PMOS stack 1.26 / 0.35
     -
   * - ready gate
     - NOR2 (NMOS 0.84 / 0.35, PMOS stack 2.0 / 0.35) and inverter (NMOS 0.84 / 0.35,
       PMOS 2.0 / 1.0)
     -

The buffers are sized for the reset path at the slow corner. With the first sizes (0.84 um
devices) the extracted cell took 5 ns to bring RDY low after CLK fell, so a 3 ns reset left
SP at 0.73 V and the latch saw a load that followed the last decision (2.55 mV of memory).
The reset devices on DN and DP were widened and shortened for the same reason.

1.2 Layout
~~~~~~~~~~

Each device group sits in its own tap ring, and the groups form one row. From left to right
they are the output logic (PMOS, then NMOS, with the buffers of both kinds on either side
of the well edge), the PMOS latch pair with the second-stage tail and the clock inverter
PMOS, the NMOS latch pair with the release devices and the clock inverter NMOS, the input
pair with its tail, and the reset and tail precharge PMOS. Each group thus lies next to the
groups that share its nets. Sources and drains are routed on met2 tracks below the row and
gates on met2 tracks above it. A net with pins in both channels is joined by a met1 column
in the gap between two groups or between two diffusion islands of one group, whichever is
nearest the middle of its pins. Each of DN, DP, OUTP and OUTN lies between one VSS and one
VDD track, and the tracks of each pair have the same span. Ports are labelled on met2.

The picture below shows the layout as built. It and the other layout pictures of this
datasheet are drawn from the built GDS by ``make pictures`` (``matsar/pictures.py``).

.. figure:: pictures/comparator.png
   :width: 100%

   Layout of ``comparator``, 75.58 um x 27.67 um.

The figures below come from ``signoff run signoff/nssar.toml`` on this revision, and the
capacitance of each net is the sum of the extracted capacitors on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 75.58 um x 27.67 um (2091 um2)
   * - devices
     - 61 (with dummies)
   * - extracted wiring capacitance
     - 277 fF in all; 26.5 fF on OUTP, 28.6 fF on OUTN, 15.5 fF on DN, 15.8 fF on DP,
       15.8 fF on SP, 17.5 fF on SN, 20.7 fF on SETP, 20.5 fF on SETN
   * - DRC (KLayout deck and Magic full rules), LVS, extraction, LEF
     - clean

With the groups in the order of the previous revision and joins only between groups, the
buffer nets carried 35 fF to 46 fF each, because most joins fell past the end of the row.

2 Comparator performance
------------------------

All figures in this section are from the extracted netlist. The offset, decision, kickback
and hysteresis rows are the sign-off rows of ``signoff run signoff/nssar.toml``. The other
runs are ``signoff sim signoff/nssar.toml BENCH`` with the corner and ``--at`` values given.

2.1 Offset
~~~~~~~~~~

The offset bench finds each sample's trip point by bisection over +-300 mV in 14 steps at a
common mode of VDD/2. A step whose RDY stays low within 39 ns made no decision, and a search
that ends within one step of either end of the range found no trip point; either fails the
run.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Limit
   * - sigma of 40 mismatch samples, tt, 1.08 V
     - 3.65 mV
     - 5 mV
   * - mean of the same samples
     - -1.19 mV
     -
   * - Pelgrom estimate of the input pair alone, sqrt(2) x 5.46 / sqrt(8)
     - 2.73 mV
     -

The rest of the sigma comes from the release devices and the latch, divided by the gain of
the first stage.

The transient of each step is run with a step limit of 100 ps. The same 40 samples were run
with limits of 10 ps, 50 ps and 100 ps in plain ngspice with the sign-off decks. Every trip
point agreed with the 10 ps run within one final search step (36.6 uV), and the sigma was
3.650 mV, 3.646 mV and 3.651 mV. One sample takes 3.6 s at 100 ps against 18.6 s at 10 ps
on one core.

2.2 Decision time
~~~~~~~~~~~~~~~~~

Decision time is taken from CLK at half supply to the first of Q or QB crossing half supply,
with one lvt inverter of the logic on each output. Each decision follows the opposite
decision and a 4 ns reset, so the SR latch must flip.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 mV at 1.08 V
     - 10 mV at the corner's supply
   * - tt, 27 C
     - 3.39 ns
     - 2.57 ns at 1.2 V
   * - slow, ss, -40 C
     - 6.47 ns
     - (1.08 V)
   * - fast, ff, 85 C
     - 2.76 ns
     - 1.96 ns at 1.32 V

The limit is 10 ns at 10 mV and 1.08 V at every corner.

2.3 Decision just beyond the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bit-cycle budget gives the comparator 9 ns at the slow corner for an input 1 mV beyond
its trip point. The hysteresis bench finds the trip point after a high and after a low
decision, and then runs a decision 1 mV and 0.1 mV beyond each of them against the last
decision, so that the SR latch must flip. The slower of the two sides is given below
(``tdec_1mv_ns`` and ``tdec_100uv_ns`` of the hysteresis rows, 1.08 V, 1.5 ns reset, from
``signoff run signoff/nssar.toml`` on this revision).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 mV beyond the trip point
     - 0.1 mV beyond the trip point
   * - tt
     - 4.56 ns
     - 5.85 ns
   * - slow
     - 7.64 ns
     - 10.75 ns
   * - fast
     - 3.35 ns
     - 4.05 ns

The 9 ns share holds at 1 mV. Each decade of overdrive below that adds about 3.1 ns at the
slow corner, so a decision within about 0.4 mV of the trip point overruns the share, and the
bit cycle absorbs it only from the logic and settling time.

2.4 Memory
~~~~~~~~~~

The hysteresis bench forces a decision with +100 mV or -100 mV for 12 ns, resets the
comparator for 1.5 ns while the input moves to the test value, and finds the trip point of
the next decision by bisection over +-20 mV in 14 steps (2.44 uV). The reset is the shortest
that the SAR logic may give at any corner. Every forced decision must go the forced way and
every step must decide within 60 ns. The memory is the magnitude of the trip point after a
high decision less the trip point after a low one. The figures below come from ``signoff run
signoff/nssar.toml`` on this revision.

.. list-table::
   :header-rows: 1

   * - Corner (1.08 V)
     - Trip point after high
     - Trip point after low
     - Memory
     - Limit
   * - tt
     - -1.903 mV
     - -1.823 mV
     - 80.6 uV
     - 500 uV
   * - slow
     - -1.232 mV
     - -1.185 mV
     - 46.4 uV
     - 500 uV
   * - fast
     - -2.653 mV
     - -2.592 mV
     - 61.0 uV
     - 500 uV

With the 3 ns reset of revision C the memory was 2.4 uV or less at every corner, at the
resolution of the search, so most of the 46 uV to 81 uV above is reset time that the shorter
reset no longer gives. The previous comparator, whose NOR SR latch loaded OUTP and OUTN
directly and whose tail floated in reset, gave 3790 uV at tt and 3925 uV at fast on an
earlier form of the bench (+-50 mV, 30 ns test window, 3 ns reset). The trip points
themselves show a systematic offset of -1.2 mV to -2.7 mV, which the layout's unequal
coupling of CLKB and the SR latch outputs to OUTP and OUTN leaves. It is a fixed offset of
the converter and is not judged by any row.

2.5 Kickback
~~~~~~~~~~~~

The kickback bench runs nine decisions with 12 ns evaluations and 1.5 ns resets after a long
reset. INP sees 2.598 pF and INN 1.308 pF, the C_T and C_R + C_B of the earlier array with a
2.0 um unit and 128 residue units. The array as built has 1.609 pF and 1.587 pF (section
6.4). Both inputs float at the common mode with TOP 20 mV above B. In one instance every
decision is high. In the other, the bottom terminal of the TOP capacitor steps by -40 mV in
the reset before each low decision, so that decisions alternate, and the share of a step that
reaches TOP (measured in the long reset) is taken out of the drift. The drift is the change
of TOP minus B from before the first decision to the end of each reset. A decision that does
not follow its pattern, or whose RDY stays low at the end of the evaluation, fails the run.
The figures below come from ``signoff run signoff/nssar.toml`` on this revision.

.. list-table::
   :header-rows: 1

   * - Corner (1.08 V)
     - all-high
     - alternating
     - drift
     - peak in the first evaluation
   * - tt
     - 12.5 uV
     - 65.4 uV
     - 65.4 uV
     - 6.78 mV
   * - slow
     - 80.3 uV
     - 134.0 uV
     - 134.0 uV
     - 3.42 mV
   * - fast
     - -13.8 uV
     - 56.1 uV
     - 56.1 uV
     - 8.04 mV

The limit is 500 uV. The alternating figure was near 55 uV at every corner with 3 ns resets,
which points at the removal of the programmed steps rather than at the comparator. The
share is taken from one step in the long reset (99.05 %), and a change of the input
capacitance with the input voltage over the 40 mV step leaves part of it. At the slow corner
both patterns drift by about 80 uV more than with 3 ns resets. The cause was not traced in
this revision. The previous revision drifted by 1.2 mV to 1.6 mV
after a single decision on its one-decision bench, because its tail floated in reset.

The peak was compared with a hand calculation at tt. In reset the tail, DN and DP sit at
VDD, and during the evaluation all three fall to VSS while a channel forms under each input
gate. The charge drawn from each input has three parts: the gate-source overlap (0.239 fF/um
in the kit's model, 3.8 fF for 16 um) times the 1.08 V fall of the tail, 4.1 fC; the
gate-drain overlap times the 1.08 V fall of DN or DP, 4.1 fC; and the inversion charge of
the gate, 66.6 fF (8 um2 at 8.3 fF/um2) times about 0.12 V above threshold, 8 fC. That gives
16.2 fC, and the differential peak is that charge times (1/1.308 pF - 1/2.598 pF), 6.15 mV
with B falling further than TOP. The bench gives 6.78 mV in the same sense, which
corresponds to 17.9 fC. The two agree within 10 %, close enough to rule out a factor of 2
or a swapped sense. The charge returns in the next reset, so the peak is no drift.

2.6 Supply current
~~~~~~~~~~~~~~~~~~

The supply bench drives CLK through two lvt inverters (0.84/1.68 um, then 2/4 um, L 0.35 um)
on the comparator's own supply, and runs eight decisions in 15 ns bit cycles within one
200 ns period. The input flips before each decision, so the SR latch toggles every time,
and the load inverters of the logic have a supply of their own. The own row
``comparator_current`` holds the average to 28 uA at every corner, the fast figure of the
comparator's line in the current budget (22 uA at tt and 28 uA at fast, architecture,
section 4.1). The figures from ``signoff run signoff/nssar.toml`` are given below, and the
row misses at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Average current over 200 ns
     - In reset after the decisions
   * - tt, 1.2 V
     - 29.5 uA
     - 0.05 uA
   * - slow, 1.08 V
     - 29.0 uA
     - 0.01 uA
   * - fast, 1.32 V
     - 39.1 uA
     - 4.04 uA

The plan's count of 223 fF per decision, which takes the first-stage nodes, the latch
outputs with their wiring, CLK and CLKB, gives 10.7 uA at tt. The bench gives 5.90 pC per
period at tt, or 614 fF per decision at 1.2 V, and a fuller count explains it. The table
below sums, for each node that is charged once from VDD per decision, its extracted wiring
and its gate area at 8.3 fF/um2, with a few femtofarads of junction and overlap.

.. list-table::
   :header-rows: 1

   * - Node
     - Capacitance charged per decision
   * - CLK (11.7 um2 of gates, 16 fF of wiring)
     - 115 fF
   * - clock driver's inner node
     - 22 fF
   * - CLKB (second-stage tail gates, 11 fF of wiring)
     - 37 fF
   * - DN and DP, both
     - 54 fF
   * - TAIL (swing of VDD, junctions and the gate-source charge of the pair)
     - 95 fF
   * - second-stage tail node
     - 15 fF
   * - OUTP or OUTN
     - 47 fF
   * - SP or SN
     - 31 fF
   * - SETP or SETN
     - 37 fF
   * - RN and RDY
     - 57 fF
   * - Q or QB
     - 35 fF
   * - total
     - 545 fF

The count gives 26.2 uA at tt, 11 % under the bench, and the rest is the crossover current
of the gates. At the slow corner the bench gives 5.80 pC per period, nearly the charge of
tt at a 10 % lower supply. The line of revision D was 11 uA at tt and 12 uA at fast. The
previous revision gave 22.5 uA and 30.0 uA on the same bench, so most of the shortfall
against revision D's line was in the plan's count, and about 7 uA at tt comes from the
tail precharge, which now swings the tail over the full supply, and from the buffers. The
fast-corner leakage in reset grew from 2.8 uA to 4.0 uA, mostly in the second buffer PMOS
(2.52 um at L 0.35 um), which is off through every reset.

3 Crossings
-----------

The crossings that the operating range allows and the corners leave out were run once with
the decision, hysteresis and kickback benches (``signoff sim signoff/nssar.toml BENCH --corner
C --at temp=T --at vdd=V``, with ``--at overdrive_mv=10`` for the decision bench).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decision time at 10 mV
     - Memory
     - Drift
   * - ss, 85 C, 1.08 V
     - 4.09 ns
     - 7.3 uV
     - 55.9 uV
   * - ff, -40 C, 1.08 V
     - 3.01 ns
     - 0 uV
     - 55.3 uV
   * - ff, -40 C, 1.32 V
     - 1.66 ns
     - not run
     - not run
   * - ff, 85 C, 1.08 V
     - 2.76 ns
     - 2.4 uV
     - 54.7 uV

The hysteresis and kickback rows are defined at 1.08 V, so they were not run at 1.32 V. The
crossing ff, 85 C, 1.08 V is also the fast corner of every row at 1.08 V. The crossing of
passives against transistors does not apply to the comparator, which has no resistor or
capacitor device.

4 Faults
--------

The faults are run by sign-off in a patched copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - guard_ring_p
     - the P+ ring of the input pair group left out of the layout
     - the guard ring rule (``python -m matsar.analysis.guard_ring``)
   * - guard_ring_n
     - the N+ ring of the PMOS latch group left out of the layout
     - the guard ring rule
   * - input_missized
     - the INP device drawn at W 0.42 um and L 0.35 um in both views
     - spec:offset_sigma
   * - unit_moved
     - one unit of b7 given to b0 in the centroid map, which both views read
     - spec:dnl

5 Tests of the benches
----------------------

The search and measurement logic of the offset, hysteresis and kickback benches is tested
on the schematic netlist at tt and 1.08 V (``make test``). Each test plants a known input
in a copy of the deck and reads the figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases
   * - offset
     - plants of +-400 mV, 290 mV and 310 mV; a 100 mV shift; a step with no decision; a
       missing netlist
   * - hysteresis
     - memory planted as (-1.0, +1.0) mV and (+1.0, -1.0) mV; 520 uV and 480 uV; an offset
       past the range; a forced decision and a test step with no decision; a forced
       decision that goes the wrong way; a missing netlist; the unplanted cell
   * - kickback
     - a larger drift on either pattern, one of them negative; 520 uV and 480 uV; a
       decision of either pattern that goes the wrong way; a decision that is never made
       while Q holds the last one; a missing netlist; the unplanted cell
   * - supply
     - 500 fF planted on CLK, which must add 8 x 500 fF x 1.2 V per 200 ns (3.0 uA) within
       5 %; a period in which no decision is made; a missing netlist
   * - dnl
     - an ideal weight set; b7 0.5 and 0.505 units heavy (DNL 0.497 and 0.502 LSB); DNL of
       +0.3 and -0.4 LSB in both orders; one unit moved from b7 to b0 against the hand
       calculation (every odd code missing, largest INL 381/253 = 1.506 LSB); a missing,
       a garbled and a portless netlist; whole runs on capacitors and on MIM units at tt
   * - capacitance reading
     - self and mutual readings, with their signs, against a hand calculation on a
       three-capacitor netlist; one MIM
       unit against the model's area law; nine garbled netlists
   * - zero prediction
     - two capacitors (C_R 1 pF, C_T 2 pF, k2 1/3) and the same with 0.5 pF on B
       (k2 2/9) against hand calculations; a garbled netlist
   * - centroid map
     - every committed map equal to its generator's output and common-centroid; one unit
       moved from b7 to b0; a b7 and a b6 unit swapped in both orders; the termination off
       the centre; garbled maps

6 Capacitor array
-----------------

6.1 Design
~~~~~~~~~~

The capacitor array ``cdac`` holds the binary DAC groups b7 to b0, the termination unit and
the residue capacitor C_R, all of ``cap_mim_m3_1`` units of 1.5 um by 1.5 um (5.445 fF at
tt). The bottom plates (met3) of each group are joined into one port. The top plates (capm)
of the DAC units are joined to TOP, and those of the C_R units to CR_B, whose bottom plates
form CR_A. The unit's side (default 1.5 um) and the number of C_R units (32, 64, 128 or 256,
default 256) are parameters. A form away from the default is named after the parameters it
changes, for example ``cdac_r64`` for 64 C_R units and ``cdac_u2_r128`` for 2.0 um units with
128 C_R units.

The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - TOP
     - inout
     - top plate of the DAC, to the comparator and S0
   * - BP7 to BP0
     - input
     - bottom plates of b7 to b0 (128 to 1 units)
   * - BPT
     - input
     - bottom plate of the termination unit
   * - CR_A
     - inout
     - bottom plate (met3) of C_R, to S1 and S2
   * - CR_B
     - inout
     - top plate (capm) of C_R, to the comparator and S3 (met5 pin)
   * - VSS
     - ground
     - dummy ring and substrate

The places of the units are read from a centroid map, which is data
(``matsar/data/cdac_r256.map`` and its 32, 64 and 128 unit forms) written by ``python -m
matsar.primitives.centroid --residue N --write``. The schematic and the layout both read
it. The DAC places form 16 columns of 17 rows. b0 and the termination unit take the two
places at the centre, b1 the two places next to them on the centre row, and every other
group is placed symmetrically in both axes, in shares of four places dealt out from the
centre so that each group spans the whole array. The 16 places left over, at the corners
of the outermost DAC column pairs, are dummies. C_R sits in column pairs of its own (8 pairs
for 256 units), interleaved with the DAC pairs symmetrically about the centre and filled
from the centre row outwards, and the 16 places that it leaves in the top and bottom rows
are dummies too. The residue pairs are spread evenly over each half of the map. Where an
even spread would give them the central pair, which holds b0 and the termination unit, they
are spread over the pairs outside it instead, so the 256 unit map alternates residue and
DAC pairs and has a residue pair at both edges. Every unit of the map is a real unit, and a
ring of dummy units surrounds the whole map.

6.2 Layout
~~~~~~~~~~

The columns are drawn in pairs, with a channel between the two columns of a pair. Each
unit's plate reaches its channel through a met3 stub and a via2 onto a met2 track of its
group, and each track runs down to a met3 bus of its group below the array, where the
ports are labelled. A DAC channel carries up to six tracks. A stub ends at least 1.34 um
from any other capm, and plates of different nets are 1.2 um apart.

The top plates of a column are joined by a met4 strap 1.0 um wide over the units' centre
line. The DAC straps end in a met4 TOP bus above the array, and the C_R straps in a met5
CR_B bus below it. Inside the dummy ring no bottom-plate wire runs under a capm or a strap
(``tests/test_cdac.py``), but below the array the tracks pass under the CR_B bus on their
way to their buses, with the VSS covers between them. Three kinds of VSS met4 keep the wiring apart: a shield 0.4 um wide in
each gap between a C_R column and a DAC column, a cover over each DAC channel 0.6 um clear
of the plates, and a strip along the bottom dummy row that joins them. The dummy units have
both plates on one net (VSS in the ring, TOP or CR_B under a strap), so they add no
capacitance between ports. A P+ tap ring ties the substrate to VSS.

The picture below shows the array as built, with the TOP bus at the top edge and the
bottom-plate buses along the bottom edge.

.. figure:: pictures/cdac.png
   :width: 100%

   Layout of ``cdac``, 144.31 um x 68.62 um.

The cover over the channels was added after the first extraction of the 2.0 um array, which
gave 0.22 LSB of DNL at tt and 0.27 LSB at the fast corner. The tracks' coupling to TOP does
not scale with a group's units, so b0 carried 8.0 % of its unit in wiring and b7 6.5 %. The
first shields took the coupling from CR_B to TOP from 26 fF to 4.2 fF.

The figures below are from ``signoff extract signoff/nssar.toml cdac`` and the dnl bench at
tt (``signoff sim signoff/nssar.toml dnl``) on this revision. The wiring is the sum of the 78
extracted capacitors, and each coupling is the extracted capacitor between its two nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 144.31 um x 68.62 um (9902.6 um2)
   * - devices
     - 512 units, 134 shorted dummies
   * - wiring
     - 1055.3 fF
   * - C_DAC (TOP to the groups and BPT)
     - 1476.2 fF
   * - C_T (all of TOP)
     - 1608.8 fF, of which 127.0 fF to VSS
   * - C_R (CR_A to CR_B)
     - 1481.0 fF, of which 87.1 fF wiring
   * - CR_B to TOP
     - 3.6 fF
   * - CR_B to the bottom plates, all groups
     - 2.1 fF, of which BP7 0.57 fF
   * - extraction
     - about 2 s (capacitance only)

Each group's weight is its MIM capacitance at tt and its extracted wiring to TOP. The wiring
is 5.7 % to 6.6 % of each group's MIM capacitance, and no group is more than 0.071 fF
(1.3 % of a unit) away from its share by units of the 82.3 fF in all, as the following table
gives.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Weight at tt (fF)
     - Wiring to TOP (fF)
     - Wiring per MIM (%)
   * - b7
     - 128
     - 738.05
     - 41.09
     - 5.90
   * - b6
     - 64
     - 368.99
     - 20.51
     - 5.89
   * - b5
     - 32
     - 184.52
     - 10.28
     - 5.90
   * - b4
     - 16
     - 92.26
     - 5.14
     - 5.90
   * - b3
     - 8
     - 46.20
     - 2.64
     - 6.06
   * - b2
     - 4
     - 23.11
     - 1.33
     - 6.09
   * - b1
     - 2
     - 11.51
     - 0.62
     - 5.71
   * - b0
     - 1
     - 5.80
     - 0.36
     - 6.60
   * - termination
     - 1
     - 5.80
     - 0.36
     - 6.60

6.3 Linearity
~~~~~~~~~~~~~

The dnl bench (``python -m matsar.analysis.dnl``, a command bench of cell ``cdac``) reads the
extracted netlist, drops every transistor, and measures with one ngspice AC point per
driven node at the corner's models the self capacitance of TOP and its mutual capacitance
to every group, and C_R. A behavioural SAR loop with an ideal comparator then runs over
those weights. The groups sample VIN with TOP at VCM, the termination unit goes to VSS, and
each trial is kept while TOP stays at or below VCM. The code transitions are found exactly
from the trial levels, so missing and non-monotonic codes are seen. DNL and INL are taken
against the end-point line from the first to the last transition.

The dnl row of ``signoff sim signoff/nssar.toml dnl`` gives the following figures on this
revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - C_T (fF)
     - C_R (fF)
     - C_DAC / C_T
   * - tt
     - 0.029
     - 0.026
     - 1608.8
     - 1481.0
     - 0.918
   * - slow (cap high)
     - 0.023
     - 0.021
     - 1953.2
     - 1825.5
     - 0.932
   * - fast (cap low)
     - 0.036
     - 0.032
     - 1316.7
     - 1189.0
     - 0.899

The worst DNL is at the b6 carries (codes 63 and 191), whose codes are 0.029 LSB narrow at
tt, because b6 is 0.07 fF below its share of the wiring and b5 to b0 together are 0.10 fF
above theirs. The b7 carry at code 127 is 0.018 LSB narrow. The array has no transistor, so
its corners differ only in the MIM's capacitance per area, and the crossings of section 1.2
of the plan reduce to the high and low capacitance that the slow and fast corners run. A
gradient of 1 %/100 um changes the DNL by less than 0.001 LSB, and the kit's MIM mismatch
gives 0.117 LSB at the 99th percentile of 1000 samples (Capacitor array under gradient and
mismatch, sections 2 and 3).

The bench reads TOP alone. B floats through the bit cycles in both modes, and the comparator
sees TOP less B. The bottom plates couple 2.1 fF into B against 1587 fF on B (C_R and C_B),
so a full b7 step moves B by 0.43 mV. These couplings are not in proportion to the groups'
units (b7 0.57 fF of 2.1 fF, b3 0.22 fF), so they do not reduce to a gain error. Taking each
group's coupling off its weight, scaled by C_T over the 1587 fF on B, and running the bench's
loop over the result gives an estimated 0.13 LSB of DNL at the b7 carry at tt. It is not
measured here, and the ns_decision row of the conversion bench will judge it.

6.4 Predicted zero of the array alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zero prediction (``python -m matsar.analysis.zero NETLIST``) reads C_T, C_R, C_A and C_B
from the extracted nodes as the dnl bench does. On the array alone at tt
(``python -m matsar.analysis.zero build/extracted/cdac.spice --header HEADER``, with the tt
header of the dnl bench) it gives the following values. The comparator, S0 to S3 and their
wiring are not in it, so C_T, C_A and C_B will grow in the top cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - C_T
     - 1608.8 fF
   * - C_R
     - 1481.0 fF
   * - C_A
     - 127.4 fF
   * - C_B
     - 106.2 fF
   * - alpha
     - 0.933
   * - k1
     - 0.500
   * - k2 (zero)
     - 0.430
   * - pole
     - -0.037

The plan puts the zero near 0.42 and the pole near -0.06 once the rest of the converter is
added (architecture, section 2.3). Capacitance added to TOP, A or B lowers k2, and
capacitance on TOP moves the pole away from zero, so the array alone is expected to give a
zero a little above 0.42 and a pole nearer zero, as it does.

6.5 Device capacitance on TOP, A and B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The junctions and gates of the comparator and of S0 to S3 are in the transistor-level run
but not in the predicted zero, so they set the difference between the predicted and the
measured k2. The build prints the device capacitance that the extracted comparator,
``topswitch`` and ``residue`` add on TOP, A and B, and its share of k2
(``python -m matsar.analysis.devices``, run by ``make build``). Each cell's extracted
netlist is run without its wiring capacitors in a small-signal AC deck at 1 MHz and tt,
with TOP, A, B and VCM at VDD/2, the comparator in reset and every switch open. The share
of a node is the relative drop of k2 when its capacitance is added to the array's C_T, C_A
or C_B (section 2.3 of the plan). The figures of the build on this revision are given below.

.. list-table::
   :header-rows: 1

   * - Node
     - comparator (fF)
     - topswitch (fF)
     - residue (fF)
     - share of k2
     - budget
   * - TOP
     - 17.53
     - 8.01
     - 5.56
     - 0.96 %
     - 1.0 %
   * - A
     - 
     - 
     - 6.90
     - 0.21 %
     - 0.3 %
   * - B
     - 17.53
     - 
     - 5.56
     - 1.43 %
     - 1.5 %
   * - all
     - 
     - 
     - 
     - 2.58 %
     - 3.0 %

The comparator's input reads 24.7 fF per input in reset with its wiring kept, as the design
review gives (25 fF), and 17.5 fF without it. The share arithmetic is checked in
``tests/test_devices.py`` against a hand value (25 fF on B with C_T 1.6 pF and C_R 1.45 pF
lowers k2 by 25/1475, 1.69 %), and the AC reading against MIM stand-ins of known
capacitance. Every budget row holds at tt, with 0.04 points to spare on TOP. With the fast
corner's models and 1.32 V the shares are 1.13 % on TOP and 1.71 % on B, over their rows,
and 3.05 % in all, because C_R falls to 1.19 pF there while the devices hardly change. The
plan grows C_R by 64 units when the build's figure passes 3 %, which it does not at tt, so
C_R stays at 256 units. The ntf_zero row of the top cell will show whether the fast corner
needs the larger C_R.

7 Switches and residue network
------------------------------

7.1 Bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~

Every switch on the input bus and on a node near VCM (S0 to S3) is an NMOS whose gate is
held at its reference plus nearly VDD while it is on. One primitive (``Bootstrap``) drives
each of them. While it is off, the capacitor's bottom plate (CB) sits at VSS, its top plate
(CT) is charged to VDD through a PMOS whose gate is the boosted gate itself, and the gate is
pulled to VSS through a cascode whose gate is at VDD. When ON rises, two cross-coupled NOR
gates first release the gate's pull-down and only then connect CT to the gate through a
second PMOS, so the top plate never drains into VSS. CB is tied to the reference by a plain
NMOS and by one whose gate is the boosted gate. The plain device is needed because the two
plates together have almost no capacitance to ground and would be dragged below VSS while
the gate charges. CB is held at VSS until one gate after PON rises, so that PON pulls P down
while it still has a full VDD above CB; above a CB at VCM, PON is under a threshold at the
slow corner. The PMOS that charges CT from VDD is at L 1 um, because it is off with VCM
across it while the gate is boosted, and the PMOS from CT to the gate is at L 0.5 um for a
faster turn-on (design review record, finding E5). Both sit in an N-well of their own, tied
to CT. The inverter, the two NOR gates and the inverter that drives CB's hold are gate cells.
The cascode is eight times wider than the device below it, so its source stays near VDD
less a threshold while the gate falls from its boosted level.

The input bus refers to VIN. S0 to S3 refer to VCM, because every node that they join sits
within a few LSB of VCM whenever they close, and CB then draws its charge from VCM instead
of from TOP, A or B. The capacitor is a square ``cap_mim_m3_1`` of at least ten times the
gate of the switches that it drives (9 fF/um2 of channel and 0.5 fF/um of overlap, against
1.78 fF/um2 and 0.055 um of growth per side at the low-capacitance corner). A cell refuses a
smaller one. The residue cell sizes its capacitors for eleven times the switch and the
driver's own gates, and S2's for sixteen times, because S2 is re-armed in a window of a few
ns. The table below gives the instances.

.. list-table::
   :header-rows: 1

   * - Switch
     - Cell
     - Switch (L 0.35 um)
     - Gate it drives
     - Capacitor (side, low corner)
   * - input bus
     - ``bootstrap``
     - nine plate switches, 16.8 um in all
     - 61.3 fF
     - 19.4 um, 674 fF
   * - S0 (TOP to VCM)
     - ``topswitch``
     - 10 um
     - 36.5 fF
     - 15.0 um, 403 fF
   * - S1 (A to TOP)
     - ``residue``
     - 10 um
     - 36.5 fF
     - 18.1 um, 587 fF
   * - S2 (A to VCM)
     - ``residue``
     - 2 um
     - 7.3 fF
     - 21.7 um, 842 fF
   * - S3 (B to VCM)
     - ``residue``
     - 10 um
     - 36.5 fF
     - 18.1 um, 587 fF

7.2 Bottom-plate switch cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each group has one cell ``bpswitch_N`` (N the group's units) of the class ``Bpswitch``, with
a switch to VIN (an NMOS on the boosted bus), one to VREFP (a PMOS at L 0.5 um in an N-well
tied to VREFP) and one to VSS (an NMOS at L 0.35 um). The termination unit takes a second
``bpswitch_1``. The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - high selects VREFP, low selects VSS
   * - EN
     - input
     - low opens the VREFP and VSS switches
   * - BST
     - input
     - boosted input bus from ``bootstrap``
   * - VIN
     - input
     - converter input
   * - VREFP
     - supply
     - DAC high reference, also the VREFP switch's N-well
   * - PLATE
     - output
     - the group's bottom plates
   * - VDD, VSS
     - supply
     - driver supply and ground

The driver is built from the gate cells of section 8. PG, the VREFP switch's gate, is an
inverter of NOR2(UPB, NG), where UPB is NAND2(D, EN), so the VREFP switch closes only once NG
is low. NG, the VSS switch's gate, is an inverter of NAND2(DN, PG), where DN is NOR2(D, ENB),
so the VSS switch closes only once PG is high. Each path from D to a switch gate is five
gates, and turning a switch off waits for no read-back. In each NOR2 and NAND2 the input
that arrives last drives the device next to the output. Every gate drives about 2.5 times
its own input, except the NOR2 before PG, which is twice as wide because its pull-up is two
PMOS in series, and the NOR2 that forms DN, which is twice as wide so that the other groups
reach VSS quickly in the set phase. A gate of more than eight fingers is drawn as several
gate cells side by side.

The VREFP switch of each group is sized from the settle bench at the slow corner. It grows
faster than the group below b7, because each plate's wiring and coupling to the other plates
add 100 fF to 250 fF to what its switch must charge (section 6.2). The VSS switch is 0.3
times the VREFP switch's width, and the VIN switch 0.06 um per unit, with groups under eight
units sized as eight. The widths are listed below, at ``drive`` 1 (0.5 to 4, which scales
every switch).

.. list-table::
   :header-rows: 1

   * - Cell
     - VREFP switch (L 0.5 um)
     - VSS switch (L 0.35 um)
     - VIN switch (L 0.35 um)
   * - bpswitch_128
     - 64 um
     - 19.2 um
     - 7.68 um
   * - bpswitch_64
     - 40 um
     - 12.0 um
     - 3.84 um
   * - bpswitch_32
     - 24 um
     - 7.2 um
     - 1.92 um
   * - bpswitch_16
     - 14 um
     - 4.2 um
     - 0.96 um
   * - bpswitch_8
     - 8 um
     - 2.4 um
     - 0.48 um
   * - bpswitch_4 to bpswitch_1
     - 4 um
     - 1.2 um
     - 0.48 um

The cells rest on four rules that the SAR logic must keep. The benches keep them with ideal
control edges.

- Track starts by closing S0. The plates go to VREFP (D and EN high) only 2.5 ns later,
  because S0's boost takes about 3 ns at the slow corner and a floating TOP would be lifted
  to 1.4 V. The input bus is boosted 0.5 ns after EN falls. The VREFP switches are open
  (PG within 0.2 V of VREFP) 1.0 ns to 2.2 ns after EN falls at the fast and slow corners,
  and the bus has then not yet risen by 0.1 V, because the bootstrap takes longer still. A
  bus that rose sooner would join VREFP to VIN through the closing switches.
- In the set phase, b7's EN rises 1 ns before the other groups' EN. A b7 plate left
  floating while the others fall pulls TOP to -0.55 V at codes near full scale.
- D must be settled before EN rises. The benches set the other groups' D low 1 ns after EN
  falls. A D that falls as EN rises lets the VREFP switch of its group close for a moment.
- S0 opens before the input bus falls, and the bus falls before the set phase.

7.3 Residue network
~~~~~~~~~~~~~~~~~~~

The cell ``residue`` holds S1 to S3, their bootstrap drivers and the share sequencer. It has
the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - sample clock; each rise opens S2 and S3 for a charge window and latches NS_EN
   * - RST_N
     - input
     - low closes S2 and S3 after one charge window and clears the latched NS_EN
   * - NS_EN
     - input
     - noise shaping, latched at the rising edge of CLK
   * - SHARE
     - input
     - rises after the residue phase and stays high until CLK rises
   * - TOP, A, B
     - inout
     - DAC top plate and the two plates of C_R
   * - VCM
     - input
     - reference of S0 to S3 and of their boost
   * - VDD, VSS
     - supply
     - supply and ground

With the latched NS_EN high, SHARE rising starts five steps: S2 opens, S3 and S1 close, S1
opens, S3 opens, and S2 closes. S1 and S3 close in the same step, a few tenths of a ns apart,
because the share ends in the same state whichever closes first, and the slow corner's 20 ns
has no room for a step between them. The steps that only keep an order are two to four gates
apart, and S1's step is a delay cell of 4.0 ns nominal. With NS_EN low, S1 stays open and S2
stays closed, and S3 closes from the second step until SHARE falls at the next CLK rise, so
that one plain share clears C_R. Opening S2 in a plain share, as the plan's step list reads,
would leave C_R's voltage in place, because A and B would never be held together. S3 closes
in no other phase except reset, so B floats through the bit cycles in both modes (design
review record, finding E2). Every CLK rise opens S2 and S3 for a charge window of 4.0 ns
nominal, and RST_N falling holds them open for one window before both close and clear C_R.
The sequencer is drawn from the gate cells in four placed rows, each switch's steps ending
beside its driver's order gates.

The share bench (``benches/share.sp``) runs the extracted cell with C_T, C_R, C_A and C_B of
the extracted array, a reset, a noise-shaped share with TOP 60 mV above VCM, and a plain
share. Its figures from ``signoff run signoff/nssar.toml`` are given below in ns from SHARE
rising at 50 %. A switch counts as closed while its gate is above VCM + VDD/4, and the share
ends when G2 reaches 90 % of its boost.

.. list-table::
   :header-rows: 1

   * - Corner
     - S2 opens
     - S3 closes
     - S1 closes
     - S1 opens
     - S3 opens
     - S2 closes
     - share_time
     - least gap
   * - tt
     - 3.73
     - 4.82
     - 5.36
     - 9.00
     - 9.98
     - 10.54
     - 11.08
     - 0.55
   * - slow
     - 6.12
     - 8.05
     - 8.96
     - 14.56
     - 16.04
     - 17.35
     - 18.50
     - 0.92
   * - fast
     - 2.80
     - 3.59
     - 4.03
     - 6.85
     - 7.60
     - 8.04
     - 8.45
     - 0.43

The own row ``share_time`` (at most 20 ns) holds at every corner, and its key left
signoff/pending. The least break-before-make gap is that between S3 opening and S2 closing.
The noise-shaped share leaves 34.4 mV, 33.4 mV and 36.4 mV across C_R at tt, slow and fast,
and the plain share after it leaves 1.88 mV, 1.63 mV and 5.27 mV, S3's charge injection as
it opens. In the plain share S1's gate stays 0.54 V to 0.66 V below VCM and S2's 0.93 V to
1.10 V above it. TOP and A, 60 mV apart before the share, are 1.27 %, 0.34 % and 2.86 % of
that apart 1 ns before S1 opens at tt, slow and fast, against the 0.1 % of the plan. The gap
stops falling near 0.2 mV to 1 mV because the sequencer's edges kick S1's floating gate and
TOP through the cell's wiring, which a constant residue offset absorbs but which is not yet
traced (section 7.7).

7.4 Layout
~~~~~~~~~~

The bootstrap cells and the residue network are drawn with ``matsar.primitives.stack``: their
gate cells are placed by the row placer of section 8.3, and below the rows one row of device
groups, each inside its own guard ring, carries met2 channels above and below it. PON, PONB
and GD of each driver leave their gate row on met3 tracks past the rows' end and drop on
met4 columns to the device row, a met1 column joins the rings' VSS to the lowest rail and a
met2 column joins their VDD to the VDD strap. The MIM capacitors sit right of both parts.
The residue cell's device row holds the VDD-well PMOS of the three drivers, then for each
switch its NMOS and its CT well, so kinds alternate and no two N-wells meet.

A plate switch cell is drawn in two parts. Its driver is placed by the row placer of section
8.3 in rows of gate cells no longer than three times their height. Below the rows, the VREFP
switch sits in its own N-well ring tied to VREFP and the VSS and VIN switches share a P+ ring,
with met2 channels above and below them. PG and NG leave the lowest gate row on met3 tracks
that the placer extends past the rows' end, and drop on met4 columns to the switch row's
upper channel. A met1 column joins the rings' VSS to the lowest VSS rail. All thirteen cells
are clean in DRC, LVS, extraction and LEF in ``signoff run signoff/nssar.toml``. Their sizes,
from ``make build``, are given below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
   * - bootstrap
     - 45.51 um x 33.25 um
     - 32
   * - topswitch
     - 43.92 um x 27.51 um
     - 35
   * - residue
     - 133.30 um x 59.54 um
     - 271
   * - bpswitch_128
     - 39.21 um x 30.69 um
     - 211
   * - bpswitch_64
     - 39.21 um x 24.21 um
     - 140
   * - bpswitch_32
     - 28.17 um x 24.21 um
     - 89
   * - bpswitch_16
     - 25.41 um x 23.71 um
     - 77
   * - bpswitch_8
     - 17.13 um x 24.21 um
     - 42
   * - bpswitch_4 to bpswitch_1
     - 22.65 um x 17.73 um
     - 29

The nine plate switch cells take 5460 um2 in all, 55 % of the capacitor array and less than
half of the row layouts of revision C (12540 um2). The build's wiring figures give the
drivers' control nets a median of 17.5 fF in ``bpswitch_128`` and 3.3 fF in ``bpswitch_1``,
the largest being NG of ``bpswitch_128`` at 33.9 fF. The residue cell is 7937 um2, against
36633 um2 as a single row in revision C, with its longer side 2.2 times the shorter, and its
control nets carry a median of 5.2 fF of wiring against 32.4 fF before (largest 27.7 fF on
PON of S1's driver, which runs to the device row).

The pictures below show each cell as built.

.. figure:: pictures/bootstrap.png
   :width: 70%

   Layout of ``bootstrap``.

.. figure:: pictures/topswitch.png
   :width: 70%

   Layout of ``topswitch``.

.. figure:: pictures/residue.png
   :width: 100%

   Layout of ``residue``.

.. figure:: pictures/bpswitch_128.png
   :width: 100%

   Layout of ``bpswitch_128``.

.. figure:: pictures/bpswitch_64.png
   :width: 100%

   Layout of ``bpswitch_64``.

.. figure:: pictures/bpswitch_32.png
   :width: 70%

   Layout of ``bpswitch_32``.

.. figure:: pictures/bpswitch_16.png
   :width: 70%

   Layout of ``bpswitch_16``.

.. figure:: pictures/bpswitch_8.png
   :width: 70%

   Layout of ``bpswitch_8``.

.. figure:: pictures/bpswitch_4.png
   :width: 70%

   Layout of ``bpswitch_4``.

.. figure:: pictures/bpswitch_2.png
   :width: 70%

   Layout of ``bpswitch_2``.

.. figure:: pictures/bpswitch_1.png
   :width: 70%

   Layout of ``bpswitch_1``.

7.5 Performance
~~~~~~~~~~~~~~~

Every figure below comes from ``signoff run signoff/nssar.toml`` on the extracted cells at
main after this revision of the plate switches. The settle bench steps each group alone,
down and up, on the extracted array, and gives the time from the driver's input edge until
TOP stays within 0.1 LSB of its final value. Every step and the set phase is a row at 5 ns,
and every row holds at every corner. The slowest steps at the slow corner are b7 up
(4.91 ns) and b6 down (4.91 ns), so the margin there is under 0.1 ns. These times are
measured with b7 at VREFP while b6 to b0 step. With b7 at VSS, and in a bit cycle where one
group falls as the next rises, the up steps at the slow corner take longer than 5 ns and
fail the row.

.. list-table::
   :header-rows: 1

   * - Group and step
     - tt (ns)
     - slow (ns)
     - fast (ns)
   * - set phase (b7 to VREFP)
     - 3.41
     - 4.88
     - 2.79
   * - b7 up, down
     - 3.06, 2.92
     - 4.91, 4.30
     - 2.35, 2.29
   * - b6 up, down
     - 2.76, 3.17
     - 4.51, 4.91
     - 2.12, 2.42
   * - b5 up, down
     - 2.85, 3.00
     - 4.68, 4.69
     - 2.17, 2.26
   * - b4 up, down
     - 2.58, 2.76
     - 4.28, 4.38
     - 1.96, 2.06
   * - b3 up, down
     - 2.67, 2.81
     - 4.57, 4.42
     - 1.99, 2.08
   * - b2 up, down
     - 2.63, 2.60
     - 4.41, 4.13
     - 1.98, 1.97
   * - b1 up, down
     - 2.21, 2.59
     - 3.77, 4.20
     - 1.65, 1.92
   * - b0 up, down
     - 2.03, 2.39
     - 3.36, 3.89
     - 1.52, 1.77

At the slow corner a step divides about evenly between the driver and the plate. For b7 up,
NG crosses VDD/2 1.3 ns after D and PG 2.7 ns after D, and the plate crosses its midpoint
0.7 ns later and settles about 1.5 ns after that. In the set phase the other groups' plates
float up with TOP while b7 rises, and their NG rises 2.0 ns after their EN, so their return
to VSS sets the set phase's time. These splits were read from copies of the slow corner's
settle deck with the gate nets written out.

The charge that the array samples at the end of track, against VIN, is within
0.10 LSB at every corner: 5.2e-4 and 4.3e-4 LSB at tt, 4.9e-5 and 0.0075 LSB at the slow
corner and 0.098 and 0.073 LSB at the fast corner, for VIN at 0 and at 3/4 of VREFP. The
limit is 0.25 LSB. The input switches are 0.06 um per unit, in proportion to the smaller
unit, and the bus's capacitor shrank with their gates to 19.4 um square.

The ron bench reads each bootstrapped switch with 5 mV across it. The input switch of b7 is
read over the whole VIN ramp, from the difference of two plates 5 mV either side of VIN, so
the current that charges the plates cancels. S0 and S2 are read near VCM in the second
period, and S1 and S3 in the share, 1 ns before S1's gate falls through VCM + VDD/4. The
results are listed below. S1's row limit of 690 ohm follows from settling A and
TOP within 0.1 % in 4 ns through C_R in series with C_T (0.84 pF).

.. list-table::
   :header-rows: 1

   * - Switch
     - tt (ohm)
     - slow (ohm)
     - fast (ohm)
   * - input, VIN 0 to VREFP
     - 339 to 519
     - 347 to 636
     - 336 to 481
   * - S0
     - 351
     - 394
     - 338
   * - S1
     - 271
     - 304
     - 302
   * - S2
     - 2407
     - 6424
     - 2005
   * - S3
     - 314
     - 378
     - 310

S2 is weak at the slow corner, where VCM (0.54 V) leaves it little overdrive, but it only
restores A after the share and clears C_R with S3 over the rest of a plain share. S0 is
10 um for the 1.6 pF array rather than 16 um, and the track rows still hold with margin.

The soa bench runs a code 0 conversion, whose plates all end at VSS, the next track phase,
a code 255 conversion with VIN at VREFP and the start of the next track phase, and the own
safe-operating-area check (``python -m matsar.analysis.soa``) reads every device of the
extracted cells over the last three periods. Its results are given below. The first period
charges the boost capacitors from the operating point and is not judged.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - slow
     - fast
   * - largest Vgs (1.8 V)
     - 1.534 V
     - 1.515 V
     - 1.608 V
   * - largest Vgd (1.8 V)
     - 1.534 V
     - 1.515 V
     - 1.608 V
   * - largest Vds (1.8 V)
     - 1.574 V
     - 1.489 V
     - 1.598 V
   * - largest junction forward bias (0.3 V)
     - 0.263 V
     - 0.270 V
     - 0.298 V

These figures hold with RST_N high. At the CLK rise after a reset, and while the boost
capacitors charge at power-up, S2's charging PMOS is forward biased beyond the 0.3 V row.

The largest Vgs and Vgd are those of a device in the residue cell's drivers at the charge
window after a CLK rise, and the largest Vds the input bus's cascode as the bus falls from
VIN + VDD. The largest forward bias is b7's VREFP switch drain at tt (finding S2), the inner
node of the NAND2 before NG in b5's driver at the slow corner, and the PMOS that charges the
input bus's capacitor, in its boosted well, at the fast corner, 2 mV inside the row. With the
charge window left out in noise-shaped mode, S2's capacitor was recharged only in the share,
and the PMOS that charges it was forward biased by 0.33 V at tt and 0.35 V at the fast
corner as S2 opened, so the window stays in both modes. The array in this deck is
drawn as the dnl bench's capacitances of the 1.5 um array at tt. The check's boosted-gate test
agrees with the hand value VDD Cb/(Cb + Cg + Cgate) within 0.1 %.

The droop bench holds S2, the switch closed longest, in plain mode for 50 periods and reads
its gate against A 20 ns after each CLK rise and 1 ns before the next SHARE rise. The first
ten periods are left out, because the capacitor charges from the operating point over
several windows. At the fast corner the gate changes by at most 1.26 mV within a period and
at ff, 85 C and 1.08 V by 1.25 mV (rows ``droop`` and ``droop_low_vdd``, at most 10 mV), and A
stays within 0.022 uV and 0.027 uV of VCM (rows ``droop_a`` and ``droop_a_low_vdd``, at most
100 uV).

7.6 Leakage and current
~~~~~~~~~~~~~~~~~~~~~~~

The build prints the leakage count of every cell (``python -m matsar.build``): each PMOS
path from a supply that can sit off, at its width and length, from the table
``matsar/data/leakage_ff85.toml``, which ``python -m matsar.analysis.leakage --measure``
writes from the DC deck ``benches/leakage_per_um.sp`` at ff, 85 C and 1.32 V. A boosted
top plate counts as a supply of its own well. The counts are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count at ff, 85 C (uA)
   * - comparator
     - 4.763
   * - bootstrap, topswitch
     - 0.339 each
   * - residue
     - 3.297
   * - bpswitch_128, _64, _32, _16, _8
     - 4.090, 2.696, 1.676, 1.404, 0.760
   * - bpswitch_4 to bpswitch_1, and the termination's second bpswitch_1
     - 0.469 each
   * - all cells of the converter
     - 21.24

The plate switch cells count 12.50 uA together, against 9.7 uA in revision C, because every
gate cell's PMOS is 1 um wide at L 0.5 um and the drivers are wider. The count of
``bpswitch_128`` is 4.090 uA, and the sum of the supply currents of a DC run at ff, 85 C in
its two complementary states (D low and high, EN high) is 4.557 uA (1.936 uA and 2.621 uA),
10 % apart (``tests/test_switches.py``). The total stands against the 10 uA leakage line of
the plan (design review record, finding S6).

The switch_current bench converts codes 0, 128 and 255 on the extracted plate switch cells,
bootstraps, residue network and array, with VIN at the centre of each code and every share
noise-shaped. Its controls are written by ``python -m matsar.stimulus 0 0 128 255 0``. The plate switch
drivers have a supply of their own, and each code is averaged over one period from S0's
opening, so that its window holds the precharge that recharges the plates the code left at
VSS. The averages from ``signoff run signoff/nssar.toml`` are given below.

.. list-table::
   :header-rows: 1

   * - Supply and code
     - tt (uA)
     - slow (uA)
     - fast (uA)
   * - plate switch drivers (VDD), code 0
     - 26.83
     - 20.12
     - 37.14
   * - plate switch drivers (VDD), code 128
     - 22.29
     - 16.78
     - 32.77
   * - plate switch drivers (VDD), code 255
     - 13.61
     - 10.34
     - 23.90
   * - array and precharge (VREFP), code 0
     - 26.75
     - 21.53
     - 29.39
   * - array and precharge (VREFP), code 128
     - 19.25
     - 17.24
     - 20.45
   * - array and precharge (VREFP), code 255
     - 7.40
     - 7.06
     - 8.09
   * - bootstraps and residue network (VDD), code 0
     - 12.38
     - 10.58
     - 16.75
   * - bootstraps and residue network (VDD), code 128
     - 11.84
     - 9.54
     - 16.33
   * - bootstraps and residue network (VDD), code 255
     - 11.92
     - 9.53
     - 16.54
   * - residue network alone (VDD), code 0
     - 10.00
     - 8.68
     - 13.74

The blocks built so far already miss the total_current row. At the fast corner and code 0
they draw 122 uA before the SAR logic, the three lines above with the comparator's 39.1 uA
(section 2.6), against the 100 uA limit. The top cell and the conversion bench are not built.

Code 0 is the worst code for both, as the plan expects. The own rows ``drivers_current`` (at
most 15 uA) and ``array_current`` (at most 11 uA) take the worst code at each corner, and
both miss at every corner (section 7.7). At the fast corner 2.9 uA of the drivers' figure
and 3.0 uA of the array's are leakage, read from the same deck while every switch holds.

The hand count ``python -m matsar.analysis.charge --netlist build/extracted/cdac.spice``
counts both at tt. For the array it follows TOP and every plate through the precharge, the
set phase and the bit cycles with charge conservation on TOP, on the extracted plate-to-plate
and plate-to-ground capacitances and the switches' drain junctions. For the drivers it steps
the gate logic of each cell through the same controls and charges every node that rises,
with the gate capacitance of the model rule ``gate_cap``, the drain junctions at 0.40 fF/um
(NMOS) and 0.31 fF/um (PMOS) from the kit's tt models, and 1 fF of wiring per net. It is
compared with the bench below.

.. list-table::
   :header-rows: 1

   * - Code
     - drivers, count (uA)
     - drivers, bench (uA)
     - array, count (uA)
     - array, bench (uA)
   * - 0
     - 28.25
     - 26.83
     - 25.32
     - 26.75
   * - 128
     - 23.16
     - 22.29
     - 18.02
     - 19.25
   * - 255
     - 14.33
     - 13.61
     - 6.11
     - 7.40

Each count is within 6 % of the bench except the array at code 255 (17 %). The drivers'
agreement rests on two errors of opposite sign: ``gate_cap`` moves 1.4 times the charge that
the kit's models move for one swing of a gate, and the count leaves out the crossover
current and most of the wiring. Without the plates' wiring and coupling the array counts
16.32, 10.69 and 3.09 uA, so they add 9 uA at code 0. The switch gates alone count 11.57 uA
at code 0, against the 9 uA of the plan (section 4.1), because the VREFP switches total
166 um rather than 140 um.

7.7 Misses
~~~~~~~~~~

Every settling row of the settle bench is met at every corner. The bit cycle's combined
move at the slow corner is not (section 7.5). The current rows of the plate switch drivers,
the array, the bootstraps with the residue network and the comparator (section 2.6) miss.
Revision E of the plan sets each at the fast figure of its line in the current budget
(architecture, section 4.1), and their keys are on the locked pending list, so they stand in
``signoff/pending``.

``drivers_current`` is 26.83 uA at tt, 20.12 uA at the slow corner and 37.14 uA at the fast
corner against 15 uA. The switch gates alone count 11.57 uA at tt and code 0, where every
VREFP gate rises twice per conversion (precharge and failed trial), and the gates that
drive them add as much again. A driver chain adds about 1/(f - 1) of its load at a fanout
of f per stage, twice that where a stage is a NOR2 or NAND2 with both inputs switching.
Settling b7 within 5 ns at the slow corner leaves the driver about 2.7 ns for five gates,
which the gate cells (FO4 0.85 ns at the slow corner) meet only near a fanout of 2.5, so the
chains add 100 % to 130 %. At the fast corner the supply is 10 % higher and 2.9 uA is
leakage of the gate cells' PMOS at L 0.5 um. The attempts below were each run on the
extracted cells with the settle bench at every corner and the switch_current bench at tt
(``signoff sim``, with a configuration listing the switch cells and the two benches).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Drivers, tt, code 0
     - Slowest step, slow corner
   * - NAND2 of UP and the read-back of NG driving PG, inverter of NAND2(DN, PG) driving
       NG, each gate at a fanout of 3, VREFP switch 0.5 um per unit
     - 20.1 uA
     - 6.57 ns (b5 up)
   * - VREFP switch widths set per group (64 um to 4 um), fanout 2.5
     - 25.4 uA
     - 6.18 ns (set phase)
   * - PG from an inverter of NOR2(UPB, NG), fanout 2.5, VSS switch 0.24 of the VREFP switch
     - 20.6 uA
     - 5.48 ns (b7 up)
   * - NG from NOR2(D, NAND2(PG, EN)), which turns the VSS switch off one gate after D, with
       three sizings
     - 23.0 uA to 27.6 uA
     - 5.24 ns to 5.54 ns (b6 down)
   * - as built: the third attempt with the NOR2 before PG and the NOR2 that forms DN twice as
       wide, VSS switch 0.3 of the VREFP switch
     - 26.8 uA
     - 4.91 ns (b7 up, b6 down)

Every design that settled within 5 ns drew more than 25 uA at tt. The row needs less switch
gate per conversion or gate cells whose PMOS leak less at the fast corner. Revision E of the
plan removes the precharge, so each VREFP gate rises once per conversion at code 0, and
moves to a 1.0 um unit, which narrows every switch (architecture, sections 2.2 and 3.2).

``array_current`` is 26.75 uA at tt, 21.53 uA at the slow corner and 29.39 uA at the fast
corner against 11 uA. The precharge and the bit cycles count 16.32 uA at tt and code 0 on
an array without wiring (1.69 C_T VREFP per conversion), and the plates' wiring, their
coupling to each other (75 fF from b7 to b6 alone) and the switches' junctions add 9 uA. At
the fast corner 3.0 uA is the leakage of the VREFP switches that sit off. Three layout
changes of the array were each run on the switch_current bench at tt and the dnl bench at
tt, with the plate switches as built.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Array, tt, code 0
     - DNL, tt
   * - as built
     - 26.75 uA
     - 0.029 LSB
   * - channel tracks at 0.70 um pitch instead of 0.42 um (array 8 % wider)
     - 26.28 uA
     - 0.027 LSB
   * - bottom-plate buses 1.2 um apart instead of 0.4 um (array 10 % taller)
     - 26.58 uA
     - 0.029 LSB
   * - VSS met4 cover over the channels left out
     - 25.76 uA
     - 0.405 LSB

None came within 3 uA of the 22 uA line of revision D. Most of the coupling is between the
plates and tracks of consecutive groups, which switch in opposite senses in the same bit
cycle. A fourth attempt ordered each channel's tracks and the bottom-plate buses so that no
two consecutive groups are neighbours (7, 5, 3, 1, T, 0, 2, 4, 6). It gave 25.57 uA and a
DNL of 0.099 LSB at tt, and was not kept, because it buys 4 % of current for three times the
DNL. The precharge draws C_DAC VREFP from VREFP for every plate that a conversion leaves at
VSS. Revision E of the plan removes it and moves to a 1.0 um unit (architecture, sections
2.2 and 3.2).

The own row ``boost_current`` (at most 11 uA over the bootstraps of S0 and the input bus and
the residue network, worst code) misses at tt and at the fast corner: 12.38 uA at tt,
10.58 uA at the slow corner and 16.75 uA at the fast corner. Three designs of the
residue cell were measured on the extracted cell with ``benches/switch_current.sp`` and an
own breakdown of the cell alone (VDD, noise-shaped, tt and fast): the first, with the charge
window in both modes and every driver at its final sizes, drew 8.5 uA at tt and 12.3 uA at
the fast corner; leaving the window out in noise-shaped mode took the fast figure to
10.1 uA, but forward biased S2's charging PMOS (section 7.5), so it was not kept; the design
as built draws 10.0 uA at tt and 13.7 uA at the fast corner, 1.6 uA of it leakage. Each
bootstrap cycle costs about 2 uA at the fast corner, four cycles per period (S1, S2 twice,
S3), and the drivers' order gates were sized up for the slow corner's share time. A hand
count of the switched charge was not made. The leakage count of the three cells is 3.98 uA.

7.8 Tests
~~~~~~~~~

The own checks and benches of this section have short tests, which ``make test`` runs:
``tests/test_soa.py`` (each limit just past and just inside, both orders of the worst
device and time, missing and garbled decks and waveform files, and the boosted gate against
its hand value), ``tests/test_leakage.py`` (the counting rules, widths and lengths at the
table's edges, both orders, garbled netlists, and a DC run of an inverter chain within 25 %),
``tests/test_settle_bench.py``, ``tests/test_ron_bench.py`` and ``tests/test_droop_bench.py``
(stand-ins of known time constants, resistances and leakage against hand values, cases
just past and inside each limit, both orders of the worst pick, and missing cells or
nodes), ``tests/test_switches.py`` (the capacitor rule, the plate switches never
conducting together, the switch widths and the driver's gate cells, the order of the share
steps, NS_EN latched at CLK rising, reset, and the leakage count against a DC run),
``tests/test_switch_current_bench.py`` (each code's window and the worst code in three
orders on stand-ins of known current, and a missing cell), ``tests/test_charge.py`` (toy
arrays and an inverter against hand values, the edge count per code, order, limits just
past, garbled logic, and the plate parasitics read from a stand-in netlist) and
``tests/test_stimulus.py`` (the sequence of every control, codes outside eight bits, and the
switch_current deck against the generator).

8 Gate cells and row placer
---------------------------

8.1 Design
~~~~~~~~~~

The gate cells are drawn to one row height of 6.48 um, with a VSS rail along the bottom edge
and a VDD rail along the top edge, both 0.48 um of met1 inside the cell. A P+ tap strip under
the VSS rail and an N+ tap strip under the VDD rail are contacted on every grid column, so
every cell ties its own substrate and well. The N-well, the implants and the lvtn layer run
across the whole width, and every other layer keeps at least half its spacing rule from the
sides, so any two cells abut without a DRC error. Cell widths are multiples of the 0.46 um
grid.

A cell is described as a sequence of source-drain strips and gate columns, each with its net
over the NMOS and the PMOS diffusion. The layout is compiled from that description. The NMOS
diffusion lies above the VSS rail and the PMOS diffusion below the VDD rail. Between them
lie six met1 tracks at a pitch of 0.46 um, where each internal net is joined on one track
and strips reach their track on li. A net that appears on one strip only is a series node
and takes no contact. Where fingers of unequal width share a strip, as a delay stage's
0.84 um PMOS beside the output inverter's 1.00 um PMOS, the wider diffusion runs past the strip's
centre until it lies 0.25 um beyond its own gate (poly.7), and a pair whose spans leave less
than 0.075 um from there to the next poly (poly.4) is refused. Gate columns run in poly
across both diffusions, with the contact at the net's track. A transmission gate puts its
NMOS and PMOS on separate columns, so that no column carries two nets. Pins are met1 pads on
the grid, one column per port, where the placer's vias land. The schematic of each cell is
written by separate code, so LVS compares two descriptions.

The devices of one finger are given below. Every PMOS is at L 0.5 um or longer, because at
L 0.35 um an off PMOS leaks about five times as much at ff and 85 C.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
   * - logic NMOS
     - 0.50
     - 0.35
   * - logic PMOS
     - 1.00
     - 0.50
   * - delay stage NMOS
     - 0.42
     - 0.50 to 2.00
   * - delay stage PMOS
     - 0.84
     - 0.50 to 2.00

8.2 Cells
~~~~~~~~~

Each cell has a drive parameter, the number of fingers (1 to 8, 1 to 4 for the flip-flops,
whose drive sets the slave gate on Q). The flip-flops are static master-slave cells with
transmission gates and local clock inverters. The clear variant has a NAND2 in the master
and a NOR2 in the slave, and the set variant the reverse. The delay cell is an odd chain of
slow inverters and an output inverter, so Y follows A. Its delay parameter (1.2 ns to 12 ns,
nominal at tt and 1.2 V after extraction) sets the number of slow stages, the fewest that
reach it at L 2 um, and then their gate length, from the model t = 1.03 ns +
L\ :sup:`2` (0.714 n - 0.536) ns/um\ :sup:`2`, which was fitted to the extracted cells.

The cells at their default parameters are listed below with the figures that ``make build``
prints (leakage count at ff, 85 C and 1.32 V).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
     - Size (um)
     - Leakage count (uA)
   * - inv
     - A, Y
     - 2
     - 1.84 x 6.48
     - 0.051
   * - nand2
     - A, B, Y
     - 4
     - 2.76 x 6.48
     - 0.103
   * - nor2
     - A, B, Y
     - 4
     - 2.76 x 6.48
     - 0.012
   * - tgate
     - A, EN, ENB, Y
     - 2
     - 2.76 x 6.48
     - 0.000
   * - dffr
     - D, CK, RN, Q
     - 26
     - 22.08 x 6.48
     - 0.372
   * - dffs
     - D, CK, SN, Q
     - 26
     - 23.00 x 6.48
     - 0.372
   * - delay
     - A, Y
     - 8
     - 8.28 x 6.48
     - 0.183

RN low clears Q of ``dffr`` at once, and SN low sets Q of ``dffs`` at once, whatever CK does.
The transmission gate passes A to Y while EN is high and ENB is low. The pictures below show
the cells as built, drawn by ``make pictures``.

.. figure:: pictures/inv.png
   :width: 15%

   Layout of ``inv``.

.. figure:: pictures/nand2.png
   :width: 20%

   Layout of ``nand2``.

.. figure:: pictures/nor2.png
   :width: 20%

   Layout of ``nor2``.

.. figure:: pictures/tgate.png
   :width: 20%

   Layout of ``tgate``.

.. figure:: pictures/dffr.png
   :width: 100%

   Layout of ``dffr``.

.. figure:: pictures/dffs.png
   :width: 100%

   Layout of ``dffs``.

.. figure:: pictures/delay.png
   :width: 40%

   Layout of ``delay``.

8.3 Row placer
~~~~~~~~~~~~~~

The placer takes a list of gate instances with the block's net on each port and places them,
in their order, in abutted rows. With no row count given, it folds them into the fewest rows
for which no row is longer than three times the block's height. Every second row is
mirrored, so that neighbouring rows share a rail and an N-well. The nets are routed over the
cells, where the gates draw no metal above met1. Each pin is taken up on met2 in its own
grid column to a met3 track of its net over its row, and the tracks of each row are assigned
left edge first. A net with pins in several rows joins its tracks with a met4 column. The
rails run left of the rows to two met2 straps that join the VSS rails and the VDD rails of
every row. Ports are labelled on their met3 track, and VDD and VSS on the rails.

``gate_row`` holds every gate once and ``inv`` at drive 4, abutted in one row, with every
pin a port of its own. ``gate_test`` is the placer's test block. It holds a chain of four
inverters of drive 1, 2, 4 and 8 from IN to OUT, where OUT carries a MIM of 7 um x 7 um
(about 100 fF at tt) to VSS beside the rows, and a loop in which Q of a ``dffr`` goes
through a NAND2 with EN and the delay cell back to D, so Q toggles on every rising CLK while
EN is high. The placer folds it into two rows.

.. figure:: pictures/gate_row.png
   :width: 100%

   Layout of ``gate_row``, 70.38 um x 6.48 um.

.. figure:: pictures/gate_test.png
   :width: 100%

   Layout of ``gate_test``, 45.90 um x 12.96 um.

Every gate at its default parameters, ``gate_row`` and ``gate_test`` are clean in DRC, LVS,
extraction and LEF in ``signoff run signoff/nssar.toml``. The drive and delay forms ``inv``
at drive 2 and 8, ``nand2`` at 3, ``nor2`` and ``tgate`` at 2, ``dffr`` at 2, ``dffs`` at 4,
and the delay cell at eleven settings from 1.2 ns to 12 ns were taken through the same DRC,
LVS and LEF checks once, outside CI, with a configuration that lists them, and were clean.

The kit's KLayout deck that ``signoff run`` calls does not code poly.7, the 0.25 um of
diffusion beyond a gate, and Magic's full rules, as signoff runs them, did not report it
either. ``make test`` measures it, and poly.4's 0.075 um from field poly to diffusion, with
KLayout's projection checks on every gate at its default parameters, the drive forms above,
the delay cell from 1.2 ns to 12 ns in steps of 0.1 ns, ``gate_row``, ``gate_test`` and
``residue`` (``tests/test_gates.py``), and finds no short source or drain. The kit's older
KLayout deck, run once outside CI with its front-end rules switched on, reports no poly.7 in
any cell of the library or in the drive and delay forms above, and the forms were taken
again through signoff's DRC, LVS and LEF checks on this revision.

8.4 Timing
~~~~~~~~~~

The gates bench drives each measured stage through two inverters from a ramp and loads it
with four gates of its own kind, each loaded by four more. The delays below are the means of
the rising and falling output delays, 50 % to 50 %, on the extracted cells from ``signoff
run signoff/nssar.toml`` on this revision. The fastest point is ff at -40 C and 1.32 V, where
no corner of the specification lies, so it is taken once by the stretch row
``delay_fastest``.

.. list-table::
   :header-rows: 1

   * - Corner
     - FO4 inv (ns)
     - FO4 nand2 (ns)
     - delay cell, 2.0 ns nominal (ns)
   * - tt
     - 0.553
     - 0.715
     - 2.161
   * - slow
     - 0.850
     - 1.086
     - 3.413
   * - fast
     - 0.431
     - 0.556
     - 1.670
   * - ff, -40 C, 1.32 V
     - 0.345
     - 0.435
     - 1.327

The rows ``fo4_inverter`` (at most 1.0 ns) and ``fo4_nand2`` (at most 1.3 ns) hold at every
corner, because the SAR logic has about 2 ns from RDY to the switch drivers at the slow corner.
The delay cell spans a factor of 2.57 from the slow corner to its fastest point, which the SAR
logic must allow for when it sets the comparator's reset (at least 1.5 ns at every corner)
and the array's settling (architecture, section 3.6). On the schematic netlists at tt the
FO4 of the inverter is 0.418 ns, so the extracted wiring adds about 32 %. A hand estimate
of 0.288 ns, from four inverters' gate capacitance in inversion (20.7 fF with the stage's own
drain) and the average drive currents of the two devices, is 0.69 of the schematic figure,
the rest being the input edge that the estimate takes as a step. A planted load moves the
figure by 14.9 ps/fF against 13.9 ps/fF from the drive resistance alone
(``tests/test_gates_bench.py``).

The dff bench runs ``dffr`` and ``dffs`` side by side through sixteen captures with a 10 ns
clock, a clear of ``dffr`` while CK is idle and a set of ``dffs`` held across a clock edge
that would capture 0, and counts every read of Q more than VDD/10 from its expected rail. The
own row ``dff_errors`` (at most 0) holds at every corner. The timing figures below are the
worst over both cells and both edges. Setup and hold are found by ten halvings of the data
edge, and a trial passes when both cells capture the right value and each clock to Q is no
more than 10 % above its nominal value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong captures
     - CK to Q (ns)
     - RN to Q (ns)
     - SN to Q (ns)
     - Setup (ns)
     - Hold (ns)
   * - tt
     - 0
     - 1.673
     - 0.478
     - 0.269
     - 0.917
     - 0.258
   * - slow
     - 0
     - 2.725
     - 0.709
     - 0.438
     - 1.595
     - 0.446
   * - fast
     - 0
     - 1.252
     - 0.384
     - 0.201
     - 0.687
     - 0.188

The worst clock to Q is Q of ``dffr`` rising, which the NOR2 of its slave drives through two
PMOS in series (1.673 ns against 1.090 ns falling at tt). A separate one-edge run of the
extracted ``dffr`` gave 1.675 ns at tt and 2.713 ns at the slow corner, and a direct sweep of
the data edge put the setup of ``dffs`` capturing 0 at 0.917 ns, both within 1 % of the bench.
The 10 % rule sets the setup, as ``dffs`` still captures a 0 that arrives 0.25 ns before CK,
only more slowly.

8.5 Leakage
~~~~~~~~~~~

The leakage count takes every PMOS that can sit off with a supply across it as off. It was
compared with DC runs of the schematic netlists at ff, 85 C and 1.32 V in every input state
of each gate and eight held states of each flip-flop (``tests/test_gate_leakage.py``). The
figures below are the count and the largest current over the states.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count (uA)
     - Largest DC state (uA)
     - Count / DC
   * - inv
     - 0.051
     - 0.051
     - 1.00
   * - nand2
     - 0.103
     - 0.103
     - 1.00
   * - nor2
     - 0.012
     - 0.051
     - 0.24
   * - tgate
     - 0.000
     - 0.000
     - both nil
   * - dffr
     - 0.372
     - 0.308
     - 1.21
   * - dffs
     - 0.372
     - 0.302
     - 1.23
   * - delay
     - 0.183
     - 0.059
     - 3.10
   * - gate_row
     - 1.300
     - 1.080
     - 1.20

In ``gate_row`` every gate has inputs of its own, so a DC run holds each in its worst state
at once, and the count is within 25 % of it. Two gates miss on their own. The count takes
the series PMOS of ``nor2`` as a stack of two off devices, while with one input low the
other device leaks alone with the full supply across it, four times the count. A chain of
inverters, as in the delay cell, can never have every PMOS off at once, so the count is a
worst case three times the real figure there. Both are listed as misses in the tests. The
flip-flops come within 25 % partly because such errors cancel, so the count is a guide for
a block of many gates, not a figure for one.

8.6 Wiring
~~~~~~~~~~

``make build`` extracts every cell with ``signoff extract`` and prints the median and
largest wiring capacitance of its control nets, the nets on a transistor gate other than the
supplies, where a net's wiring capacitance is the sum of the extracted capacitors on it. The
figures of the gate cells and of the placer's blocks are given below, with the residue
network of section 7, which was drawn as a row of ringed groups, for comparison.

.. list-table::
   :header-rows: 1

   * - Cell
     - Control nets
     - Median (fF)
     - Largest (fF)
   * - dffr
     - 9
     - 3.46
     - 5.67 (ckb)
   * - delay
     - 4
     - 1.80
     - 2.00
   * - gate_row
     - 30
     - 2.29
     - 5.98 (ckb of dffs)
   * - gate_test
     - 18
     - 3.38
     - 9.14 (c2)
   * - residue
     - 62
     - 32.39
     - 55.95 (ns)

The median net of the placed test block carries a tenth of the wiring of the residue
network's. The reading was compared with hand sums of Magic's area and perimeter
coefficients on a met1 wire and two poly gates that a test draws and extracts, within 0.01 %
(``tests/test_wiring.py``).

8.7 Test block
~~~~~~~~~~~~~~

The gate_test bench drives IN with a pulse and measures the chain from IN to OUT into its MIM,
then clears the loop's flip-flop, toggles Q through eight rising edges of a 20 ns clock with
EN high, and holds it at 1 for two more with EN low. Every read of Q that differs from the
expected sequence counts in ``toggle_errors``, an own row at 0. The figures below come from
``signoff run signoff/nssar.toml`` on the extracted block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong reads of Q
     - IN to OUT (ns)
     - OUT slew, 10 % to 90 % (ns)
   * - tt
     - 0
     - 1.227
     - 0.599
   * - slow
     - 0
     - 1.970
     - 1.128
   * - fast
     - 0
     - 0.928
     - 0.421

The slew was compared at tt with the charge of 106 fF (the MIM's 102 fF at 2 fF/um2 and the
last stage's drains) through the average current of the eight output devices over the swing,
which gives 0.486 ns rising and 0.268 ns falling against 0.525 ns and 0.306 ns on the
schematic netlist. A planted 100 fF more adds 0.452 ns of rising slew against 0.458 ns from the
same hand count (``tests/test_gate_test_bench.py``).

8.8 Misses
~~~~~~~~~~

The leakage count misses its DC run by more than 25 % on ``nor2`` (0.24 of the run) and on
the delay cell (3.1 times the run), for the reasons of section 8.5. The count is left as it
is, and both cases stand as listed misses in ``tests/test_gate_leakage.py``. A test of the
gate_test bench expected 100 fF more on OUT to raise the chain's delay by more than 20 %, and
it raises it by 19 %. That bar was a guess, and the case stands as a listed miss beside the
test that checks the added delay against its hand value. Clock to Q of ``dffr`` rising is
2.73 ns at the slow corner, more than the 2 ns that the SAR logic has from RDY to the switch
drivers, so the logic must not put a flip-flop's clock to Q in that path, or must use a
larger drive.

8.9 Tests
~~~~~~~~~

The compiler, the cells and the placer are tested in ``tests/test_gates.py``: every gate and
drive form keeps its sides clear and its bands equal to every other gate's, every PMOS is at
L 0.5 um or longer, descriptions that cannot be drawn fail with their reason, nets whose
orders form a loop and cells that need a seventh track fail, the delay cell's stages are odd
and grow with the delay, rows fold at three times the block's height and one cell more, and
the placer refuses repeated names, open ports, one-pin nets and rows that need more met3
tracks than they hold. The benches' readings are tested in ``tests/test_gates_bench.py``,
``tests/test_dff_bench.py`` and ``tests/test_gate_test_bench.py`` with planted loads, upsets
and missing netlists, and the wiring reading in ``tests/test_wiring.py`` with nets just past
each figure, both orders of the largest, and garbled and missing netlists.
