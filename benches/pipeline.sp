weirpipe pipeline: 16 levels written in scrambled order at 40 MHz, read in address order at 10 MHz
.include $ROOT/spice/weirpipe.spice
.include $ROOT/spice/cell_row.spice
.include $ROOT/spice/shifter_row.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/write_then_read.spice

.param write_start=50n read_start=75n edge_time=0.2n

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vref vref_source 0 1.6
Vtest vtest_source 0 2.1

* level of cell k is 1.6 V + 1.0 V * order(k) / 15
* order = 7 15 2 11 0 9 13 4 14 6 1 10 3 12 5 8
Vin vin_source 0 pwl(
+ 0 2.1  50n 2.1  51n 2.0667  75n 2.0667  76n 2.6  100n 2.6  101n 1.7333  125n 1.7333
+ 126n 2.3333  150n 2.3333  151n 1.6  175n 1.6  176n 2.2  200n 2.2  201n 2.4667
+ 225n 2.4667  226n 1.8667  250n 1.8667  251n 2.5333  275n 2.5333  276n 2.0  300n 2.0
+ 301n 1.6667  325n 1.6667  326n 2.2667  350n 2.2667  351n 1.8  375n 1.8  376n 2.4
+ 400n 2.4  401n 1.9333  425n 1.9333  426n 2.1333  450n 2.1333)


Xbench vdda vddl 0 vin_source vtest_source vref_source out
+ d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9 d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15
+ d_rsel0 d_rsel1 d_rsel2 d_rsel3 d_rsel4 d_rsel5 d_rsel6 d_rsel7 d_rsel8 d_rsel9 d_rsel10 d_rsel11 d_rsel12 d_rsel13 d_rsel14 d_rsel15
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
tran 1n 1680n
meas tran out0 find v(out) at=174n
meas tran out1 find v(out) at=274n
meas tran out2 find v(out) at=374n
meas tran out3 find v(out) at=474n
meas tran out4 find v(out) at=574n
meas tran out5 find v(out) at=674n
meas tran out6 find v(out) at=774n
meas tran out7 find v(out) at=874n
meas tran out8 find v(out) at=974n
meas tran out9 find v(out) at=1074n
meas tran out10 find v(out) at=1174n
meas tran out11 find v(out) at=1274n
meas tran out12 find v(out) at=1374n
meas tran out13 find v(out) at=1474n
meas tran out14 find v(out) at=1574n
meas tran out15 find v(out) at=1674n
echo "level and read of each cell"
echo "sample 0 2.0667 $&out0"
echo "sample 1 2.6 $&out1"
echo "sample 2 1.7333 $&out2"
echo "sample 3 2.3333 $&out3"
echo "sample 4 1.6 $&out4"
echo "sample 5 2.2 $&out5"
echo "sample 6 2.4667 $&out6"
echo "sample 7 1.8667 $&out7"
echo "sample 8 2.5333 $&out8"
echo "sample 9 2.0 $&out9"
echo "sample 10 1.6667 $&out10"
echo "sample 11 2.2667 $&out11"
echo "sample 12 1.8 $&out12"
echo "sample 13 2.4 $&out13"
echo "sample 14 1.9333 $&out14"
echo "sample 15 2.1333 $&out15"
.endc
.end
