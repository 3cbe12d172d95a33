* TDC start-to-stop sweep
.include ../analog/cdc_tdc.sp

* Sweep plan
* Each reading takes one period: a clear long enough for the ring to come to rest, start, stop after its
* delay, and the sample two nanoseconds later. The stop period is longer than the start period by the sweep
* step, so the delay grows by one step a reading, and the stop falls before the next start as long as the
* wait covers the span of a segment. The first run lets the ring turn freely to find the LSB. The sweep then
* runs in steps of LSB/2 from 3 to 29 LSB and in steps of LSB/8 from 28 to 37.5 LSB, across the first counter
* boundary; the TDC reads 0 up to about 4 LSB at tt, the delay of its start path.
.param lsb=30p free=10n
.param first1={3*lsb} step1={lsb/2} count1=52
.param first2={28*lsb} step2={lsb/8} count2=76
.param wait={0.4n+28*lsb}
.param period={wait+37.5*lsb+2n}
.param begin2={(count1+1)*period}
.param tstop={(count1+count2+1)*period+0.05n}
.param calibrate={period+wait+2.5n+70*lsb}
.param half={vdd/2}
.csparam period={period}
.csparam wait={wait}
.csparam first1={first1}
.csparam step1={step1}
.csparam count1={count1}
.csparam first2={first2}
.csparam step2={step2}
.csparam count2={count2}
.csparam tstop={tstop}
.csparam calibrate={calibrate}
.csparam half={half}

* Supplies
* the TDC has its own source so that its current can be read
vsupply vdd 0 pwl(0 0 0.5n {vdd})
vtdc vdd_tdc 0 pwl(0 0 0.5n {vdd})

* Controller clear
vclear clear_source 0 pulse({vdd} 0 {period+wait-0.3n} 100p 100p {period-wait+0.25n} {period})
xclear clr clear_source vdd 0 sg13g2_buf_1

* Early and signal edges
vstart start_source 0 pulse(0 {vdd} {period+wait} 100p 100p {period-wait+0.03n} {period})
xstart start start_source vdd 0 sg13g2_buf_1
* two segments in series, each a finite pulse train
vstop1 stop_source stop_part pulse(0 {vdd} {period+wait+first1+free} 100p 100p {period-wait-first1+0.03n} {period+step1} {count1})
vstop2 stop_part 0 pulse(0 {vdd} {begin2+wait+first2+free} 100p 100p {period-wait-first2+0.03n} {period+step2} {count2})
xstop stop stop_source vdd 0 sg13g2_buf_1

* Device under test
xtdc vdd_tdc 0 start stop clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ c0 c1 c2 c3 c4 c5 c6 ovf corr hit cdc_tdc

* Controller inputs
* the input capacitance of a kit buffer
cload_q0 q0 0 2.5f
cload_q1 q1 0 2.5f
cload_q2 q2 0 2.5f
cload_q3 q3 0 2.5f
cload_q4 q4 0 2.5f
cload_q5 q5 0 2.5f
cload_q6 q6 0 2.5f
cload_q7 q7 0 2.5f
cload_q8 q8 0 2.5f
cload_q9 q9 0 2.5f
cload_q10 q10 0 2.5f
cload_q11 q11 0 2.5f
cload_q12 q12 0 2.5f
cload_q13 q13 0 2.5f
cload_q14 q14 0 2.5f
cload_c0 c0 0 2.5f
cload_c1 c1 0 2.5f
cload_c2 c2 0 2.5f
cload_c3 c3 0 2.5f
cload_c4 c4 0 2.5f
cload_c5 c5 0 2.5f
cload_c6 c6 0 2.5f
cload_ovf ovf 0 2.5f
cload_corr corr 0 2.5f
cload_hit hit 0 2.5f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit) i(vtdc) v(xtdc.n14)

.control
* Find the LSB from two free ring turns
tran 10p $&calibrate
let ring_from = period + wait
meas tran turn_first when v(xtdc.n14)=$&half rise=1 td=$&ring_from
meas tran turn_second when v(xtdc.n14)=$&half rise=2 td=$&ring_from
let lsb_found = (turn_second - turn_first)/30
let lsb_free_ps = 1e12*lsb_found
echo "lsb_free_ps = $&lsb_free_ps"
meas tran ring_running_amps avg i(vtdc) from=$&turn_first to=$&turn_second
* idle while held clear, as between conversions
let idle_from = period/2
let idle_to = period - 0.05n
meas tran ring_idle_amps avg i(vtdc) from=$&idle_from to=$&idle_to
let ring_running_ua = -1e6*ring_running_amps
let ring_idle_ua = -1e6*ring_idle_amps
echo "ring_running_ua = $&ring_running_ua"
echo "ring_idle_ua = $&ring_idle_ua"

* Sweep with the found LSB
alterparam free=0
alterparam lsb=$&lsb_found
reset
tran $&period $&tstop

* Sample every output at the end of each period
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit)
let reading = time/period - 2
let second = reading gt (count1 - 0.5)
let delay = (1 - second)*(first1 + reading*step1) + second*(first2 + (reading - count1)*step2)
set wr_singlescale
set wr_vecnames
wrdata tdc_samples.txt reading delay v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit)
.endc
.end
