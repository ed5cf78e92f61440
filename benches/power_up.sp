weirpipe power-up: the cell switch lines while the supplies come up in either order
.include $ROOT/spice/shifter_row.spice

* Pass 1 brings vdda up with vddl at 0, then vddl. Pass 2 swaps the order.
.param vdda_start=0.1u
.param vddl_start=2.1u

* supplies, each ramped in 1 us
Vdda vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start+1u} {vdd})
Vddl vddl 0 pwl(0 0 {vddl_start} 0 {vddl_start+1u} {vddl})

* the sequencer's reset values: pointers and tsel low, pre and rst high
* A high input is the logic supply itself, so it comes up with vddl.
Xshift vddl vdda 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddl vddl 0
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ presw preswb rstsw rstswb tselsw tselswb shifter_row

* line loads: eight channels' cells on each pointer pair
* The buses sit at their resting levels in proportion to vdda, as the write driver and the read
* amplifier would. Held at 2.1 and 1.6 V with vdda at 0, they forward-bias every switch pMOS's
* junctions into the well, and the run takes five times as long.
Ewbus wbus 0 vdda 0 {2.1/vdd}
Erbus rbus 0 vdda 0 {1.6/vdd}
Xcells0 wbus rbus wsw0 wswb0 rsw0 rswb0 vdda 0 storage_cell m=8
Xcells1 wbus rbus wsw1 wswb1 rsw1 rswb1 vdda 0 storage_cell m=8
Xcells2 wbus rbus wsw2 wswb2 rsw2 rswb2 vdda 0 storage_cell m=8
Xcells3 wbus rbus wsw3 wswb3 rsw3 rswb3 vdda 0 storage_cell m=8
Xcells4 wbus rbus wsw4 wswb4 rsw4 rswb4 vdda 0 storage_cell m=8
Xcells5 wbus rbus wsw5 wswb5 rsw5 rswb5 vdda 0 storage_cell m=8
Xcells6 wbus rbus wsw6 wswb6 rsw6 rswb6 vdda 0 storage_cell m=8
Xcells7 wbus rbus wsw7 wswb7 rsw7 rswb7 vdda 0 storage_cell m=8
Xcells8 wbus rbus wsw8 wswb8 rsw8 rswb8 vdda 0 storage_cell m=8
Xcells9 wbus rbus wsw9 wswb9 rsw9 rswb9 vdda 0 storage_cell m=8
Xcells10 wbus rbus wsw10 wswb10 rsw10 rswb10 vdda 0 storage_cell m=8
Xcells11 wbus rbus wsw11 wswb11 rsw11 rswb11 vdda 0 storage_cell m=8
Xcells12 wbus rbus wsw12 wswb12 rsw12 rswb12 vdda 0 storage_cell m=8
Xcells13 wbus rbus wsw13 wswb13 rsw13 rswb13 vdda 0 storage_cell m=8
Xcells14 wbus rbus wsw14 wswb14 rsw14 rswb14 vdda 0 storage_cell m=8
Xcells15 wbus rbus wsw15 wswb15 rsw15 rswb15 vdda 0 storage_cell m=8

* Every node starts at 0 V with both supplies off, so the operating point is trivial. The step
* is capped at 20 ns, which resolves the 1 us ramps, and shrinks only where latches switch.
.option method=gear klu
.control
set num_threads=1
save v(vdda) v(vddl)
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15

echo "pass, time points with vdda above 1 V, vdda and vddl at the end"
echo "then each line: pass, index, worst closing drive in V while vdda is above 1 V"
foreach pass 1 2
  if $pass = 2
    alterparam vdda_start=2.1u
    alterparam vddl_start=0.1u
    reset
  end
  tran 1n 4u 0 20n

  * A line that closes its switch: sw above vss, or swb below vdda. Points with vdda at or
  * under 1 V are left out by their weight of 0.
  let live = v(vdda) gt 1
  let points = mean(live) * length(live)
  let vdda_end = v(vdda)[length(live) - 1]
  let vddl_end = v(vddl)[length(live) - 1]
  echo "pass $pass $&points $&vdda_end $&vddl_end"
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wsw_v = vecmax(v(wsw$index) * live)
    let wswb_v = vecmax((v(vdda) - v(wswb$index)) * live)
    let rsw_v = vecmax(v(rsw$index) * live)
    let rswb_v = vecmax((v(vdda) - v(rswb$index)) * live)
    echo "wsw $pass $index $&wsw_v"
    echo "wswb $pass $index $&wswb_v"
    echo "rsw $pass $index $&rsw_v"
    echo "rswb $pass $index $&rswb_v"
  end
end
.endc

.end
