* model bench, write driver: offset and settling onto the row's wbus with cell 0 connected
* vin comes through 1 kOhm and the mux, as in the fixture. Steps of +0.5, -1.0 and +1.0 V
* start at 40, 80 and 120 ns with a 1 ns edge, as vin moves at the start of a write slot.
Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

Vsource source 0 pwl(0 2.1 40n 2.1 41n 2.6 80n 2.6 81n 1.6 120n 1.6 121n 2.6)
Rsource source vin 1k
Vtest vtest 0 1.6
Vtsel tsel 0 0
Vtselb tselb 0 {vdd}
Xmux vin vtest tsel tselb vmux vdda 0 input_mux
Xdriver vmux wbus wbus vbn vdda 0 write_driver

* the row as load, cell 0's write switch closed, rbus at vref through the precharge
Vvref vref 0 1.6
Rpresw presw vdda 200
Xrow wbus rbus vref presw
+ vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 cell_row
Crbus rbus 0 0.5p

* Cells 1 to 15 sit behind open switches with no DC path but junction leakage, and at ss_cold
* the operating point did not converge without one. 1 TOhm from every node to ground gives it.
.option method=gear reltol=1e-3 trtol=10 klu rshunt=1e12
.control
set num_threads=1
save v(xrow.xc0_sn) v(source)
tran 0.1n 160n 0 0.5n

* offsets at 2.1, 2.6 and 1.6 V, 38 ns after each step, and the residue 20 ns after each step
linearize v(xrow.xc0_sn) v(source)
let cell = v(xrow.xc0_sn)
let offset_mid_uv = 1e6 * (cell[390] - v(source)[390])
let offset_high_uv = 1e6 * (cell[790] - v(source)[790])
let offset_low_uv = 1e6 * (cell[1190] - v(source)[1190])
let fall_residue_uv = 1e6 * (cell[1000] - cell[1190])
let fall_step_uv = 1e6 * (cell[790] - cell[1190])
let rise_residue_uv = 1e6 * (cell[1400] - cell[1590])
let rise_step_uv = 1e6 * (cell[1590] - cell[1190])
echo "driver_offset 1.6 $&offset_low_uv"
echo "driver_offset 2.1 $&offset_mid_uv"
echo "driver_offset 2.6 $&offset_high_uv"
echo "driver_residue fall $&fall_step_uv $&fall_residue_uv"
echo "driver_residue rise $&rise_step_uv $&rise_residue_uv"
.endc
