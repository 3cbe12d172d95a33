* Whole converter, one conversion from a supply ramp
.include converter.sp

* conversion conditions
.param cx=5p
.param refsel=0
.param trim=16
.param tramp=1u
.param trelease=2u

* run length: long settle, calibration, charge, steps at 150 fF a step, assembly and one period to read
.param steps_max={ceil((cx + 0.5p) * 0.357 / 150f) + 2}
.param tstop={trelease + (24 + 32 + 2 + 2 * steps_max + 10 + 1) * 200n}
.csparam half={vdd / 2}
.csparam release={trelease}

.save v(clk) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(xcore.vcx) v(xcore.vref) v(xcore.vearly) v(step) v(tdc_clr) v(xcore.sig) v(xcore.early) v(lead) v(hit)

.tran 10n {tstop} 0 10n
.control
run
rusage time tranpoints

* write the edges that set the simulation cost
set wr_singlescale
set numdgt=12
wrdata edges.txt v(clk) v(step) v(xcore.early) v(xcore.sig)

* read the result half a period after done
meas tran done_time when v(done)=$&half rise=1
let sample = done_time + 100n
meas tran count0 find v(count0) at=$&sample
meas tran count1 find v(count1) at=$&sample
meas tran count2 find v(count2) at=$&sample
meas tran count3 find v(count3) at=$&sample
meas tran count4 find v(count4) at=$&sample
meas tran count5 find v(count5) at=$&sample
meas tran count6 find v(count6) at=$&sample
meas tran count7 find v(count7) at=$&sample
meas tran fine0 find v(fine0) at=$&sample
meas tran fine1 find v(fine1) at=$&sample
meas tran fine2 find v(fine2) at=$&sample
meas tran fine3 find v(fine3) at=$&sample
meas tran fine4 find v(fine4) at=$&sample
meas tran fine5 find v(fine5) at=$&sample
meas tran fine6 find v(fine6) at=$&sample
meas tran fine7 find v(fine7) at=$&sample
echo "threshold_v = $&half"
echo "release_time = $&release"
.endc
