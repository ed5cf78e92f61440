* cell row: 16 storage cells and the read-bus precharge
.subckt cell_row wbus rbus vref presw
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ vdda vss

* one instance a cell, so each draws its own mismatch
Xc0 wbus rbus wsw0 wswb0 rsw0 rswb0 vdda vss storage_cell
Xc1 wbus rbus wsw1 wswb1 rsw1 rswb1 vdda vss storage_cell
Xc2 wbus rbus wsw2 wswb2 rsw2 rswb2 vdda vss storage_cell
Xc3 wbus rbus wsw3 wswb3 rsw3 rswb3 vdda vss storage_cell
Xc4 wbus rbus wsw4 wswb4 rsw4 rswb4 vdda vss storage_cell
Xc5 wbus rbus wsw5 wswb5 rsw5 rswb5 vdda vss storage_cell
Xc6 wbus rbus wsw6 wswb6 rsw6 rswb6 vdda vss storage_cell
Xc7 wbus rbus wsw7 wswb7 rsw7 rswb7 vdda vss storage_cell
Xc8 wbus rbus wsw8 wswb8 rsw8 rswb8 vdda vss storage_cell
Xc9 wbus rbus wsw9 wswb9 rsw9 rswb9 vdda vss storage_cell
Xc10 wbus rbus wsw10 wswb10 rsw10 rswb10 vdda vss storage_cell
Xc11 wbus rbus wsw11 wswb11 rsw11 rswb11 vdda vss storage_cell
Xc12 wbus rbus wsw12 wswb12 rsw12 rswb12 vdda vss storage_cell
Xc13 wbus rbus wsw13 wswb13 rsw13 rswb13 vdda vss storage_cell
Xc14 wbus rbus wsw14 wswb14 rsw14 rswb14 vdda vss storage_cell
Xc15 wbus rbus wsw15 wswb15 rsw15 rswb15 vdda vss storage_cell

* precharge: rbus to vref while the amplifier is reset, wide because vref sits 1.6 V up
XMpre rbus presw vref vss sg13_hv_nmos w=10u l=0.6u
.ends cell_row
