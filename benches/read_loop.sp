read_loop: charge amplifier loop gain in reset, gap and transfer

* phase select, changed between runs
.param reset_on=1 read_on=0

* supplies, reference and bias
Vdda vdda 0 {vdd}
Vreference vref_source 0 1.6
Rreference vref_source vref 500
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

* switch lines through 200 Ohm, about a shifter output
Vreset reset_line 0 {reset_on*vdd}
Rreset reset_line rst 200
Vresetb resetb_line 0 {(1-reset_on)*vdd}
Rresetb resetb_line rstb 200
Vread read_line 0 {read_on*vdd}
Rread read_line rsw0 200
Vreadb readb_line 0 {(1-read_on)*vdd}
Rreadb readb_line rswb0 200
Voff off_line 0 0
Roff off_line off 200
Von on_line 0 {vdd}
Ron on_line on 200

* write bus parked at the reference level
Vwrite wbus_source 0 1.6
Rwrite wbus_source wbus 1k

* row: precharge open, every write switch open, cell 0 read switch on read_on
Xrow wbus rbus vref off
+ off off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on on
+ rsw0 off off off off off off off off off off off off off off off
+ rswb0 on on on on on on on on on on on on on on on
+ vdda 0 cell_row

* amplifier, injection between rbus and the input gate
Xamp sense rbus vref rst rstb aout vbn vbnc vbp vbpc vdda 0 charge_amp
Vinject sense rbus dc 0 ac 1

* DC path for the operating point only
* 100 MOhm puts its pole near 2.5 kHz. At 1 GOhm the row's junction leakage at 85 C moves aout
* by up to 40 mV.
Rdc aout rbus 100meg

* With every switch open, the storage nodes have no DC path but junction leakage, and at ss
* with 3.6 V and -40 C the operating point of the gap and transfer phases did not converge.
* 1 TOhm from every node to ground gives them one and moves aout by under 0.3 mV.
.option rshunt=1e12

Xfollower aout out vbpf vbpc vdda 0 source_follower
Cload out 0 2p

.control
set num_threads=1
save vref aout rbus sense

foreach run 1 2 3
  set phase_name = reset
  if $run = 2
    set phase_name = gap
    alterparam reset_on=0
    reset
  end
  if $run = 3
    set phase_name = transfer
    alterparam read_on=1
    reset
  end

  * operating point
  op
  let offset = abs(v(aout)-v(vref))*1000
  echo "op_offset_mv = $&offset"

  * loop gain T = -v(rbus)/v(sense)
  ac dec 50 100 10g
  let loop = -v(rbus)/v(sense)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let gain_db = db(-v(aout)/v(sense))
  let low_gain_db = gain_db[0]
  echo "{$phase_name}_amplifier_gain_db = $&low_gain_db"

  * margins
  * A measure runs only where its curve crosses, and a figure is printed only when its measure
  * ran. The measures' own printout is discarded to keep the log to the figures.
  let unity_hz = -1
  let unity_phase_deg = 1000
  if vecmax(loop_db) > 0 & vecmin(loop_db) < 0
    meas ac unity_hz when loop_db=0 fall=1 > /dev/null
  end
  if unity_hz > 0
    meas ac unity_phase_deg find loop_phase at=$&unity_hz > /dev/null
  end
  if unity_phase_deg < 1000
    let margin = 180 + unity_phase_deg
    let unity_mhz = unity_hz/1e6
    echo "phase_margin_deg = $&margin"
    echo "{$phase_name}_unity_gain_mhz = $&unity_mhz"
  end
  let inversion_hz = -1
  let inversion_db = 1000
  if vecmin(loop_phase) < -180
    meas ac inversion_hz when loop_phase=-180 cross=1 > /dev/null
  end
  if inversion_hz > 0
    meas ac inversion_db find loop_db at=$&inversion_hz > /dev/null
  end
  if inversion_db < 1000
    let gain_margin = -inversion_db
    echo "{$phase_name}_gain_margin_db = $&gain_margin"
  end
end
.endc
.end
