* read charge amplifier
.subckt charge_amp sense rbus vref rst rstb aout vbn vbnc vbp vbpc vdda vss

* tail, 12 units (120 uA), no cascode: only 0.6 V is left above it at ss_cold
XMtail tail vbp vdda vdda sg13_hv_pmos w=20u l=2u m=12

* input pair in its own n-well tied to the tail, wide and short for gm/ID near 14
* sense is the input gate. The channel ties it to rbus, and read_loop opens the loop there.
XMinput_sense fold_right sense tail tail sg13_hv_pmos w=160u l=0.4u ng=16
XMinput_ref fold_left vref tail tail sg13_hv_pmos w=160u l=0.4u ng=16

* folding sinks, 16 units (160 uA), 40 uA above the tail so no cascode starves in slew
XMsink_left fold_left vbn vss vss sg13_hv_nmos w=10u l=2u m=16
XMsink_right fold_right vbn vss vss sg13_hv_nmos w=10u l=2u m=16

* folding cascodes, wide so the sinks keep 0.27 V or more
XMcascode_left mirror vbnc fold_left vss sg13_hv_nmos w=60u l=0.6u ng=6
XMcascode_right aout boost fold_right vss sg13_hv_nmos w=40u l=0.6u ng=4

* gain boost for the output cascode
* The pair holds fold_right at fold_left, which lifts the gain at aout = 0.8 V from 62 dB to
* 84 dB. Its bulk stays at vdda because the body effect gives the output device the headroom
* it needs below the cascode gate near 1.1 V.
XMboost_tail boost_tail vbp vdda vdda sg13_hv_pmos w=20u l=2u m=2
XMboost_right boost fold_right boost_tail vdda sg13_hv_pmos w=10u l=0.5u
XMboost_left boost_diode fold_left boost_tail vdda sg13_hv_pmos w=10u l=0.5u
XMboost_diode boost_diode boost_diode vss vss sg13_hv_nmos w=4u l=1u
XMboost_mirror boost boost_diode vss vss sg13_hv_nmos w=4u l=1u

* mirror load, short to keep its pole far above the reset crossover
XMtop_left top_left mirror vdda vdda sg13_hv_pmos w=50u l=0.6u ng=10
XMtop_right top_right mirror vdda vdda sg13_hv_pmos w=50u l=0.6u ng=10
* mirror cascodes, sized to leave the mirror 0.33 to 0.42 V
XMcascode_top_left mirror vbpc top_left vdda sg13_hv_pmos w=60u l=0.5u ng=10
XMcascode_top_right aout vbpc top_right vdda sg13_hv_pmos w=60u l=0.5u ng=10

* output load, 1.73 pF in the transfer and 1.0 pF in reset
* The whole load sets the transfer's noise bandwidth (1.0 pF left 26 uV more read noise at tt),
* but at 3.0 V it slowed the 15 ns reset enough that each read kept part of the one before.
* The 1.0 pF that stays in reset holds 60 degrees there. The other 0.73 pF is switched in once
* reset opens, with its plate held at vref through reset, so it adds no step at aout.
XCload aout vss cap_cmim w=26u l=26u
XCtransfer transfer_load vss cap_cmim w=22u l=22u
* 20 um: 0.3 kOhm at aout = 1.7 V and 3.0 V, so the switched load's zero sits near 0.8 GHz
XMload aout rstb transfer_load vss sg13_hv_nmos w=20u l=0.45u ng=2
XMload_clear transfer_load rst vref vss sg13_hv_nmos w=4u l=0.45u

* feedback capacitor, 0.65 pF for a read gain near 0.8
XCf rbus aout cap_cmim w=20.8u l=20.8u

* reset switch
* nMOS only. With 1.0 pF in reset, a read keeps at most 0.06 mV of written level per volt of
* a full-scale read before it (read_memory, five corners). On the whole 1.73 pF the reset was
* slew-limited, and a pMOS half still left 1.2 mV per volt at fs_hot.
XMreset rbus rst aout vss sg13_hv_nmos w=10u l=0.6u
.ends charge_amp
