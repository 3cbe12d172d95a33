* TDC sampling flip-flop capture skew
.include ../analog/cdc_tdc.sp

* Sweep plan
* Four flip-flops, one of each kind for rising and for falling data, share one sampling clock. Every period
* clears them, moves each data edge by one step against the clock edge and reads the outputs while the clock
* is still high. A first period finds the delays of the drivers, a coarse pass of 20 ps steps finds each
* capture instant and a fine pass sweeps 1 ps steps around it. The capture instant is the latest data
* crossing, against the clock crossing, that is still captured, and skew is the rising instant less the
* falling one.
.param period=3n
.param clock_at=1.2n
.param clock_width=1.2n
.param read_at={clock_at+1.15n}
.param step=20p
.param count=1
.param start_high_rise=0
.param start_high_fall=0
.param start_low_rise=0
.param start_low_fall=0
.param data_width=1.6n
.param half={vdd/2}
.csparam period={period}
.csparam read_at={read_at}
.csparam half={half}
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
xpsa sampleup stopb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsb sampleup vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpsc sample clear sampleup vdd sg13_lv_pmos w=6u l=0.13u ng=2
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
vhr source_hr 0 pulse(0 {vdd} {clock_at+start_high_rise} 20p 20p {data_width} {period+step})
vhf source_hf 0 pulse({vdd} 0 {clock_at+start_high_fall} 20p 20p {data_width} {period+step})
vlr source_lr 0 pulse(0 {vdd} {clock_at+start_low_rise} 20p 20p {data_width} {period+step})
vlf source_lf 0 pulse({vdd} 0 {clock_at+start_low_fall} 20p 20p {data_width} {period+step})
xbhr buffered_hr source_hr vdd 0 sg13g2_buf_1
xbhf buffered_hf source_hf vdd 0 sg13g2_buf_1
xblr buffered_lr source_lr vdd 0 sg13g2_buf_1
xblf buffered_lf source_lf vdd 0 sg13g2_buf_1
xahr buffered_hr before_hr vdd 0 cdc_tdc_stage
xahf buffered_hf before_hf vdd 0 cdc_tdc_stage
xalr buffered_lr before_lr vdd 0 cdc_tdc_stage
xalf buffered_lf before_lf vdd 0 cdc_tdc_stage
xdhr before_hr d_hr vdd 0 cdc_tdc_stage
xdhf before_hf d_hf vdd 0 cdc_tdc_stage
xdlr before_lr d_lr vdd 0 cdc_tdc_stage
xdlf before_lf d_lf vdd 0 cdc_tdc_stage
xnhr d_hr after_hr vdd 0 cdc_tdc_stage
xnhf d_hf after_hf vdd 0 cdc_tdc_stage
xnlr d_lr after_lr vdd 0 cdc_tdc_stage
xnlf d_lf after_lf vdd 0 cdc_tdc_stage
* wire estimate, as on the ring
cw_hr d_hr 0 1f
cw_hf d_hf 0 1f
cw_lr d_lr 0 1f
cw_lf d_lf 0 1f
cw_before_hr before_hr 0 1f
cw_before_hf before_hf 0 1f
cw_before_lr before_lr 0 1f
cw_before_lf before_lf 0 1f

* Flip-flops under test
xhr d_hr capture open clear clearb q_hr vdd 0 cdc_tdc_sample_high
xhf d_hf capture open clear clearb q_hf vdd 0 cdc_tdc_sample_high
xlr d_lr capture open clear clearb q_lr vdd 0 cdc_tdc_sample_low
xlf d_lf capture open clear clearb q_lf vdd 0 cdc_tdc_sample_low

* Clock loads
* the other eleven samplers, and the stop flag, gating latch and ring enable on the sampling line
xload1 vdd capture open clear clearb load1 vdd 0 cdc_tdc_sample_high
xload2 0 capture open clear clearb load2 vdd 0 cdc_tdc_sample_low
xload3 vdd capture open clear clearb load3 vdd 0 cdc_tdc_sample_high
xload4 0 capture open clear clearb load4 vdd 0 cdc_tdc_sample_low
xload5 vdd capture open clear clearb load5 vdd 0 cdc_tdc_sample_high
xload6 0 capture open clear clearb load6 vdd 0 cdc_tdc_sample_low
xload7 vdd capture open clear clearb load7 vdd 0 cdc_tdc_sample_high
xload8 0 capture open clear clearb load8 vdd 0 cdc_tdc_sample_low
xload9 vdd capture open clear clearb load9 vdd 0 cdc_tdc_sample_high
xload10 0 capture open clear clearb load10 vdd 0 cdc_tdc_sample_low
xload11 vdd capture open clear clearb load11 vdd 0 cdc_tdc_sample_high
xhit clearb sample hitfirst hitsecond hitb vdd 0 cdc_tdc_core
xlatchp latchb sample latchup vdd sg13_lv_pmos w=0.5u l=0.13u
xlatchk latchb sample keepdown 0 sg13_lv_nmos w=0.2u l=0.13u
xenablep vdd sample vdd vdd sg13_lv_pmos w=2u l=0.13u
xenablen 0 sample 0 0 sg13_lv_nmos w=0.6u l=0.13u

* Controller inputs
* the input capacitance of a kit buffer
cload_hr q_hr 0 2.5f
cload_hf q_hf 0 2.5f
cload_lr q_lr 0 2.5f
cload_lf q_lf 0 2.5f

.save v(capture) v(d_hr) v(d_hf) v(d_lr) v(d_lf) v(q_hr) v(q_hf) v(q_lr) v(q_lf)

.control
* Find the driver delays
tran 100p $&tstop
meas tran clock_first when v(capture)=$&half rise=1
meas tran high_rise_first when v(d_hr)=$&half rise=1
meas tran high_fall_first when v(d_hf)=$&half fall=1
meas tran low_rise_first when v(d_lr)=$&half rise=1
meas tran low_fall_first when v(d_lf)=$&half fall=1
let high_rise_start = clock_first - high_rise_first - 250p
let high_fall_start = clock_first - high_fall_first - 250p
let low_rise_start = clock_first - low_rise_first - 250p
let low_fall_start = clock_first - low_fall_first - 250p
* Vectors stay with their plot, so values carried between runs are variables.
set high_rise_start = "$&high_rise_start"
set high_fall_start = "$&high_fall_start"
set low_rise_start = "$&low_rise_start"
set low_fall_start = "$&low_fall_start"
foreach pass 0 1
  * Sweep the data edges
  alterparam start_high_rise=$high_rise_start
  alterparam start_high_fall=$high_fall_start
  alterparam start_low_rise=$low_rise_start
  alterparam start_low_fall=$low_fall_start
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
  meas tran high_rise_first when v(d_hr)=$&half rise=1
  meas tran high_fall_first when v(d_hf)=$&half fall=1
  meas tran low_rise_first when v(d_lr)=$&half rise=1
  meas tran low_fall_first when v(d_lf)=$&half fall=1
  * Count the captured periods
  let high_rise_count = 0
  let high_fall_count = 0
  let low_rise_count = 0
  let low_fall_count = 0
  let k = 0
  while k < count
    let t = k*period + read_at
    meas tran high_rise_q find v(q_hr) at=$&t
    meas tran high_fall_q find v(q_hf) at=$&t
    meas tran low_rise_q find v(q_lr) at=$&t
    meas tran low_fall_q find v(q_lf) at=$&t
    if high_rise_q > half
      let high_rise_count = high_rise_count + 1
    end
    if high_fall_q < half
      let high_fall_count = high_fall_count + 1
    end
    if low_rise_q > half
      let low_rise_count = low_rise_count + 1
    end
    if low_fall_q < half
      let low_fall_count = low_fall_count + 1
    end
    let k = k + 1
  end
  echo "pass $pass counts $&high_rise_count $&high_fall_count $&low_rise_count $&low_fall_count of $&count"
  * Place each capture instant between the last captured and the first missed period
  let high_rise_at = high_rise_first - clock_first + (high_rise_count - 0.5)*step
  let high_fall_at = high_fall_first - clock_first + (high_fall_count - 0.5)*step
  let low_rise_at = low_rise_first - clock_first + (low_rise_count - 0.5)*step
  let low_fall_at = low_fall_first - clock_first + (low_fall_count - 0.5)*step
  * Centre the fine pass on the coarse instants
  let high_rise_start = $high_rise_start + (high_rise_count - 0.5)*step - 20p
  let high_fall_start = $high_fall_start + (high_fall_count - 0.5)*step - 20p
  let low_rise_start = $low_rise_start + (low_rise_count - 0.5)*step - 20p
  let low_fall_start = $low_fall_start + (low_fall_count - 0.5)*step - 20p
  set high_rise_start = "$&high_rise_start"
  set high_fall_start = "$&high_fall_start"
  set low_rise_start = "$&low_rise_start"
  set low_fall_start = "$&low_fall_start"
end

* Check that every sweep crossed its capture instant
let missed = 0
foreach name high_rise_count high_fall_count low_rise_count low_fall_count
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
let high_rise_ps = 1e12*high_rise_at
let high_fall_ps = 1e12*high_fall_at
let low_rise_ps = 1e12*low_rise_at
let low_fall_ps = 1e12*low_fall_at
let skew_high_ps = high_rise_ps - high_fall_ps
let skew_low_ps = low_rise_ps - low_fall_ps
echo "capture_high_rise_ps = $&high_rise_ps"
echo "capture_high_fall_ps = $&high_fall_ps"
echo "capture_low_rise_ps = $&low_rise_ps"
echo "capture_low_fall_ps = $&low_fall_ps"
echo "skew_high_ps = $&skew_high_ps"
echo "skew_low_ps = $&skew_low_ps"
rusage time
.endc
.end
