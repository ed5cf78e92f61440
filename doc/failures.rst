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
cross-coupled nodes to -0.6 V and 3.76 V for up to 0.5 ns. The full latch
described under "Released shifter nodes fell below ground" fixes it.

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
0.071%, pedestal sigma 0.97 mV). The fences described under "Storage node
coupled to both buses across its switches" fix it.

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

Released shifter nodes fell below ground
----------------------------------------

At vdda = 3.6 V each level shifter let its released latch node float. The stress
bench at sf_cold (schematic, commit 610a973) drove qb of xshift_write to
-0.60 V at 50.60 ns, where its input falls, and q to -0.52 V where it rises. The
n+ drain clamped the node and injected into the substrate under the storage
junctions, and a keeper saw 4.20 V gate to source. Two trial copies of the
bench split the excursion between its sources:

=========================================  ===============  ===============
Run (sf_cold, schematic)                   qb, input falls  q, input rises
=========================================  ===============  ===============
bench as it was (sg13g2_buf_2 edges)       -0.599 V         -0.524 V
1 ns ramps at the shifter inputs           -0.491 V         -0.509 V
pull-up stacks reordered                   -0.470 V         -0.371 V
both                                       -0.344 V         -0.343 V
=========================================  ===============  ===============

In the first run qb reached -0.28 V while the input fell, before q moved. That
is the releasing 20 um pull-down's overlap and channel charge, and 1 ns ramps
cut it to -0.15 V. The other -0.32 V came during q's 3.6 V fall, through the
two pMOS whose gates sit on qb. The cross-coupled pull-up stood on the node
side with its switched partner off, so its channel followed q, and reordering
the stack removed that part (-0.16 V). The keeper's channel and the overlaps
gave the rest. Roughly half of the excursion is the pull-down letting go, a
quarter the pull-up's channel and a quarter the keeper's. Reordering alone
lifted the high node from 3.74 to 3.82 V, because the stack node no longer
loaded it, and left the stack node floating at 3.96 V.

The shifter is now a full latch. Each latch node is pulled down by a logic
nMOS under a 20 um sg13_hv cascode whose gate sits on vddl, hold nMOS keep the
low node at vss, and each pull-up stack has its switched device on the node.
With both input edges in the stress bench (commit 3165887), the worst HV gate
voltage fell from 4.20 to 3.686 V and the worst n+ forward bias from 0.60 to
0.16 V. q and qb stay within 0.09 V of the rails.

Hold devices alone could not hold an sg13_hv pull-down
------------------------------------------------------

The first full latch kept the 20 um sg13_hv pull-downs on the latch nodes. In
trial runs of the stress bench at ff_hot, where vddl is 1.32 V and every edge is
fast, 4 um holds still let a released node dip to -0.17 V, and the pull-down's
overlap lifted the high node to 3.76 V before the pull-down conducted. 8 um
holds kept the node within 0.11 V, but the edges bench's turn-on delay at
ss_cold rose from 1.69 to 2.15 ns, and the holds pulled the node down again
when their own gate fell. An sg13_hv cascode with its gate on vdda kept the
overlap off the node, but its source dipped under the release and put 3.77 V
across its own gate, and discharging that source from 2.9 V added 0.3 ns to the
turn-on. A logic pull-down under a cascode on vddl fixed both: the logic device
releases far less charge, its drain stays below vddl - Vt, and the cascode's
gate never moves. The device that clears r got the same treatment, because its
8 um sg13_hv predecessor pulled r 0.12 V below ground at ff_hot. With the
cascoded pull-downs, leaving the holds out no longer drives a node past the n+
row (0.164 V at ff_hot), and the planted fault without them is caught by the
HV gate rows instead (3.720 V gate to drain on a keeper).

Full-latch shifter had a second operating point
-----------------------------------------------

In the edges bench at sf_cold, mismatch sample 5 started with qb at 0.02 V and q
at 1.84 V although its pointer was low, and swb's fall was never measured. q's
pull-up is enabled whenever sw is low, and at sf_cold it beats q's pull-down,
whose cascode gate gets only vddl. With q halfway up, qb's hold beat qb's
keeper, qb kept q's pull-up on, and the operating point settled there. A
nodeset to that state reproduced it at the nominal corner. A hold on qb weak
enough to lose to the keeper let qb dip 0.16 V at ff_hot. q's cross-coupled
pull-up is now 1.5/1 um instead. From the same nodeset, all five corners and
eight mismatch samples at sf_cold settle with q at 0 V, while 2/0.5 and 2/1 um
settled at 1.4 to 1.8 V.

Storage node coupled to both buses across its switches
------------------------------------------------------

A write that lands during a read moves the written cell's storage node with
wbus, and that node couples to rbus as well. The coupling bench first stepped
wbus with no cell written, so it saw only the read cell's own coupling to wbus.
With cell 1 written across the step, the read of cell 0 moved by 1.21 to 1.25
mV of written level over tt, ss_cold and ff_hot, against 0.3 mV for one write
(extracted row of commit 610a973). Magic gave each storage node 0.33 fF to rbus
and 0.34 fF to wbus, mostly from the sidewall between each switch's sn and bus
strips, 0.7 to 0.8 um apart across the gate. Every switch now has a 0.16 um vss
line of Metal1 over its gate between the two strips, tied past the gate
contacts to a guard, and sn and the bus meet each switch at opposite ends of
the gate. Centred fences added 0.9 fF to each storage node. We moved them
0.05 um toward the bus strips, narrowed the sn bars and riser, and raised the
lower bar, which keeps the node at 17.8 fF of wire. The couplings are now
0.045 fF to rbus and 0.061 fF to wbus, and the row reads 0.192 to 0.197 mV
(signoff run of commit 17c461d). What is left comes almost entirely from the
node's Metal1 crossing under the two buses. A vss guard now also sits between
wbus and the write band's vdda rail, which brought wbus to vdda from 46.5 to
3.4 fF. Carrying both buses over the crossing on Metal3 above a vss Metal2
patch, tried on a scratch copy, only reached 0.028 and 0.033 fF and put 1.4 fF
between wbus and rbus, so it was dropped.

Analog supply square landed on the written level
------------------------------------------------

A 10 mV peak-to-peak 40 MHz square on the Vdda source through write and hold
(the kickback deck's third pass) moved the reads by 3.27 to 3.75 mV of written
level at the five corners (``signoff sim`` on the extracted row, commit
610a973). The cells were wrong before their reads began. At tt they sat 2.65,
3.18 and 3.63 mV below the quiet run at 160 ns, so the 1.6 V read moved out by
2.2 mV although a read at that level moves almost no charge. Trial decks with
the square on one block's supply at a time gave, at tt and for the 1.6, 2.1 and
2.6 V cells:

=========================================  ========  ========  ========
Square on                                  1.6 V     2.1 V     2.6 V
=========================================  ========  ========  ========
write driver                               2.34 mV   3.01 mV   3.53 mV
cell_row (wbus rail, n-wells, sn)          0.19 mV   0.04 mV   -0.01 mV
level shifters                             0.08 mV   0.08 mV   0.03 mV
input mux                                  0.02 mV   0.04 mV   0.05 mV
bias, charge amplifier and follower        -0.03 mV  -0.03 mV  -0.03 mV
=========================================  ========  ========  ========

The bias lines had recovered before the reads (vbnc, the slowest, was 19 uV off
at the first sample). The driver's Miller capacitor held the output pMOS gate
to wbus, so stage1 moved by 0.8 mV while vdda fell 10 mV. wbus dipped by 6.9 mV
at the end of the supply edge, as the write switch opens, and an AC run of the
driver onto wbus and one cell gave -11.8 dB at 40 MHz and -1.4 dB at 300 MHz.
Cc now returns to stage1 through a common-gate buffer, a replica on the mirror
side supplies the buffer's current, and the output pMOS has two fingers a
device. The driver then rejects the supply by 30 dB at 40 MHz, and the third
pass read 0.48 to 0.71 mV (sf_cold worst, commit 9b32eab). A buffer with its
own pMOS source left 1.2 mV 18 ns after a 1 V step at ss_cold, because stage1's
swing kicked that source's line. The buffer and replica add about 0.7 mW at tt.

Read noise weighed the reset sample wrongly
-------------------------------------------

The first noise estimate referred the output noise of the reset phase to the
written level through the read gain, as if the whole reset sample sat on Cf,
and took it at out, so the follower's noise in reset counted too. It also
counted the bench's 1 kOhm and 500 Ohm source resistors as the IP's. When
reset opens, rbus keeps its sample a and Cf keeps its sample c. The transfer
then moves C_rbus a onto Cf, so aout ends c - (C_rbus/Cf) a from a clean
reset, and the follower's noise during reset is never stored. The noise deck
now measures that combination through two noiseless controlled sources, with
C_rbus/Cf (0.36 at tt) taken from two AC runs of the transfer phase, and it runs
every phase twice, with the source resistors silent and noisy, to print their
share apart. On the schematic at tt the estimate fell from 396.6 to 364.5 uV,
with 92 uV from the bench's resistors printed apart (``signoff sim`` of the
noise bench on commit 55278a2 with the old 1.0 pF amplifier load).

Read noise above the stretch goal
---------------------------------

With the estimate right, the read noise at tt was 364.5 uV against 350. A
breakdown by device put most of the write share in the write driver's input
pair and mirror and in the write switch's kT/C, and most of the transfer share
in the charge amplifier's white noise over its closed-loop bandwidth. Each
attempt below is a ``signoff sim`` of the noise bench at tt on the schematic
blocks and the extracted row.

#. An input mux four times as wide gave 359.2 uV and eight times 358.2 uV,
   because the mux carries little of the write share.
#. The charge amplifier's output load at 1.5 pF instead of 1.0 pF gave
   344.0 uV, and at 2.0 pF 331.3 uV, with the reset phase margin at ff_hot up
   from 70.0 to 79.3 degrees and the transfer crossover there down from 45 to
   26 MHz. The load costs no power.
#. The write driver's buffered compensation, which the analog supply square
   needs, put three times the pair's current through sinks and a mirror whose
   noise reaches the input through the pair's gm. The write share rose from
   227 to 313 uV and the estimate to 396.2 uV with the 2.0 pF load. The input
   pair at 20/0.6 um instead of 10/1 um (gm/ID from 6 to 9), with Cc from
   0.38 to 0.46 pF for 7 dB of gain margin and the wider input mux of the
   first attempt, brought the estimate to 337.3 uV. The write loop keeps 78.7
   degrees at ff_hot, its worst, and the tail slews Cc at 0.24 V/ns.

The clean-clone CI run of commit b72f68c then read 3.47 mV of pattern error
and 0.258% INL at fs_hot, against 1.25 mV and 0.095% at the worst corner
before. A heavier load slows the reset, which then leaves part of each read on
Cf for the next read, and the scrambled levels turn that into INL. The
pipeline at fs_hot with the old driver and the 2.0 pF load gave the same
(3.56 mV, 0.263%). With the final driver, the load sets both figures
(``signoff sim`` of the noise bench at tt and the pipeline at fs_hot):

========  ==============  ====================  ===============
Load      Noise at tt     Pattern at fs_hot     INL at fs_hot
========  ==============  ====================  ===============
1.0 pF    370.3 uV        0.46 mV               0.034%
1.54 pF   349.9 uV        0.96 mV               0.071%
1.73 pF   344.5 uV        1.68 mV               0.126%
2.05 pF   337.3 uV        3.47 mV               0.258%
========  ==============  ====================  ===============

The load is now 1.73 pF, which keeps 5 uV below the stretch goal at tt and
leaves the INL at fs_hot at a quarter of its 0.5% limit.

Sequencer in d_cosim stopped on a time reversal
-----------------------------------------------

After the read's load grew to 2 pF, the pipeline run at tt stopped at 772 ns
with 'time reversal in Icarus Shim VPI'. The sequencer's outputs left 0.5 ns
after a clock edge, less than the 1 ns largest time step. An output that
Icarus made inside a step made d_cosim truncate that step back to just after
the output, and when ngspice cut the retried step short again it ended before
Icarus's own time, which ngspice 45's d_cosim cannot undo. The outputs now
leave 1.5 ns after each edge, so every output falls within its step's delay
and no step is truncated. The writes start at 39 ns and the reads at 64 ns,
1 ns later than before, and the reads still sample 1 ns before the next
precharge.

Kickback reference pass started from a transient operating point
----------------------------------------------------------------

In the clean-clone CI run of commit 74d32e4, signoff noted that one kickback
operating point had converged only by ngspice's transient fallback. It was the
quiet pass at ss_cold: dynamic gmin, true gmin and source stepping all failed,
while the passes with the squares, which share the deck and its sources at
t = 0, converged by dynamic gmin stepping. The shift is the difference between
those passes, so part of it was the different start. The row still read
0.0225 mV against 1 mV, from a shift of 16.9 uV at ``out`` for the 1.6 V
cell. The deck now sets ``rshunt`` to 1 TOhm, as the pipeline and read_loop
decks do, so the storage nodes behind open switches have a DC path. Every pass
then converges at all five corners. ``signoff sim`` of the deck at each corner
read 0.0108 mV at ss_cold (-4.1 uV at ``out`` for the 1.6 V cell), and the
other corners moved by under 0.05 uV in kickback and 0.5 uV in vdda_square.

Reset sample weighed without the sense gate's charge
----------------------------------------------------

The noise deck weighed the error a that reset leaves on rbus against vref by
C_rbus/Cf, which it takes from AC runs with vref driven (``rbus_to_cf``, 0.370
at tt). Those runs move rbus, vref and the input pair's tail together, so the
sense transistor's gate capacitance carries no charge. A stored a is
differential, though. The amplifier's noise leaves the pair unbalanced by a and
its tail moves by about half of it, so the transfer also moves the gate's share
onto Cf.

The deck now measures the weight with two transients from reset into transfer,
with the cell written at 2.1 V. A current of plus and minus 5 uA into aout makes
the loop in reset hold rbus 5.4 mV off vref with the pair unbalanced. In a trial
run at tt the tail moved by 5.40 mV for 10.84 mV of a. The current stays on as
reset opens and ramps off before the transfer. The post script reads a where
reset starts to open and aout where the read switch starts to open, and the
weight (``reset_weight``) is aout's final change per volt of a. Since the weight
is known only after the transients, the deck gives the .noise of c, a and c - a
in reset, and the post script forms c - w a from them. With the AC ratio for w
that form gives a reset share of 135.18 uV at tt, against 135.19 uV from the
single run before. Trial copies of the tt run with a 5 ps step and a reltol of
1e-6, and with 10 uA, gave the same weight to within 0.0001.

The two weights and the read noise with each, from ``signoff sim`` of the noise
bench on commit 1ee61b6 (schematic blocks and the extracted row). The column
with the AC ratio is formed from the same runs' .noise parts.

=========  ==========  =============  ==================  ==================
Corner     AC ratio    Reset weight   Noise, AC ratio     Noise, transient
=========  ==========  =============  ==================  ==================
tt         0.370       0.484          344.5 uV            352.3 uV
ss_cold    0.339       0.446          302.9 uV            309.6 uV
ff_hot     0.410       0.532          385.4 uV            393.7 uV
sf_cold    0.370       0.487          320.3 uV            327.2 uV
fs_hot     0.372       0.482          367.3 uV            375.4 uV
=========  ==========  =============  ==================  ==================

The transient weight is 0.107 to 0.123 above the AC ratio at every corner. The
deck before this change read 344.46 uV at tt (``signoff sim`` on commit
8748b33), and the deck now reads 352.32 uV, above the 350 uV stretch goal. No
circuit was changed.

Where the error comes from matters, as hand-run copies of the tt run show. A 5
mV source in series with the sense gate gave 0.318, because the loop then
balances the pair and the gate's charge never moves. A 5 uA source from the tail
to fold_right, in parallel with the sense transistor's channel like its own
drain noise, gave 0.633, because the tail then holds and all of a lands across
the gate. The stored charge follows the tail as well as a. The two runs with the
pair unbalanced give 0.633 per volt of a and -0.300 per volt of the tail's own
move, and a third run that drew 10 uA from the tail (10.80 mV common-mode, 0.05
mV of a) read within 0.5% of that. A trial .noise of c - 0.633 a + 0.300 t in
reset, with t the tail's deviation, gave a reset share of 182.0 uV and 365.4 uV
of read noise at tt. The deck's single weight leaves out the tail's own noise,
so its 352.3 uV still reads low. The last entry of these notes takes the two-term form into
the deck, and finds the reference of that trial wrong.

A read that remembered the one before
-------------------------------------

The read_memory bench reads cell 1 at vref twice, then cell 0 at 2.6 V, then cell
1 again, on the read path as the channel drives it (shifters on pre, rst and the
two read pointers, the extracted row, the amplifier and the follower into 2 pF).
On the circuit of commit 8748b33, with the 1.73 pF output load, the baseline read
after the full-scale read moved by the figures below (``signoff sim`` of
read_memory at each corner with the deck of commit 76ab1a7, whose circuit is that of
8748b33).

=========  ===================  =====================
Corner     Shift at out         Memory
=========  ===================  =====================
tt         78.7 uV              0.094 mV/V
ss_cold    910.3 uV             1.216 mV/V
ff_hot     -177.7 uV            0.188 mV/V
sf_cold    15.3 uV              0.018 mV/V
fs_hot     1702.4 uV            2.022 mV/V
=========  ===================  =====================

The limit is 0.1 mV of written level per volt of the previous read. Two things
held the last read. First, after a full-scale read the reset has to bring aout
up about 0.8 V, and with 120 uA of tail current into 1.73 pF and the read bus
it slewed for most of the 15 ns. At fs_hot aout was still 2.7 mV short of its
baseline value when reset opened. Second, the follower's slew back up kicks the
gates of its 300 uA current source, and the shared 10 uA vbp line took about 60
ns to recover, so out sat 0.1 mV low when the next read was taken although aout
had settled.

We tried these, at fs_hot unless the line says otherwise. Each is a hand-run
copy of a read_memory run folder, of commit 76ab1a7 for the old circuit and of
the working tree that became commit d1d78bc for the switched load, edited for
the one change. For the one kept, ``signoff sim`` of read_loop, settling, noise
and power ran on that working tree, and the clean-clone run of commit 155118e
printed the same margins and settling.

* Reset released at 17.5 ns instead of 15 ns, set in the deck's rst_release
  on the old circuit: 0.26 mV/V, 0.077 at tt, 0.017 at ss_cold. Noise, settling,
  margins and power do not change, but fs_hot still misses and the sequencer
  would have to release rst on the clock's falling edge.
* A pMOS half on the reset switch (30/0.6 um on rstswb), old load: 1.23 mV/V.
  The reset was limited by slew, not by the switch.
* 0.73 pF of the load switched in only after reset, its plate held at vref in
  reset, 1.0 pF fixed: 0.144 mV/V at fs_hot, 0.096 at ss_cold. Reset phase margin
  70.5 to 71.5 degrees over the corners (77.3 at worst before). With rst at 17.5
  ns on top, 0.156 mV/V, so what was left was no longer the reset.
* Freezing the bias lines with 1 uF each in a copy took fs_hot to 0.038 mV/V,
  and freezing vbp alone removed the follower's share. Four units on vbp for
  everyone moved the amplifier's own share instead (0.18 mV/V). A line of its own
  for the follower at 10 uA did nothing, at 40 uA it gave 0.018 mV/V, at 80 uA
  0.030.
* The switched load and the follower's own 40 uA line together are kept (commit
  d1d78bc): 0.057 mV/V at tt, 0.005 at ss_cold, 0.054 at ff_hot, 0.033 at sf_cold
  and 0.018 at fs_hot. Settling at ss_cold 0.011 mV. Read phase margins 70.5 to
  71.5 degrees in reset, 89.6 to 91.1 in the gap and 93.5 to 97.3 in the
  transfer. Power at tt 5.175 mW against 5.04 before, the 40 uA line. Read noise
  at tt 357.2 uV with the one-term transient weight of commit 47515ed, against
  352.3 uV on the old circuit with the same weight, because reset now sees 1.0
  pF. The two-term weight of the last entry brings it to 352.3 uV.

An output-side reset (aout tied to vref in reset) would move the load's charge,
up to 1.4 pC a read, into the reference that every channel shares, so it was not
built. Recovering the noise in the write driver was not tried here.

The follower's line has a cost at tt. In the clean-clone run of commit 155118e
the pipeline at tt read 1.341 mV and 0.085% against 1.014 mV and 0.056% before,
and copies at tt with one change each gave 0.937 mV and 0.058% with the
switched load alone and 1.224 mV and 0.071% with the follower's line alone.
Nearly all of it is in cell 0, the first read after the circuit start. Every
row still holds with a wide margin, and the slow corners gained (the README
gives each corner).

Two splits of the load were tried to bring the read noise back under 350 uV
without reopening the memory, and both reopened it. With 1.3 pF fixed and 0.69
pF switched the noise at tt was 350.2 uV and the memory at fs_hot 0.59 mV/V.
With 1.0 pF fixed and 1.3 pF switched the noise was 347.7 uV, and the memory at
fs_hot 1.53 mV/V and at tt 0.25 mV/V. The read noise stretch goal stays open.

Switch lines closed while the logic supply was off
--------------------------------------------------

The power-up deck brings vdda up in 1 us with vddl at 0 and then vddl, and
runs again with vddl first. Every pointer input is low, so every cell switch
should stay open. With vdda first, every write and read line closed as soon as
vdda passed about 1 V (wsw0 crossed 1 V at vdda = 1.02 V at tt and 1.08 V at
sf_cold) and stayed closed until vddl reached 0.79 V at tt and 0.88 V at
sf_cold. The deck read 3.300 V at tt and 3.600 V at ff_hot and sf_cold against
0.3 V (``signoff sim`` of commit beae7d0, schematic). With all 35 lines closed,
the write bus would meet the read bus through 16 cells and the read bus would
meet vref through the precharge.

Both pull-downs of each shifter latch sit under cascodes whose gates are on
vddl, so with vddl at 0 neither side can pull down. sw starts low, which
enables q's pull-up stack while swn keeps qb's stack off, so q rises with vdda
and the latch settles with sw high and swb low.

A vddl sense on vdda now drives logic_off, one line for the whole shifter row,
and an nMOS in every shifter holds q low while logic_off is high. The first
sense raised its detector node only through its 0.5/20 um load, and when a 1 us
ramp passed vdda = 1 V that node was still at 0.05 V. The latches closed at
about 1.2 V of vdda, before logic_off followed vdda at about 1.37 V, and the
deck read 1.40 V at tt (``signoff sim`` at tt of that first sense, which was
not committed). About 100 fF of MIM capacitance from the detector node to vdda
makes it follow a 1 us ramp, and a slow ramp leaves the load time to raise it.
By-hand ngspice runs of the sense with one loaded shifter held both lines
within 0.5 mV of open for ramps of 10 us, 100 us and 1 ms at tt, ff_hot and
sf_cold (schematic). The deck now reads 0.39 mV at tt, 0.36 mV at ff_hot and
0.37 mV at sf_cold, the lag of swb behind the ramp, and 0.44 mV at ss_cold and
0.37 mV at fs_hot, which CI does not run (``signoff sim`` of commit 01a0623,
schematic).

Reset sample weighed against a moving vref
------------------------------------------

The trial in the entry above took the tail's move t against ground but a
against vref, and vref is not still in reset. The amplifier's noise reaches it
through the 500 Ohm source that the datasheet allows, by 133 uV rms on the node
at tt with the bench's resistors silent. The charge that reset leaves on the
floating rbus node sits on Cf, on the sense gate, which ties rbus to the tail,
and on rbus's capacitance to the rails, and little of it sits against vref. The
deck now takes what reset stores as c - w_r r - w_t t, with r and t the moves
of rbus and the tail against ground as reset opens.

Two pairs of transients from reset into transfer give the weights: plus and
minus 5 uA into aout as before, and plus and minus 5 uA drawn from the tail,
which move the tail by 2.7 mV each way and rbus by 0.015 mV. Vref holds still
as reset opens in both, so rbus and the tail are read against it there. In each
pair aout's change at the end less c's change as reset opens is
-(w_r dr + w_t dt), and the post script solves the two pairs for the two
weights. The reset phase's .noise runs give rbus, aout and the tail and the
three differences between them, from which the post script forms their
covariance and the rms of aout - (1 + w_r) rbus - w_t t. Controlled sources
that formed c - t before .noise sent the reset operating point to ngspice's
transient fallback, so the differences are taken across nodes. Each .noise now
runs once with the bench's resistors noisy, and ngspice's per-device totals
give their share, which matched the silent runs of commit 47515ed to six
digits. At tt the bench took 104 CPU s on commit 2985698 and 84 s on
commit 47515ed, run one after the other.

The currents of the transients now rise over the first ns from an operating
point without them, because the -5 uA run found no operating point at sf_cold,
where commit 47515ed gives no figure. The circuit is still settling from that
rise when reset opens (the tail by a few uV over the last 5 ns), which moves
``reset_weight`` by 0.0007 to 0.0012. The tolerances that the deck set for
these transients never applied, because ngspice drops an option set in .control
at the reset before each run. Set after the reset, reltol 1e-5, vntol 1e-8,
abstol 1e-13 and chgtol 1e-17 moved each weight by less than 1e-4 at tt with
the currents on from the start. With the currents rising, one run then stopped
at the reset edge on a time step too small, so the deck no longer sets them.

Three checks were run by hand on copies of the tt run of commit 2985698
(schematic blocks and the extracted row):

#. A linear 100 fF capacitor from rbus to the tail raised w_r by 0.1532 and
   lowered w_t by 0.1531, and one from rbus to ground raised w_r by 0.1538 and
   moved w_t by 0.0002, against 0.1533 and 0 from charge (Cf is 652.3 fF in the
   kit's model).
#. A behavioral source that formed aout - 1.634219 rbus + 0.301744 t, with the
   weights of a trial run whose currents were on from the start, gave a reset
   share of 153.82 uV in one .noise run, against 153.81 uV from the six runs
   and the covariance.
#. A third pair of transients, plus and minus 10 uA into vref (5 mV through the
   500 Ohm), weighs vref's move at 0.358. Four more .noise runs give the
   covariance of rbus, aout, the tail and vref together, and with the three
   terms the reset share was 153.7 uV against the deck's 153.9. The same runs
   at every corner put w_v 0.021 to 0.028 above w_r + w_t, and the deck's share
   within 0.24 uV of the three terms.

The tt run weighed five ways, with the four vref runs of the third check for
the forms against vref (uV of written level):

==========================================  ============  ==========
Reset sample                                Reset share   Read noise
==========================================  ============  ==========
c - 0.485 a, a against vref (one term)      165.0         357.3
c - 0.634 a + 0.300 t, both against vref    166.2         357.9
the same with t against ground (the trial)  190.4         369.7
c - 0.634 r + 0.300 t, against ground       153.9         352.3
three terms, with vref's move               153.7         352.2
==========================================  ============  ==========

Such runs on commit 108e5c8, before commit d1d78bc, give 181.9 uV in the
trial's form with its weights of 0.633 and -0.300, so the trial's 182.0 came
from that form. The tail term alone moves the share by 2.7 uV or less at any
corner, against either reference. In reset the tail's noise follows rbus by
0.59, near the half that the error pair leaves and that the one weight carries,
and has 153 uV rms besides on the node at tt. At w_t that part adds 57 uV of
written level in quadrature, but it runs against c - 0.485 r (correlation
-0.18), so the share rose by only 0.2 uV. The reference moves the share by 9 to
14 uV.

``signoff sim`` of the noise bench at each corner (schematic blocks and the
extracted row), with one weight on commit 47515ed and with two against ground
on commit 2985698:

=========  ========  ========  ======  ======  =========  =========  ========  ========
Corner     Weight    Weight    w_r     w_t     Reset,     Reset,     Noise,    Noise,
           47515ed   2985698                   one term   two terms  one term  two terms
=========  ========  ========  ======  ======  =========  =========  ========  ========
tt         0.4840    0.4850    0.634   -0.300  164.8 uV   153.9 uV   357.2 uV  352.3 uV
ss_cold    0.4452    0.4459    0.583   -0.275  145.8 uV   133.3 uV   312.7 uV  307.0 uV
ff_hot     0.5332    0.5344    0.701   -0.334  175.6 uV   166.1 uV   399.2 uV  395.1 uV
sf_cold    none      0.4883    0.647   -0.319  145.8 uV   138.5 uV   332.0 uV  328.8 uV
fs_hot     0.4817    0.4827    0.625   -0.287  176.2 uV   162.3 uV   379.3 uV  373.0 uV
=========  ========  ========  ======  ======  =========  =========  ========  ========

At sf_cold the one-term figures weigh the noise runs of commit 2985698 by its
one weight. The bench's resistors' share (``fixture_uv``) fell from 89.8 to
68.7 uV at tt, because Rvref's noise on vref that rbus and the tail do not
follow leaves rbus's charge alone, and the vref reference had counted it in a.
The read noise at tt is 352.3 uV, 2.3 uV above the stretch goal. No circuit was
changed.
