weirpipe stress: terminal voltages of every device over one full-scale write and one read

* supplies and bias
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vdda 0 bias

* write path, vin stepping over the full range and back
* vtest sits at the top of the range, where the off test switches see the most.
Vin vin_source 0 pwl(0 1.6 20n 1.6 21n 2.6 55n 2.6 56n 1.6)
Rvin vin_source vin 1k
Vtest vtest_source 0 2.6
Rvtest vtest_source vtest 1k
Vtsel tsel 0 0
Vtselb tselb 0 {vdd}
Xmux vin vtest tsel tselb vmux vdda 0 input_mux
Xdriver vmux wbus wbus vbn vdda 0 write_driver

* pointers and reset
* Reset is closed from the start and the read switch from 1 ns, so the cell starts at vref
* through the circuit. The read pointer is low at the operating point, because one more
* shifter latched high at DC stalled KLU's gmin stepping at ff_hot.
Vwrite write_source 0 pwl(0 0 30n 0 30.2n {vddl} 50n {vddl} 50.2n 0)
Vread read_source 0 pwl(0 0 1n 0 1.2n {vddl} 20n {vddl} 20.2n 0 80n 0 80.2n {vddl} 160n {vddl} 160.2n 0)
Vreset reset_source 0 pwl(0 {vddl} 75n {vddl} 75.2n 0 165n 0 165.2n {vddl})
Xbuffer_write write write_source vddl 0 sg13g2_buf_2
Xbuffer_read read read_source vddl 0 sg13g2_buf_2
Xbuffer_reset reset reset_source vddl 0 sg13g2_buf_2
Xshift_write write wsw wswb vddl vdda 0 level_shifter
Xshift_read read rsw rswb vddl vdda 0 level_shifter
Xshift_reset reset rstsw rstswb vddl vdda 0 level_shifter

* the cell, and seven more channels on the same switch lines
Xcell wbus rbus wsw wswb rsw rswb vdda 0 storage_cell
Vother_wbus other_wbus 0 2.1
Vother_rbus other_rbus 0 1.6
Xother other_wbus other_rbus wsw wswb rsw rswb vdda 0 storage_cell m=7
Cwire_other_sn xother.sn 0 21f
Cwire_wsw wsw 0 50f
Cwire_wswb wswb 0 50f
Cwire_rsw rsw 0 50f
Cwire_rswb rswb 0 50f
Cwire_rstsw rstsw 0 20f
Cwire_rstswb rstswb 0 20f

* read path
* cell_row's precharge nMOS is not here. Its gate line and both sides match the read nMOS's.
Vref vref_source 0 1.6
Rvref vref_source vref 500
Xamp rbus rbus vref rstsw aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbp vbpc vdda 0 source_follower
Cout out 0 2p

* benches/stress.py maps every leaf device to its nodes in ngspice's own listings and
* takes the worst of each terminal pair from the waveforms, all in the run folder.
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save all nointernals
tran 0.5n 190n

* Each kit .model line is longer than ngspice's listing buffer and prints a truncation
* warning. Only instance lines, which are far shorter, are read.
listing l > stress.deck
listing e > stress.net
set filetype=ascii
write stress.raw
.endc
.end
