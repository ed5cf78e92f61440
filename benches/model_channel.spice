* model bench, whole channel: two levels written at 40 MHz into cells 0 and 1 and read at 10 MHz
* Same conventions as write_then_read.spice, cut to two cells so the run ends at 280 ns.
.param write_start=50n read_start=75n edge_time=0.2n

Vddl vddl 0 {vddl}

* At ss_cold the operating point did not converge with every storage node behind open switches.
* 1 TOhm from every node to ground gives them a DC path and leaks about 1 uV over the run.
.option rshunt=1e12

* cells 0 and 1 hold 2.5 and 1.7 V, so the driver takes a rise and a fall
Vin vin_source 0 pwl(0 2.1 50n 2.1 51n 2.5 75n 2.5 76n 1.7 100n 1.7 101n 2.1)

Vw0 d_wsel0 0 pulse(0 {vddl} {write_start+0n} {edge_time} {edge_time} 19.8n 1)
Vw1 d_wsel1 0 pulse(0 {vddl} {write_start+25n} {edge_time} {edge_time} 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} {read_start+20n} {edge_time} {edge_time} 79.8n 1)
Vr1 d_rsel1 0 pulse(0 {vddl} {read_start+120n} {edge_time} {edge_time} 79.8n 1)
Vpre d_pre 0 pulse({vddl} 0 {read_start+10n} {edge_time} {edge_time} 89.8n 100n)
Vrst d_rst 0 pulse({vddl} 0 {read_start+15n} {edge_time} {edge_time} 84.8n 100n)

.control
set num_threads=1
save v(out)
tran 1n 280n

* reads at 99 ns of each cycle, indexed on the linearized waveform
linearize v(out)
let cell = 0
foreach level 2.5 1.7
  let index = 75 + 99 + 100*cell
  let read = v(out)[$&index]
  echo "channel_read $&cell $level $&read"
  let cell = cell + 1
end
.endc
