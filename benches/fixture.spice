* testbench fixture: one channel with its sources, loads and pointer buffers
.subckt fixture vdda vddl vss vin_source vtest_source vref_source out
+ d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9 d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15
+ d_rsel0 d_rsel1 d_rsel2 d_rsel3 d_rsel4 d_rsel5 d_rsel6 d_rsel7 d_rsel8 d_rsel9 d_rsel10 d_rsel11 d_rsel12 d_rsel13 d_rsel14 d_rsel15
+ d_pre d_rst d_tsel

* source impedances
Rvin vin_source vin 1k
Rvtest vtest_source vtest 1k
Rvref vref_source vref 500
Iref vdda ibias 10u

* output into the next stage
Cout out vss 2p

* pointer and control buffers on the logic supply
Xbw0 wsel0 d_wsel0 vddl vss sg13g2_buf_2
Xbw1 wsel1 d_wsel1 vddl vss sg13g2_buf_2
Xbw2 wsel2 d_wsel2 vddl vss sg13g2_buf_2
Xbw3 wsel3 d_wsel3 vddl vss sg13g2_buf_2
Xbw4 wsel4 d_wsel4 vddl vss sg13g2_buf_2
Xbw5 wsel5 d_wsel5 vddl vss sg13g2_buf_2
Xbw6 wsel6 d_wsel6 vddl vss sg13g2_buf_2
Xbw7 wsel7 d_wsel7 vddl vss sg13g2_buf_2
Xbw8 wsel8 d_wsel8 vddl vss sg13g2_buf_2
Xbw9 wsel9 d_wsel9 vddl vss sg13g2_buf_2
Xbw10 wsel10 d_wsel10 vddl vss sg13g2_buf_2
Xbw11 wsel11 d_wsel11 vddl vss sg13g2_buf_2
Xbw12 wsel12 d_wsel12 vddl vss sg13g2_buf_2
Xbw13 wsel13 d_wsel13 vddl vss sg13g2_buf_2
Xbw14 wsel14 d_wsel14 vddl vss sg13g2_buf_2
Xbw15 wsel15 d_wsel15 vddl vss sg13g2_buf_2
Xbr0 rsel0 d_rsel0 vddl vss sg13g2_buf_2
Xbr1 rsel1 d_rsel1 vddl vss sg13g2_buf_2
Xbr2 rsel2 d_rsel2 vddl vss sg13g2_buf_2
Xbr3 rsel3 d_rsel3 vddl vss sg13g2_buf_2
Xbr4 rsel4 d_rsel4 vddl vss sg13g2_buf_2
Xbr5 rsel5 d_rsel5 vddl vss sg13g2_buf_2
Xbr6 rsel6 d_rsel6 vddl vss sg13g2_buf_2
Xbr7 rsel7 d_rsel7 vddl vss sg13g2_buf_2
Xbr8 rsel8 d_rsel8 vddl vss sg13g2_buf_2
Xbr9 rsel9 d_rsel9 vddl vss sg13g2_buf_2
Xbr10 rsel10 d_rsel10 vddl vss sg13g2_buf_2
Xbr11 rsel11 d_rsel11 vddl vss sg13g2_buf_2
Xbr12 rsel12 d_rsel12 vddl vss sg13g2_buf_2
Xbr13 rsel13 d_rsel13 vddl vss sg13g2_buf_2
Xbr14 rsel14 d_rsel14 vddl vss sg13g2_buf_2
Xbr15 rsel15 d_rsel15 vddl vss sg13g2_buf_2
Xbpre pre d_pre vddl vss sg13g2_buf_2
Xbrst rst d_rst vddl vss sg13g2_buf_2
Xbtsel tsel d_tsel vddl vss sg13g2_buf_2

* seven more channels on every switch line, their buses at rest
Vother_wbus other_wbus vss 2.1
Vother_rbus other_rbus vss 1.6
Xload0 other_wbus other_rbus wsw0 wswb0 rsw0 rswb0 vdda vss storage_cell m=7
Xload1 other_wbus other_rbus wsw1 wswb1 rsw1 rswb1 vdda vss storage_cell m=7
Xload2 other_wbus other_rbus wsw2 wswb2 rsw2 rswb2 vdda vss storage_cell m=7
Xload3 other_wbus other_rbus wsw3 wswb3 rsw3 rswb3 vdda vss storage_cell m=7
Xload4 other_wbus other_rbus wsw4 wswb4 rsw4 rswb4 vdda vss storage_cell m=7
Xload5 other_wbus other_rbus wsw5 wswb5 rsw5 rswb5 vdda vss storage_cell m=7
Xload6 other_wbus other_rbus wsw6 wswb6 rsw6 rswb6 vdda vss storage_cell m=7
Xload7 other_wbus other_rbus wsw7 wswb7 rsw7 rswb7 vdda vss storage_cell m=7
Xload8 other_wbus other_rbus wsw8 wswb8 rsw8 rswb8 vdda vss storage_cell m=7
Xload9 other_wbus other_rbus wsw9 wswb9 rsw9 rswb9 vdda vss storage_cell m=7
Xload10 other_wbus other_rbus wsw10 wswb10 rsw10 rswb10 vdda vss storage_cell m=7
Xload11 other_wbus other_rbus wsw11 wswb11 rsw11 rswb11 vdda vss storage_cell m=7
Xload12 other_wbus other_rbus wsw12 wswb12 rsw12 rswb12 vdda vss storage_cell m=7
Xload13 other_wbus other_rbus wsw13 wswb13 rsw13 rswb13 vdda vss storage_cell m=7
Xload14 other_wbus other_rbus wsw14 wswb14 rsw14 rswb14 vdda vss storage_cell m=7
Xload15 other_wbus other_rbus wsw15 wswb15 rsw15 rswb15 vdda vss storage_cell m=7

* storage-node wire estimate of the seven load channels, 7 x 3 fF. storage_cell
* carries no wire element because LVS refuses one, so the load reaches sn by name.
Cwire_load_sn0 xload0.sn vss 21f
Cwire_load_sn1 xload1.sn vss 21f
Cwire_load_sn2 xload2.sn vss 21f
Cwire_load_sn3 xload3.sn vss 21f
Cwire_load_sn4 xload4.sn vss 21f
Cwire_load_sn5 xload5.sn vss 21f
Cwire_load_sn6 xload6.sn vss 21f
Cwire_load_sn7 xload7.sn vss 21f
Cwire_load_sn8 xload8.sn vss 21f
Cwire_load_sn9 xload9.sn vss 21f
Cwire_load_sn10 xload10.sn vss 21f
Cwire_load_sn11 xload11.sn vss 21f
Cwire_load_sn12 xload12.sn vss 21f
Cwire_load_sn13 xload13.sn vss 21f
Cwire_load_sn14 xload14.sn vss 21f
Cwire_load_sn15 xload15.sn vss 21f

Xdut vdda vddl vss vin vtest vref ibias out
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ pre rst tsel
+ wsw0 wsw1 wsw2 wsw3 wsw4 wsw5 wsw6 wsw7 wsw8 wsw9 wsw10 wsw11 wsw12 wsw13 wsw14 wsw15
+ wswb0 wswb1 wswb2 wswb3 wswb4 wswb5 wswb6 wswb7 wswb8 wswb9 wswb10 wswb11 wswb12 wswb13 wswb14 wswb15
+ rsw0 rsw1 rsw2 rsw3 rsw4 rsw5 rsw6 rsw7 rsw8 rsw9 rsw10 rsw11 rsw12 rsw13 rsw14 rsw15
+ rswb0 rswb1 rswb2 rswb3 rswb4 rswb5 rswb6 rswb7 rswb8 rswb9 rswb10 rswb11 rswb12 rswb13 rswb14 rswb15
+ weirpipe
.ends fixture
