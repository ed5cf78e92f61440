* shifter row: pointers and controls onto the analog supply
.subckt shifter_row vddl vdda vss
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ pre rst tsel
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ presw preswb rstsw rstswb tselsw tselswb

* every latch held off while vddl is missing
Xsense vddl logic_off vdda vss vddl_sense

* one instance a line pair, so each draws its own mismatch
* write pointers
Xw0 wsel0 wsw0 wswb0 vddl vdda vss logic_off level_shifter
Xw1 wsel1 wsw1 wswb1 vddl vdda vss logic_off level_shifter
Xw2 wsel2 wsw2 wswb2 vddl vdda vss logic_off level_shifter
Xw3 wsel3 wsw3 wswb3 vddl vdda vss logic_off level_shifter
Xw4 wsel4 wsw4 wswb4 vddl vdda vss logic_off level_shifter
Xw5 wsel5 wsw5 wswb5 vddl vdda vss logic_off level_shifter
Xw6 wsel6 wsw6 wswb6 vddl vdda vss logic_off level_shifter
Xw7 wsel7 wsw7 wswb7 vddl vdda vss logic_off level_shifter
Xw8 wsel8 wsw8 wswb8 vddl vdda vss logic_off level_shifter
Xw9 wsel9 wsw9 wswb9 vddl vdda vss logic_off level_shifter
Xw10 wsel10 wsw10 wswb10 vddl vdda vss logic_off level_shifter
Xw11 wsel11 wsw11 wswb11 vddl vdda vss logic_off level_shifter
Xw12 wsel12 wsw12 wswb12 vddl vdda vss logic_off level_shifter
Xw13 wsel13 wsw13 wswb13 vddl vdda vss logic_off level_shifter
Xw14 wsel14 wsw14 wswb14 vddl vdda vss logic_off level_shifter
Xw15 wsel15 wsw15 wswb15 vddl vdda vss logic_off level_shifter

* read pointers
Xr0 rsel0 rsw0 rswb0 vddl vdda vss logic_off level_shifter
Xr1 rsel1 rsw1 rswb1 vddl vdda vss logic_off level_shifter
Xr2 rsel2 rsw2 rswb2 vddl vdda vss logic_off level_shifter
Xr3 rsel3 rsw3 rswb3 vddl vdda vss logic_off level_shifter
Xr4 rsel4 rsw4 rswb4 vddl vdda vss logic_off level_shifter
Xr5 rsel5 rsw5 rswb5 vddl vdda vss logic_off level_shifter
Xr6 rsel6 rsw6 rswb6 vddl vdda vss logic_off level_shifter
Xr7 rsel7 rsw7 rswb7 vddl vdda vss logic_off level_shifter
Xr8 rsel8 rsw8 rswb8 vddl vdda vss logic_off level_shifter
Xr9 rsel9 rsw9 rswb9 vddl vdda vss logic_off level_shifter
Xr10 rsel10 rsw10 rswb10 vddl vdda vss logic_off level_shifter
Xr11 rsel11 rsw11 rswb11 vddl vdda vss logic_off level_shifter
Xr12 rsel12 rsw12 rswb12 vddl vdda vss logic_off level_shifter
Xr13 rsel13 rsw13 rswb13 vddl vdda vss logic_off level_shifter
Xr14 rsel14 rsw14 rswb14 vddl vdda vss logic_off level_shifter
Xr15 rsel15 rsw15 rswb15 vddl vdda vss logic_off level_shifter

* controls
Xpre pre presw preswb vddl vdda vss logic_off level_shifter
Xrst rst rstsw rstswb vddl vdda vss logic_off level_shifter
Xtsel tsel tselsw tselswb vddl vdda vss logic_off level_shifter

* wire estimates, pointer lines across eight channels
Cwire_wsw0 wsw0 vss 50f
Cwire_wsw1 wsw1 vss 50f
Cwire_wsw2 wsw2 vss 50f
Cwire_wsw3 wsw3 vss 50f
Cwire_wsw4 wsw4 vss 50f
Cwire_wsw5 wsw5 vss 50f
Cwire_wsw6 wsw6 vss 50f
Cwire_wsw7 wsw7 vss 50f
Cwire_wsw8 wsw8 vss 50f
Cwire_wsw9 wsw9 vss 50f
Cwire_wsw10 wsw10 vss 50f
Cwire_wsw11 wsw11 vss 50f
Cwire_wsw12 wsw12 vss 50f
Cwire_wsw13 wsw13 vss 50f
Cwire_wsw14 wsw14 vss 50f
Cwire_wsw15 wsw15 vss 50f
Cwire_wswb0 wswb0 vss 50f
Cwire_wswb1 wswb1 vss 50f
Cwire_wswb2 wswb2 vss 50f
Cwire_wswb3 wswb3 vss 50f
Cwire_wswb4 wswb4 vss 50f
Cwire_wswb5 wswb5 vss 50f
Cwire_wswb6 wswb6 vss 50f
Cwire_wswb7 wswb7 vss 50f
Cwire_wswb8 wswb8 vss 50f
Cwire_wswb9 wswb9 vss 50f
Cwire_wswb10 wswb10 vss 50f
Cwire_wswb11 wswb11 vss 50f
Cwire_wswb12 wswb12 vss 50f
Cwire_wswb13 wswb13 vss 50f
Cwire_wswb14 wswb14 vss 50f
Cwire_wswb15 wswb15 vss 50f
Cwire_rsw0 rsw0 vss 50f
Cwire_rsw1 rsw1 vss 50f
Cwire_rsw2 rsw2 vss 50f
Cwire_rsw3 rsw3 vss 50f
Cwire_rsw4 rsw4 vss 50f
Cwire_rsw5 rsw5 vss 50f
Cwire_rsw6 rsw6 vss 50f
Cwire_rsw7 rsw7 vss 50f
Cwire_rsw8 rsw8 vss 50f
Cwire_rsw9 rsw9 vss 50f
Cwire_rsw10 rsw10 vss 50f
Cwire_rsw11 rsw11 vss 50f
Cwire_rsw12 rsw12 vss 50f
Cwire_rsw13 rsw13 vss 50f
Cwire_rsw14 rsw14 vss 50f
Cwire_rsw15 rsw15 vss 50f
Cwire_rswb0 rswb0 vss 50f
Cwire_rswb1 rswb1 vss 50f
Cwire_rswb2 rswb2 vss 50f
Cwire_rswb3 rswb3 vss 50f
Cwire_rswb4 rswb4 vss 50f
Cwire_rswb5 rswb5 vss 50f
Cwire_rswb6 rswb6 vss 50f
Cwire_rswb7 rswb7 vss 50f
Cwire_rswb8 rswb8 vss 50f
Cwire_rswb9 rswb9 vss 50f
Cwire_rswb10 rswb10 vss 50f
Cwire_rswb11 rswb11 vss 50f
Cwire_rswb12 rswb12 vss 50f
Cwire_rswb13 rswb13 vss 50f
Cwire_rswb14 rswb14 vss 50f
Cwire_rswb15 rswb15 vss 50f

* wire estimates, control lines within this channel
Cwire_presw presw vss 20f
Cwire_preswb preswb vss 20f
Cwire_rstsw rstsw vss 20f
Cwire_rstswb rstswb vss 20f
Cwire_tselsw tselsw vss 20f
Cwire_tselswb tselswb vss 20f

* wire estimate, the sense's line along the row
Cwire_logic_off logic_off vss 20f
.ends shifter_row
