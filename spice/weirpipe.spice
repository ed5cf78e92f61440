* weirpipe: one channel of the analogue sample pipeline
.subckt weirpipe vdda vddl vss vin vtest vref ibias out
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ pre rst tsel
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15

* bias; the ibias pin is the nMOS reference line
Xbias ibias vbnc vbp vbpc vbpf vdda vss bias

* pointers and controls onto the analog supply
* The supplies lead the port list. ngspice mistakes a node named like a corner
* parameter (vddl) for the parameter when it sits late in a long line.
Xshift vddl vdda vss
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ pre rst tsel
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ presw preswb rstsw rstswb tselsw tselswb shifter_row

* write path
Xmux vin vtest tselsw tselswb vmux vdda vss input_mux
Xdriver vmux wbus wbus ibias vdda vss write_driver

* storage
Xrow wbus rbus vref presw
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ vdda vss cell_row

* read path
Xamp rbus rbus vref rstsw rstswb aout ibias vbnc vbp vbpc vdda vss charge_amp
Xfollower aout out vbpf vbpc vdda vss source_follower
.ends weirpipe
