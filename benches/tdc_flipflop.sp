* TDC sampling flip-flop capture skew
.include ../analog/cdc_tdc.sp

* Sweep plan
* Two sampling flip-flops, one for rising and one for falling data, share one sampling clock with the TDC's
* other thirteen. Every period clears them, moves each data edge by one step against the clock edge and
* reads the outputs while the clock is still high. A first period finds the delays of the drivers, a coarse
* pass of 20 ps steps finds each capture instant and a fine pass sweeps 1 ps steps around it. The capture
* instant is the latest data crossing, against the clock crossing, that is still captured, and skew is the
* rising instant less the falling one.
.param period=3n
.param clock_at=1.2n
.param clock_width=1.2n
.param read_at={clock_at+1.15n}
.param step=20p
.param count=1
.param start_rise=0
.param start_fall=0
.param data_width=1.6n
.param half={vdd/2}
.csparam period={period}
.csparam read_at={read_at}
.csparam half={half}
.csparam fifth={vdd/5}
.csparam four_fifths={4*vdd/5}
.csparam step={step}
.csparam count={count}
.csparam tstop={count*period}

* Supplies
vsupply vdd 0 {vdd}

* Clear
vclear clear_source 0 pulse(0 {vdd} 0.1n 20p 20p 0.3n {period})
xclear clear clear_source vdd 0 sg13g2_buf_1
xclearb clearb clear vdd 0 sg13g2_inv_1

* Sampling clock
* a copy of the TDC's clock driver, with the stop flag low so that the clock falls with stop
vstop stop_source 0 pulse(0 {vdd} {clock_at} 20p 20p {clock_width} {period})
xstop stop stop_source vdd 0 sg13g2_buf_1
xpstop stopb stop vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnstop stopb stop 0 0 sg13_lv_nmos w=0.42u l=0.13u
xpsc sampleup clear vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsa sample stopb sampleup vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsb sample vdd sampleup vdd sg13_lv_pmos w=1u l=0.13u
xnsa sample stopb lowsample 0 sg13_lv_nmos w=2u l=0.13u
xnsb lowsample vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xnsc sample clear 0 0 sg13_lv_nmos w=0.6u l=0.13u
xpsi sampleb sample vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnsi sampleb sample 0 0 sg13_lv_nmos w=0.42u l=0.13u
* a copy of the TDC's capture clock pair
xpcs sampleinverse sample vdd vdd sg13_lv_pmos w=4u l=0.13u
xncs sampleinverse sample 0 0 sg13_lv_nmos w=2u l=0.13u
xpcc capture sampleinverse vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xncc capture sampleinverse 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xnco open vdd sampleinverse 0 sg13_lv_nmos w=1u l=0.13u
xpco open 0 sampleinverse vdd sg13_lv_pmos w=1u l=0.13u
* wire estimate, sampling line across 17 flip-flops
cw_sample sample 0 5f
* wire estimate, capture pair across 15 flip-flops
cw_capture capture 0 4f
cw_open open 0 4f

* Data edges
* Each data node is a ring stage output driven by a ring stage and loaded by the next one.
vrise source_rise 0 pulse(0 {vdd} {clock_at+start_rise} 20p 20p {data_width} {period+step})
vfall source_fall 0 pulse({vdd} 0 {clock_at+start_fall} 20p 20p {data_width} {period+step})
xbrise buffered_rise source_rise vdd 0 sg13g2_buf_1
xbfall buffered_fall source_fall vdd 0 sg13g2_buf_1
xarise buffered_rise before_rise vdd 0 cdc_tdc_stage
xafall buffered_fall before_fall vdd 0 cdc_tdc_stage
xdrise before_rise d_rise vdd 0 cdc_tdc_stage
xdfall before_fall d_fall vdd 0 cdc_tdc_stage
xnrise d_rise after_rise vdd 0 cdc_tdc_stage
xnfall d_fall after_fall vdd 0 cdc_tdc_stage
* wire estimate, as on the ring
cw_rise d_rise 0 1f
cw_fall d_fall 0 1f
cw_before_rise before_rise 0 1f
cw_before_fall before_fall 0 1f

* Flip-flops under test
xrise d_rise capture open q_rise vdd 0 cdc_tdc_sample
xfall d_fall capture open q_fall vdd 0 cdc_tdc_sample

* Clock loads
* the other thirteen samplers and the ring enable on the capture pair, and the stop flag and gating latch
* on the sampling line
xload1 vdd capture open load1 vdd 0 cdc_tdc_sample
xload2 0 capture open load2 vdd 0 cdc_tdc_sample
xload3 vdd capture open load3 vdd 0 cdc_tdc_sample
xload4 0 capture open load4 vdd 0 cdc_tdc_sample
xload5 vdd capture open load5 vdd 0 cdc_tdc_sample
xload6 0 capture open load6 vdd 0 cdc_tdc_sample
xload7 vdd capture open load7 vdd 0 cdc_tdc_sample
xload8 0 capture open load8 vdd 0 cdc_tdc_sample
xload9 vdd capture open load9 vdd 0 cdc_tdc_sample
xload10 0 capture open load10 vdd 0 cdc_tdc_sample
xload11 vdd capture open load11 vdd 0 cdc_tdc_sample
xload12 0 capture open load12 vdd 0 cdc_tdc_sample
xload13 vdd capture open load13 vdd 0 cdc_tdc_sample
xhit clearb sample hitfirst hitsecond hitb vdd 0 cdc_tdc_core
xlatchp latchb sample latchup vdd sg13_lv_pmos w=1.2u l=0.13u
xlatchk latchb sample keepdown 0 sg13_lv_nmos w=0.6u l=0.13u
xenablep vdd capture vdd vdd sg13_lv_pmos w=2u l=0.13u
xenablen 0 capture 0 0 sg13_lv_nmos w=0.6u l=0.13u

* Controller inputs
* the input capacitance of a kit buffer
cload_rise q_rise 0 2.5f
cload_fall q_fall 0 2.5f

.save v(capture) v(d_rise) v(d_fall) v(q_rise) v(q_fall)

.control
* Find the driver delays
tran 100p $&tstop
meas tran clock_first when v(capture)=$&half rise=1
meas tran rise_first when v(d_rise)=$&half rise=1
meas tran fall_first when v(d_fall)=$&half fall=1
let rise_start = clock_first - rise_first - 250p
let fall_start = clock_first - fall_first - 250p
* Vectors stay with their plot, so values carried between runs are variables.
set rise_start = "$&rise_start"
set fall_start = "$&fall_start"
foreach pass 0 1
  * Sweep the data edges
  alterparam start_rise=$rise_start
  alterparam start_fall=$fall_start
  if $pass = 0
    alterparam step=20p
    alterparam count=20
  else
    alterparam step=1p
    alterparam count=40
  end
  reset
  tran 100p $&tstop
  meas tran clock_first when v(capture)=$&half rise=1
  meas tran rise_first when v(d_rise)=$&half rise=1
  meas tran fall_first when v(d_fall)=$&half fall=1
  * Count the captured periods, and the outputs found between a fifth and four fifths of the supply. q is the
  * inverse of the captured level.
  let rise_count = 0
  let fall_count = 0
  let between = 0
  let k = 0
  while k < count
    let t = k*period + read_at
    meas tran rise_q find v(q_rise) at=$&t
    meas tran fall_q find v(q_fall) at=$&t
    if rise_q < half
      let rise_count = rise_count + 1
    end
    if fall_q > half
      let fall_count = fall_count + 1
    end
    if rise_q > fifth
      if rise_q < four_fifths
        let between = between + 1
      end
    end
    if fall_q > fifth
      if fall_q < four_fifths
        let between = between + 1
      end
    end
    let k = k + 1
  end
  echo "pass $pass counts $&rise_count $&fall_count of $&count, $&between between the rails"
  * Place each capture instant between the last captured and the first missed period
  let rise_at = rise_first - clock_first + (rise_count - 0.5)*step
  let fall_at = fall_first - clock_first + (fall_count - 0.5)*step
  * Centre the fine pass on the coarse instants
  let rise_start = $rise_start + (rise_count - 0.5)*step - 20p
  let fall_start = $fall_start + (fall_count - 0.5)*step - 20p
  set rise_start = "$&rise_start"
  set fall_start = "$&fall_start"
end

* Check that every sweep crossed its capture instant
let missed = 0
foreach name rise_count fall_count
  if $name < 1
    let missed = 1
  end
  if $name > count - 1
    let missed = 1
  end
end
if missed > 0
  echo "error: a fine sweep missed its capture instant"
  quit 1
end

* Print the capture instants and the skew
let rise_ps = 1e12*rise_at
let fall_ps = 1e12*fall_at
let skew_ps = rise_ps - fall_ps
echo "capture_rise_ps = $&rise_ps"
echo "capture_fall_ps = $&fall_ps"
echo "skew_ps = $&skew_ps"
echo "between_rails = $&between"
rusage time
.endc
.end
