weirpipe settling: one full-scale read with the transfer stretched to 400 ns
.include $ROOT/spice/weirpipe.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/shifter_row.spice
.include $ROOT/benches/fixture.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vref vref_source 0 1.6
Vtest vtest_source 0 2.1
Vin vin_source 0 2.6

* cell 0 written at 50 ns, reset from 100 ns, read switch closed from 120 ns
Vw0 d_wsel0 0 pulse(0 {vddl} 50n 0.2n 0.2n 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} 120n 0.2n 0.2n 399.8n 1)
Vpre d_pre 0 pwl(0 {vddl} 110n {vddl} 110.2n 0)
Vrst d_rst 0 pwl(0 {vddl} 115n {vddl} 115.2n 0)
Vtsel d_tsel 0 0

Xbench vdda vddl 0 vin_source vtest_source vref_source out
+ d_wsel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d_rsel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d_pre d_rst d_tsel fixture

* every cell starts where a read leaves it
.ic v(xbench.xdut.xrow.xc0.sn)=1.6 v(xbench.xdut.xrow.xc1.sn)=1.6 v(xbench.xdut.xrow.xc2.sn)=1.6 v(xbench.xdut.xrow.xc3.sn)=1.6 v(xbench.xdut.xrow.xc4.sn)=1.6 v(xbench.xdut.xrow.xc5.sn)=1.6 v(xbench.xdut.xrow.xc6.sn)=1.6 v(xbench.xdut.xrow.xc7.sn)=1.6
.ic v(xbench.xdut.xrow.xc8.sn)=1.6 v(xbench.xdut.xrow.xc9.sn)=1.6 v(xbench.xdut.xrow.xc10.sn)=1.6 v(xbench.xdut.xrow.xc11.sn)=1.6 v(xbench.xdut.xrow.xc12.sn)=1.6 v(xbench.xdut.xrow.xc13.sn)=1.6 v(xbench.xdut.xrow.xc14.sn)=1.6 v(xbench.xdut.xrow.xc15.sn)=1.6

* KLU, reltol 1e-3 and trtol 10 run 2.4 times faster than reltol 1e-4. They moved
* the pipeline reads at tt by 20 uV at most.
.option method=gear reltol=1e-3 trtol=10 klu
.control
set num_threads=1
save v(xbench.xdut.aout)
tran 1n 525n
meas tran base find v(xbench.xdut.aout) at=119n
meas tran early find v(xbench.xdut.aout) at=199n
meas tran final find v(xbench.xdut.aout) at=515n
let error = 1000 * abs(early - final)
let step = 1000 * abs(base - final)
echo "error_mv = $&error"
echo "step_mv = $&step"
.endc
.end
