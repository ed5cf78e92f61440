* input mux: vin or vtest onto the driver input
.subckt input_mux vin vtest tsel tselb out vdda vss

* vin path, on while tsel is low
XMvinn vin tselb out vss sg13_hv_nmos w=2u l=0.6u
XMvinp vin tsel out vdda sg13_hv_pmos w=4u l=0.5u

* vtest path, on while tsel is high
XMtestn vtest tsel out vss sg13_hv_nmos w=2u l=0.6u
XMtestp vtest tselb out vdda sg13_hv_pmos w=4u l=0.5u
.ends input_mux
