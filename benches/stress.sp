weirpipe stress: terminal voltages of every device over one full-scale write and one read, at two input edges

* supplies and bias
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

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

* the row's vddl sense, shared by both sets of shifters
Xsense vddl logic_off vdda 0 vddl_sense

* pointers and reset through the stdcell buffers
* Reset is closed from the start and the read switch from 1 ns, so the cell starts at vref
* through the circuit. The read pointer is low at the operating point, because one more
* shifter latched high at DC stalled KLU's gmin stepping at ff_hot.
Vwrite write_source 0 pwl(0 0 30n 0 30.2n {vddl} 50n {vddl} 50.2n 0)
Vread read_source 0 pwl(0 0 1n 0 1.2n {vddl} 20n {vddl} 20.2n 0 80n 0 80.2n {vddl} 160n {vddl} 160.2n 0)
Vreset reset_source 0 pwl(0 {vddl} 75n {vddl} 75.2n 0 165n 0 165.2n {vddl})
Xbuffer_write write write_source vddl 0 sg13g2_buf_2
Xbuffer_read read read_source vddl 0 sg13g2_buf_2
Xbuffer_reset reset reset_source vddl 0 sg13g2_buf_2
Xshift_write write wsw wswb vddl vdda 0 logic_off level_shifter
Xshift_read read rsw rswb vddl vdda 0 logic_off level_shifter
Xshift_reset reset rstsw rstswb vddl vdda 0 logic_off level_shifter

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
Xamp rbus rbus vref rstsw rstswb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* the same three shifters on 0.5 ns edges
* The routed sequencer's nets may be as slow as 0.5 ns from 20 to 80% (the Liberty slew
* thresholds), so each ramp takes 0.8 ns from rail to rail behind 1 kOhm. Every instance of
* this set ends in _ramp, which is how benches/stress.py names the edge.
Vwrite_ramp write_ramp_source 0 pwl(0 0 30n 0 30.8n {vddl} 50n {vddl} 50.8n 0)
Vread_ramp read_ramp_source 0 pwl(0 0 1n 0 1.8n {vddl} 20n {vddl} 20.8n 0 80n 0 80.8n {vddl} 160n {vddl} 160.8n 0)
Vreset_ramp reset_ramp_source 0 pwl(0 {vddl} 75n {vddl} 75.8n 0 165n 0 165.8n {vddl})
Rwrite_ramp write_ramp_source write_ramp 1k
Rread_ramp read_ramp_source read_ramp 1k
Rreset_ramp reset_ramp_source reset_ramp 1k
Xshift_write_ramp write_ramp wsw_ramp wswb_ramp vddl vdda 0 logic_off level_shifter
Xshift_read_ramp read_ramp rsw_ramp rswb_ramp vddl vdda 0 logic_off level_shifter
Xshift_reset_ramp reset_ramp rstsw_ramp rstswb_ramp vddl vdda 0 logic_off level_shifter

* their line loads: eight channels' cells, a second amplifier's reset switch and the wires
Xcells_ramp other_wbus other_rbus wsw_ramp wswb_ramp rsw_ramp rswb_ramp vdda 0 storage_cell m=8
Cwire_cells_ramp_sn xcells_ramp.sn 0 24f
Xamp_ramp rbus_ramp rbus_ramp vref rstsw_ramp rstswb_ramp aout_ramp vbn vbnc vbp vbpc vdda 0 charge_amp
Cwire_wsw_ramp wsw_ramp 0 50f
Cwire_wswb_ramp wswb_ramp 0 50f
Cwire_rsw_ramp rsw_ramp 0 50f
Cwire_rswb_ramp rswb_ramp 0 50f
Cwire_rstsw_ramp rstsw_ramp 0 20f
Cwire_rstswb_ramp rstswb_ramp 0 20f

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
