* Converter power, 5 pF converted continuously
.include converter.sp

* conversion conditions
.param cx=5p
.param refsel=0
.param trim=16
.param tramp=1u
.param trelease=30u

* two conversions: the second, from done to done, runs as in continuous use
.param steps_max={ceil((cx + 0.5p) * 0.357 / 150f) + 4}
.param tstop={trelease + (24 + 32 + 2 + 2 * steps_max + 10) * 200n + (8 + 32 + 2 + 2 * steps_max + 10 + 4) * 200n}
.csparam half={vdd / 2}
.csparam supply={vdd}

.save v(done) i(vsupply)

.tran 10n {tstop} 0 20n

.control
run
rusage time

* average the supply current over one conversion cycle
meas tran first_done when v(done)=$&half rise=1
meas tran second_done when v(done)=$&half rise=2
meas tran supply_current avg i(vsupply) from=first_done to=second_done
let analog_power = -supply_current * $&supply * 1e6
echo "analog_power_uw = $&analog_power"
let cycle = (second_done - first_done) * 1e6
echo "cycle_us = $&cycle"
.endc
