* write driver: two-stage amplifier with buffered Miller compensation, unity gain onto wbus
.subckt write_driver in fb out vbn vdda vss

* tail 110 uA and output sink 330 uA from unit sinks on vbn, for 0.24 V/ns of falling
* slew into wbus and one cell (100 and 300 uA give 0.217 V/ns at ss_cold)
XMtail tailsink vbn vss vss sg13_hv_nmos w=10u l=2u m=11
XMsink sink vbn vss vss sg13_hv_nmos w=10u l=2u m=33

* Both sinks are cascoded from local gate lines. Without the cascodes the 1 V steps on
* out and on the tail kick vbn through the sinks' overlap capacitance, and its slow
* recovery leaves 2 mV on the written level 18 ns after the step.

* tail cascode, narrow to keep the tail node light, saturated down to 1.6 V in
XMtailc tail tailcasc tailsink vss sg13_hv_nmos w=10u l=0.6u m=5
* output cascode, a third of the sink width to cut the overlap onto its line
XMsinkc out sinkcasc sink vss sg13_hv_nmos w=10u l=0.6u m=10

* Input pair, gm/ID near 9. Behind the buffer, the sinks and the mirror carry three times the
* pair's current, and their noise reaches the input through the pair's gm, so 10/1 um gave 313 uV
* of the read noise at tt and 20/0.6 um gives 250 uV. Cc grows to keep the unity gain down.
XMin stage1 in tail vss sg13_hv_nmos w=20u l=0.6u
XMfb mirror fb tail vss sg13_hv_nmos w=20u l=0.6u

* mirror load, carrying the pair's 55 uA and the replica's 110 uA at the output device's
* current per W/L for zero systematic offset, 0.75 um long so that its mismatch does not rule
* the driver's offset
XMload mirror mirror vdda vdda sg13_hv_pmos w=30u l=0.75u m=3
XMload1 stage1 mirror vdda vdda sg13_hv_pmos w=30u l=0.75u m=3

* output stage, wide for 0.4 V of headroom at 2.6 V out and 3.0 V supply
* Two fingers a device share one drain, which halves the junction from out to the n-well on vdda.
XMout out stage1 vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 m=6

* Miller capacitor, returned to stage1 through a common-gate buffer
* Tied to stage1 itself, Cc held the output gate to out, so a step on vdda moved the output
* device's Vsg and wbus followed vdda at 40 MHz to -12 dB. With the buffer, stage1 sees
* mostly the output gate's capacitance to vdda and follows the supply. Cc is 0.46 pF because
* it also holds wbus to the buffer's low-impedance source during a supply edge, and because the
* wider pair needs it for 7 dB of gain margin. The tail's 110 uA slews it at 0.24 V/ns.
XCc comp out cap_cmim w=17.5u l=17.5u

* Buffer, 110 uA, narrow because its drain capacitance on stage1 is to vss and lets stage1 lag
* the supply. On a full-scale rising step out climbs faster than the sink can pull comp along
* Cc (0.24 V/ns), so at ss_cold the buffer carries under 1 uA for 1.7 ns. The pair is fully
* switched then and the driver slews open-loop, stage1 held down by the pair's current into the
* output gate. The buffer turns back on as the slope falls, before the linear settling, and
* the cell is within 0.12 mV 18 ns after the step.
XMbuffer stage1 sinkcasc comp vss sg13_hv_nmos w=10u l=0.6u
XMbuffer_casc comp tailcasc buffer_sink vss sg13_hv_nmos w=10u l=0.6u m=5
XMbuffer_sink buffer_sink vbn vss vss sg13_hv_nmos w=10u l=2u m=11

* Replica of the buffer on the mirror side. Its current comes back into stage1 through the
* mirror, so the buffer needs no source of its own, and a kick on vbn or on the cascode lines
* moves both sides alike. Both sinks are cascoded to keep the swing of comp off vbn.
XMreplica mirror sinkcasc replica vss sg13_hv_nmos w=10u l=0.6u
XMreplica_casc replica tailcasc replica_sink vss sg13_hv_nmos w=10u l=0.6u m=5
XMreplica_sink replica_sink vbn vss vss sg13_hv_nmos w=10u l=2u m=11

* cascode lines, 30 uA
XMbiasn pbias vbn vss vss sg13_hv_nmos w=10u l=2u
XMbiasp pbias pbias vdda vdda sg13_hv_pmos w=20u l=2u

* tail line, a sixth of the unit W/L so the tail sink keeps about 0.25 V
XMtailsrc tailcasc pbias vdda vdda sg13_hv_pmos w=20u l=2u
XMtaild tailcasc tailcasc vss vss sg13_hv_nmos w=10u l=12u
XCtail tailcasc vss cap_cmim w=20u l=20u

* Output line, two stacked unit diodes and 1 pF. The sink sits near 0.9 V and stays
* saturated through the dip that a falling output couples onto the line.
XMsinksrc sinkcasc pbias vdda vdda sg13_hv_pmos w=20u l=2u
XMsinkd sinkcasc sinkcasc stack vss sg13_hv_nmos w=10u l=2u
XMsinkd2 stack stack vss vss sg13_hv_nmos w=10u l=2u
XCsink sinkcasc vss cap_cmim w=26u l=26u
.ends write_driver
