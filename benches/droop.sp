weirpipe droop: three levels read after a short hold, then written again and read after 4 us
.include $ROOT/benches/channel.spice

Vddl vddl 0 {vddl}

* cells 0, 1 and 2 hold 1.6, 2.1 and 2.6 V
Vin vin_source 0 pwl(
+ 0n 2.1  50n 2.1  51n 1.6  75n 1.6  76n 2.1  100n 2.1  101n 2.6  125n 2.6  126n 2.1  475n 2.1
+ 476n 1.6  500n 1.6  501n 2.1  525n 2.1  526n 2.6  550n 2.6  551n 2.1)

Vw0 d_wsel0 0 pwl(
+ 0n 0  50n 0  50.2n {vddl}  69.8n {vddl}  70n 0  475n 0  475.2n {vddl}  494.8n {vddl}
+ 495n 0)
Vw1 d_wsel1 0 pwl(
+ 0n 0  75n 0  75.2n {vddl}  94.8n {vddl}  95n 0  500n 0  500.2n {vddl}  519.8n {vddl}
+ 520n 0)
Vw2 d_wsel2 0 pwl(
+ 0n 0  100n 0  100.2n {vddl}  119.8n {vddl}  120n 0  525n 0  525.2n {vddl}  544.8n {vddl}
+ 545n 0)
Vr0 d_rsel0 0 pwl(
+ 0n 0  170n 0  170.2n {vddl}  249.8n {vddl}  250n 0  4595n 0  4595.2n {vddl}
+ 4674.8n {vddl}  4675n 0)
Vr1 d_rsel1 0 pwl(
+ 0n 0  270n 0  270.2n {vddl}  349.8n {vddl}  350n 0  4695n 0  4695.2n {vddl}
+ 4774.8n {vddl}  4775n 0)
Vr2 d_rsel2 0 pwl(
+ 0n 0  370n 0  370.2n {vddl}  449.8n {vddl}  450n 0  4795n 0  4795.2n {vddl}
+ 4874.8n {vddl}  4875n 0)
Vpre d_pre 0 pwl(
+ 0n {vddl}  160n {vddl}  160.2n 0  250n 0  250.2n {vddl}  260n {vddl}  260.2n 0  350n 0
+ 350.2n {vddl}  360n {vddl}  360.2n 0  450n 0  450.2n {vddl}  4585n {vddl}  4585.2n 0
+ 4675n 0  4675.2n {vddl}  4685n {vddl}  4685.2n 0  4775n 0  4775.2n {vddl}  4785n {vddl}
+ 4785.2n 0  4875n 0  4875.2n {vddl})
Vrst d_rst 0 pwl(
+ 0n {vddl}  165n {vddl}  165.2n 0  250n 0  250.2n {vddl}  265n {vddl}  265.2n 0  350n 0
+ 350.2n {vddl}  365n {vddl}  365.2n 0  450n 0  450.2n {vddl}  4590n {vddl}  4590.2n 0
+ 4675n 0  4675.2n {vddl}  4690n {vddl}  4690.2n 0  4775n 0  4775.2n {vddl}  4790n {vddl}
+ 4790.2n 0  4875n 0  4875.2n {vddl})

.control
set num_threads=1
save v(out)
tran 1n 4875n 0 10n

* reads
* The droop is formed here, in uV, because six printed digits of a 2 V node resolve only
* 10 uV, and linearize puts a point on every nanosecond because meas would round each
* read to 1 uV.
linearize v(out)
echo "level, read after a short hold, and the read after 4 us minus it in uV"
let cell = 0
foreach level 1.6 2.1 2.6
  let short_index = 249 + 100*cell
  let long_index = 4674 + 100*cell
  let short = v(out)[$&short_index]
  let long = v(out)[$&long_index]
  let shift_uv = 1e6*(long - short)
  echo "sample $level $&short $&shift_uv"
  let cell = cell + 1
end
.endc
.end
