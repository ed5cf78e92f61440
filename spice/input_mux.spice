* input mux: vin or vtest onto the driver input
.subckt input_mux vin vtest tsel tselb out vdda vss

* Each path is a transmission gate four times the write switch's size, near 750 Ohm over 1.6
* to 2.6 V, because its thermal noise goes straight into the written level (the 3 kOhm size
* gave 7 uV more read noise at tt). It drives only the driver's input gate and carries no DC
* current. The gates swing rail to rail on vdda, so the lengths are the rated ones.

* vin path, on while tsel is low
XMvinn vin tselb out vss sg13_hv_nmos w=8u l=0.6u
XMvinp vin tsel out vdda sg13_hv_pmos w=16u l=0.5u

* vtest path, on while tsel is high
XMtestn vtest tsel out vss sg13_hv_nmos w=8u l=0.6u
XMtestp vtest tselb out vdda sg13_hv_pmos w=16u l=0.5u
.ends input_mux
