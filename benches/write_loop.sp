write driver loop gain, with cell 0 on wbus and with wbus alone

* supply and bias
Vdda vdda 0 {vdd}
Iref vdda vbn 10u
Xbias vbn vbnc vbp vbpc vbpf vdda 0 bias

* vin at mid range through the mux, test input deselected
Vsource source 0 2.1
Rsource source vin 1k
Vtest vtest 0 1.6
Vtsel tsel 0 0
Vtselb tselb 0 {vdd}
Xmux vin vtest tsel tselb vmux vdda 0 input_mux

* The loop is broken by a series source between wbus and fb. The fb side is the
* driver's input gate, so voltage injection alone gives the loop gain there.
Xdriver vmux fb wbus vbn vdda 0 write_driver
Vinject fb wbus dc 0 ac 1

* row with cell 0's write switch set by closed, every other cell switch open,
* rbus precharged to vref
.param closed=1
Vwsw0 wsw0 0 {closed*vdd}
Vwswb0 wswb0 0 {(1-closed)*vdd}
Vhigh high 0 {vdd}
Vvref reference 0 1.6
Rvref reference vref 500
Vpresw presw 0 {vdd}
Xrow wbus rbus vref presw
+ wsw0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wswb0 high high high high high high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high high high high high high high high high high high
+ vdda 0 cell_row

.control
set num_threads=1

* Each run prints its figures before the next analysis replaces the plot. A measure
* that fails keeps the value set before it, so a figure is printed only when its
* measure moved that value.
foreach closed 1 0
  alterparam closed=$closed
  reset

  op
  let offset = 1000*abs(v(wbus)-v(vmux))
  echo "op_offset_mv = $&offset"

  ac dec 40 1k 10g
  let loop = -v(wbus)/v(fb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let dc_gain = loop_db[0]
  echo "loop_gain_db = $&dc_gain"

  let unity_gain_hz = -1
  meas ac unity_gain_hz when loop_db=0 fall=1
  if unity_gain_hz > 0
    let unity_gain = unity_gain_hz/1e6
    echo "unity_gain_mhz = $&unity_gain"
    let unity_phase_deg = 1
    meas ac unity_phase_deg find loop_phase at=unity_gain_hz
    if unity_phase_deg < 1
      let margin = 180+unity_phase_deg
      echo "phase_margin_deg = $&margin"
    end
  end

  if vecmin(loop_phase) < -180
    let crossover_hz = -1
    meas ac crossover_hz when loop_phase=-180 fall=1
    if crossover_hz > 0
      let crossover_gain_db = 0
      meas ac crossover_gain_db find loop_db at=crossover_hz
      if crossover_gain_db < 0
        let gain_margin = -crossover_gain_db
        echo "gain_margin_db = $&gain_margin"
      end
    end
  end
end
.endc

.end
