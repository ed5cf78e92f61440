# weirpipe

weirpipe is one channel of an analogue sample pipeline for a silicon-strip
readout ASIC in IHP SG13G2. It writes a shaper output into 16 gate-capacitor
cells at 40 MHz and reads any cell back through a charge amplifier at 10 MHz.
Each cell stores on the gate of a thick-oxide nMOS, and an n+ junction on the
same node cancels most of the gate's capacitance rise, so the charge that a
read moves stays linear in the written level. The product is a stored voltage,
so droop, pedestal spread and digital kickback are the figures that matter.

```
 vin ---o                        wbus                                   rbus
        |--[input mux]--[write driver]--+---[cell 0]---+--- ... ---+----+--[charge amp]--aout--[follower]-- out
 vtest -o    tsel                       |    ...       |   [cell 15]  |   Cf, reset
                                        +--------------+-----------+  [precharge]-- vref
 wsel[15:0] rsel[15:0] pre rst tsel (1.2 V) --[35 level shifters]-- switch lines (VDDA) --> 7 more channels
 clk, reset_n, capture, test --[sequencer, sg13g2_stdcell]-- wsel, rsel, pre, rst, tsel, hdr, valid
 ibias --[bias]-- write driver, charge amp, follower
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the
timing with the test-mode header, the electrical table over the corners, the
overstress and the mismatch figures, and the main curves.

## Results

Every figure below comes from one `make test` run on a clean clone of commit
155118e (`.ci/run`, 8 cores, empty HOME). `signoff run signoff/cell_row.toml`
and `signoff run signoff/weirpipe.toml` both end SIGNOFF PASS, every planted
fault is caught, and `signoff/pending` lists the parts that are not built yet
(the deconvolution readout, the test mode's records on transistors and the
model's INL row) and the read-noise stretch goal, which is missed. The storage
row (cells, switches and precharge) is the drawn `cell_row`, extracted by
signoff, in every bench that holds it. The other blocks are schematics with
junction areas, and the shifter row carries estimated wire loads for the switch
lines that run on to the seven other channels. The last column says what each
figure was simulated on, and [the datasheet](doc/datasheet.rst) has the least,
typical and greatest value of every row.

| Row | Limit | Best | Worst | Where | From |
|---|---|---|---|---|---|
| pattern_typical: worst pattern error after two-point calibration | 10 mV at tt |  | 1.341 mV | tt | extracted, sequencer in d_cosim |
| pattern: the same at every corner | 10 mV | 0.678 mV | 1.607 mV | sf_cold | extracted, sequencer in d_cosim |
| inl_typical: INL from a best-fit line | 0.3% at tt |  | 0.0851% | tt | extracted, sequencer in d_cosim |
| inl: INL at every corner | 0.5% | 0.0389% | 0.0882% | sf_cold | extracted, sequencer in d_cosim |
| droop: hold droop after 4 us | 3 mV at ff_hot |  | 0.0131 mV | ff_hot | extracted |
| pedestal_sigma: 8 fixed-seed samples | 3 mV | 0.261 mV | 0.481 mV | tt, sample 3 | extracted |
| kickback: read shift from a 100 mV square on vddl | 1 mV | 0.0037 mV | 0.0204 mV | sf_cold | extracted |
| vdda_square: read shift from a 10 mV square on vdda | 1 mV | 0.405 mV | 0.749 mV | sf_cold | extracted |
| read_memory: a baseline read after a full-scale read, per volt of that read | 0.1 mV/V | 0.0050 mV/V | 0.0586 mV/V | tt | extracted |
| settling: read amplifier error at 80 ns | 1 mV | 0.008 mV | 0.027 mV | tt | extracted |
| read_amp_phase_margin: reset, gap and transfer | 60 deg or more | 97.3 deg | 70.5 deg | ff_hot, reset | extracted |
| write_driver_phase_margin: with and without a cell | 55 deg or more | 93.2 deg | 78.7 deg | ff_hot, with a cell | extracted |
| power: writing at 40 MHz and reading at 10 MHz | 10 mW at tt |  | 5.18 mW | tt | extracted |
| power_read_back: cells 1 to 3 of the power bench read back | 10 mV at tt |  | 0.036 mV | tt | extracted |
| model_gain: model read gain against the transistors | 1% | 0.0013% | 0.0402% | fs_hot | model against extracted |
| model_read_gain_window: the model's read gain | 1.02 V/V at ff_hot |  | 0.947 V/V | ff_hot | model |
| logic_bench: failed checks of the sequencer bench | 0 |  | 0 |  | RTL and model |
| logic_reset: outputs unknown after reset | 0 |  | 0 |  | RTL |
| flow_setup_slack and flow_hold_slack, slow and fast with 5% derate | 0 ns or more |  | 1.095 ns and 0.068 ns | hold at fast | routed sequencer |
| flow_route_violations | 0 |  | 0 |  | routed sequencer |
| read_loop and write_loop operating points | 20 mV | 0.082 mV | 1.27 mV | sf_cold, read_loop | extracted |
| switch_edge_gap: nMOS gate ahead of the pMOS gate | 1 ns or more | 1.328 ns | 1.108 ns | sf_cold | schematic |
| switch_edge_gap_mismatch: 8 samples at tt and sf_cold | 1 ns or more | 1.214 ns | 1.100 ns | sf_cold, sample 2 | schematic |
| power_up: worst drive of a cell switch line towards closed, either supply first, 1 us ramps | 0.3 V | 0.36 mV | 0.39 mV | tt | schematic |
| write_driver_offset: 8 samples | 20 mV | 0.16 mV | 6.67 mV | tt, sample 4 | schematic |
| read_amp_offset: 8 samples | 20 mV | 0.10 mV | 5.34 mV | tt, sample 4 | schematic |
| stress: HV gate to source and gate to drain, both input edges | 3.7 V | 3.649 V | 3.685 V | ff_hot | schematic |
| stress: n+ forward bias against the substrate | 0.3 V | 0.107 V | 0.156 V | ff_hot | schematic |
| stress: p+ forward bias against its n-well | 0.3 V | 0.110 V | 0.174 V | sf_cold | schematic |
| stress: logic devices' gate voltages | 1.65 V | 1.11 V | 1.36 V | ff_hot | schematic |
| stress: logic devices' drain-source voltage | 2.0 V (nMOS), 2.2 V (pMOS) | 1.14 V | 1.36 V | ff_hot | schematic |
| stress: HV drain-source voltage | 5.3 V | 3.72 V | 3.96 V | ff_hot, pMOS | schematic |
| stress: junctions | 12 V | 3.65 V | 3.96 V | ff_hot | schematic |
| coupling (cell_row): 1 V wbus step during a read | 1 mV | 0.108 mV | 0.113 mV | ss_cold | extracted |
| write_during_read (cell_row): a second cell written across the step | 0.3 mV | 0.192 mV | 0.197 mV | ss_cold | extracted |
| read_noise, stretch (.noise estimate), missed | 350 uV rms at tt |  | 352.3 uV rms | tt | extracted |

The planted faults are caught as follows: the test header sent LSB first by
logic_bench (14 failed checks), the shifter without its holds by the HV pMOS
gate-drain row (3.718 V at ff_hot), the shrunk feedback capacitor by
model_read_gain_window (1.263 V/V), crossed read pointers by power_read_back
(1000.1 mV), the shifter without its off device by power_up (3.312 to 3.617 V,
worst at sf_cold), and the floating shield of the drawn row by coupling (21.9
to 22.8 mV).

Droop, kickback, the pedestal spread and the read memory are differences of two
reads of a few microvolts. The decks form each difference in microvolts before
printing it with six significant digits, so these rows resolve better than
0.001 uV at `out`. The read-memory deck runs at reltol 1e-4, where its figure
lands within 3.6 uV at out of a run at 1e-5 (tt, commit 76ab1a7's deck).

### A read without memory

The read amplifier's load grew from 1.0 to 1.73 pF for the read noise, and at
the 3.0 V corners its 15 ns reset then no longer cleared a full-scale read. The
read_memory bench reads a cell at vref twice, a cell at 2.6 V, then the first
cell again, on the read path as the channel drives it. On the earlier circuit
the baseline read after the full-scale read moved by 2.02 mV of written level
per volt at fs_hot, 1.22 at ss_cold, 0.19 at ff_hot, 0.094 at tt and 0.018 at
sf_cold. Two things held it. The reset was slew-limited, and the follower's
current source recovered slowly from its own slew on the shared 10 uA bias
line. Now 0.73 pF of the load is switched in only after reset, with its plate
held at vref during reset, and the follower has a 40 uA bias line of its own
(0.13 mW). The row reads 0.0586 mV/V at worst (tt), and `make
read-memory-corners` on commit 282ca3c gave 0.052 mV/V at ff_hot and 0.041 at
sf_cold. [doc/failures.rst](doc/failures.rst) gives every option tried with
its memory, noise, settling, phase margins and power.

The pattern error and the INL at each corner, before (`signoff sim` of the
pipeline on commit 8748b33, whose circuits and deck are those of the earlier
clean-clone run of 9340674, and which printed that run's worst figures) and
after (this run):

| Corner | Pattern before | Pattern after | INL before | INL after |
|---|---|---|---|---|
| tt | 1.014 mV | 1.341 mV | 0.0564% | 0.0851% |
| ss_cold | 1.721 mV | 1.291 mV | 0.1065% | 0.0752% |
| ff_hot | 0.551 mV | 0.678 mV | 0.0350% | 0.0389% |
| sf_cold | 1.389 mV | 1.607 mV | 0.0802% | 0.0882% |
| fs_hot | 1.681 mV | 0.840 mV | 0.1255% | 0.0573% |

The slow 3.0 V corners gained what the memory had cost them, and the others
lost a little. At tt, ss_cold, ff_hot and fs_hot the largest INL point is now
cell 0 at 2.067 V, the first read after the circuit start, 0.02 to 0.05% above
its neighbours (the INL plot in the datasheet). It was the largest point at tt,
ss_cold and fs_hot before as well.

Copies of the pipeline at tt with one change each (`signoff sim` on commit
155118e) put the rise at tt on the follower's bias line. The switched load
alone gave 0.937 mV and 0.0575%, and the follower's line alone 1.224 mV and
0.0708%. Nearly all of it is in cell 0, at 0.085% against at most 0.054% for
any other cell. The line is what took read_memory at fs_hot from 0.144 to 0.018
mV/V, so it stays.

### Power-up

While vddl is missing, every shifter used to settle with its switch closed, so
all 35 line pairs closed at once when vdda came up first. A vddl sense on vdda
now drives one line, logic_off, that holds every shifter's latch off below a
vddl of 0.54 to 0.73 V over the corners, and draws 1.5 to 3.5 uA from vdda
with vddl up (DC sweeps of the sense alone at the five corners, run by hand on
commit 01a0623). The power_up bench runs both supply orders with 1 us ramps and
every pointer low. Before the sense it read 3.3 V at tt and 3.6 V at ff_hot and
sf_cold (`signoff sim` on commit beae7d0). The lines stay open for ramps of
1 us or longer; with 0.1 us ramps the pMOS switch lines lag vdda for a few
nanoseconds after it passes 1 V and the row fails. The datasheet's
supply-sequencing section gives the figures and their runs. The
sense moved the shifter's edge gap by under 1 ps and its worst delay from
1.906 to 1.917 ns (fs_hot, edges bench, `signoff sim` on commits 8748b33 and
01a0623).

### Read noise

The read noise is a stretch goal and gates nothing. Its estimate integrates
the .noise of the write, reset and transfer phases from 1 kHz to 10 GHz. What
reset leaves on the floating read bus is now weighed by linear transients from
reset into transfer, one that leaves an error on rbus and one that moves the
input pair's tail. At tt the weights are 0.634 per volt of rbus and -0.300 per
volt of the tail, taken against ground, where the AC ratio with vref driven
gave 0.370. With the reset seeing 1.0 pF, the estimate is 352.3 uV at tt (write
234.4, reset 153.9, transfer 213.3 uV), so the goal is missed and stands in
`signoff/pending`. Two other splits of the load brought the one-term estimate
to 350.2 and 347.7 uV, and both reopened the memory (0.59 and 1.53 mV/V at
fs_hot), so neither was kept (`signoff sim` of the noise and read_memory
benches on copies of commit 47515ed).

### CI time

The run above, timed with `/usr/bin/time` on a clean clone with an empty HOME
and `../shared` beside it, took 23 min 2 s of wall time and 146.0 CPU minutes
(8705 s user, 54 s system) on 8 cores, within the 170 CPU minutes allowed. The
run folders' times give the largest shares: the 8 pedestal samples (about 51
minutes), the pipeline at five corners (32), the kickback bench at five corners
(25), the power_up_without_hold fault (15, because the faulted shifters
oscillate while vddl comes up), the crossed-pointer fault on the power bench
(5), settling (4), power (3), droop (3), and the noise and read_memory benches
and the power_up row (under 2 each). The model bench and the flow are commands
and not in that count. The two decks added with this run, read_memory at tt,
ss_cold and fs_hot and power_up at tt, ff_hot and sf_cold, took 2.5 minutes
together by their run folders' times here, and 3.0 CPU minutes in separate
`signoff sim` runs under `/usr/bin/time` (read_memory 35 to 40 s a corner on
commit edc9928, power_up 22 to 25 s a corner on commit 01a0623), within the 4
minutes set for them. A second clean-clone run on commit f0e9260, which
changes only documents over 155118e, printed the same value for every figure
and took 16 min 16 s and 98.9 CPU minutes (5901 s user, 35 s system). Earlier
clean-clone runs took from 151.1 (commit 93e5f71) to 216.4 CPU minutes (commit
2579ea5) for the same work as theirs, so CPU time on this machine varies by a
third or more from run to run. Two clean-clone runs of commits d0921ab and
7388f7a, which change only documents, comments and a row's description over
513b97c, ended SIGNOFF PASS for both configurations with every figure equal to
the 155118e run's. They took 247.9 CPU minutes (14806 s user, 68 s system, 42
min 44 s) and 224.7 CPU minutes (13416 s user, 66 s system, 38 min 25 s), above
the 170 allowed. In them the pipeline deck at tt did the same 7,543 timepoints
and 28,448 Newton iterations as in the 155118e run at 444.1 and 322.3 CPU s a
simulated microsecond, against 225.4, so the machine ran slower per iteration;
no deck was changed. No corner, sample or row was dropped to save time.

The pipeline deck prints its own cost from ngspice's `rusage` after the
transient. In this run it took 375.1 CPU s for 1.664 us at tt, 225.4 CPU s a
simulated microsecond, over 7,543 timepoints (1,790 rejected) and 28,448
Newton iterations. The deck of commit 2e3d408, on the earlier circuits, took
233.1 CPU s a microsecond for 1.68 us and 28,876 iterations (`signoff sim` at
tt), and 205.0 after it stopped at the end of its last transfer (commit
be18d6b, 28,475 iterations, the same 16 reads). That cut is 1.4% of the work,
and the rest of the difference is the machine, so we judge a deck change by
its iterations and its reads. The timepoints come in bursts of 30 to 60 after
each pointer, precharge and reset edge, where the buffer, its shifter and the
switch line swing, and between bursts the step sits at its 1 ns maximum. Every
looser setting tried on copies of the pipeline deck at tt moved the 16 reads by
more than the 20 uV allowed in total: abstol 1e-10 by 75 uV over three reads,
vntol 1e-5 by 221 uV, a 1.4 ns largest step by 315 uV, and earlier chgtol 1e-13
(-41% CPU) by 0.74 mV, chgtol 3e-14 (-24%) by 0.22 mV and trtol 20 (-32%) by
0.27 mV. maxord 3 and minbreak 0.25 ns changed nothing. The kickback,
pedestal and settling decks also stop where their last transfer ends, each with
the same reads at tt. The crossed-pointer fault is now caught by the power
bench at tt, about half a pipeline run. A lighter shifter was not tried. The
35 shifters hold about 1,050 of the channel's devices, and the reason beside
each of their devices ties it to a stress, edge-gap or power-up figure.

## Getting started

The project needs `signoff`, the sign-off command installed on the design
machine, together with ngspice 45 with OSDI, Magic and Netgen, KLayout, the
IHP SG13G2 kit under `$PDK_ROOT` with its Python (`$PYTHON_EXE`, which has the
klayout module), Python 3.11 or newer, Icarus Verilog 13, make and patch. The
sequencer's flow also needs OpenROAD-flow-scripts with OpenROAD and Yosys under
`$FLOW_HOME` (`/opt/orfs/flow` when it is unset). `PYTHON_EXE` must be set,
and the Makefile stops with a message when it is not. `make setup` installs
gdstk into the kit's Python and matplotlib, which only the plotting targets use.
`.ci/run` installs make, patch, Python and Icarus Verilog from Debian's packages
where they are missing, and fails when ngspice, Magic, Netgen, KLayout or
signoff is. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is
on the pending list (`signoff/pending`), which `make test` prints first.

```
make setup       # checks the tools and the kit, installs gdstk and matplotlib
make pipeline    # the pattern test at tt, with the sequencer in the loop: worst error and INL
make test        # unit tests, the drawn row, then signoff run on every configuration
```

`make sim BENCH=settling CORNER=ff_hot` runs one bench at one corner,
`make read-memory-corners` runs the read_memory bench at ff_hot and sf_cold,
which CI leaves out, `make layout` draws and extracts the row, `make plots` renders it to
`doc/cell_row.png`, `make flow` takes the sequencer through OpenROAD, `make
logic` runs its bench, `make crossings` runs the corner crossings below, and
`make sizing` regenerates the tables in `sizing/`. After `make test`, `make
model-linearity model-pedestal-map` writes the model's long records and `make
datasheet RUN="..."` redraws the datasheet's table and curves from that run.

## The drawn row

`layout/cell_row.py` draws `cell_row` with the kit's PCells, placed and wired
in gdstk, and writes `build/gds/cell_row.gds`. The row is 380 x 36.15 um: a
dummy cell at each end, the 16 cells at a 20 um pitch, and the precharge nMOS
at the amplifier end. A cell holds, from the bottom, a vss tap rail, the
compensating junction, the storage gate, a second vss tap rail, the read
switches, then the bus bundle (rbus, a vss shield, wbus) and the write
switches. The dummies have every terminal on vss, so LVS drops them.

![cell_row](doc/cell_row.png)

| Metal | Carries |
|---|---|
| Metal1 | device wiring, the two vss tap rails, a vss strip under the shield, a vss fence over every switch gate between its storage-node and bus strips, the storage node's one crossing of the bus bundle |
| Metal2 | wbus, rbus, the vss shield between them, vss guards between each bus and its band's vdda rail, both vdda rails, the storage-node strap over the storage gate |
| Metal3 | switch lines and presw up to the top edge, where their pins are, and the strap joining the two vdda rails |

Each switch meets the storage node at one end of its gate and its bus at the
other, and the 0.16 um fence runs over the gate between the two strips, tied to
vss past the gate contacts. A write that lands during a read moves the written
cell's storage node with wbus, so without the fences each storage node's
0.33 fF to rbus moved a read by about 0.6 mV of written level a write, and
three writes fall in one transfer.

signoff checks the row in `signoff/cell_row.toml` with the kit's KLayout DRC
deck and with Magic and Netgen for LVS, and its pex is Magic's capacitance
extraction, wire to ground and coupling both. That netlist is what every bench
simulates, so the project computes no wire capacitance of its own. Magic gives
a device whose source and drain share a net only one measured diffusion, which
would leave the compensating junction 30% short, so `layout/junctions.py`
gives each such device its measured diffusion twice, and both configurations
simulate that netlist through signoff's `extracted` key.

| Net | Before the fences (87ee6ca) | With the fences and the wbus guard (17c461d) |
|---|---|---|
| wbus | 108.1 fF (51.8 fF to vss, 46.5 fF to vdda) | 122.9 fF (115.3 fF to vss, 3.4 fF to vdda) |
| rbus | 140.7 fF (125.8 fF to vss, 4.7 fF to vdda) | 150.0 fF (141.7 fF to vss, 3.9 fF to vdda) |
| each storage node | 17.80 fF (16.0 fF to vss, 0.73 fF to vdda) | 17.80 fF (16.76 fF to vss, 0.66 fF to vdda) |
| storage node to wbus | 0.341 fF | 0.061 fF |
| storage node to rbus | 0.329 fF | 0.045 fF |
| wbus to rbus | none that Magic reports | none that Magic reports |

These come from `make layout` on the two commits, and every one of the 16
cells extracts the same. What coupling is left comes almost entirely from the
storage node's Metal1 crossing under the two buses. The row's own rows are
judged on this extraction at tt, ss_cold and ff_hot. `coupling` holds the
charge that a 1 V wbus step puts onto rbus during a read, with no cell written,
to 1 mV of written level. `write_during_read` writes a second cell across the
same step, so its storage node's coupling to rbus counts too, and holds the
shift to 0.3 mV, because three writes fall in one transfer.

| Row | Limit | Before the fences | With the fences |
|---|---|---|---|
| coupling | 1 mV | 0.610 to 0.635 mV | 0.108 to 0.113 mV |
| write_during_read | 0.3 mV | 1.207 to 1.248 mV | 0.192 to 0.197 mV |

The figures before the fences come from `signoff sim` of the extended bench on
the drawing of commit 610a973, and those with them from the clean-clone CI run
of commit 155118e. With the shield left floating (the planted fault) the
coupling row read 21.9 to 22.8 mV in that run. We have not checked how much of each
storage node's 16.8 fF to vss Magic takes from under the storage gate, where the
gate's model already holds the capacitance. At most about 10 fF would be
counted twice, which would raise the read gain by under 2% in every cell alike.

## The sequencer's layout

`make flow` takes `rtl/sequencer.sv` through the stock OpenROAD flow scripts
(`$FLOW_HOME`, platform ihp-sg13g2, cells sg13g2_stdcell) with
`flow/flow.sh`. Our design configuration is `flow/config.mk` and our
constraints are `flow/sequencer.sdc`. Every run starts afresh in
`build/flow`, on two threads unless NUM_CORES says otherwise, and the tools
get a scratch HOME. The signoff bench `flow` runs the same script, and
`flow/reports.py` then reads the routed design's own reports. It prints the
worst setup and hold slack over both corners and the detailed-route violation
count, and it fails when a report, a corner or a number is missing.

![sequencer](doc/sequencer.png)

Each OpenROAD session loads the slow (1.08 V, 125 C) and the fast (1.32 V,
-40 C) Liberty corners, so every repair sees both. The final step extracts the
routed design with OpenRCX and writes the worst path of each path group at
each corner to `6_corner_slack.rpt`.

| Constraint | Value |
|---|---|
| clk | 5 ns (200 MHz), uncertainty 0.10 ns for setup and 0.05 ns for hold |
| derate | 0.95 early and 1.05 late, on every cell and net delay |
| capture, test, toggle, hold_count | 1.5 ns late and 0.1 ns early, driven by sg13g2_buf_4 |
| wsel, rsel, pre, rst, tsel | 1.5 ns late and 0 ns early, 200 fF each for a level shifter's input and its line |
| hdr, valid, busy | 1.5 ns late and 0 ns early, 20 fF each |
| reset_n | at most 5 ns to the reset synchroniser, no hold or removal check |
| every net | 0.5 ns transition at most, close to the edge of the sg13g2_buf_2 that drives the shifters in their benches |

Port delays count from the registers' mean clock arrival (signoff's
`at_mean_arrival`), because the logic on either side of the ports sits on the
same clock tree. The flow therefore skips its own repair after clock tree
synthesis, and `flow/post_cts.tcl` reads the SDC again once the tree exists and
repairs there. The tree uses clusters of 8 and 50 um between buffers, which
keeps every clock buffer within Liberty's fanout limit of 8.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| worst setup slack | 1.095 ns | 2.487 ns | 0 or more |
| worst hold slack | 0.133 ns | 0.068 ns | 0 or more |
| detailed-route violations | 0 | | 0 |

These come from `signoff sim signoff/weirpipe.toml flow --corner tt` on
commit a07eb00, and doc/sequencer.png is `make flow-plot` of that run. The
block is 190.5 x 190.5 um with 95 flip-flops, 27 clock buffers and 97 repair
buffers, and the core is 42% full. Under /usr/bin/time the bench took 3 min
26 s of wall time and 4.6 CPU minutes. The flow bench in `make test` of commits
07d5839, 9340674 and 155118e printed the same worst setup slack, hold slack
and violation count.
Both corners see the same OpenRCX parasitics, since the platform has one set
of extraction rules.

## Corner crossings

Each block's shortest bench runs at four crossings of the specification's
ranges that the locked corners leave out, with `make crossings`.
`crossings/weirpipe.toml` includes the sign-off configuration and adds the four
corners, and it sits outside `signoff/`, so CI does not run it. The table comes
from one `make -j3 crossings` on commit 155118e, on the extracted row with the
full-latch shifters and their vddl sense, the switched read load and the
follower's own bias line.

| Crossing | Process | VDDA | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| ss_fast_passives | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_slow_passives | ff | 3.6 V | 1.32 V | 85 C | wcs |

| Bench (block) | Figure | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| edges (level shifter) | switch-edge gap | 1.154 ns | 1.222 ns | 1.026 ns | 1.396 ns | 1 ns or more |
| edges, 8 samples | switch-edge gap | 1.147 to 1.163 ns | 1.214 to 1.233 ns | 1.020 to 1.035 ns | 1.386 to 1.408 ns | 1 ns or more |
| edges | worst shifter delay | 1.885 ns | 1.797 ns | 1.798 ns | 1.763 ns | under 2 ns |
| write_loop (driver, mux, bias) | phase margin, with a cell / wbus alone | 87.6 / 93.9 deg | 80.9 / 83.7 deg | 82.2 / 83.8 deg | 86.7 / 93.5 deg | 55 deg or more |
| write_loop | operating-point offset | 0.248 mV | 0.689 mV | 0.191 mV | 0.741 mV | 20 mV or less |
| read_loop (amplifier, follower) | phase margin, reset / gap / transfer | 72.8 / 89.8 / 93.5 deg | 69.3 / 90.9 / 96.9 deg | 68.1 / 90.7 / 97.5 deg | 73.5 / 90.4 / 94.2 deg | 60 deg or more |
| read_loop | worst operating-point offset | 1.246 mV | 0.312 mV | 1.170 mV | 0.859 mV | 20 mV or less |
| settling (row, amplifier) | error at 80 ns | 0.0111 mV | 0.0197 mV | 0.0141 mV | 0.0127 mV | 1 mV or less |
| pipeline (channel) | worst error / INL | 1.827 mV / 0.095% | 0.770 mV / 0.052% | not run | not run | 10 mV / 0.5% |

Every row was met. With 1.0 pF in reset, the read amplifier's reset margin is
lowest with fast passives at 68.1 degrees (it was 74.8 with the whole 1.7 pF
load, commit 2579ea5). The first run of the crossings, on earlier commits,
found two failures, both of the operating
point at ss with 3.6 V and -40 C. In read_loop's gap and transfer phases, and
in the pipeline deck, every storage node sat behind open switches with no DC
path but junction leakage, so gmin stepping, source stepping and then the
transient operating point failed (the read loop printed 993 mV of offset at
ss_cold_high and 1196 mV at ss_fast_passives). The same read_loop failure was
there on the extracted row of commit 00a0f85, so it was not new. Both decks now
set `rshunt` to 1 TOhm, which gives every node a DC path and leaks under 3 pA.
In the pipeline at tt the shunt moved single reads by up to 0.13 mV both ways
(`signoff sim` at tt: 1.53 mV and 0.092% on commit 5cdc68a, 1.43 mV and 0.088%
on commit 7045810), which is the
spread of the deck's time steps rather than a leak. The switch-edge gap still
comes closest with fast passives, at 1.020 ns under mismatch, because the bcs
rppd shortens the RC that delays the pMOS gate.

## Sequencer and test mode

`rtl/sequencer.sv` drives the pointers and controls from one 200 MHz clock. A
capture writes cells 0 to 15 from vin and reads them back one write slot behind,
with the header on hdr during the first eight writes. A test writes vtest into
every cell, holds for `hold_count` clocks, sends the header in eight read slots
and reads the cells under valid. The datasheet gives the ports, the sequences
and the header.

| Target | Bench | Prints |
|---|---|---|
| `make logic` | `tb/logic_tb.sv`: the sequencer drives the channel model (`model/weirpipe.sv`) in Icarus | failures, with the sequences, headers, reads and checks it counted and the fitted read gain |
| `make logic-reset` | `tb/reset_tb.sv`: the sequencer alone, reset from unknown inputs and in the middle of sequences | unknown_outputs, with the resets and the clocks checked |
| `make tester-cases` | `tb/tester_cases_tb.sv`: test-mode records for the extractor's tests | the records in `tests/cases/tester_*.rec` |

The benches that run the model take its committed parameters at tt
(`model/weirpipe_params.svh`), so they need no transistor run. After the
parameters change, `make tester-cases` remakes the records.

The logic bench runs captures, tests with holds of 0, 1, 200 (toggle on) and
4095 clocks, a second test request during a test write and during a capture
write, and reset during a capture read and a test read. On every clock it checks
that the pointers are one-hot or zero, that no cell is written and read at once,
and the slot timing. It decodes every header and fits the reads of every
sequence against the levels written, which change from cell to cell so that a
wrong address shows. The planted fault `test_header_lsb_first` sends the test
header in the wrong bit order and must raise the bench's failures above 0.

On the tester, `measure/tester.py` takes two test-mode records at different
holds and gives each cell's pedestal and droop. Its docstring defines the record.

### The sequencer in the transistor runs

The pipeline bench, which makes the pattern and INL rows at every corner, takes
its pointers and controls from the sequencer. `benches/sequencer.spice` loads
`tb/sequencer_cosim.sv` with the RTL into ngspice's d_cosim (Icarus), which
`make cosim` compiles into `build/rtl/`. Every bridge has its delay and levels
set in that file: the requests enter through adc_bridge at half of vddl with
0.1 ns, d_cosim adds 1.5 ns, and dac_bridge drives the stdcell pointer buffers
from 0 to vddl with 0.2 ns edges. The sequencer runs a capture, so the writes
start at 39 ns and each read trails its write by 25 ns, as the pointer sources
did before. Four traps of ngspice 45 shaped the wrapper:

- ivlng hangs on the first change of an output port wider than 32 bits, so the
  38 outputs leave on two Verilog ports. ngspice sees one output vector.
- A clock inside Icarus lets ivlng run ahead of a time step that ngspice then
  rejects, and the run ends with a time reversal error. The clock comes from a
  digital oscillator (d_osc) instead, because an analog pulse source through a
  bridge put four breakpoints into every 5 ns and gave 4.5 times as many time
  points in a one-off RC deck run by hand with ngspice 45 (not kept).
- Every d_cosim output is 0 at the operating point. pre and rst leave the
  wrapper inverted and an inverting bridge turns them back, so both lines are
  high at the operating point, as they are at idle. With them low the operating
  point failed and fell back to a transient one.
- An output that Icarus makes inside a time step, later than d_cosim's delay
  before the step's end, makes d_cosim truncate the step, and when ngspice cuts
  the retried step short again it ends before Icarus's time and the run stops
  on a time reversal. The delay is 1.5 ns, more than the 1 ns largest step, so
  no step is ever truncated. With 0.5 ns, the run at tt stopped at 772 ns once
  the read's load had grown to 2 pF.

ngspice also drops trtol to 1 in a deck with XSPICE devices, so the pipeline
deck sets `xtrtol` to keep the other decks' 10. The pipeline deck also sets
`rshunt` (see Corner crossings).

## How it works

**Storage cell.** The cell stores on the gate of a 10 x 10 um sg13_hv_nmos,
held in strong inversion over the whole 1.6 to 2.6 V range. Its capacitance
still rises with overdrive, which alone would bend the charge that a read moves
by 0.19% of full scale at tt. Two n+ diffusions of an off sg13_hv_nmos
(2 x 10 x 7 um) sit on the same node, and their junction capacitance falls as
the stored voltage rises. `sizing/cv_table.py` picks their size at tt and
prints the least-squares INL of the integrated charge at every corner:

| Corner | C at 1.6 V | C at 2.6 V | INL, gate alone | INL, gate and junction |
|---|---|---|---|---|
| tt | 528.0 fF | 528.4 fF | 0.190% | 0.013% |
| ss_cold | 520.8 fF | 519.7 fF | 0.168% | 0.029% |
| ff_hot | 536.9 fF | 538.5 fF | 0.202% | 0.032% |
| sf_cold | 525.3 fF | 524.5 fF | 0.164% | 0.025% |
| fs_hot | 531.6 fF | 532.8 fF | 0.206% | 0.027% |

These come from `make sizing` (ngspice on the kit's models, one cell, no
switches). The kit's dantenna diode was tried first and dropped, because its
model leaks 0.3 to 0.9 nA whatever its size (see `doc/failures.rst`). Write
and read switches are transmission gates near 3 kOhm (nMOS 2/0.6 um, pMOS
4/0.5 um).

**Write path.** A transmission-gate mux, four times the size of a write switch,
picks vin or vtest. The write driver is a two-stage amplifier in unity gain
(nMOS input pair at 20/0.6 um and 110 uA, pMOS output stage with a 330 uA
cascoded sink), which senses the write bus through its own `fb` pin. Its
0.46 pF Miller capacitor returns to the first stage's output through a
common-gate nMOS buffer, and a replica of the buffer on the mirror side
supplies its 110 uA. Tied straight to the first stage, the capacitor held the
output gate to wbus, so a 10 mV step on vdda reached the written level nearly
whole (the driver rejected the supply by 11.8 dB at 40 MHz, and by 30 dB with
the buffer).

**Read path.** The read bus is held at vref by a folded-cascode charge
amplifier with a pMOS input pair, a gain-boosted output cascode and a 0.65 pF
cap_cmim feedback capacitor, reset by a 10/0.6 um nMOS. Its 1.73 pF load at
aout sets the read's noise bandwidth, and only 1.0 pF of it is on aout in
reset, so that the 15 ns reset clears a full-scale read at 3.0 V. The other
0.73 pF is switched in as reset opens, with its plate held at vref in reset. A
read empties the cell onto the feedback capacitor, so aout falls from about
1.6 V by the written level times Cs/Cf (about 0.8). A pMOS follower in its own
well, biased at 300 uA from a 40 uA bias line of its own, drives `out`.

**Level shifters.** Each of the 35 pointer and control bits has its own
shifter. When a switch opens, the nMOS gate line falls first and the pMOS gate
line rises only after a poly-resistor delay, at least 1 ns later at every
corner. Opening the nMOS half first keeps the charge injection smooth over the
range. The latch is a full one: each node is pulled down by a logic nMOS under
an sg13_hv cascode whose gate sits on vddl, hold nMOS keep the low node at vss,
and each cross-coupled pull-up has its switched device on the node side. The
first shifter let a released node float, and the opposite node's 3.6 V fall
drove it to -0.6 V, where its n+ drain injected into the substrate and a keeper
saw 4.2 V across its gate. One vddl sense on vdda for the whole row drives
logic_off, which holds every latch off while vddl is missing, so no switch
closes when vdda comes up first.

**Bias.** The 10 uA reference flows into a diode (`ibias` is the nMOS
reference line), and the bias block derives the pMOS line and the wide-swing
cascode lines. Every current source is a unit device (nMOS 10/2 um or pMOS
20/2 um at 10 uA) or a multiple of it.

## Design runs recorded once

These ran outside CI, once, on the schematic before the row was drawn.

| Run | Result |
|---|---|
| One-cell injection sweep, write switch opened with the nMOS gate 1.5 ns first or the pMOS gate 1.5 ns first (ideal gate edges of 0.5 ns, wbus from a stiff source, 1.6 to 2.6 V in 0.1 V steps) | held-error INL 0.073% (nMOS first) against 0.131% (pMOS first) at tt, and 0.070% against 0.149% at ss_cold; driven by the real shifter and line load, 0.065% at both |
| Write settle, cell at 2.6 V, vin falling to 1.6 V through 1 kOhm with a 1 ns edge | error on the cell 0.13 mV at 18 ns and 0.10 mV at 20 ns at ss_cold, 0.11 and 0.10 mV at sf_cold; falling slew 0.250 and 0.247 V/ns |
| Read transient, cell at 2.6 V, transfer stretched to 400 ns | aout within 0.043 mV of its final value 79 ns after the read switch closes at every corner; Cf cleared to 0.011 mV or less by the end of reset |
| Switch-edge gap with 4 to 6 mismatch seeds at ss_cold, sf_cold and ff_hot | gap moved by about 15 ps; lowest 1.107 ns (sf_cold) |
| Pipeline at tt, simulator settings | reltol 1e-4 with KLU: worst error 0.940 mV, INL 0.0623%, 18.2 CPU minutes. The benches' reltol 1e-3, trtol 10 and KLU: 0.934 mV, 0.0618%, every read within 20 uV, 7.7 CPU minutes. Trapezoidal integration was 25% faster again but moved reads by up to 0.62 mV, so it is not used |

## Real-number model

`model/weirpipe.sv` is the channel as a real-number SystemVerilog model
(`weirpipe_model`, Icarus 13 with `-g2012`). A write copies vin or vtest,
through the write driver's offset and its residue at the end of the 20 ns
window, onto the cell, and adds the cell's pedestal as the write switch opens.
A held cell droops by its own leakage over its own capacitance. A read moves
the charge between the held level and the virtual ground onto Cf, through the
amplifier's finite gain, settles with one time constant, and the follower's
quadratic transfer drives `out`. Writing and reading one cell at once is
reported with `$error`. The ports are those of the SPICE channel, with the
pointers as vectors.

The parameters sit in an include, `weirpipe_params.svh`, which the model bench
writes at each corner. A copy made by the bench at tt is committed as
`model/weirpipe_params.svh`, so `iverilog -g2012 -I model model/weirpipe.sv`
compiles without a run. Another file is picked with
`-DWEIRPIPE_PARAMS='"path/weirpipe_params.svh"'`.

| Block run (ngspice, extracted cell_row) | Gives the model |
|---|---|
| storage: 13 levels from 1.5 to 2.7 V written from an ideal wbus and read into a source that holds rbus at 1.6 V, cell 0 at every level and all 16 cells at 1.6 and 2.6 V | C(V) between levels from the read charge, each cell's scale, read-switch charge and pedestal |
| hold: every cell held 2 us at 2.6 V and at 1.6 V | each cell's leakage at both levels |
| driver: bias, mux and driver into wbus with cell 0 connected, steps of +0.5, -1.0 and +1.0 V | offset at 1.6, 2.1 and 2.6 V, signed residue 20 ns after a step |
| amplifier: bias, charge amplifier and follower with the row's rbus as load, 0 to 560 fC put onto rbus | Cf, open-loop gain, reset and input offsets, time constant, follower transfer |

The C(V) comes from the read charge rather than a small-signal run, because
the write switch's channel, which a small-signal run from wbus counts, is not
on the node during a read. The same bench then runs the model under Icarus and
a 280 ns whole-channel transient on transistors (levels 2.5 and 1.7 V written
into cells 0 and 1 and read at 10 MHz) and compares the two read gains.

| Corner | Model read gain (V/V) | Transistors (V/V) | gain_error_pct | Cf (fF) | Seconds |
|---|---|---|---|---|---|
| tt | 0.83799 | 0.83774 | 0.0302 | 652.3 | 96 |
| ss_cold | 0.75036 | 0.75018 | 0.0244 | 717.1 | 105 |
| ff_hot | 0.94721 | 0.94704 | 0.0184 | 587.6 | 98 |
| sf_cold | 0.83386 | 0.83385 | 0.0013 | 652.2 | 110 |
| fs_hot | 0.84310 | 0.84276 | 0.0402 | 652.5 | 93 |

These come from the model bench in `make test` of commit 155118e on a clean
clone, on the extracted row. The seconds are the wall time of each run, one
thread each with seven other simulations beside it, and the whole-channel
transient takes most of them. In the run of commit 9340674 the transistors'
read gain lay above the model's by 0.15% at ss_cold and 0.23% at fs_hot,
because each read there kept a trace of the one before, which the model does
not carry. With the read memory fixed the two agree within 0.04% at every
corner.

### The read-gain window

A full-scale read must keep `out` at or above 1.3 V. With the follower's
transfer and the reset level from the model bench, `out` at a 1.6 V level is
2.322 V at ff_hot, the lowest of the five corners, so the gain may be at most
1.022 V/V there. The cascoded sinks under aout need 0.5 V, which allows 1.11
V/V at ss_cold. The row `model_read_gain_window` holds the model's read gain to
1.02 V/V at ff_hot, where the window is narrowest. Nothing in the output range
sets a lower edge.

The planted fault `shrunk_feedback_cap` draws Cf 18 x 18 um instead of 20.8 x
20.8 um. model_gain cannot catch it, because the model takes Cf from the
amplifier's own block run and follows the transistors. In one model bench run at ff_hot on a
copy of commit 4a71dc1 with the patch applied, Cf came out at 440 fF, the model
read 1.2629 V/V against the transistors' 1.2633 V/V (gain_error_pct 0.032),
and the window row failed at 1.263 against 1.02.

### Long records

`make model-linearity` writes 201 levels from 1.6 to 2.6 V into the cells in
turn and reads each back, at every corner whose parameters a model bench run
left in `build/model/`, and prints the INL from a best-fit line
(`build/model/linearity.csv`). `make model-pedestal-map` writes 2.6 V into
each cell and reads it after holds of 0.1 to 10 us
(`build/model/pedestal_map.csv`), and `make model-plot` renders one corner into
`doc/model_pedestal_map.png`. `make model-bench CORNER=ff_hot` makes the
parameters of one corner.

The datasheet (Long records from the model) gives the INL of every corner and
the pedestal and droop of every cell from these targets, run in the clean clone
of commit 155118e after its `make test`. The model's INL (0.015 to 0.040%) is
lower than the pipeline bench's on transistors, because the model leaves out
the write-bus coupling onto reads, the switch lines' kickback and what is left
of the previous read. Its droop comes from a hold
run with no switch line moving and is far below the droop bench's, so the
droop row stays with the transistors.

## Project layout

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file |
| layout/ | the gdstk drawing of cell_row, the junction fix of its extraction, the script that renders it |
| sizing/ | the scripts that make the gm/ID, delay and C-V tables, and the tables as CSV |
| benches/ | ngspice decks (`.sp`), their includes (`.spice`) and post scripts, listed in `benches/README.md` |
| measure/ | the fits that the sizing and post scripts share, and the tester's pedestal and droop extractor |
| rtl/ | the test-mode and capture sequencer |
| tb/ | the sequencer's Icarus benches and the generator of the tester's test records |
| signoff/ | the channel and cell_row configurations, the copy of the locked limits and the pending list |
| crossings/ | the configuration for the corner crossings, which CI does not run |
| model/ | the real-number model, its parameter extraction (the model bench) and its long records |
| flow/ | the sequencer's OpenROAD flow script, its configuration and SDC, and the reader of its reports |
| doc/ | design review, design failures, the pictures of the row and the sequencer, and the model's pedestal map |
| tests/ | unit tests, own test inputs in tests/cases/ and planted-fault patches in tests/faults/ |
