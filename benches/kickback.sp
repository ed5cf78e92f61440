weirpipe kickback: reads of three levels with and without a square on the logic supply, and on the analog supply, during write and hold
.include $ROOT/benches/channel.spice

.param kick=0

* At ss_cold the quiet pass's operating point failed gmin and source stepping and started from
* ngspice's transient fallback, while the other passes converged. 1 TOhm from every node to
* ground gives the storage nodes behind open switches a DC path, and every pass leaks alike.
.option rshunt=1e12

* The analog supply pass can be left out with supply_square=0. Its square goes on the Vdda
* source itself because a source in series with Vdda stalls the operating point's gmin stepping.
.param supply_square=1
.csparam supply_pass={supply_square}
.csparam supply_low={vdd}
.csparam supply_high={vdd+0.01}

* 100 mV peak to peak at 40 MHz through write and hold, falling as each write switch opens, silent during the reads
Vddl vddl_quiet 0 {vddl}
Vsquare vddl vddl_quiet pulse(0 {0.1*kick} 7.5n 0.5n 0.5n 12n 25n 6)

Vin vin_source 0 pwl(
+ 0n 2.1  50n 2.1  51n 1.6  75n 1.6  76n 2.1  100n 2.1  101n 2.6  125n 2.6  126n 2.1)

Vw0 d_wsel0 0 pulse(0 {vddl} 50n 0.2n 0.2n 19.8n 1)
Vw1 d_wsel1 0 pulse(0 {vddl} 75n 0.2n 0.2n 19.8n 1)
Vw2 d_wsel2 0 pulse(0 {vddl} 100n 0.2n 0.2n 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} 170n 0.2n 0.2n 79.8n 1)
Vr1 d_rsel1 0 pulse(0 {vddl} 270n 0.2n 0.2n 79.8n 1)
Vr2 d_rsel2 0 pulse(0 {vddl} 370n 0.2n 0.2n 79.8n 1)
Vpre d_pre 0 pwl(
+ 0n {vddl}  160n {vddl}  160.2n 0  250n 0  250.2n {vddl}  260n {vddl}  260.2n 0  350n 0
+ 350.2n {vddl}  360n {vddl}  360.2n 0  450n 0  450.2n {vddl})
Vrst d_rst 0 pwl(
+ 0n {vddl}  165n {vddl}  165.2n 0  250n 0  250.2n {vddl}  265n {vddl}  265.2n 0  350n 0
+ 350.2n {vddl}  365n {vddl}  365.2n 0  450n 0  450.2n {vddl})

.control
set num_threads=1
save v(out)

* Each pass stops at 450 ns, where the last transfer ends, because the edges that follow
* it cost timepoints and change no read.
tran 1n 450n

* reads
* The shift is formed here, in uV, because six printed digits of a 2 V node resolve only
* 10 uV, and linearize puts a point on every nanosecond because meas would round each
* read to 1 uV.
linearize v(out)
set quiet_plot = $curplot
alterparam kick=1
reset
tran 1n 450n
linearize v(out)
echo "level, read with a quiet logic supply, and the read with the square minus it in uV"
let cell = 0
foreach level 1.6 2.1 2.6
  let index = 249 + 100*cell
  let quiet = {$quiet_plot}.v(out)[$&index]
  let noisy = v(out)[$&index]
  let shift_uv = 1e6*(noisy - quiet)
  echo "sample $level $&quiet $&shift_uv"
  let cell = cell + 1
end

* 10 mV peak to peak on vdda, with the timing of the logic supply's square
if supply_pass > 0
  echo "passes 3"
  alterparam kick=0
  reset
  alter @vdda[pulse] = [ $&supply_low $&supply_high 7.5n 0.5n 0.5n 12n 25n 6 ]
  tran 1n 450n
  linearize v(out)
  echo "level, read with quiet supplies, and the read with the analog supply square minus it in uV"
  let cell = 0
  foreach level 1.6 2.1 2.6
    let index = 249 + 100*cell
    let quiet = {$quiet_plot}.v(out)[$&index]
    let noisy = v(out)[$&index]
    let shift_uv = 1e6*(noisy - quiet)
    echo "supply $level $&quiet $&shift_uv"
    let cell = cell + 1
  end
else
  echo "passes 2"
end
.endc
.end
