weirpipe read memory: a baseline read after a baseline read and after a full-scale read

* reset release within the read cycle, and the start of the first read
.param rst_release=15n read_start=60n
.csparam read_start={read_start}

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* The storage nodes behind open switches need a DC path for the operating point.
.option rshunt=1e12

* bias and references as the fixture has them
Iref vdda ibias 10u
Xbias ibias vbnc vbp vbpc vbpf vdda 0 bias
Vref vref_source 0 1.6
Rvref vref_source vref 500

* read timing
* pre is high for the first 10 ns of each 100 ns read cycle and rst until rst_release. Both
* are high from the start. The read switch of the cell read is closed from 20 to 100 ns.
Vpre d_pre 0 pulse({vddl} 0 {read_start+10n} 0.2n 0.2n 89.8n 100n)
Vrst d_rst 0 pulse({vddl} 0 {read_start+rst_release} 0.2n 0.2n {99.8n-rst_release} 100n)

* reads: cell 1, cell 1, cell 0 at full scale, cell 1
* Both pointers are also high from 1 to 30 ns with precharge and reset, so both cells start at vref.
Vr0 d_rsel0 0 pwl(0 0 1n 0 1.2n {vddl} 30n {vddl} 30.2n 0
+ {read_start+220n} 0 {read_start+220.2n} {vddl} {read_start+300n} {vddl} {read_start+300.2n} 0)
Vr1 d_rsel1 0 pwl(0 0 1n 0 1.2n {vddl} 30n {vddl} 30.2n 0
+ {read_start+20n} 0 {read_start+20.2n} {vddl} {read_start+100n} {vddl} {read_start+100.2n} 0
+ {read_start+120n} 0 {read_start+120.2n} {vddl} {read_start+200n} {vddl} {read_start+200.2n} 0
+ {read_start+320n} 0 {read_start+320.2n} {vddl} {read_start+400n} {vddl} {read_start+400.2n} 0)

* logic buffers and shifters of the four lines the reads use
Xbpre pre d_pre vddl 0 sg13g2_buf_2
Xbrst rst d_rst vddl 0 sg13g2_buf_2
Xbr0 rsel0 d_rsel0 vddl 0 sg13g2_buf_2
Xbr1 rsel1 d_rsel1 vddl 0 sg13g2_buf_2
Xsense vddl logic_off vdda 0 vddl_sense
Xpre pre presw preswb vddl vdda 0 logic_off level_shifter
Xrst rst rstsw rstswb vddl vdda 0 logic_off level_shifter
Xr0 rsel0 rsw0 rswb0 vddl vdda 0 logic_off level_shifter
Xr1 rsel1 rsw1 rswb1 vddl vdda 0 logic_off level_shifter

* line loads as in the channel: the wire, and the same cells of seven more channels
Cwire_presw presw 0 20f
Cwire_preswb preswb 0 20f
Cwire_rstsw rstsw 0 20f
Cwire_rstswb rstswb 0 20f
Cwire_rsw0 rsw0 0 50f
Cwire_rswb0 rswb0 0 50f
Cwire_rsw1 rsw1 0 50f
Cwire_rswb1 rswb1 0 50f
Vother_wbus other_wbus 0 2.1
Vother_rbus other_rbus 0 1.6
Xload0 other_wbus other_rbus 0 vdda rsw0 rswb0 vdda 0 storage_cell m=7
Xload1 other_wbus other_rbus 0 vdda rsw1 rswb1 vdda 0 storage_cell m=7

* cell 0 written to 2.6 V from 32 to 52 ns, while reset still holds the read bus
Vwbus wbus_source 0 pwl(0 2.1 32n 2.1 33n 2.6 53n 2.6 54n 2.1)
Rwbus wbus_source wbus 200
Vwsw0 wsw0 0 pwl(0 0 32n 0 32.2n {vdd} 52n {vdd} 52.2n 0)
Vwswb0 wswb0 0 pwl(0 {vdd} 32n {vdd} 32.2n 0 52n 0 52.2n {vdd})

* The other cells' read switches close with the start too, so every cell starts at vref.
Vstart_rsw start_rsw 0 pwl(0 0 1n 0 1.2n {vdd} 30n {vdd} 30.2n 0)
Vstart_rswb start_rswb 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 30n 0 30.2n {vdd})

Xrow wbus rbus vref presw
+ wsw0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wswb0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ rsw0 rsw1 start_rsw start_rsw start_rsw start_rsw start_rsw start_rsw start_rsw start_rsw
+ start_rsw start_rsw start_rsw start_rsw start_rsw start_rsw
+ rswb0 rswb1 start_rswb start_rswb start_rswb start_rswb start_rswb start_rswb start_rswb start_rswb
+ start_rswb start_rswb start_rswb start_rswb start_rswb start_rswb
+ vdda 0 cell_row

* read path into the next stage
Xamp rbus rbus vref rstsw rstswb aout ibias vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* Gear at reltol 1e-4: the memory at tt lands 3.6 uV from a run at 1e-5, and 3 uV the other
* way at 1e-3, so 1e-4 resolves the 5 uV asked of it at out.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(aout) v(rbus)
tran 0.5n 462n

* each read 1 ns before the end of its transfer, on a 0.5 ns grid
* echo prints six digits, 10 uV at out, so each read is also printed in uV from the second read.
linearize v(out)
let reads = vector(4)
let read = 0
while read < 4
  let index = read_start/0.5n + 198 + 200*read
  let reads[read] = v(out)[index]
  let read = read + 1
end
echo "read, cell, level, output in V and in uV from the second read"
let read = 0
foreach cell 1 1 0 1
  let level = 1.6 + (1 - $cell)
  let value = reads[read]
  let from_second = 1e6*(reads[read] - reads[1])
  let number = read + 1
  echo "sample $&number $cell $&level $&value $&from_second"
  let read = read + 1
end
.endc
.end
