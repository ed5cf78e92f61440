* the sequencer in the loop: Icarus through d_cosim, with bridges whose delays and levels are set here
* Writes start at 39 ns, 1.5 ns after the seventh clock edge from the capture request, and
* reads follow 25 ns later.
.param write_start=39n read_start=64n
.csparam write_start={write_start}
.csparam read_start={read_start}

* 200 MHz clock with its rising edges at 2.5 ns + 5 ns k. A digital oscillator, because an
* analog clock source would put four breakpoints into every 5 ns of the transient.
Vclock_rate clock_rate 0 1
Aclock clock_rate clock clock_oscillator
.model clock_oscillator d_osc cntl_array=[0 2] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n

* reset released at 10 ns, capture requested at 20 ns
Vreset reset_source 0 pwl(0 0 10n 0 10.2n {vddl})
Vcapture capture_source 0 pwl(0 0 20n 0 20.2n {vddl} 40n {vddl} 40.2n 0)
Arequests [reset_source capture_source] [reset_n capture] request_bridge
.model request_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n

* one input and one output vector, in the order of the ports of tb/sequencer_cosim.sv
* The outputs leave 1.5 ns after a clock edge, more than the 1 ns largest time step. With a
* shorter delay, an output that Icarus makes inside a step truncates that step, and when the
* retry is cut short again it ends before Icarus's time, which ngspice 45 stops on.
Asequencer [clock reset_n capture]
+ [wsel15 wsel14 wsel13 wsel12 wsel11 wsel10 wsel9 wsel8 wsel7 wsel6 wsel5 wsel4 wsel3 wsel2 wsel1 wsel0
+  rsel15 rsel14 rsel13 rsel12 rsel11 rsel10 rsel9 rsel8 rsel7 rsel6 rsel5 rsel4 rsel3 rsel2 rsel1 rsel0
+  pre_b rst_b tsel hdr valid busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1.5n

* logic levels into the pointer buffers, with 0.2 ns edges
Alines [wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ tsel]
+ [d_wsel0 d_wsel1 d_wsel2 d_wsel3 d_wsel4 d_wsel5 d_wsel6 d_wsel7 d_wsel8 d_wsel9 d_wsel10 d_wsel11 d_wsel12 d_wsel13 d_wsel14 d_wsel15
+  d_rsel0 d_rsel1 d_rsel2 d_rsel3 d_rsel4 d_rsel5 d_rsel6 d_rsel7 d_rsel8 d_rsel9 d_rsel10 d_rsel11 d_rsel12 d_rsel13 d_rsel14 d_rsel15
+  d_tsel] line_bridge
.model line_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n
Acontrols [pre_b rst_b] [d_pre d_rst] inverting_bridge
.model inverting_bridge dac_bridge out_low={vddl} out_high=0 out_undef={vddl/2} t_rise=0.2n t_fall=0.2n
