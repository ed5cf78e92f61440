weirpipe pedestal: one full-scale level in all 16 cells, read in address order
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
Vin vin_source 0 2.6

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
meas tran base0 find v(out) at=94n
meas tran out0 find v(out) at=174n
meas tran base1 find v(out) at=194n
meas tran out1 find v(out) at=274n
meas tran base2 find v(out) at=294n
meas tran out2 find v(out) at=374n
meas tran base3 find v(out) at=394n
meas tran out3 find v(out) at=474n
meas tran base4 find v(out) at=494n
meas tran out4 find v(out) at=574n
meas tran base5 find v(out) at=594n
meas tran out5 find v(out) at=674n
meas tran base6 find v(out) at=694n
meas tran out6 find v(out) at=774n
meas tran base7 find v(out) at=794n
meas tran out7 find v(out) at=874n
meas tran base8 find v(out) at=894n
meas tran out8 find v(out) at=974n
meas tran base9 find v(out) at=994n
meas tran out9 find v(out) at=1074n
meas tran base10 find v(out) at=1094n
meas tran out10 find v(out) at=1174n
meas tran base11 find v(out) at=1194n
meas tran out11 find v(out) at=1274n
meas tran base12 find v(out) at=1294n
meas tran out12 find v(out) at=1374n
meas tran base13 find v(out) at=1394n
meas tran out13 find v(out) at=1474n
meas tran base14 find v(out) at=1494n
meas tran out14 find v(out) at=1574n
meas tran base15 find v(out) at=1594n
meas tran out15 find v(out) at=1674n
echo "cell, level, baseline and read"
echo "sample 0 2.6 $&base0 $&out0"
echo "sample 1 2.6 $&base1 $&out1"
echo "sample 2 2.6 $&base2 $&out2"
echo "sample 3 2.6 $&base3 $&out3"
echo "sample 4 2.6 $&base4 $&out4"
echo "sample 5 2.6 $&base5 $&out5"
echo "sample 6 2.6 $&base6 $&out6"
echo "sample 7 2.6 $&base7 $&out7"
echo "sample 8 2.6 $&base8 $&out8"
echo "sample 9 2.6 $&base9 $&out9"
echo "sample 10 2.6 $&base10 $&out10"
echo "sample 11 2.6 $&base11 $&out11"
echo "sample 12 2.6 $&base12 $&out12"
echo "sample 13 2.6 $&base13 $&out13"
echo "sample 14 2.6 $&base14 $&out14"
echo "sample 15 2.6 $&base15 $&out15"
.endc
.end
