* TDC start-to-stop sweep
.include ../analog/cdc_tdc.sp

* Sweep plan
* The supplies ramp up in the first period, so no operating point of the latches is needed. Each reading
* then takes one period: clear with the falling start and stop, then start, then stop after its delay,
* then the sample at the end of the period. The stop period is longer than the start period by the sweep
* step, so the delay grows by one step a reading. The first run lets the ring turn freely to find the LSB.
* The sweep then runs from 2 to 26 LSB in steps of LSB/2 and from 26 to 37 LSB, across the first counter
* boundary, in steps of LSB/4; finer steps over a whole turn would take several times the CPU budget.
.param lsb=30p free=3n
.param period=8n
.param first1={free+2*lsb} step1={lsb/2} count1=48
.param first2={26*lsb} step2={lsb/4} count2=44
.param begin2={(count1+1)*period}
.param tstop={(count1+count2+1)*period+0.05n}
.param calibrate={period+6.2n}
.param half={vdd/2}
.csparam period={period}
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
vsupply vdd 0 pwl(0 0 1n {vdd})
vtdc vdd_tdc 0 pwl(0 0 1n {vdd})

* Controller clear
vclear clear_source 0 pulse(0 {vdd} {period+0.1n} 100p 100p 2n {period})
xclear clr clear_source vdd 0 sg13g2_buf_1

* Early and signal edges
vstart start_source 0 pulse(0 {vdd} {period+3n} 100p 100p {period-2.9n} {period})
xstart start start_source vdd 0 sg13g2_buf_1
* two segments in series, each a finite pulse train that falls just after its sample
vstop1 stop_source stop_part pulse(0 {vdd} {period+3n+first1} 100p 100p {period-2.9n-first1} {period+step1} {count1})
vstop2 stop_part 0 pulse(0 {vdd} {begin2+3n+first2} 100p 100p {period-2.9n-first2} {period+step2} {count2})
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
let ring_from = period + 3n
meas tran turn_first when v(xtdc.n14)=$&half rise=1 td=$&ring_from
meas tran turn_second when v(xtdc.n14)=$&half rise=2 td=$&ring_from
let lsb_found = (turn_second - turn_first)/30
echo "lsb_free_ps = $&lsb_found"
meas tran ring_running_amps avg i(vtdc) from=$&turn_first to=$&turn_second
let idle_from = period + 1.2n
let idle_to = period + 2n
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
let delay = (reading lt count1)*(first1 + reading*step1) + (reading ge count1)*(first2 + (reading - count1)*step2)
set wr_singlescale
set wr_vecnames
wrdata tdc_samples.txt reading delay v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit)
.endc
.end
