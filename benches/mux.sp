* Mux charge time, on-resistance and charge injection
.include ../analog/cdc_mux.sp
.include ../analog/cdc_frontend.sp

.param vstart = 0.65
.param vprobe = 0.7
.param kref = 0.70

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Sensor on from 20 to 400 ns, charge from 50 to 250 ns
vsense_control sense_control 0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)
vcharge_control charge_control 0 pulse(0 {vdd} 50n 100p 100p 199.9n 1u)
xbuffer_sense s_sense sense_control vdd vss sg13g2_buf_1
xbuffer_charge s_chg charge_control vdd vss sg13g2_buf_1
xbuffer_cref s_cref vss vdd vss sg13g2_buf_1
xbuffer_vref s_vref vss vdd vss sg13g2_buf_1

* Sensor behind the pad
cpad sense vss 0.5p
rseries sense sensor 1k
csensor sensor vss 8p

* Precharge the sensor to the lowest Vcx until 11 ns
* A switch holds it, because an .ic is lost when the operating point falls back to a transient one.
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15
vrelease release 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vprecharge level 0 {vstart}
sprecharge level sensor release 0 precharge_switch

* Vref follower output and decoupling
vref_source ref_source 0 {kref*vdd}
rref_out ref_source vref 8k
cref_decouple vref vss 2p

* Mux into an idle front end
xdut vdd vss sense vref vcx s_sense s_cref s_vref s_chg cdc_mux
vearly_level early_level 0 {(kref + 0.07)*vdd}
xstep step vss vdd vss sg13g2_buf_1
xfrontend vdd vss vcx early_level step sig early lead cdc_frontend
csig sig vss 12f
cearly early vss 12f

* On-resistance probe at fixed Vcx
xprobe vdd vss sense_probe vref_probe vcx_probe s_on vss s_on vss cdc_mux
xbuffer_on s_on vdd vdd vss sg13g2_buf_1
vcx_force vcx_probe 0 {vprobe}
vsense_force sense_probe 0 {vprobe + 0.01}
vvref_force vref_probe 0 {vprobe + 0.01}

.control
save vdd sensor vcx i(vsense_force) i(vvref_force)
tran 50p 500n
meas tran supply find v(vdd) at=1n

* Charge error after half and one period
meas tran v_half find v(sensor) at=150n
meas tran v_charged find v(sensor) at=249n
let charge_error_half = (supply - v_half)*1e3
let charge_error = (supply - v_charged)*1e3
echo "charge_error_half_mv = $&charge_error_half"
echo "charge_error_mv = $&charge_error"

* On-resistance at the probe level
meas tran i_sense find i(vsense_force) at=100n
meas tran i_vref find i(vvref_force) at=100n
let ron_sense = -0.01/i_sense/1e3
let ron_vref = -0.01/i_vref/1e3
echo "ron_sense_kohm = $&ron_sense"
echo "ron_vref_kohm = $&ron_vref"

* Charge switch and sensor switch injection
meas tran v_released find v(sensor) at=390n
meas tran v_isolated find v(sensor) at=490n
let inject = (v_released - v_charged)*8.5e-12*1e15
let inject_sense = (v_isolated - v_released)*8.5e-12*1e15
echo "inject_fc = $&inject"
echo "inject_sense_fc = $&inject_sense"
.endc
.end
