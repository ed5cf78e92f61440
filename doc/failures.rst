Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures
come from ngspice runs on the schematic unless the entry says otherwise.

Compensating junction leaked the cell away
------------------------------------------

The first storage cell used the kit's dantenna diode (11.5 x 11.5 um) as the
compensating junction. A DC run of one cell at ff_hot and 85 C needed 0.91 nA to
hold the storage node at 2.6 V, and 0.28 nA at tt and 27 C. Over the 4 us hold
that is 7 mV of droop on 0.53 pF, against a 3 mV limit. The leakage did not
change when the diode was made 1 x 1 um or 23 x 5.75 um, so it comes from the
diode model's breakdown current, which is not scaled by area. We replaced the
diode by the source and drain diffusions of an off sg13_hv_nmos (2 x 10 x 7 um
on the storage node), whose junction model leaks 1.2 pA at the same point and
has the same falling C(V). The C-V table was rerun to size it.

Level shifters unpowered in the whole channel
---------------------------------------------

The first pipeline run at tt read 2.62 V from every cell. Every switch line sat
high with its pointer low, and the shifters' input inverters showed 0 V on their
supply. ngspice had taken the node vddl, late in the 900-character instance line
of the shifter row, for the corner parameter of the same name, so the row got a
floating supply node of its own. A small deck reproduces it once the node sits
past about 390 characters. The supplies now lead the shifter row's port list,
and a unit test fails any netlist line where a node named like a corner
parameter sits past column 300.

Write driver settled slowly
---------------------------

In the write-settle transient at ss_cold (a cell at 2.6 V, vin falling to 1.6
V), the first driver left 2.3 mV on the cell 18 ns after the fall and slewed at
0.175 V/ns. The output step and the tail swing kicked vbn down by 43 mV through
the sinks' overlap capacitance, and vbn took 40 ns to recover. Both sinks are
now cascoded from gate lines made inside the driver, the output cascode line is
two stacked diodes so the sink stays saturated through the kick, and both lines
carry decoupling. The slew then stopped at 0.217 V/ns, limited by the first
stage, so the stages were raised to 110 and 330 uA with the 6:1 mirror ratio
kept. A 1.6 kOhm nulling resistor (from 1.1 kOhm) lifted the write_loop phase
margin at ff_hot from 61 to 67 degrees.

Read amplifier short of gain and margin
---------------------------------------

In an AC run of the amplifier alone, the plain folded cascode gave 60 dB at aout
= 0.8 V, because the thick-oxide sinks and cascodes get only about 0.3 V each. A
gain-boost pair now holds the output folding node at the other one, for 83 to 85
dB. A first boost built as a common-gate stage was non-inverting and railed the
loop. In read_loop, with a 0.5 pF output load the reset phase margin was 56 to
62 degrees at a 150 to 180 MHz crossover, and 1.0 pF gives 69 to 72 degrees. A 1
GOhm bench DC path let 39 pA of row junction leakage at 85 C move aout by 39 mV
in the loop-gain runs, so the path is 100 MOhm. In the read transient (a cell at
2.6 V, the transfer stretched to 400 ns), a full-scale read moved the next
baseline by 0.6 to 0.9 mV because the 200 uA follower lagged the reset edge. At
300 uA, with a 10 um reset switch, the residue on Cf is 0.011 mV or less.

Switch-edge gap spread over corners
-----------------------------------

The first level shifter delayed the pMOS gate with MOS gates alone, and in the
edges bench the gap ran from 1.29 ns at sf_cold to 2.27 ns at fs_hot, which
pushed the pMOS edge to 2.9 ns. The delay is now a poly resistor into MOS gate
capacitance, read by a gate that trips near vdda minus the pMOS threshold. The
trip point comes later at 3.6 V, where the rest of the path is fastest, and the
gap stays within 1.11 to 1.29 ns. Weakening the cross-coupled pull-ups for a
fast turn-off made turn-on take up to 2.45 ns. Pull-ups that are switched off
by their own side's output, with weak keepers, fixed it.

Shifters latched high stalled the operating point
-------------------------------------------------

The first circuit start held every read pointer high from t = 0, so 16 more
shifters sat latched high at the DC operating point. In the kickback deck at tt
and sf_cold, KLU's dynamic gmin stepping, true gmin stepping and source
stepping all failed, and the transient operating point stopped on 'timestep too
small'. The same deck converged with the Sparse solver, and with KLU once the
pointers were low at DC. The read pointers now rise at 1 ns, and the kickback
operating point converges at all five corners. We did not find which node
stalls the stepping.

meas rounded every read to 1 uV
-------------------------------

After the decks formed droop and kickback in microvolts, the droop run at
ff_hot printed whole microvolts (-26, -1 and 0). ngspice keeps a meas result
from the control section to seven significant digits, which is 1 uV on a 2 V
node. The decks now linearize v(out) onto the 1 ns grid of the transient and
read it by index, which keeps full precision. The droop at 1.6 V then read
-26.05 uV.

Magic gave the compensating junction one diffusion
--------------------------------------------------

The first extraction of the drawn row gave XMj ad = 70 um2 and pd = 34 um as
drawn, but as = 20.7 um2 and ps = 147 um, because Magic reports a device whose
source and drain share a net with one measured diffusion. In a C-V sweep of one
extracted cell that left the junction 30% short at 1.6 V and raised the storage
INL at tt from 0.013% to 0.062%. Test layouts of a single device showed the
drawing itself is exact. ``layout/junctions.py`` now gives each such device its
measured diffusion twice, and signoff simulates that netlist through the
``extracted`` key, which it still compares with the schematic and with Magic's
capacitance. A U-shaped diffusion that Magic reads as one region was tried and
added 15% of junction on the full row, so it was dropped.

Supply coupled into the read bus
--------------------------------

The first drawn row put the read band's vdda rail 0.4 um from rbus, and the
extraction gave 46 fF between them, so supply ripple reached the amplifier's
virtual ground. A vss guard line between them brought it to 4.7 fF. Without a
vss Metal1 strip under the shield, Magic also found 0.455 fF from wbus to rbus
through the read bus's stubs past the shield, and with the strip it finds none.

Shifter nodes overshoot the supply
----------------------------------

The stress bench found 4.20 V gate to source on a level-shifter keeper
(sg13_hv_pmos) and 4.10 V gate to drain on an sg13_hv_nmos at sf_cold, on the
schematic, against the 3.3 V rating, and 3.89 V in one run at tt. Each input
edge couples through the 20 um pull-downs' gate-drain overlap and drives the
cross-coupled nodes to -0.6 V and 3.76 V for up to 0.5 ns. This is not fixed,
and the datasheet states the overstress.

Writes during a read reach the read bus
---------------------------------------

In the clean-clone CI run of commit 87ee6ca, on the extracted row, the
pedestal bench at tt (sample 1) read cells 0 to 3 with a 1.5 mV larger step at
aout than cells 4 to 15, and the pipeline's reads 0 to 3
sat about 0.5 mV low against its best-fit line, while the schematic row showed
neither. Cells 0 to 3 are read while later cells are still being written. The
extraction gives every storage node 0.33 fF to rbus, mostly the source and
drain strips of its own read switches, so a cell written during a read pushes
0.33 fF times its step onto the virtual ground. One write of a 1 V step moves
the read by about 0.6 mV of written level, and a 100 ns read spans up to four
write slots. All rows are still met with this in them (pattern 1.04 mV, INL
0.071%, pedestal sigma 0.97 mV). This is not fixed. A read switch drawn with
more space between its storage-node strip and its rbus strip would reduce it.

Sequencer in the loop left the operating point
----------------------------------------------

The first pipeline run with the sequencer in d_cosim (``signoff sim`` at tt on
the extracted row, commit cca5535) printed that dynamic gmin stepping, true
gmin stepping and source stepping had all failed, and it started from a
transient operating point. Every d_cosim output is 0 until the first event, so
pre and rst sat low at the operating point and the amplifier had no DC path
around it there. The wrapper now sends pre and rst inverted and an inverting
bridge turns them back, so both are high at the operating point as at idle, and
dynamic gmin stepping completes again. The same run also stopped with a time
reversal error from ivlng at 372 ns, because the clock then ran inside Icarus
and ran ahead of a time step that ngspice rejected. The clock now comes from a
digital oscillator in the deck.
