* input mux: vin or vtest onto the driver input
.subckt input_mux vin vtest tsel tselb out vdda vss

* Each path is a transmission gate of the write switch's size, near 3 kOhm over 1.6 to
* 2.6 V. It drives only the driver's input gate, so its pole sits above 1 GHz and it
* carries no DC current. Four times the width took 9 uV off the read noise at tt.
* The gates swing rail to rail on vdda, so the lengths are the rated ones.

* vin path, on while tsel is low
XMvinn vin tselb out vss sg13_hv_nmos w=2u l=0.6u
XMvinp vin tsel out vdda sg13_hv_pmos w=4u l=0.5u

* vtest path, on while tsel is high
XMtestn vtest tsel out vss sg13_hv_nmos w=2u l=0.6u
XMtestp vtest tselb out vdda sg13_hv_pmos w=4u l=0.5u
.ends input_mux
