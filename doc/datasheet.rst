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

RDY passes through the same number of gates after the latch as Q and QB (two inverters and
a NOR), so it rises together with the first edge of the SR latch.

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

Each device group sits in its own tap ring, and the groups form one row: the PMOS latch pair
with the second-stage tail, the SR latch and ready PMOS, the first-stage reset and clock PMOS,
then the input pair with its tail, the NMOS latch pair with the release devices, and the NMOS
logic. Sources and drains are routed on met2 tracks below the row and gates on met2 tracks
above it. Each of DN, DP, OUTP and OUTN lies between one VSS and one VDD track, and the
tracks of each pair have the same span, so the two halves see the same wiring. Ports are
labelled on met2.

The figures below come from ``signoff run signoff/nssar.toml`` on this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 66.99 um x 23.99 um (1607 um2)
   * - devices
     - 51 (with dummies)
   * - extracted wiring capacitance
     - 219 fF in all; 34 fF on OUTP, 35 fF on OUTN, 16 fF on DN, 17 fF on DP
   * - DRC (KLayout deck and Magic full rules), LVS, extraction, LEF
     - clean

2 Comparator performance
------------------------

All figures in this section are from the extracted netlist. The offset and decision rows are
the sign-off rows of ``signoff run signoff/nssar.toml``. The other runs are ``signoff sim
signoff/nssar.toml BENCH`` with the corner and ``--at`` values given.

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
     - 3.51 mV
     - 5 mV
   * - mean of the same samples
     - -0.94 mV
     -
   * - Pelgrom estimate of the input pair alone, sqrt(2) x 5.46 / sqrt(8)
     - 2.73 mV
     -

The rest of the sigma comes from the release devices and the latch, divided by the gain of
the first stage.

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
     - 3.08 ns
     - 2.38 ns at 1.2 V
   * - slow, ss, -40 C
     - 6.18 ns
     - (1.08 V)
   * - fast, ff, 85 C
     - 2.51 ns
     - 1.85 ns at 1.32 V

The limit is 10 ns at 10 mV and 1.08 V at every corner.

2.3 Decision at 1 mV and the bit-cycle budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gives the comparator 3 ns of each 12 ns bit cycle at 1 mV. The decision bench at
1 mV (``--at overdrive_mv=1``) gives 8.3 ns at the slow corner, nearly three times that share. At tt
and fast it gives no figure: 1 mV is the input itself, not the input beyond the trip point,
and the systematic offset and the memory of the opposite decision after a 4 ns reset together
exceed 1 mV there. The share therefore remains open. A measurement relative to each run's trip
point and a faster first stage at the slow corner are needed before the SAR logic is timed.

2.4 Kickback
~~~~~~~~~~~~

The kickback bench loads INP with 2.4 pF (TOP) and INN with 1.2 pF (B), both floating at the
common mode, and runs one decision after a long reset and then a 5 ns reset.

.. list-table::
   :header-rows: 1

   * - Corner
     - peak of INP - INN during evaluation
     - INP - INN after reset
     - TOP after reset
     - B after reset
   * - slow
     - 2.35 mV
     - 1.24 mV
     - -1.49 mV
     - -2.73 mV
   * - tt
     - 7.67 mV
     - 1.57 mV
     - -1.69 mV
     - -3.26 mV
   * - fast
     - 9.90 mV
     - 1.27 mV
     - -2.01 mV
     - -3.28 mV

The plan's budget is 0.6 mV of TOP minus B over a whole conversion, so one decision after a
long reset already uses twice the budget. The charge comes from the first-stage tail, which
floats up during reset and is pulled to VSS when CLK rises. Through the gate-source
capacitance of the input devices this draws equal charge from both inputs, which the 2:1
ratio of the source capacitances turns into a differential step.

The peak was compared with a hand calculation at tt, where the bench prints a tail start of
512 mV (``tail_start_mv``). The charge drawn from each input has three parts: the gate-source
overlap (0.239 fF/um in the kit's model, 3.8 fF for 16 um) times the tail step, 2.0 fC; the
gate-drain overlap times the fall of DN or DP from VDD to VSS, 4.1 fC; and the inversion
charge of the gate, 66.6 fF (8 um2 at 8.3 fF/um2) times about 0.12 V above threshold, 8 fC.
That gives about 14 fC, and the differential peak is that charge times (1/1.2 pF - 1/2.4 pF),
5.8 mV with B falling further than TOP. The bench gives 7.67 mV in the same sense, which
corresponds to 18.4 fC. The two agree within 25 %, close enough to rule out a factor of 2 or a
swapped sense.

2.5 Supply current at rest
~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC operating point of the extracted netlist at ff, 85 C and 1.32 V, run in plain ngspice
with the kit's fast models, gives 2.0 uA from VDD with CLK low and 1.0 uA with CLK high after
a decision. In reset the second-stage tail PMOS is off with about 1 V across it, and its
leakage flows through the latch PMOS and the release devices to VSS.

3 Crossings
-----------

The crossings that the operating range allows and the corners leave out were run once with
the decision bench at 10 mV (``signoff sim signoff/nssar.toml decision --corner C --at
temp=T [--at vdd=V]``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decision time at 10 mV
   * - ss, 85 C, 1.08 V
     - 3.68 ns
   * - ff, -40 C, 1.08 V
     - 2.77 ns
   * - ff, -40 C, 1.32 V
     - 1.55 ns
   * - ff, 85 C, 1.08 V
     - 2.51 ns

The crossing of passives against transistors does not apply to the comparator, which has no
resistor or capacitor device. At 1 mV the crossings give no figure, as at tt and fast
(section 2.3).

4 Faults
--------

The faults of the comparator are run by sign-off in a patched copy of the project.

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
