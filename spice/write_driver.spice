* write driver: two-stage Miller amplifier, unity gain onto wbus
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

* input pair, gm/ID near 6 so unity gain stays well below the output pole
XMin stage1 in tail vss sg13_hv_nmos w=10u l=1u
XMfb mirror fb tail vss sg13_hv_nmos w=10u l=1u

* mirror load, a sixth of the output device for zero systematic offset
XMload mirror mirror vdda vdda sg13_hv_pmos w=20u l=0.5u
XMload1 stage1 mirror vdda vdda sg13_hv_pmos w=20u l=0.5u

* output stage, wide for 0.4 V of headroom at 2.6 V out and 3.0 V supply
XMout out stage1 vdda vdda sg13_hv_pmos w=20u l=0.5u m=6

* Miller capacitor, 0.3 pF, and a 1.6 kOhm nulling resistor (about 3/gm of the
* output device) that puts the zero in the left half plane
XRz stage1 comp vss rppd w=1u l=6u b=0
XCc comp out cap_cmim w=14u l=14u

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
