weirpipe settling: one full-scale read with the transfer stretched to 400 ns
.include $ROOT/benches/channel.spice

Vddl vddl 0 {vddl}
Vin vin_source 0 2.6

* cell 0 written at 50 ns, reset from 100 ns, read switch closed from 120 ns
Vw0 d_wsel0 0 pulse(0 {vddl} 50n 0.2n 0.2n 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} 120n 0.2n 0.2n 399.8n 1)
Vpre d_pre 0 pwl(0 {vddl} 110n {vddl} 110.2n 0)
Vrst d_rst 0 pwl(0 {vddl} 115n {vddl} 115.2n 0)

.control
set num_threads=1
save v(xbench.xdut.aout)

* The run stops at 520 ns, where the read switch opens, because the edges that follow it
* cost timepoints and change no figure.
tran 1n 520n
meas tran base find v(xbench.xdut.aout) at=119n
meas tran early find v(xbench.xdut.aout) at=199n
meas tran final find v(xbench.xdut.aout) at=515n
let error = 1000 * abs(early - final)
let step = 1000 * abs(base - final)
echo "error_mv = $&error"
echo "step_mv = $&step"

* the read for the datasheet's plot, from the reset to the end of the stretched transfer
linearize v(xbench.xdut.aout)
wrdata read_transient.txt v(xbench.xdut.aout)
.endc
.end
