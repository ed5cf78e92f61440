weirpipe read noise: .noise of the write, reset and transfer phases, referred to the written level

* which phase the switches are set for, and whether the bench's source resistors make noise
.param write=1 reset=0 transfer=0 fixture_noise=0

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
Vwsw wsw 0 {write*vdd}
Vwswb wswb 0 {(1-write)*vdd}
Vrsw rsw 0 {transfer*vdd}
Vrswb rswb 0 {(1-transfer)*vdd}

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
Vrst rst 0 {reset*vdd}
Vrstb rstb 0 {(1-reset)*vdd}
Xamp rbus rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* bench-only DC path for the read bus, kept out of the noise
Rdc aout rbus 100MEG noisy=0

* What reset leaves behind
* When reset opens, rbus holds vref + a and Cf holds c. The transfer then puts C_rbus a
* onto Cf, so aout ends c - (C_rbus/Cf) a away from a clean reset. The follower's noise
* in reset is never stored. Ereset_cf gives c, Ereset_bus subtracts (C_rbus/Cf) a once
* the control section has measured the ratio. Both are noiseless and load nothing.
Ereset_cf reset_cf 0 aout rbus 1
Ereset_bus reset_stored reset_cf rbus vref 0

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

* each phase with the bench's resistors silent, then noisy
* A charge left at aout is referred to the written level through Cs/Cf.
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
  alter @ereset_bus[gain] = -$bus_ratio
  noise v(reset_stored) Vcell dec 20 1k 10G
  let part = onoise_total / $cell_aout
  set reset_$fixture = $&part

  alterparam reset=0
  alterparam transfer=1
  reset
  noise v(out) Vcell dec 20 1k 10G
  let part = onoise_total / $read_gain
  set transfer_$fixture = $&part
end

let write_part = 1e6 * $write_0
let reset_part = 1e6 * $reset_0
let transfer_part = 1e6 * $transfer_0
let total = sqrt(write_part^2 + reset_part^2 + transfer_part^2)
let with_fixture = 1e6 * sqrt($write_1^2 + $reset_1^2 + $transfer_1^2)
let fixture_part = sqrt(with_fixture^2 - total^2)
echo "write_uv = $&write_part"
echo "reset_uv = $&reset_part"
echo "transfer_uv = $&transfer_part"
echo "fixture_uv = $&fixture_part"
echo "read_noise_uv = $&total"
.endc
.end
