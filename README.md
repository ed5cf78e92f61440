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
 ibias --[bias]-- write driver, charge amp, follower
```

## Results

All figures below come from one `make test` run on a clean clone of commit
8e5bf66 (`signoff run signoff/weirpipe.toml`, 8 cores), and every one is on the
schematic. The drawn row, the model and the logic are not built yet, so the
verdict is SIGNOFF OPEN.

| Row | Limit | Worst over corners | Where |
|---|---|---|---|
| Pattern test, worst error after two-point calibration | 10 mV at tt | 0.93 mV | tt |
| Pattern test at every corner | 10 mV | 1.23 mV | sf_cold |
| INL from a best-fit line | 0.3% at tt | 0.062% | tt |
| INL at every corner | 0.5% | 0.082% | sf_cold |
| Hold droop after 4 us | 3 mV at ff_hot | 0.011 mV | ff_hot |
| Pedestal sigma, 8 fixed-seed mismatch samples | 3 mV | 0.53 mV | tt, sample 4 |
| Read shift from a 100 mV square on vddl | 1 mV | 0.036 mV | fs_hot |
| Read amplifier error at the end of the 80 ns transfer | 1 mV | 0.051 mV | fs_hot |
| Read amplifier phase margin, reset, gap and transfer | 60 deg or more | 69.3 deg | ff_hot, reset |
| Write driver phase margin, with and without a cell | 55 deg or more | 66.6 deg | ff_hot, with a cell |
| Power while writing at 40 MHz and reading at 10 MHz | 10 mW at tt | 4.38 mW | tt |
| nMOS switch gate ahead of the pMOS gate on opening | 1 ns or more | 1.11 ns | sf_cold |
| Read noise, stretch goal (.noise estimate) | 350 uV rms at tt | 392 uV rms, missed | tt |
| Model read gain against transistors | 1% | not built yet | |
| Sequencer bench, reset test, routed slack and violations | 0 failures, no negative slack | not built yet | |

The last two rows stand in `signoff/pending`. The read noise is a stretch goal
and gates nothing. Its estimate integrates the .noise of the write, reset and
transfer phases from 1 kHz to 10 GHz (230, 199 and 248 uV referred to the
written level at tt), and the write share runs above the 180 uV budgeted for
the driver and the sampled kT/C.

The timed run took 27 min 6 s of wall time and 141 CPU minutes on 8 cores:
1193 s for the benches and 430 s for the planted fault, which reruns the
pipeline bench at tt with two read pointers crossed and is caught. One
whole-channel transient, the 1.68 us pipeline deck at tt run alone in ngspice
on one thread, takes 7.7 CPU minutes. Most of it goes to the 35 level shifters,
because a trial run with ideal stand-ins for them took 28% of the time.

## Getting started

The project needs `signoff`, the sign-off command installed on the design
machine, together with ngspice 45 with OSDI, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 or newer, make and patch. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still
failing is on the pending list (`signoff/pending`), which `make test` prints
first.

```
make setup       # checks the tools and the kit
make pipeline    # the pattern test at tt: worst error and INL
make test        # unit tests, then signoff run on every configuration
```

`make sim BENCH=settling CORNER=ff_hot` runs one bench at one corner, and
`make sizing` regenerates the tables in `sizing/`.

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| vdda, vddl, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog supply, logic supply, common ground |
| vin | input | 1.6 to 2.6 V | shaper output |
| vtest | input | 1.6 to 2.6 V | tester DC level in test mode |
| vref | input | 1.6 V | read reference, from a 500 Ohm source |
| ibias | input | 10 uA | bias current, flowing into the pin |
| out | output | 1.3 to 2.6 V | read sample into a 2 pF load |
| wsel[15:0], rsel[15:0] | input | vddl | one-hot write and read pointers |
| pre, rst, tsel | input | vddl | read-bus precharge, charge-amp reset, test input select |
| wsw, wswb, rsw, rswb [15:0] | output | vdda | switch lines for the seven other channels |

In the SPICE netlist (`spice/weirpipe.spice`) the buses are bit-blasted, as in
`wsel0 ... wsel15`.

## Timing

A write slot is 25 ns: `wsel[k]` is high for 20 ns and every write switch is
open for the last 5 ns. A read cycle is 100 ns: `pre` is high from 0 to 10 ns,
`rst` from 0 to 15 ns, `rsel[k]` from 20 to 100 ns, and `out` is sampled at
99 ns. The amplifier idles in reset between reads.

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

**Write path.** A transmission-gate mux picks vin or vtest. The write driver is
a two-stage Miller amplifier in unity gain (nMOS input pair, 110 uA, pMOS
output stage with a 330 uA cascoded sink, 0.3 pF cap_cmim and a 1.6 kOhm rppd
nulling resistor), which senses the write bus through its own `fb` pin.

**Read path.** The read bus is held at vref by a folded-cascode charge
amplifier with a pMOS input pair, a gain-boosted output cascode and a 0.65 pF
cap_cmim feedback capacitor, reset by a 10/0.6 um nMOS. A read empties the cell
onto the feedback capacitor, so aout falls from about 1.6 V by the written
level times Cs/Cf (about 0.8). A pMOS follower in its own well, biased at
300 uA, drives `out`.

**Level shifters.** Each of the 35 pointer and control bits has its own
shifter. When a switch opens, the nMOS gate line falls first and the pMOS gate
line rises only after a poly-resistor delay, at least 1 ns later at every
corner. Opening the nMOS half first keeps the charge injection smooth over the
range.

**Bias.** The 10 uA reference flows into a diode (`ibias` is the nMOS
reference line), and the bias block derives the pMOS line and the wide-swing
cascode lines. Every current source is a unit device (nMOS 10/2 um or pMOS
20/2 um at 10 uA) or a multiple of it.

## Design runs recorded once

These ran outside CI, once, on the schematic.

| Run | Result |
|---|---|
| One-cell injection sweep, write switch opened with the nMOS gate 1.5 ns first or the pMOS gate 1.5 ns first (ideal gate edges of 0.5 ns, wbus from a stiff source, 1.6 to 2.6 V in 0.1 V steps) | held-error INL 0.073% (nMOS first) against 0.131% (pMOS first) at tt, and 0.070% against 0.149% at ss_cold; driven by the real shifter and line load, 0.065% at both |
| Write settle, cell at 2.6 V, vin falling to 1.6 V through 1 kOhm with a 1 ns edge | error on the cell 0.13 mV at 18 ns and 0.10 mV at 20 ns at ss_cold, 0.11 and 0.10 mV at sf_cold; falling slew 0.250 and 0.247 V/ns |
| Read transient, cell at 2.6 V, transfer stretched to 400 ns | aout within 0.043 mV of its final value 79 ns after the read switch closes at every corner; Cf cleared to 0.011 mV or less by the end of reset |
| Switch-edge gap with 4 to 6 mismatch seeds at ss_cold, sf_cold and ff_hot | gap moved by about 15 ps; lowest 1.107 ns (sf_cold) |
| Pipeline at tt, simulator settings | reltol 1e-4 with KLU: worst error 0.940 mV, INL 0.0623%, 18.2 CPU minutes. The benches' reltol 1e-3, trtol 10 and KLU: 0.934 mV, 0.0618%, every read within 20 uV, 7.7 CPU minutes. Trapezoidal integration was 25% faster again but moved reads by up to 0.62 mV, so it is not used |

## Project layout

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file |
| sizing/ | the scripts that make the gm/ID, delay and C-V tables, and the tables as CSV |
| benches/ | ngspice decks, one a bench, the channel fixture and the post script |
| measure/ | the fits that the sizing and post scripts share |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests, own test inputs in tests/cases/ and planted-fault patches in tests/faults/ |

The drawn row, the real-number model, the test-mode sequencer with its flow, the
stress bench and the datasheet are not built yet. `signoff/pending` lists them.
When the row is drawn, its extracted netlist must carry wire-to-ground and
wire-to-wire capacitance computed from the drawn geometry (at least wbus, rbus,
the storage nodes and the switch lines), and the flow must stop when that is
missing, because the kit's LVS extraction gives devices and junctions only.
