cell_row coupling: charge that a 1 V write-bus step puts onto a read bus held at vref, referred to the written level
* The extracted row alone. Switch lines swing between vss and {vdd} through 200 Ohm. Every cell is
* first read to vref, cell 0 is written to 2.6 V and read, and once its read has settled wbus steps
* twice in 1 ns. The first step (2.6 to 1.6 V at 110 ns) writes no cell. For the second (1.6 to
* 2.6 V at 165 ns) cell 1's write switch closes at 155 ns and opens at 185 ns, so cell 1's storage
* node follows wbus as in a write slot. The charge into the source that holds rbus (the amplifier's
* virtual ground) over each step, divided by the charge that the read of the 1 V level moved, is
* the error in mV of written level for a 1 V step.

Vdda vdda 0 {vdd}
Vvref vref 0 1.6
Vhold rbus 0 1.6
Vw wbus_source 0 pwl(0 2.6 110n 2.6 111n 1.6 165n 1.6 166n 2.6)
Rw wbus_source wbus 10
Rpresw presw 0 200

* cell 0: written from 25 to 45 ns, read from 60 ns to the end
Vwsw0 wsw0_source 0 pwl(0 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0)
Vwswb0 wswb0_source 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 46n 0 46.2n {vdd})
Vrsw0 rsw0_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd})
Vrswb0 rswb0_source 0 pwl(0 0 21n 0 21.2n {vdd} 60n {vdd} 60.2n 0)
Rwsw0 wsw0_source wsw0 200
Rwswb0 wswb0_source wswb0 200
Rrsw0 rsw0_source rsw0 200
Rrswb0 rswb0_source rswb0 200

* cell 1: read to vref, then written across the second step
Vwsw1 wsw1_source 0 pwl(0 0 155n 0 155.2n {vdd} 185n {vdd} 185.2n 0)
Vwswb1 wswb1_source 0 pwl(0 {vdd} 155n {vdd} 155.2n 0 186n 0 186.2n {vdd})
Rwsw1 wsw1_source wsw1 200
Rwswb1 wswb1_source wswb1 200

* read lines of cells 1 to 15 (read to vref until 20 ns) and write lines of cells 2 to 15
Vreset reset 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Vresetb resetb 0 pwl(0 0 21n 0 21.2n {vdd})
Rwsw2 wsw2 0 200
Rwsw3 wsw3 0 200
Rwsw4 wsw4 0 200
Rwsw5 wsw5 0 200
Rwsw6 wsw6 0 200
Rwsw7 wsw7 0 200
Rwsw8 wsw8 0 200
Rwsw9 wsw9 0 200
Rwsw10 wsw10 0 200
Rwsw11 wsw11 0 200
Rwsw12 wsw12 0 200
Rwsw13 wsw13 0 200
Rwsw14 wsw14 0 200
Rwsw15 wsw15 0 200
Rwswb2 wswb2 vdda 200
Rwswb3 wswb3 vdda 200
Rwswb4 wswb4 vdda 200
Rwswb5 wswb5 vdda 200
Rwswb6 wswb6 vdda 200
Rwswb7 wswb7 vdda 200
Rwswb8 wswb8 vdda 200
Rwswb9 wswb9 vdda 200
Rwswb10 wswb10 vdda 200
Rwswb11 wswb11 vdda 200
Rwswb12 wswb12 vdda 200
Rwswb13 wswb13 vdda 200
Rwswb14 wswb14 vdda 200
Rwswb15 wswb15 vdda 200
Rrsw1 rsw1 reset 200
Rrsw2 rsw2 reset 200
Rrsw3 rsw3 reset 200
Rrsw4 rsw4 reset 200
Rrsw5 rsw5 reset 200
Rrsw6 rsw6 reset 200
Rrsw7 rsw7 reset 200
Rrsw8 rsw8 reset 200
Rrsw9 rsw9 reset 200
Rrsw10 rsw10 reset 200
Rrsw11 rsw11 reset 200
Rrsw12 rsw12 reset 200
Rrsw13 rsw13 reset 200
Rrsw14 rsw14 reset 200
Rrsw15 rsw15 reset 200
Rrswb1 rswb1 resetb 200
Rrswb2 rswb2 resetb 200
Rrswb3 rswb3 resetb 200
Rrswb4 rswb4 resetb 200
Rrswb5 rswb5 resetb 200
Rrswb6 rswb6 resetb 200
Rrswb7 rswb7 resetb 200
Rrswb8 rswb8 resetb 200
Rrswb9 rswb9 resetb 200
Rrswb10 rswb10 resetb 200
Rrswb11 rswb11 resetb 200
Rrswb12 rswb12 resetb 200
Rrswb13 rswb13 resetb 200
Rrswb14 rswb14 resetb 200
Rrswb15 rswb15 resetb 200

Xrow wbus rbus vref presw
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ vdda 0 cell_row

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-20
.control
set num_threads=1
save i(vhold)
tran 0.05n 215n 0 0.05n
meas tran read_charge integ i(vhold) from=55n to=105n
meas tran step_charge integ i(vhold) from=105n to=150n
meas tran write_charge integ i(vhold) from=150n to=215n
let read_fc = 1e15 * abs(read_charge)
let error_mv = 1000 * abs(step_charge / read_charge)
let write_during_read_mv = 1000 * abs(write_charge / read_charge)
echo "read_fc = $&read_fc"
echo "error_mv = $&error_mv"
echo "write_during_read_mv = $&write_during_read_mv"
.endc
.end
