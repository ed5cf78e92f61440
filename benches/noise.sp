weirpipe read noise: .noise of the write, reset and transfer phases, referred to the written level

* which phase the switches are set for, and the currents of the weight transients
.param write=1 reset=0 transfer=0 error_current=0 tail_current=0

Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

* write path
* Rvin and Rvref are the bench's source impedances, not the IP's. They make noise in every
* run, and their share of each total is taken apart and printed apart.
Vin vin_source 0 2.1 ac 1
Rvin vin_source vin 1k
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
Rvref vref_source vref 500
Vrst rst 0 dc {reset*vdd} pwl(0 {vdd} 30n {vdd} 31n 0)
Vrstb rstb 0 dc {(1-reset)*vdd} pwl(0 0 32n 0 33n {vdd})
Xamp rbus rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* bench-only DC path for the read bus, kept out of the noise
Rdc aout rbus 100MEG noisy=0

* What reset leaves behind
* When reset opens, Cf holds c = aout - rbus, and rbus and the input pair's tail sit r and
* t away from where a clean reset leaves them. The transfer puts the charge then left on
* the floating rbus node onto Cf. That charge sits on Cf, on the sense gate, which ties
* rbus to the tail, and on rbus's capacitance to the rails, so aout ends c - w_r r - w_t t
* away from a clean reset. r and t are taken against ground: in reset vref moves too, by
* the amplifier's own noise through its 500 Ohm source, and little of rbus's charge sits
* against vref (Design failures, Reset sample weighed against a moving vref). The
* follower's noise in reset is never stored. .noise gives rbus, aout, the tail and the
* three differences between them, and the post script forms the combination with the
* weights of the transients below, in which vref holds still as reset opens.

* errors for the reset weights
* A current into aout makes the loop in reset hold rbus off vref by I/Gm, with the input
* pair unbalanced and its tail moved by about half of that, as the amplifier's noise
* leaves it. A current drawn from the tail, as the tail source's own noise draws it, moves
* the tail with the pair balanced. Each rises over the first ns, so that every transient
* starts from one operating point (sf_cold found none with -5 uA into aout), stays on as
* reset opens and ramps off before the transfer. In the .noise runs both are 0.
Ierror 0 aout dc 0 pwl(0 0 1n {error_current} 35n {error_current} 37n 0)
Itail xamp.tail 0 dc 0 pwl(0 0 1n {tail_current} 35n {tail_current} 37n 0)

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

* each phase once, with the bench's resistors noisy
* The 1 that ends each noise line makes ngspice integrate each device's part apart, and
* the two resistors' parts, independent of the rest, are their share. Each line
* 'noise_NAME' holds the total and the resistors' part in V rms: the write part at the
* storage node, then rbus, aout, the tail and their differences in reset, then the
* transfer part referred to the written level.
alterparam reset=0
alterparam transfer=0
alterparam write=1
reset
noise v(xcell.sn) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_write $&total $&fixture"
let part = 1e6 * sqrt(total^2 - fixture^2)
set write_part = $&part

alterparam write=0
alterparam reset=1
reset
noise v(rbus) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_rbus $&total $&fixture"
noise v(aout) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_aout $&total $&fixture"
noise v(xamp.tail) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_tail $&total $&fixture"
noise v(aout, rbus) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_aout-rbus $&total $&fixture"
noise v(rbus, xamp.tail) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_rbus-tail $&total $&fixture"
noise v(aout, xamp.tail) Vcell dec 20 1k 10G 1
let total = onoise_total
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2)
echo "noise_aout-tail $&total $&fixture"

alterparam reset=0
alterparam transfer=1
reset
noise v(out) Vcell dec 20 1k 10G 1
let total = onoise_total / $read_gain
let fixture = sqrt(onoise_total_rvin^2 + onoise_total_rvref^2) / $read_gain
echo "noise_transfer $&total $&fixture"
let part = 1e6 * sqrt(total^2 - fixture^2)
echo "write_uv = $write_part"
echo "transfer_uv = $&part"

* reset weights
* Two pairs of transients with opposite errors, from reset with the cell written at 2.1 V:
* a current into aout, then a current drawn from the tail. The post script reads rbus and
* the tail against vref, which holds still there, and c where reset starts to open, and
* aout where the read switch starts to open. An option set here would not outlive the
* reset before each run, so the runs take the default tolerances under a 20 ps step.
* Trial copies at tt with reltol 1e-5, vntol 1e-8, abstol 1e-13 and chgtol 1e-17 set
* after the reset moved each weight by less than 1e-4 while the currents were on from
* the start (Design failures, Reset sample weighed against a moving vref).
set wr_singlescale
set wr_vecnames
alterparam write=1
alterparam reset=1
alterparam transfer=0
foreach sign 1 -1
  let current = $sign * 5e-6
  set amount = $&current
  alterparam error_current = $amount
  alterparam tail_current = 0
  reset
  tran 10p 123n 0 20p
  let error = v(rbus) - v(vref)
  let tail = v(xamp.tail) - v(vref)
  let cf = v(aout) - v(rbus)
  set table = reset_weight_{$sign}.txt
  wrdata $table v(rst) v(rsw) v(aout) error tail cf
  alterparam error_current = 0
  alterparam tail_current = $amount
  reset
  tran 10p 123n 0 20p
  let error = v(rbus) - v(vref)
  let tail = v(xamp.tail) - v(vref)
  let cf = v(aout) - v(rbus)
  set table = reset_tail_{$sign}.txt
  wrdata $table v(rst) v(rsw) v(aout) error tail cf
end
.endc
.end
