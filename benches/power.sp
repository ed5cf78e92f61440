weirpipe power: writing at 40 MHz and reading at 10 MHz together
.include $ROOT/benches/channel.spice

Vddl vddl 0 {vddl}

* a full-scale square, so every write slot swings the write bus by 1 V
Vin vin_source 0 pulse(1.6 2.6 50n 1n 1n 24n 50n)

* The write pointer circles every 400 ns and a read runs every 100 ns, so one
* 400 ns period after start-up averages exactly what 2 us would.
Vw0 d_wsel0 0 pulse(0 {vddl} 50n 0.2n 0.2n 19.8n 400n)
Vw1 d_wsel1 0 pulse(0 {vddl} 75n 0.2n 0.2n 19.8n 400n)
Vw2 d_wsel2 0 pulse(0 {vddl} 100n 0.2n 0.2n 19.8n 400n)
Vw3 d_wsel3 0 pulse(0 {vddl} 125n 0.2n 0.2n 19.8n 400n)
Vw4 d_wsel4 0 pulse(0 {vddl} 150n 0.2n 0.2n 19.8n 400n)
Vw5 d_wsel5 0 pulse(0 {vddl} 175n 0.2n 0.2n 19.8n 400n)
Vw6 d_wsel6 0 pulse(0 {vddl} 200n 0.2n 0.2n 19.8n 400n)
Vw7 d_wsel7 0 pulse(0 {vddl} 225n 0.2n 0.2n 19.8n 400n)
Vw8 d_wsel8 0 pulse(0 {vddl} 250n 0.2n 0.2n 19.8n 400n)
Vw9 d_wsel9 0 pulse(0 {vddl} 275n 0.2n 0.2n 19.8n 400n)
Vw10 d_wsel10 0 pulse(0 {vddl} 300n 0.2n 0.2n 19.8n 400n)
Vw11 d_wsel11 0 pulse(0 {vddl} 325n 0.2n 0.2n 19.8n 400n)
Vw12 d_wsel12 0 pulse(0 {vddl} 350n 0.2n 0.2n 19.8n 400n)
Vw13 d_wsel13 0 pulse(0 {vddl} 375n 0.2n 0.2n 19.8n 400n)
Vw14 d_wsel14 0 pulse(0 {vddl} 400n 0.2n 0.2n 19.8n 400n)
Vw15 d_wsel15 0 pulse(0 {vddl} 425n 0.2n 0.2n 19.8n 400n)
Vr0 d_rsel0 0 pulse(0 {vddl} 70n 0.2n 0.2n 79.8n 1600n)
Vr1 d_rsel1 0 pulse(0 {vddl} 170n 0.2n 0.2n 79.8n 1600n)
Vr2 d_rsel2 0 pulse(0 {vddl} 270n 0.2n 0.2n 79.8n 1600n)
Vr3 d_rsel3 0 pulse(0 {vddl} 370n 0.2n 0.2n 79.8n 1600n)
Vr4 d_rsel4 0 pulse(0 {vddl} 470n 0.2n 0.2n 79.8n 1600n)
Vr5 d_rsel5 0 pulse(0 {vddl} 570n 0.2n 0.2n 79.8n 1600n)
Vr6 d_rsel6 0 pulse(0 {vddl} 670n 0.2n 0.2n 79.8n 1600n)
Vr7 d_rsel7 0 pulse(0 {vddl} 770n 0.2n 0.2n 79.8n 1600n)
Vr8 d_rsel8 0 pulse(0 {vddl} 870n 0.2n 0.2n 79.8n 1600n)
Vr9 d_rsel9 0 pulse(0 {vddl} 970n 0.2n 0.2n 79.8n 1600n)
Vr10 d_rsel10 0 pulse(0 {vddl} 1070n 0.2n 0.2n 79.8n 1600n)
Vr11 d_rsel11 0 pulse(0 {vddl} 1170n 0.2n 0.2n 79.8n 1600n)
Vr12 d_rsel12 0 pulse(0 {vddl} 1270n 0.2n 0.2n 79.8n 1600n)
Vr13 d_rsel13 0 pulse(0 {vddl} 1370n 0.2n 0.2n 79.8n 1600n)
Vr14 d_rsel14 0 pulse(0 {vddl} 1470n 0.2n 0.2n 79.8n 1600n)
Vr15 d_rsel15 0 pulse(0 {vddl} 1570n 0.2n 0.2n 79.8n 1600n)
Vpre d_pre 0 pulse({vddl} 0 60n 0.2n 0.2n 89.8n 100n)
Vrst d_rst 0 pulse({vddl} 0 65n 0.2n 0.2n 84.8n 100n)

.control
set num_threads=1
save vdda vddl i(Vdda) i(Vddl) v(out)
tran 1n 500n
let analog_power = -v(vdda) * i(Vdda)
let logic_power = -v(vddl) * i(Vddl)
meas tran analog avg analog_power from=100n to=500n
meas tran logic avg logic_power from=100n to=500n
let analog_mw = 1000 * analog
let logic_mw = 1000 * logic
let total = analog_mw + logic_mw
echo "analog_mw = $&analog_mw"
echo "logic_mw = $&logic_mw"
echo "total_mw = $&total"

* reads of cells 1 to 3, 1 ns before the end of each transfer
* The square leaves 2.6 V in the even cells and 1.6 V in the odd ones, so a read that
* lands on a neighbour's cell is off by the full scale. Cell 0 is left out because its
* read pointer rises as its write pointer falls, so its read switch closes before the
* write switch has opened, and at tt its read sits 30 mV below cell 2's. linearize puts a
* point on every nanosecond, so a read is an index.
linearize v(out)
echo "cell, level and read"
let cell = 1
foreach level 1.6 2.6 1.6
  let index = 149 + 100*cell
  let read = v(out)[$&index]
  echo "sample $&cell $level $&read"
  let cell = cell + 1
end
.endc
.end
