* channel in its fixture, with supplies, references, circuit start and simulator options
.include $ROOT/spice/weirpipe.spice
.include $ROOT/spice/shifter_row.spice
.include $ROOT/benches/fixture.spice

.param start_end=30n

Vdda vdda 0 {vdd}
Vref vref_source 0 1.6
Vtest vtest_source 0 2.1

* circuit start
* Every read pointer is held high, in series with the deck's own pointer, from 1 to 30 ns
* while precharge and reset are closed, so every cell starts near vref. Decks set no node
* inside the row, which is flat once it is extracted. The pointers stay low at the
* operating point because 16 shifters latched high at DC stall KLU's gmin stepping.
Vstart0 start_rsel0 d_rsel0 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart1 start_rsel1 d_rsel1 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart2 start_rsel2 d_rsel2 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart3 start_rsel3 d_rsel3 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart4 start_rsel4 d_rsel4 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart5 start_rsel5 d_rsel5 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart6 start_rsel6 d_rsel6 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart7 start_rsel7 d_rsel7 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart8 start_rsel8 d_rsel8 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart9 start_rsel9 d_rsel9 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart10 start_rsel10 d_rsel10 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart11 start_rsel11 d_rsel11 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart12 start_rsel12 d_rsel12 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart13 start_rsel13 d_rsel13 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart14 start_rsel14 d_rsel14 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)
Vstart15 start_rsel15 d_rsel15 pwl(0 0 1n 0 1.2n {vddl} {start_end} {vddl} {start_end+0.2n} 0)

* pointers that a deck leaves undriven rest low
Rrest_wsel0 d_wsel0 0 100k
Rrest_wsel1 d_wsel1 0 100k
Rrest_wsel2 d_wsel2 0 100k
Rrest_wsel3 d_wsel3 0 100k
Rrest_wsel4 d_wsel4 0 100k
Rrest_wsel5 d_wsel5 0 100k
Rrest_wsel6 d_wsel6 0 100k
Rrest_wsel7 d_wsel7 0 100k
Rrest_wsel8 d_wsel8 0 100k
Rrest_wsel9 d_wsel9 0 100k
Rrest_wsel10 d_wsel10 0 100k
Rrest_wsel11 d_wsel11 0 100k
Rrest_wsel12 d_wsel12 0 100k
Rrest_wsel13 d_wsel13 0 100k
Rrest_wsel14 d_wsel14 0 100k
Rrest_wsel15 d_wsel15 0 100k
Rrest_rsel0 d_rsel0 0 100k
Rrest_rsel1 d_rsel1 0 100k
Rrest_rsel2 d_rsel2 0 100k
Rrest_rsel3 d_rsel3 0 100k
Rrest_rsel4 d_rsel4 0 100k
Rrest_rsel5 d_rsel5 0 100k
Rrest_rsel6 d_rsel6 0 100k
Rrest_rsel7 d_rsel7 0 100k
Rrest_rsel8 d_rsel8 0 100k
Rrest_rsel9 d_rsel9 0 100k
Rrest_rsel10 d_rsel10 0 100k
Rrest_rsel11 d_rsel11 0 100k
Rrest_rsel12 d_rsel12 0 100k
Rrest_rsel13 d_rsel13 0 100k
Rrest_rsel14 d_rsel14 0 100k
Rrest_rsel15 d_rsel15 0 100k
Rrest_tsel d_tsel 0 100k

Xbench vdda vddl 0 vin_source vtest_source vref_source out
+ d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9 d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15
+ start_rsel0 start_rsel1 start_rsel2 start_rsel3 start_rsel4 start_rsel5 start_rsel6 start_rsel7
+ start_rsel8 start_rsel9 start_rsel10 start_rsel11 start_rsel12 start_rsel13 start_rsel14 start_rsel15
+ d_pre d_rst d_tsel fixture

* KLU, reltol 1e-3 and trtol 10 run 2.4 times faster than reltol 1e-4. They moved
* the pipeline reads at tt by 20 uV at most.
.option method=gear reltol=1e-3 trtol=10 klu
