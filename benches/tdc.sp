* TDC start-to-stop sweep and free ring
.include ../analog/cdc_tdc.sp

* Sweep plan
* Every reading takes one period: clear, start, stop after its delay, and the read-out one clock period
* after the clear is released, just before the next clear, where the controller samples a reading. The
* stop period is longer than the start period by one sweep step, so the delay grows by one step a
* reading. The sweep covers two ring turns with both counter wraps, 608 readings or about 71 LSB, from a
* stop that comes with the start, so that counts of 0 and 1 must each hold through the read-out with the
* ring stopped anywhere in its turn. Its step is LSB/8.5, finer than LSB/8, because the ring's codes in
* the sweep came out 1.3% shorter than the free ring's LSB at tt and would have had fewer than 8 points.
* A run may take only the readings from first on, so that parts of the sweep can run side by side.
* Each run starts with one reading one step before its first, which is not kept, so that every kept
* reading follows another reading one period earlier, as in one unbroken sweep. The flip-flops' inner
* nodes float while the ring rests and drift for microseconds, and a reading straight after the operating
* point came 7 ps later at stage 10 than the next at ss_cold, which made each run's first reading step
* back against the previous run's last.
* With free_ring set, the run holds the stop off and lets the ring turn until the counter overflows, which
* gives the LSB that the sweep runs take.
.param lsb=50p
.param steps_per_lsb=8.5 readings=608 first=0
.param free_ring=0
.param step={lsb/steps_per_lsb}
* Read each reading one 5 MHz clock period after the clear is released, as the controller does. The
* outputs must hold that long, up to 200 ns after the stop.
.param clock=200n
.param active_at=2n
.param release_at={active_at-0.9n}
.param period={release_at+clock}
.param stop_at=2.1n
.param stop_width={period-stop_at-(first+readings)*step-0.4n}
* Long enough for the overflow at the slowest corner, about 320 ns at ss_cold
.param free_span=600n
.param free={free_ring*free_span}
.param tstop={(readings+2)*period}
.param half={vdd/2}
.param high={0.8*vdd}
.csparam free_ring={free_ring}
.csparam free_span={free_span}
.csparam period={period}
.csparam first={first}
.csparam step={step}
.csparam active_at={active_at}
.csparam tstop={tstop}
.csparam half={half}
.csparam high={high}

* Supplies
* The TDC has its own source so that its current can be read. It ramps up from 0 V under the clear,
* because the operating point of the TDC's many latches failed at tt and ss_cold. The stimulus buffers
* keep a steady supply, so that no start edge comes out of the ramp.
vsupply vdd 0 {vdd}
vtdc vdd_tdc 0 pwl(0 0 0.5n {vdd})

* Controller clear and early edge
* The controller releases the clear at the clock edge that raises the branch step, and the early edge comes
* a discharge later, so the clear falls 0.9 ns before the early edge here. Released three buffer delays
* before it, the clear was still falling as the ring started, and the first reading of each run, after the
* operating point, started the ring 13 ps later than the others at ss_cold. Clear rises as the active phase
* ends and stays high for 1 ns.
vactive active 0 pulse(0 {vdd} {active_at} 20p 20p {period-1.9n+free} {period+free})
vclear clear_source 0 pulse({vdd} 0 {release_at} 20p 20p {period-1n+free} {period+free})
xclear clr clear_source vdd 0 sg13g2_buf_1
xdelay1 active_1 active vdd 0 sg13g2_buf_1
xdelay2 active_2 active_1 vdd 0 sg13g2_buf_1
xstart start active_2 vdd 0 sg13g2_buf_1

* Signal edge
vstop stop_source 0 pulse(0 {vdd} {stop_at+free+(first-1)*step} 20p 20p {stop_width} {period+step})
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

.save v(start) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit) i(vtdc) v(xtdc.n14)

.control
set wr_singlescale
set wr_vecnames
if free_ring > 0
  * Let the ring turn until the overflow bit sets
  stop when v(ovf) > $&high
  tran 100p $&free_span
  meas tran turn_first when v(xtdc.n14)=$&half rise=2
  meas tran turn_last when v(xtdc.n14)=$&half rise=6
  meas tran ring_running_amps avg i(vtdc) from=$&turn_first to=$&turn_last
  let ring_running_ua = -1e6*ring_running_amps
  echo "ring_running_ua = $&ring_running_ua"

  * Count timepoints of the running ring
  let free_points = length(time)
  let free_end = time[free_points - 1]
  let ring_points_per_ns = free_points/(1e9*(free_end - active_at))
  echo "free_points = $&free_points"
  echo "ring_points_per_ns = $&ring_points_per_ns"

  * Write the last stage and the counter at every timepoint
  wrdata tdc_free.txt v(start) v(xtdc.n14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf)
else
  tran $&period $&tstop
  let sweep_points = length(time)
  echo "sweep_points = $&sweep_points"

  * Read every output just before the next clear
  linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit)
  let reading = time/period - 2
  let delay = (reading + first)*step
  wrdata tdc_samples.txt reading delay v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(ovf) v(corr) v(hit)
end
.endc
.end
