weirpipe pedestal: one full-scale level in all 16 cells, read in address order
.include $ROOT/benches/channel.spice
.include $ROOT/benches/write_then_read.spice

Vddl vddl 0 {vddl}
.param level=2.6
.csparam level={level}
Vin vin_source 0 {level}

.control
set num_threads=1
save v(out)

* The run stops at 1675 ns, where the last transfer ends, because the edges that follow it
* cost timepoints and change no read.
tran 1n 1675n

* reads
* Each read is taken against its own baseline, 1 ns before the read switch closes, for
* the gain, and against cell 0's read for the spread. Both differences are formed here
* because six printed digits of a 2 V node resolve only 10 uV, and linearize puts a
* point on every nanosecond because meas would round each read to 1 uV.
linearize v(out)
echo "cell, level, step of the read in mV, read minus cell 0's read in uV"
let first = v(out)[read_start/1n + 99]
let cell = 0
while cell < 16
  let base_index = read_start/1n + 19 + 100*cell
  let read_index = read_start/1n + 99 + 100*cell
  let base = v(out)[$&base_index]
  let read = v(out)[$&read_index]
  let step_mv = 1000*(base - read)
  let offset_uv = 1e6*(read - first)
  echo "sample $&cell $&level $&step_mv $&offset_uv"
  let cell = cell + 1
end
.endc
.end
