weirpipe read noise: .noise of the write, reset and transfer phases, referred to the written level

* which phase the switches are set for
.param write=1 reset=0 transfer=0

Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vdda 0 bias

* write path
Vin vin_source 0 2.1
Rvin vin_source vin 1k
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
Vref vref_source 0 1.6
Rvref vref_source vref 500
Vrst rst 0 {reset*vdd}
Xamp rbus rbus vref rst aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbp vbpc vdda 0 source_follower
Cout out 0 2p

* bench-only DC path for the read bus, kept out of the noise
Rdc aout rbus 100MEG noisy=0

.control
set num_threads=1
noise v(xcell.sn) Vcell dec 20 1k 10G
let write_noise = onoise_total
set write_uv = $&write_noise

alterparam write=0
alterparam reset=1
reset
noise v(out) Vcell dec 20 1k 10G
let reset_noise = onoise_total
set reset_out = $&reset_noise

alterparam reset=0
alterparam transfer=1
reset
ac lin 1 100k 100k
let gain = abs(v(out))
set read_gain = $&gain
noise v(out) Vcell dec 20 1k 10G

let transfer_noise = onoise_total
let total = 1e6 * sqrt($write_uv^2 + ($reset_out^2 + transfer_noise^2) / $read_gain^2)
let write_part = 1e6 * $write_uv
let reset_part = 1e6 * $reset_out / $read_gain
let transfer_part = 1e6 * transfer_noise / $read_gain
echo "read_gain = $read_gain"
echo "write_uv = $&write_part"
echo "reset_uv = $&reset_part"
echo "transfer_uv = $&transfer_part"
echo "read_noise_uv = $&total"
.endc
.end
