# Benches

Files ending in `.sp` are decks, one a bench, which `signoff/weirpipe.toml` names. Files ending in
`.spice` are included by decks and never run alone.

| Include | Holds |
|---|---|
| channel.spice | the channel in its fixture, supplies, references, the circuit start and the simulator options that every whole-channel deck shares |
| fixture.spice | source impedances, the 2 pF output load, the stdcell pointer buffers and the seven load channels on the switch lines |
| sequencer.spice | the pipeline deck's pointers and controls: the sequencer in d_cosim (Icarus) with its clock, requests and bridges |
| write_then_read.spice | pointer timing of the pedestal deck: 16 writes at 40 MHz, reads at 10 MHz trailing them, as the sequencer's capture makes them |
| model_driver.spice, model_amp.spice | the model bench's block runs of the write driver and of the read path |
| model_channel.spice | the model bench's whole-channel run: two levels written and read, after channel.spice |

The kickback deck runs three passes: quiet supplies, the 100 mV square on vddl, and a 10 mV square
on the Vdda source itself (`supply_square=0` leaves the third out). The stress deck drives one set of
shifters through the stdcell buffers and a second set, whose instance names end in `_ramp`, through
0.5 ns ramps. The noise deck runs each phase once with the bench's source resistors noisy and takes
their share from ngspice's per-device totals, then two pairs of transients from reset into transfer,
one that moves rbus (`reset_weight_1.txt`, `reset_weight_-1.txt`) and one that moves the input pair's
tail (`reset_tail_1.txt`, `reset_tail_-1.txt`), whose tables give the reset sample's weights. Its post
script forms the reset share, the resistors' share and the read noise.

The power-up deck holds the shifter row, its wire capacitors and eight channels' cells on every
pointer pair, with the sequencer's reset values on the inputs. It runs twice, once with vdda
brought up before vddl and once the other way, each supply ramped in 1 us, and echoes each cell
switch line's worst drive towards closed while vdda is above 1 V.

The Python files are the decks' post scripts: `post.py` (pipeline, pedestal, droop, kickback, noise,
read_memory, power_up) and
`stress.py`, with `coupling_caps.py` for the cell_row configuration's coupling bench. A whole-channel deck includes `channel.spice`, drives the logic supply (`Vddl`), vin
and the pointers it needs, and leaves the rest low. The model bench is a command,
`model/bench.py`, which writes its storage decks itself (`model/decks.py`) and includes the
model files above.
