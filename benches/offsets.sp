weirpipe offsets: write driver and read amplifier input offsets at their operating points

* supply and bias
Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

* write driver in unity gain on wbus, vin at mid range through the mux
Vsource source 0 2.1
Rsource source vin 1k
Vtest vtest 0 1.6
Vtsel tsel 0 0
Vtselb tselb 0 {vdd}
Xmux vin vtest tsel tselb vmux vdda 0 input_mux
Xdriver vmux wbus wbus vbn vdda 0 write_driver

* read amplifier in reset, rbus at vref behind its 500 Ohm source
Vreference reference 0 1.6
Rreference reference vref 500
Vreset rst 0 {vdd}
Vresetb rstb 0 0
Xamp rbus rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

.control
set num_threads=1
op

* Both amplifiers serve all 16 cells, so their offsets move every written level and
* every read alike. The sign is printed apart, because a lone max row needs a magnitude.
let write_mv = 1000*(v(wbus) - v(vmux))
let read_mv = 1000*(v(aout) - v(vref))
let write_offset_mv = abs(write_mv)
let read_offset_mv = abs(read_mv)
echo "write_offset_signed_mv = $&write_mv"
echo "read_offset_signed_mv = $&read_mv"
echo "write_offset_mv = $&write_offset_mv"
echo "read_offset_mv = $&read_offset_mv"
.endc
.end
