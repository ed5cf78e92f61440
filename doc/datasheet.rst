weirpipe datasheet
==================

weirpipe is one channel of an analogue sample pipeline for a silicon-strip
readout ASIC in IHP SG13G2. A unity-gain write driver copies the shaper output
onto a write bus, and every 25 ns one of 16 storage cells samples it on the gate
of a thick-oxide nMOS. A read connects one cell to a read bus that a charge
amplifier holds at vref, so the cell's charge lands on the amplifier's feedback
capacitor, and a source follower drives the result off the macro. An n+
junction on every storage node cancels most of the gate's capacitance rise with
voltage, so the charge that a read moves stays linear in the written level.

A synthesised sequencer on sg13g2_stdcell drives the 16 write and 16 read
pointers and the three controls through a row of 35 level shifters. It runs a
capture (16 writes from vin at 40 MHz, reads at 10 MHz) and a test mode that
writes a tester-held DC level into every cell, holds it and reads every cell
back behind a digital header, so that a production tester sees each cell's
pedestal and droop.

.. code-block:: text

    vin ---o                        wbus                                   rbus
           |--[input mux]--[write driver]--+---[cell 0]---+--- ... ---+----+--[charge amp]--aout--[follower]-- out
    vtest -o    tsel                       |    ...       |   [cell 15]  |   Cf, reset
                                           +--------------+-----------+  [precharge]-- vref
    wsel[15:0] rsel[15:0] pre rst tsel (1.2 V) --[35 level shifters]-- switch lines (VDDA) --> 7 more channels
    clk, reset_n, capture, test --[sequencer, sg13g2_stdcell]-- wsel, rsel, pre, rst, tsel, hdr, valid
    ibias --[bias]-- write driver, charge amp, follower

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - Analog supply vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Logic supply vddl
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Input level (vin, vtest)
     - 1.6 V
     -
     - 2.6 V

The five corners of every figure below are tt (3.3 V, 1.2 V, 27 C), ss_cold
(3.0 V, 1.08 V, -40 C, passives wcs), ff_hot (3.6 V, 1.32 V, 85 C, passives
bcs), sf_cold (3.6 V, 1.08 V, -40 C) and fs_hot (3.0 V, 1.32 V, 85 C).

Analog macro ports
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Use
   * - vdda, vddl, vss
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V
     - analog supply, logic supply, common ground
   * - vin
     - input
     - 1.6 to 2.6 V
     - shaper output, from a source of 1 kOhm or less
   * - vtest
     - input
     - 1.6 to 2.6 V
     - tester DC level in test mode
   * - vref
     - input
     - 1.6 V
     - read reference, from a source of 500 Ohm or less
   * - ibias
     - input
     - 10 uA
     - bias current, flowing into the pin
   * - out
     - output
     - 1.3 to 2.6 V
     - read sample, into a 2 pF load
   * - wsel[15:0], rsel[15:0]
     - input
     - vddl
     - one-hot write and read pointers
   * - pre, rst, tsel
     - input
     - vddl
     - read-bus precharge, charge-amplifier reset, test input select
   * - wsw, wswb, rsw, rswb [15:0]
     - output
     - vdda
     - switch lines for the seven other channels

In the SPICE netlist (``spice/weirpipe.spice``) the buses are bit-blasted, as
in ``wsel0 ... wsel15``.

Timing
------

A write slot is 25 ns. ``wsel[k]`` is high for 20 ns, and every write switch is
open for the last 5 ns. A read cycle is 100 ns. ``pre`` is high from 0 to 10 ns,
``rst`` from 0 to 15 ns and ``rsel[k]`` from 20 to 100 ns, and ``out`` is
sampled at 99 ns. The precharge opens before the reset, and the reset opens
before the read switch closes, so the amplifier never integrates against a
closed reset. Between reads the amplifier idles in reset with the precharge
closed. A cell must never be written and read at once, because wbus would then
meet the amplifier's virtual ground through two 3 kOhm switches and rail aout.

Supply sequencing
-----------------

Either supply may come up first. While vddl is missing, the shifters' latches
have no working pull-down, so a vddl sense on vdda holds every latch off:
every switch line pair stays open (sw at vss, swb at vdda) from the moment
vdda passes 1 V until vddl is up, for supply ramps of 1 us or longer. Above
the sense's trip each shifter keeps that state until vddl is high enough for
its input to set it, so the sequencer's reset values then close only the
precharge and the reset. With vddl first, the inputs set the shifters as vdda
comes up.

The power-up bench runs both orders with 1 us ramps, every pointer low and
eight channels' cells on every pointer pair. The worst drive of any cell switch
line towards closed is 0.39 mV at tt, 0.36 mV at ff_hot and 0.37 mV at sf_cold
against 0.3 V (``make test`` of commit 155118e, schematic), and 0.44 mV at
ss_cold and 0.37 mV at fs_hot (``signoff sim`` of commit 01a0623). Without the sense every line closed with vdda
first, for a figure of 3.3 V at tt and 3.6 V at ff_hot and sf_cold (same
bench on commit beae7d0). Ramps of 10 us, 100 us and 1 ms held both lines of
one loaded shifter within 0.5 mV of open at tt, ff_hot and sf_cold, in ngspice
runs of the sense and that shifter by hand (schematic; Design failures, "Switch
lines closed while the logic supply was off").

Faster ramps fail. A copy of the bench with both ramps at 0.1 us, and its time
step capped at 2 ns instead of 20 ns, reads 0.871 V at tt and 0.895 V at
ss_cold with vdda first: the pMOS switch lines stay more than 0.3 V below vdda
for 2.9 ns at tt and 5.2 ns at ss_cold while vdda passes 1.02 to 1.20 V. With
vddl first it reads 0.003 V at tt and 0.687 V at ss_cold, so the power_up row
fails in both orders at ss_cold.
Every line is open at the end of both runs (``signoff sim`` at tt and ss_cold
on commit 513b97c, schematic). Ramps between 0.1 and 1 us were not run.

The sense trips at a vddl of 0.54 V (ff_hot, fs_hot) to 0.73 V (ss_cold,
sf_cold), 0.64 V at tt, well below the 1.08 V minimum. It draws 2.3 uA from
vdda at tt with vddl up, 1.5 uA at fs_hot and 3.5 uA at sf_cold, and under
0.1 nA with vddl at 0. These figures come from DC sweeps of the sense alone
on the schematic at all five corners, run by hand on commit 01a0623.

Sequencer
---------

``rtl/sequencer.sv`` runs from one 200 MHz clock, since the 25 ns write slot and
the 100 ns read cycle share a 5 ns grid. Every output comes straight from a
flop, so the one-hot pointers never glitch into the level shifters.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 200 MHz clock
   * - reset_n
     - input
     - asynchronous reset, active low, released on the clock inside
   * - capture
     - input
     - rising edge starts a capture
   * - test
     - input
     - rising edge starts a test sequence, and wins over a capture on the same edge
   * - toggle
     - input
     - keeps the pointer counters running during the hold, with every switch open
   * - hold_count[11:0]
     - input
     - hold of a test sequence in clocks (0 to 4095, up to 20.475 us)
   * - wsel[15:0], rsel[15:0]
     - output
     - one-hot pointers
   * - pre, rst, tsel
     - output
     - precharge, amplifier reset, test input select
   * - hdr
     - output
     - header, one bit a slot, first bit first
   * - valid
     - output
     - high through each of the 16 read cycles that carry a sample
   * - busy
     - output
     - high while a sequence runs

The requests pass a two-flop synchroniser. A request that arrives while a
sequence runs is refused and sets the error bit of the next header to leave.

**Capture.** From the third clock edge after the one that samples the request,
cells 0 to 15 are written
from vin in 25 ns slots. Each read cycle trails its write by one slot, so cell 0
is read from 25 ns after its write slot began, and no cell is written and read
at once. The header leaves on hdr during the first eight write slots, one bit a
slot, and valid marks the 16 read cycles. A capture ends 1.625 us after its first write begins.

**Test sequence.** tsel is raised five clocks before the first write, so the
write driver settles to vtest. Cells 0 to 15 are written, every switch stays
open for ``hold_count`` clocks, the header goes out in eight read slots of
100 ns with the amplifier in reset, and the 16 cells are read in address order
under valid. With toggle high the counters keep running through the hold and
the tester can compare the droop with and without logic activity.

.. list-table:: Header, first bit first
   :header-rows: 1

   * - Bits
     - Value
   * - 1 to 3
     - 1, 1, 1
   * - 4 to 7
     - the pointer of the last cell written, most significant bit first (15 in a full sequence)
   * - 8
     - error: a request was refused since the last header

The tester reads ``out`` at 99 ns of every read slot. ``measure/tester.py``
reads two such records at different holds and returns each cell's pedestal
(its read minus the mean of the 16, at the shorter hold) and droop (the change
between the holds per microsecond), both at ``out`` or referred to the written
level through a gain that the tester gives. The docstring defines the record.

Electrical characteristics
--------------------------

The table holds every row of the specification and every row of our own, with
the least, the typical (tt) and the greatest value over the corners, or the
samples, that the row is judged at. The last column says what was simulated.
*Extracted* means that the storage row is signoff's extraction of the drawn
cell_row, with wire-to-ground and coupling capacitance, and that the other
blocks are schematics with junction areas and estimated wire loads.
*Schematic* means a bench that holds no storage row or only a schematic storage
cell. *Model* figures come from the real-number model with its parameters from
block runs on the extracted row at the same corner, and model_gain compares it
with a whole-channel run on the extracted row. The logic rows come from Icarus
(RTL) and the routed sequencer.

The table comes from ``make test`` of commit 155118e on a clean clone, and
``make datasheet`` generates it from that run's folder.

.. include:: electrical.rst

A few rows need a word. Droop, kickback, the pedestal spread and the read
memory are differences of two reads of a few microvolts, formed inside the
decks, so they resolve better than 0.001 uV at ``out``. The pattern and INL
rows come from the pipeline bench, whose pointers and controls come from the
sequencer through d_cosim.

The read noise is a stretch goal, estimated from .noise with the sampled kT/C
added, and at 352.3 uV at tt it misses 350 uV. What reset leaves on the
floating read bus is weighed by two pairs of linear transients from reset into
transfer, one that leaves an error on rbus and one that moves the input pair's
tail, because the sense transistor's gate ties rbus to the tail. At tt that
gives 0.634 per volt of rbus and -0.300 per volt of the tail, both against
ground, where an AC ratio with vref driven gave 0.370 and left the gate's
charge out. The write phase gives 234.4 uV, reset 153.9 uV and the transfer
213.3 uV.

A read holds nothing of the read before it to within 0.06 mV of written level
per volt of that read (row read_memory). The amplifier's reset sees 1.0 pF of
its 1.73 pF load, and the other 0.73 pF is switched onto aout only once reset
opens, with its plate held at vref through reset. The whole load sets the
transfer's noise bandwidth, and the lighter reset settles a full-scale read in
the 15 ns at 3.0 V. The follower's current source has a 40 uA bias line of its
own, because its slew kicked the shared 10 uA line, which took about 60 ns to
recover.

A write that lands during a read moves the written cell's storage node, which
couples to rbus. Each switch gate carries a vss fence between its storage-node
and bus strips, which leaves each storage node 0.045 fF to rbus and 0.061 fF to
wbus (signoff's extraction in ``make layout``), and one write of a 1 V step
moves a read by 0.19 mV of written level (row write_during_read of the storage
row's own configuration, same run). In a capture, reads 0 to 3 overlap later
writes, and every row holds with this in it.

Overstress and mismatch
-----------------------

The specification's analog supply reaches 3.6 V, and the SG13G2 Process
Specification (sections 2.4 and 2.5) rates the gate-source voltage of
sg13_hv_nmos at 3.3 V for L of 0.6 um or more and of sg13_hv_pmos for L of
0.5 um or more. Every gate that swings rail to rail therefore sees 9% above
its rating at DC whenever vdda is at the top of its range. That overstress is
set by the supply range and is not a design choice. What the design controls
is that no node rings past its rails, and rows of our own hold it: every HV
gate-source and gate-drain voltage within 3.7 V, every n+ node no more than
0.3 V below the substrate, and every p+ node no more than 0.3 V above its
n-well. The stress bench drives one set of level shifters through the stdcell
buffers and a second set through 0.5 ns ramps, the sequencer's slowest
allowed edge, over a write and a read, and prints the worst terminal voltages
of each class (``make test`` of commit 155118e on a clean clone, schematic
shifters and cells):

.. list-table::
   :header-rows: 1

   * - Class and terminals
     - ff_hot
     - sf_cold
     - Limit
   * - sg13_hv_nmos, gate to source and gate to drain
     - 3.678 and 3.685 V
     - 3.654 and 3.675 V
     - 3.7 V
   * - sg13_hv_pmos, gate to source and gate to drain
     - 3.685 and 3.685 V
     - 3.649 and 3.658 V
     - 3.7 V
   * - n+ drain or source below the substrate
     - 0.156 V
     - 0.107 V
     - 0.3 V
   * - p+ drain or source above its n-well
     - 0.110 V
     - 0.174 V
     - 0.3 V
   * - sg13_hv_nmos and sg13_hv_pmos, drain to source
     - 3.77 and 3.96 V
     - 3.72 and 3.77 V
     - 5.3 V
   * - logic nMOS and pMOS in the shifters, any two terminals
     - 1.36 V
     - 1.16 V
     - 1.65 V (gate), 2.0 and 2.2 V (drain to source)
   * - any junction
     - 3.96 V
     - 3.65 V
     - 12 V

The level shifter is a full latch. Its pull-downs are logic nMOS under
sg13_hv cascodes whose gates sit on vddl, hold nMOS keep the low node at vss,
and each cross-coupled pull-up has its switched device on the node side. The
first shifter let a released node float, and the opposite node's fall drove
it to -0.6 V and put 4.20 V across a keeper's gate (``doc/failures.rst``). No
junction is now forward-biased by more than 0.174 V, and 0.3 V of forward bias
passes under a ten-thousandth of the current of 0.6 V at 85 C, so no node
injects into the substrate under the storage junctions.

Mismatch runs take 8 fixed-seed samples of the kit's mismatch sections. The
pedestal spread of the 16 cells, referred to the written level, is 0.26 to
0.48 mV (sigma over the cells, pedestal bench at tt, extracted row, same run).
The write driver's input offset is 0.16 to 6.67 mV and the read amplifier's
0.10 to 5.34 mV (offsets bench at tt, schematic, same run). Both amplifiers
serve all 16 cells, so their offsets move every level and every read alike and
drop out of the pedestal spread. The switch-edge gap, the time by which the
nMOS switch gate falls before the pMOS gate rises, is 1.100 ns at worst under
mismatch at sf_cold (edges bench at tt and sf_cold, schematic, same run).

Long records from the model
---------------------------

Records too long for the transistor runs come from the real-number model
(``model/weirpipe.sv``), whose parameters the model bench takes from block runs
on the extracted row at each corner. The model's read gain agrees with a
whole-channel transistor run within the gain_error_pct of the table above.
``make model-linearity`` writes 201 levels from 1.6 to 2.6 V and reads each
back:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read gain
     - INL
     - Worst error from the line
   * - tt
     - -0.8380 V/V
     - 0.0165%
     - 0.165 mV
   * - ss_cold
     - -0.7504 V/V
     - 0.0148%
     - 0.148 mV
   * - ff_hot
     - -0.9472 V/V
     - 0.0324%
     - 0.324 mV
   * - sf_cold
     - -0.8339 V/V
     - 0.0209%
     - 0.210 mV
   * - fs_hot
     - -0.8431 V/V
     - 0.0396%
     - 0.396 mV

The model's INL is lower than the pipeline bench's on transistors, because the
model leaves out the write-bus coupling onto reads, the switch lines' kickback
and what is left of the read before. ``make model-pedestal-map``
writes 2.6 V into each cell and reads it after holds of 0.1 to 10 us. The
pedestal, the held level minus vin, is the same in all 16 cells at a corner
(10.31 mV at fs_hot, 10.77 mV at ff_hot), because the extracted cells are alike
and the model carries no mismatch. The cell-to-cell spread comes from the
pedestal row above. The model's droop after 10 us is 0.011 mV at fs_hot, from
the leakage of a hold run with no switch line moving, while the droop bench on
transistors gives 0.0131 mV after 4 us at ff_hot. Use the transistor figure
for droop. Both records come from ``make model-linearity model-pedestal-map``
with the parameters of the model bench runs in ``make test`` of commit
155118e, on a clean clone.

Curves
------

.. figure:: inl.png

   INL of the 16 levels that the pipeline bench writes in scrambled order and
   reads through the sequencer, at every corner, against each corner's
   best-fit line (commit 155118e, ``make test`` on a clean clone, extracted
   row). Cell 0 at 2.067 V is the first read after the circuit start. ``make datasheet`` draws it from that
   run's folder.

.. figure:: read_transient.png

   A full-scale read with its transfer stretched to 400 ns (settling bench at
   fs_hot, commit 155118e, ``make test`` on
   a clean clone, extracted row). The read
   switch closes at 120 ns, and the dashed line marks the 80 ns at which a read
   is taken. ``make datasheet`` draws it from the waveform that the bench
   writes.

.. figure:: model_pedestal_map.png

   Pedestal and droop of every cell over holds of 0.1 to 10 us (model, with its
   parameters from the model bench at ff_hot in ``make test`` of commit
   155118e). ``make model-plot``
   draws it.

Layout
------

.. figure:: cell_row.png

   The drawn storage row, ``make plots`` (``layout/render.py``).

The storage row is 380 x 36.15 um: a dummy cell at each end, the 16 cells at a
20 um pitch, and the precharge nMOS at the amplifier end. The write bus and the
read bus run apart with a grounded shield between them. The extraction in ``make
layout`` gives each storage node 0.061 fF to wbus and 0.045 fF to rbus, and
nothing from wbus to rbus.

.. figure:: sequencer.png

   The routed sequencer, ``make flow-plot`` (``layout/render.py``).

The sequencer is 190.5 x 190.5 um with 95 flip-flops, and its core is 42% full
(flow bench in ``make test`` of commit 155118e). The other blocks of the channel are not drawn yet. Their figures
above come from schematics with junction areas and estimated wire loads.
