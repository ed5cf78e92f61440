weirpipe pipeline: 16 levels written in scrambled order at 40 MHz, read in address order at 10 MHz by the sequencer
.include $ROOT/benches/channel.spice
.include $ROOT/benches/sequencer.spice

Vddl vddl 0 {vddl}

* With every switch open and the sequencer's outputs all 0 until its first event, the operating
* point at ss with 3.6 V and -40 C found no solution. 1 TOhm from every node to ground gives
* the storage nodes a DC path, and it leaks under 3 pA, a few microvolts over the run.
.option rshunt=1e12

* vin holds mid-scale until the first write slot. The control section sets the levels.
Vin vin_source 0 pwl(0 2.1 1 2.1)

.control
set num_threads=1
save v(out)

* levels
* Cell k holds 1.6 V + 1.0 V * order[k] / 15. vin moves to it in the first 1 ns of
* write slot k and holds it to the end of the slot.
compose order values 7 15 2 11 0 9 13 4 14 6 1 10 3 12 5 8
let points = vector(2 + 4*16)
let points[0] = 0
let points[1] = 2.1
let cell = 0
while cell < 16
  let slot = write_start + 25n*cell
  let points[2 + 4*cell] = slot
  let points[3 + 4*cell] = points[1 + 4*cell]
  let points[4 + 4*cell] = slot + 1n
  let points[5 + 4*cell] = 1.6 + order[cell]/15
  let cell = cell + 1
end
alter @vin[pwl] = points

* ngspice drops trtol to 1 for a deck with XSPICE devices unless xtrtol says otherwise
set xtrtol=10

* The run stops at 1664 ns, where the last transfer ends, because the edges that follow
* it cost about 100 timepoints and change no read.
tran 1n 1664n

* cost
* rusage writes its line to a file, and the line is read back because the control language
* has no other way to its figures. The cost is printed without an equals sign so that it is
* logged and never judged.
rusage trantime > cost.txt
rusage tranpoints rejected traniter
fopen accounting cost.txt
fread accounting_line $accounting
fclose $accounting
strstr equals_at "$accounting_line" "= "
let number_at = $equals_at + 2
strslice transient_seconds "$accounting_line" $&number_at 24
let simulated_us = 1e6*time[length(time) - 1]
let cpu_per_us = $transient_seconds / simulated_us
echo "cost $transient_seconds CPU s of transient for $&simulated_us us, $&cpu_per_us CPU s per simulated us"

* reads, 1 ns before the end of each transfer
* linearize puts a point on every nanosecond, so a read is an index. meas would round
* each read to seven digits, which is 1 uV at out.
linearize v(out)
echo "level and read of each cell"
let cell = 0
while cell < 16
  let index = read_start/1n + 99 + 100*cell
  let level = 1.6 + order[cell]/15
  let read = v(out)[$&index]
  echo "sample $&cell $&level $&read"
  let cell = cell + 1
end
.endc
.end
