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
9340674 (`.ci/run`, 8 cores, empty HOME). `signoff run signoff/cell_row.toml`
and `signoff run signoff/weirpipe.toml` both end SIGNOFF PASS, every planted
fault is caught, and `signoff/pending` lists only parts that are not built yet:
the deconvolution readout, the test mode's records on transistors, the model's
INL row, and the read-memory and power-up rows. The storage row (cells,
switches and precharge) is the drawn `cell_row`, extracted by signoff, in every
bench that holds it. The other blocks are schematics with junction areas, and
the shifter row carries estimated wire loads for the switch lines that run on
to the seven other channels. The last column says what each figure was
simulated on, and [the datasheet](doc/datasheet.rst) has the least, typical
and greatest value of every row.

| Row | Limit | Best | Worst | Where | From |
|---|---|---|---|---|---|
| pattern_typical: worst pattern error after two-point calibration | 10 mV at tt |  | 1.014 mV | tt | extracted, sequencer in d_cosim |
| pattern: the same at every corner | 10 mV | 0.551 mV | 1.721 mV | ss_cold | extracted, sequencer in d_cosim |
| inl_typical: INL from a best-fit line | 0.3% at tt |  | 0.0564% | tt | extracted, sequencer in d_cosim |
| inl: INL at every corner | 0.5% | 0.0350% | 0.1255% | fs_hot | extracted, sequencer in d_cosim |
| droop: hold droop after 4 us | 3 mV at ff_hot |  | 0.0304 mV | ff_hot | extracted |
| pedestal_sigma: 8 fixed-seed samples | 3 mV | 0.264 mV | 0.439 mV | tt, sample 8 | extracted |
| kickback: read shift from a 100 mV square on vddl | 1 mV | 0.0063 mV | 0.0210 mV | tt | extracted |
| vdda_square: read shift from a 10 mV square on vdda | 1 mV | 0.414 mV | 0.733 mV | sf_cold | extracted |
| settling: read amplifier error at 80 ns | 1 mV | 0.022 mV | 0.052 mV | fs_hot | extracted |
| read_amp_phase_margin: reset, gap and transfer | 60 deg or more | 96.5 deg | 77.3 deg | ss_cold, reset | extracted |
| write_driver_phase_margin: with and without a cell | 55 deg or more | 93.2 deg | 78.7 deg | ff_hot, with a cell | extracted |
| power: writing at 40 MHz and reading at 10 MHz | 10 mW at tt |  | 5.04 mW | tt | extracted |
| model_gain: model read gain against the transistors | 1% | 0.0073% | 0.2271% | fs_hot | model against extracted |
| model_read_gain_window: the model's read gain | 1.02 V/V at ff_hot |  | 0.947 V/V | ff_hot | model |
| logic_bench: failed checks of the sequencer bench | 0 |  | 0 |  | RTL and model |
| logic_reset: outputs unknown after reset | 0 |  | 0 |  | RTL |
| flow_setup_slack and flow_hold_slack, slow and fast with 5% derate | 0 ns or more |  | 1.095 ns and 0.068 ns | hold at fast | routed sequencer |
| flow_route_violations | 0 |  | 0 |  | routed sequencer |
| read_loop and write_loop operating points | 20 mV | 0.082 mV | 1.27 mV | sf_cold, read_loop | extracted |
| switch_edge_gap: nMOS gate ahead of the pMOS gate | 1 ns or more | 1.328 ns | 1.108 ns | sf_cold | schematic |
| switch_edge_gap_mismatch: 8 samples at tt and sf_cold | 1 ns or more | 1.218 ns | 1.105 ns | sf_cold, sample 7 | schematic |
| write_driver_offset: 8 samples | 20 mV | 1.17 mV | 4.92 mV | tt, sample 2 | schematic |
| read_amp_offset: 8 samples | 20 mV | 0.15 mV | 5.82 mV | tt, sample 6 | schematic |
| stress: HV gate to source and gate to drain, both input edges | 3.7 V | 3.649 V | 3.686 V | ff_hot | schematic |
| stress: n+ forward bias against the substrate | 0.3 V | 0.110 V | 0.162 V | ff_hot | schematic |
| stress: p+ forward bias against its n-well | 0.3 V | 0.113 V | 0.176 V | sf_cold | schematic |
| stress: logic devices' gate voltages | 1.65 V | 1.11 V | 1.36 V | ff_hot | schematic |
| stress: logic devices' drain-source voltage | 2.0 V (nMOS), 2.2 V (pMOS) | 1.14 V | 1.36 V | ff_hot | schematic |
| stress: HV drain-source voltage | 5.3 V | 3.72 V | 3.96 V | ff_hot, pMOS | schematic |
| stress: junctions | 12 V | 3.66 V | 3.96 V | ff_hot | schematic |
| coupling (cell_row): 1 V wbus step during a read | 1 mV | 0.108 mV | 0.113 mV | ss_cold | extracted |
| write_during_read (cell_row): a second cell written across the step | 0.3 mV | 0.192 mV | 0.197 mV | ss_cold | extracted |
| read_noise, stretch (.noise estimate) | 350 uV rms at tt |  | 344.5 uV rms | tt | extracted |

Droop, kickback and the pedestal spread are differences of two reads of a few
microvolts. The decks read v(out) from the linearized waveform and form each
difference in microvolts before printing it with six significant digits, so
these rows resolve better than 0.001 uV at `out`. The read noise is a stretch
goal and gates nothing. Its estimate integrates the .noise of the write, reset
and transfer phases from 1 kHz to 10 GHz. The table's figure weighs the reset
sample by C_rbus/Cf from AC runs with vref driven, which leave out the sense
transistor's gate charge. The deck now takes the weight from a transient from
reset into transfer (0.484 against 0.370 at tt), and `signoff sim` of the noise
bench on commit 1ee61b6 reads 352.3 uV at tt, above the 350 uV goal. The
failure notes give every corner.

The read amplifier's load grew from 1.0 to 1.73 pF for the read noise. Block
runs of a review (Design review of the plan, Review of the soundness work,
case 33) found that at the 3.0 V corners its 15 ns reset then no longer clears
a full-scale read, so each read keeps a trace of the one before. Against the
run of commit 07d5839 the worst pattern error rose from 1.25 mV (sf_cold) to
1.72 mV (ss_cold), the worst INL from 0.095% (sf_cold) to 0.126% (fs_hot), and
model_gain at fs_hot from 0.08% to 0.23%. Every row still holds. The row of our
own that will hold the memory, read_memory, stands in `signoff/pending`.

With the full-latch level shifters, no HV gate sees more than 3.686 V with
vdda at 3.6 V, and no junction is forward-biased by more than 0.176 V. The
supply itself sits 9% above the kit's 3.3 V gate rating at DC, which the
specification's supply range sets (datasheet, Overstress and mismatch). The
fences in the drawn row (below) took the read shift from a write that lands
during a read from 1.2 to 0.19 mV of written level a write. Over the same
changes the pedestal spread fell from 0.67 to 0.97 mV (commit 07d5839) to 0.26
to 0.44 mV. In the earlier run cells 0 to 3, which the pedestal bench reads
while later cells are being written, sat 1.5 mV apart from the rest at aout.

The same run, timed with `/usr/bin/time` on a clean clone with an empty HOME
and `../shared` beside it, took 26 min 10 s of wall time and 157.5 CPU minutes
(9393 s user, 56 s system) on 8 cores, within the 170 CPU minutes allowed.
A second clean-clone run on commit 93e5f71, which changes only the README and
the datasheet, printed the same value in every row and took 25 min 35 s and
151.1 CPU minutes (9017 s user, 51 s system).
From the times of the run folders of a first run on commit 74d32e4 (the same
circuits and decks but the kickback shunt, 28 min 0 s and 166.8 CPU minutes),
the largest shares are the 8 pedestal samples (56 CPU minutes), the pipeline
at five corners (36) and its crossed-pointer fault (7), the kickback bench's
three passes at five corners (33), the settling bench (6.5), power (4) and
droop (3.3). The model bench and the flow are commands and not in that
count. Another clean-clone run of commit 2579ea5, whose circuits and decks are
those of 74d32e4, took 37 min 58 s and 216.4 CPU minutes (Design review of the
plan, Review of the soundness work, case 37), so the same work varies by about
a quarter from run to run, and 170 CPU minutes is not a wide
margin. No corner, sample or row was dropped to save time.

A whole-channel run spends most of its time loading its about 1,410 devices,
1,015 of them in the 35 level shifters. A 300 ns cut of the pedestal deck at tt
(commit 2579ea5, `signoff sim` deck run by hand with `rusage all`) spent 89% of
its time in device loads, and 24% of its timepoints were rejected, by the
truncation-error test and not by Newton, because itl4 of 40 changed nothing
there. Every looser test moved the reads. On copies of the pipeline deck of the
same commit at tt, each run beside the unchanged deck, chgtol 1e-13 saved 41%
of the CPU time and moved reads by up to 0.74 mV, chgtol 3e-14 saved 24% for
0.22 mV, and trtol 20 saved 32% for 0.27 mV, so none was kept. Pointer edges of
0.5 ns instead of 0.2 ns in the pedestal cut saved nothing, and nodesets for
every shifter's latch in a 5 ns cut did not spare the operating point its
dynamic gmin stepping, about 1,200 Newton iterations in every whole-channel
run.

The pipeline deck prints its own cost after the transient, from ngspice's
`rusage`: the timepoints, the rejected ones and the Newton iterations, then a
line `cost ... CPU s of transient for ... us, ... CPU s per simulated us`. The
line has no equals sign, so signoff keeps it in run.log and judges nothing by
it, and the pipeline's rows are the same four. The count leaves out the
operating point, about 1,540 iterations and 21 CPU s more (run folder
/work/runs/cost/diag400). On the extracted row at tt with the sequencer in
d_cosim, the deck of commit 2e3d408 took 391.7 CPU s for 1.68 us, 233.1 CPU s
per simulated us, over 7,673 timepoints (1,841 rejected) and 28,876 iterations
(`signoff sim`, run folder /work/runs/cost/ref_tt). Run again by hand it took
367.3 s for the same counts and reads, and 400 ns cuts with the same counts
took from 116 to 157 s, so on this shared machine CPU time moves by up to a
quarter between identical runs. We judge a change by its iterations and its
reads, and quote CPU time beside them. The deck of commit be18d6b, which stops
at 1664 ns, took 341.1 CPU s for 1.664 us, 205.0 CPU s per simulated us, over
7,567 timepoints (1,814 rejected) and 28,475 iterations, and printed the same
16 reads (`signoff sim` at tt, run folder /work/runs/cost/after_tt). Of its 13%
less CPU time, 1.4% is work saved and the rest is the machine.

Timepoints come in bursts of 30 to 60 after each pointer, precharge and reset
edge, while the pointer buffer, its shifter and the switch lines swing. Between
bursts the step sits at the 1 ns maximum (the accepted timepoints of a 400 ns
cut at tt, run folder /work/runs/cost/diag400). The clock's digital events add
no timepoints, and the request edges at 10 and 20 ns add about ten each. The
cost is therefore set by the sequencer's edges, about ten bursts in every 100
ns while the writes run, and by how the shifters switch. Every trial below ran
at tt on a copy of the pipeline deck, the 400 ns ones beside an unchanged 400
ns cut, and its reads were printed to ten digits. A change may move the 16
reads by 20 uV in total.

| Change | Timepoints | Iterations | CPU s | Read shift, sum | Kept |
|---|---|---|---|---|---|
| stop at 1664 ns, where the last transfer ends | 7,567 (7,673) | 28,475 (28,876) | 383.7 (367.3) | 0 | yes |
| 400 ns cut, abstol 1e-10 | 2,928 (2,922) | 11,400 (11,397) | 157.4 (156.7) | 75 uV over 3 reads | no |
| 400 ns cut, vntol 1e-5 | 2,926 | 11,290 | 145.7 | 221 uV over 3 reads | no |
| 400 ns cut, largest step 1.4 ns | 2,911 | 11,552 | 141.8 | 315 uV over 3 reads | no |
| 400 ns cut, maxord 3 | 2,922 | 11,397 | 147.2 | 0 | no, no effect |
| 400 ns cut, minbreak 0.25 ns | 2,922 | 11,397 | 116.0 | 0 | no, no effect |

The reference of each row is in parentheses. The runs are in
/work/runs/cost/full_ref, full_stop and cut_* beside it. Every setting that
changed the timepoints or the Newton iterations moved the reads by far more
than 20 uV, so at reltol 1e-3 a read depends on its step sequence at that
level. For the operating point alone (run folders op_*), noopiter took 1,441
iterations, gminfactor 100 took 1,342 and source stepping (gminsteps 0) 1,795,
against 1,542. That would save at most 3 CPU s a run, and no corner but tt was
tried, so none was kept.

Three more whole-channel decks stop in the same way where their last transfer
ends, and each printed the same reads and figures at tt on the extracted row.

| Deck | Stop | Iterations | Same figures | Run folders in /work/runs/cost |
|---|---|---|---|---|
| kickback, each of three passes | 450 ns (455) | 19,455 (20,427) | shift 0.0210 mV, vdda square 0.532 mV | kickback_ref_tt, kickback_trim_tt, kick_count_* |
| pedestal, nominal sample | 1675 ns (1680) | 28,303 (28,627) | all 16 sample lines, sigma 0.110 mV by post.py | ped_count_* |
| settling | 520 ns (525) | 3,097 (3,370) | error 0.0291 mV, and the plotted read to 519 ns | settling_ref_tt, settling_trim_tt, set_count_* |

The iterations come from copies of the `signoff sim` decks run by hand with
`rusage` (the *_count folders). The settling deck's plot for the datasheet uses
the read up to 515 ns. No file that the whole-channel benches share was
changed, and the power and droop decks already end at their last figure.

The crossed read pointers fault is caught by the power bench, which runs at tt
alone. Its square leaves 1.6 V and 2.6 V in neighbouring cells, and the deck
reads cells 1 to 3 back (row power_read_back, with the pattern test's 10 mV).
Cell 0 is left out because its read switch closes as its write switch opens,
and at tt its read sat 30 mV below cell 2's at out (run folder
/work/runs/cost/power_tt, which read cells 0 to 3). At tt the clean design
gives 0.119 mV and power stays at 5.037 mW (run folder
/work/runs/cost/power_tt2), and with the fault applied to a scratch copy cell 3
reads cell 4 and the row gives 999.98 mV (/work/runs/cost/power_fault_tt). A
power run took 203 s of wall time against 416 s for the pipeline run at tt.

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
`make layout` draws and extracts the row, `make plots` renders it to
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
of commit 9340674. With the shield left floating (the planted fault) the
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
07d5839 and 9340674 printed the same worst setup slack, hold slack and
violation count.
Both corners see the same OpenRCX parasitics, since the platform has one set
of extraction rules.

## Corner crossings

Each block's shortest bench runs at four crossings of the specification's
ranges that the locked corners leave out, with `make crossings`.
`crossings/weirpipe.toml` includes the sign-off configuration and adds the four
corners, and it sits outside `signoff/`, so CI does not run it. The table comes
from one `make -j3 crossings` on commit 2579ea5, on the extracted row with the
full-latch shifters, the operating-point shunt described below and the read's
1.7 pF load. The edges and write_loop figures are the same as those of commit
5cdc68a, before the shunt and the load.

| Crossing | Process | VDDA | VDDL | Temperature | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| ss_fast_passives | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_slow_passives | ff | 3.6 V | 1.32 V | 85 C | wcs |

| Bench (block) | Figure | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| edges (level shifter) | switch-edge gap | 1.154 ns | 1.222 ns | 1.027 ns | 1.396 ns | 1 ns or more |
| edges, 8 samples | switch-edge gap | 1.152 to 1.168 ns | 1.220 to 1.236 ns | 1.025 to 1.039 ns | 1.393 to 1.412 ns | 1 ns or more |
| edges | worst shifter delay | 1.877 ns | 1.787 ns | 1.790 ns | 1.761 ns | under 2 ns |
| write_loop (driver, mux, bias) | phase margin, with a cell / wbus alone | 87.6 / 93.9 deg | 80.9 / 83.7 deg | 82.2 / 83.8 deg | 86.7 / 93.5 deg | 55 deg or more |
| write_loop | operating-point offset | 0.248 mV | 0.689 mV | 0.191 mV | 0.741 mV | 20 mV or less |
| read_loop (amplifier, follower) | phase margin, reset / gap / transfer | 79.1 / 88.7 / 93.0 deg | 76.1 / 89.1 / 96.2 deg | 74.8 / 88.5 / 96.6 deg | 79.6 / 89.2 / 93.8 deg | 60 deg or more |
| read_loop | worst operating-point offset | 1.246 mV | 0.312 mV | 1.170 mV | 0.859 mV | 20 mV or less |
| settling (row, amplifier) | error at 80 ns | 0.0197 mV | 0.0520 mV | 0.0496 mV | 0.0275 mV | 1 mV or less |
| pipeline (channel) | worst error / INL | 1.643 mV / 0.093% | 0.755 mV / 0.050% | not run | not run | 10 mV / 0.5% |

Every row was met. The first run found two failures, both of the operating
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
comes closest with fast passives, at 1.025 ns under mismatch, because the bcs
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
cap_cmim feedback capacitor, reset by a 10/0.6 um nMOS, and a 1.7 pF load at
aout that sets the read's noise bandwidth. A read empties the cell onto the
feedback capacitor, so aout falls from about 1.6 V by the written level times
Cs/Cf (about 0.8). A pMOS follower in its own well, biased at 300 uA, drives
`out`.

**Level shifters.** Each of the 35 pointer and control bits has its own
shifter. When a switch opens, the nMOS gate line falls first and the pMOS gate
line rises only after a poly-resistor delay, at least 1 ns later at every
corner. Opening the nMOS half first keeps the charge injection smooth over the
range. The latch is a full one: each node is pulled down by a logic nMOS under
an sg13_hv cascode whose gate sits on vddl, hold nMOS keep the low node at vss,
and each cross-coupled pull-up has its switched device on the node side. The
first shifter let a released node float, and the opposite node's 3.6 V fall
drove it to -0.6 V, where its n+ drain injected into the substrate and a keeper
saw 4.2 V across its gate.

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
| tt | 0.83774 | 0.83781 | 0.0092 | 652.3 | 99 |
| ss_cold | 0.74975 | 0.75090 | 0.1527 | 717.5 | 93 |
| ff_hot | 0.94699 | 0.94678 | 0.0223 | 587.5 | 92 |
| sf_cold | 0.83370 | 0.83364 | 0.0073 | 652.2 | 96 |
| fs_hot | 0.84222 | 0.84414 | 0.2271 | 652.9 | 92 |

These come from the model bench in `make test` of commit 9340674 on a clean
clone, on the extracted row. The seconds are the wall time of each run, one
thread each with seven other simulations beside it, and the whole-channel
transient takes most of them. The transistors' read gain now lies above the
model's by 0.15% at ss_cold and 0.23% at fs_hot, against 0.08% at most in the
run of commit 07d5839. These are the two 3.0 V corners, where the heavier read
load leaves a trace of each read in the next, which the model does not carry.
The row read_memory, still pending, will measure that trace.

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
of commit 9340674 after its `make test`. The model's INL (0.011 to 0.044%) is
lower than the pipeline bench's on transistors, because the model leaves out
the write-bus coupling onto reads, the switch lines' kickback and the trace of
the previous read. Its droop comes from a hold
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
