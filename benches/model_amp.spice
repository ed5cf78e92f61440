* model bench, read path: charge amplifier and follower with the row's rbus as load
* Five read cycles of 100 ns, each with precharge 0 to 10 ns and reset 0 to 15 ns. A current
* pulse from 20 to 30 ns puts 0, 140, 280, 420 or 560 fC onto rbus, as a read would.
.param cycle=100n first=50n
Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

Vreference reference 0 1.6
Rreference reference vref 500
Vrst rst_source 0 pulse({vdd} 0 {first+15n} 0.2n 0.2n 84.8n {cycle})
Rrst rst_source rst 200
Vrstb rstb_source 0 pulse(0 {vdd} {first+16n} 0.2n 0.2n 83.8n {cycle})
Rrstb rstb_source rstb 200
Vpre pre_source 0 pulse({vdd} 0 {first+10n} 0.2n 0.2n 89.8n {cycle})
Rpre pre_source presw 200
Xamp rbus rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Xfollower aout out vbpf vbpc vdda 0 source_follower
Cout out 0 2p

* the row, every switch open
Xrow wbus rbus vref presw
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 cell_row
Vwbus wbus 0 2.1

* The pulse is flat for 9 ns with 0.5 ns edges, so it carries its current times 9.5 ns.
.param unit=140f/9.5n
Iinject 0 rbus pwl(0 0
+ 170n 0 170.5n {1*unit} 179.5n {1*unit} 180n 0
+ 270n 0 270.5n {2*unit} 279.5n {2*unit} 280n 0
+ 370n 0 370.5n {3*unit} 379.5n {3*unit} 380n 0
+ 470n 0 470.5n {4*unit} 479.5n {4*unit} 480n 0)

* Every storage node sits behind open switches with no DC path but junction leakage, and at
* ss_cold the operating point did not converge without one. 1 TOhm from every node to ground
* gives it. The amplifier holds rbus, so its 1.6 pA moves aout by about 1 uV over the run.
.option method=gear reltol=1e-3 trtol=10 klu rshunt=1e12
.control
set num_threads=1
save v(aout) v(rbus) v(out)
tran 0.1n 550n 0 0.5n

* each cycle: charge, aout and out at 99 ns, and the steps of aout and rbus from the empty
* cycle's sample, in uV. The reset switch's charge leaves aout about 30 mV above vref, and it
* settles for some 8 ns after the switch opens, so the steps are not taken from 19 ns.
linearize v(aout) v(rbus) v(out)
let before = 500 + 990
let aout_rest = v(aout)[before]
let rbus_rest = v(rbus)[before]
echo "amp_rest $&aout_rest $&rbus_rest"
let cycle = 0
while cycle < 5
  let sample = 500 + 1000 * cycle + 990
  let charge_fc = 140 * cycle
  let aout_step_uv = 1e6 * (v(aout)[sample] - v(aout)[before])
  let rbus_step_uv = 1e6 * (v(rbus)[sample] - v(rbus)[before])
  let aout_at_sample = v(aout)[sample]
  let out_at_sample = v(out)[sample]
  echo "amp_read $&charge_fc $&aout_at_sample $&out_at_sample $&aout_step_uv $&rbus_step_uv"
  let cycle = cycle + 1
end

* settling of the largest read: aout 5, 10 and 15 ns after the pulse ends, from the sample, in uV
let sample = 500 + 4000 + 990
let settle_5_uv = 1e6 * (v(aout)[4850] - v(aout)[sample])
let settle_10_uv = 1e6 * (v(aout)[4900] - v(aout)[sample])
let settle_15_uv = 1e6 * (v(aout)[4950] - v(aout)[sample])
echo "amp_settle $&settle_5_uv $&settle_10_uv $&settle_15_uv"
.endc
