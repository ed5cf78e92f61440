weirpipe read noise: .noise of the write, reset and transfer phases, referred to the written level

* which phase the switches are set for, and whether the bench's source resistors make noise
.param write=1 reset=0 transfer=0 fixture_noise=0 error_current=0

Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

* write path
* Rvin and Rvref are the bench's source impedances, not the IP's. They are silent in the
* figure and their share is printed apart.
Vin vin_source 0 2.1 ac 1
Rvin vin_source vin 1k noisy={fixture_noise}
Vtest vtest 0 2.1
Xmux vin vtest 0 vdda vmux vdda 0 input_mux
Xdriver vmux wbus wbus vbn vdda 0 write_driver

* The cell under test has a ground of its own. A signal there moves the charge
* that a read transfers exactly as a change of the written level does.
Vcell cell_ground 0 0 ac 1
Xcell wbus rbus wsw wswb rsw rswb vdda cell_ground storage_cell

* switch controls
* The .noise runs take each control's dc value from the phase parameters. The weight
* transient starts from those values with write=1 reset=1, then follows the pwl: write
* opens at 10 ns, reset at 30 ns, and the transfer runs from 40 to 120 ns.
Vwsw wsw 0 dc {write*vdd} pwl(0 {vdd} 10n {vdd} 11n 0)
Vwswb wswb 0 dc {(1-write)*vdd} pwl(0 0 12n 0 13n {vdd})
Vrsw rsw 0 dc {transfer*vdd} pwl(0 0 40n 0 41n {vdd} 120n {vdd} 121n 0)
Vrswb rswb 0 dc {(1-transfer)*vdd} pwl(0 {vdd} 40n {vdd} 41n 0 122n 0 123n {vdd})

* the row's own cells load both buses with every switch open
Xrow wbus rbus vref 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 cell_row

* read path
Vref vref_source 0 1.6 ac 0
Rvref vref_source vref 500 noisy={fixture_noise}
Vrst rst 0 dc {reset*vdd} pwl(0 {vdd} 30n {vdd} 31n 0)
Vrstb rstb 0 dc {(1-reset)*vdd} pwl(0 0 32n 0 33n {vdd})
Xamp rbus rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* bench-only DC path for the read bus, kept out of the noise
Rdc aout rbus 100MEG noisy=0

* What reset leaves behind
* When reset opens, rbus holds vref + a and Cf holds c. The transfer then puts the charge
* behind a onto Cf, so aout ends c - w a away from a clean reset. The follower's noise in
* reset is never stored. .noise gives c, a and c - a, and the post script forms c - w a
* from them with the weight w of the transient below. Both sources are noiseless and load
* nothing. One weight leaves out the tail's own noise as reset opens, which also reaches
* Cf through the sense gate (Design failures, Reset sample weighed without the sense
* gate's charge).
Ereset_cf reset_cf 0 aout rbus 1
Ereset_difference reset_difference reset_cf rbus vref -1

* error on rbus for the reset weight
* A current into aout makes the loop in reset hold rbus off vref by I/Gm, with the input
* pair unbalanced and its tail halfway, as the amplifier's noise leaves it. A source in
* series with the sense gate would balance the pair instead, so its gate capacitance
* would carry nothing. The current stays on as reset opens and ramps off before the
* transfer. In the .noise runs it is 0.
Ierror 0 aout dc {error_current} pwl(0 {error_current} 35n {error_current} 37n 0)

.control
set num_threads=1

* transfer gains at 1 MHz, where Cf's admittance is 400 times Rdc's
* From the cell's ground: Cs/Cf at aout and the read gain at out. From vref:
* 1 + (C_rbus + Cs)/Cf at aout, since rbus follows vref and charges everything on it.
alterparam write=0
alterparam transfer=1
reset
ac lin 1 1meg 1meg
let gain = abs(v(aout))
set cell_aout = $&gain
let gain = abs(v(out))
set read_gain = $&gain
alter @vcell[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
let ratio = abs(v(aout)) - 1 - $cell_aout
set bus_ratio = $&ratio
echo "read_gain = $read_gain"
echo "rbus_to_cf = $bus_ratio"
echo "cell_aout $cell_aout"

* each phase with the bench's resistors silent, then noisy
* Lines 'noise' hold the fixture setting, then in V rms the write part at the storage
* node, c, a and c - a at aout, and the transfer part referred to the written level.
foreach fixture 0 1
  alterparam fixture_noise = $fixture

  alterparam reset=0
  alterparam transfer=0
  alterparam write=1
  reset
  noise v(xcell.sn) Vcell dec 20 1k 10G
  let part = onoise_total
  set write_$fixture = $&part

  alterparam write=0
  alterparam reset=1
  reset
  noise v(aout, rbus) Vcell dec 20 1k 10G
  let part = onoise_total
  set cf_$fixture = $&part
  noise v(rbus, vref) Vcell dec 20 1k 10G
  let part = onoise_total
  set bus_$fixture = $&part
  noise v(reset_difference) Vcell dec 20 1k 10G
  let part = onoise_total
  set difference_$fixture = $&part

  alterparam reset=0
  alterparam transfer=1
  reset
  noise v(out) Vcell dec 20 1k 10G
  let part = onoise_total / $read_gain
  set transfer_$fixture = $&part
end
echo "noise 0 $write_0 $cf_0 $bus_0 $difference_0 $transfer_0"
echo "noise 1 $write_1 $cf_1 $bus_1 $difference_1 $transfer_1"

let write_part = 1e6 * $write_0
let transfer_part = 1e6 * $transfer_0
echo "write_uv = $&write_part"
echo "transfer_uv = $&transfer_part"

* reset weight
* Two transients with opposite errors, from reset with the cell written at 2.1 V. The
* post script reads rbus - vref where reset starts to open and aout where the read switch
* starts to open. The tolerances hold the weight to 0.1%.
option reltol=1e-5 vntol=1e-8 abstol=1e-13 chgtol=1e-17
set wr_singlescale
set wr_vecnames
alterparam write=1
alterparam reset=1
alterparam transfer=0
foreach sign 1 -1
  let current = $sign * 5e-6
  alterparam error_current = $&current
  reset
  tran 10p 123n 0 20p
  let error = v(rbus) - v(vref)
  set table = reset_weight_{$sign}.txt
  wrdata $table v(rst) v(rsw) v(aout) error
end
.endc
.end
