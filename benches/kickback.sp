weirpipe kickback: reads of three levels with and without a square on the logic supply during write and hold
.include $ROOT/spice/weirpipe.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/shifter_row.spice
.include $ROOT/benches/fixture.spice

.param kick=0

* 100 mV peak to peak at 40 MHz through write and hold, falling as each write switch opens, silent during the reads
Vdda vdda 0 {vdd}
Vddl vddl_quiet 0 {vddl}
Vsquare vddl vddl_quiet pulse(0 {0.1*kick} 7.5n 0.5n 0.5n 12n 25n 6)
Vref vref_source 0 1.6
Vtest vtest_source 0 2.1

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
Vtsel d_tsel 0 0

Xbench vdda vddl 0 vin_source vtest_source vref_source out
+ d_wsel0 d_wsel1 d_wsel2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d_rsel0 d_rsel1 d_rsel2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d_pre d_rst d_tsel fixture

* every cell starts where a read leaves it
.ic v(xbench.xdut.xrow.xc0.sn)=1.6 v(xbench.xdut.xrow.xc1.sn)=1.6 v(xbench.xdut.xrow.xc2.sn)=1.6 v(xbench.xdut.xrow.xc3.sn)=1.6 v(xbench.xdut.xrow.xc4.sn)=1.6 v(xbench.xdut.xrow.xc5.sn)=1.6 v(xbench.xdut.xrow.xc6.sn)=1.6 v(xbench.xdut.xrow.xc7.sn)=1.6
.ic v(xbench.xdut.xrow.xc8.sn)=1.6 v(xbench.xdut.xrow.xc9.sn)=1.6 v(xbench.xdut.xrow.xc10.sn)=1.6 v(xbench.xdut.xrow.xc11.sn)=1.6 v(xbench.xdut.xrow.xc12.sn)=1.6 v(xbench.xdut.xrow.xc13.sn)=1.6 v(xbench.xdut.xrow.xc14.sn)=1.6 v(xbench.xdut.xrow.xc15.sn)=1.6

* KLU, reltol 1e-3 and trtol 10 run 2.4 times faster than reltol 1e-4. They moved
* the pipeline reads at tt by 20 uV at most.
.option method=gear reltol=1e-3 trtol=10 klu
.control
set num_threads=1
save v(out)
tran 1n 455n
meas tran quiet0 find v(out) at=249n
set first0 = $&quiet0
meas tran quiet1 find v(out) at=349n
set first1 = $&quiet1
meas tran quiet2 find v(out) at=449n
set first2 = $&quiet2
alterparam kick=1
reset
tran 1n 455n
meas tran noisy0 find v(out) at=249n
meas tran noisy1 find v(out) at=349n
meas tran noisy2 find v(out) at=449n
echo "level, read with a quiet logic supply and with the square"
echo "sample 1.6 $first0 $&noisy0"
echo "sample 2.1 $first1 $&noisy1"
echo "sample 2.6 $first2 $&noisy2"
.endc
.end
