* Front end delay, sensitivity and charge per step
.include ../analog/cdc_frontend.sp

.param vx = {0.70*vdd}
.param vlow = 0.69
.param vhigh = {0.84*vdd}
.param kearly = 0.77
.param cx = 5.5p

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Step clock, 200 ns high and 200 ns low
vclock clock 0 pulse(0 {vdd} 20n 100p 100p 199.9n 400n)

* Vearly follower output and decoupling
vearly_source early_source 0 {kearly*vdd}
.subckt bench_vearly source out vss
; follower output impedance
rout source out 15k
cdecouple out vss 4p
.ends bench_vearly

* Capacitor at Vx
xbuffer_a step_a clock vdd vss sg13g2_buf_1
xvearly_a early_source vearly_a vss bench_vearly
ccx_a cx_a vss {cx}
vmeter_a cx_a vcx_a 0
xdut_a vdd vss vcx_a vearly_a step_a sig_a early_a lead_a cdc_frontend
csig_a sig_a vss 12f
cearly_a early_a vss 12f
xlead_a lead_load_a lead_a vdd vss sg13g2_buf_1

* Capacitor at the lowest read Vcx
xbuffer_b step_b clock vdd vss sg13g2_buf_1
xvearly_b early_source vearly_b vss bench_vearly
ccx_b vcx_b vss {cx}
xdut_b vdd vss vcx_b vearly_b step_b sig_b early_b lead_b cdc_frontend
csig_b sig_b vss 12f
cearly_b early_b vss 12f
xlead_b lead_load_b lead_b vdd vss sg13g2_buf_1

* Capacitor above Vearly, signal edge first
xbuffer_c step_c clock vdd vss sg13g2_buf_1
xvearly_c early_source vearly_c vss bench_vearly
ccx_c vcx_c vss {cx}
xdut_c vdd vss vcx_c vearly_c step_c sig_c early_c lead_c cdc_frontend
csig_c sig_c vss 12f
cearly_c early_c vss 12f
xlead_c lead_load_c lead_c vdd vss sg13g2_buf_1

* Precharge the capacitors until 11 ns
* A switch holds them, because an .ic is lost when the operating point falls back to a transient one.
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15
vrelease release 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vprecharge_a level_a 0 {vx}
sprecharge_a level_a cx_a release 0 precharge_switch
vprecharge_b level_b 0 {vlow}
sprecharge_b level_b vcx_b release 0 precharge_switch
vprecharge_c level_c 0 {vhigh}
sprecharge_c level_c vcx_c release 0 precharge_switch

.control
save vdd step_a sig_a early_a lead_a cx_a i(vmeter_a) vcx_b step_b sig_b early_b lead_b vcx_c lead_c
+ xdut_b.xsignal.n1 xdut_b.xsignal.n2 xdut_b.xsignal.n3 xdut_b.xsignal.n4 xdut_b.xsignal.n5 xdut_b.xsignal.n6
+ xdut_b.xearly.n1 xdut_b.xearly.n2 xdut_b.xearly.n3 xdut_b.xearly.n4 xdut_b.xearly.n5 xdut_b.xearly.n6 vearly_b
tran 50p 830n
meas tran supply find v(vdd) at=1n
let half = supply/2
let high = 0.9*supply

* Delay at Vx, first and second measured edge
meas tran t_step1 when v(step_a)=half rise=1
meas tran t_sig1 when v(sig_a)=half rise=1
meas tran t_early1 when v(early_a)=half rise=1
meas tran t_step2 when v(step_a)=half rise=2
meas tran t_sig2 when v(sig_a)=half rise=2
meas tran v_edge1 find v(cx_a) at=19n
meas tran v_edge2 find v(cx_a) at=419n
let delay_vref = (t_sig1 - t_step1)*1e9
let delay_early = (t_early1 - t_step1)*1e9
let sensitivity = ((t_sig2 - t_step2) - (t_sig1 - t_step1))/(v_edge1 - v_edge2)*1e9
echo "delay_vref_ns = $&delay_vref"
echo "delay_early_ns = $&delay_early"
echo "s_ps_per_mv = $&sensitivity"

* Charge per edge and per step
meas tran q_measured integ i(vmeter_a) from=19n to=219n
meas tran q_clearing integ i(vmeter_a) from=219n to=419n
let q_measured_fc = q_measured*1e15
let q_clearing_fc = q_clearing*1e15
let csw = (q_measured + q_clearing)/v_edge1*1e15
echo "q_measured_fc = $&q_measured_fc"
echo "q_clearing_fc = $&q_clearing_fc"
echo "csw_ff = $&csw"

* Finish time at the lowest read Vcx
meas tran t_step_low when v(step_b)=half rise=1
meas tran t_sig_low when v(sig_b)=high rise=1
meas tran t_lead_low when v(lead_b)=high rise=1
let t_done = t_sig_low
if t_lead_low > t_sig_low
  let t_done = t_lead_low
end
let deadline = (t_done - t_step_low)*1e9
echo "deadline_ns = $&deadline"

* Stage loads before each opposite edge
meas tran rail_clear_signal find v(vcx_b) at=219n
meas tran rail_measure_signal find v(vcx_b) at=419n
meas tran rail_clear_early find v(vearly_b) at=219n
meas tran rail_measure_early find v(vearly_b) at=419n
let worst = 1
foreach branch signal early
  let rail_clear = rail_clear_{$branch}
  let rail_measure = rail_measure_{$branch}
  foreach stage 1 2 3 4 5 6
    meas tran load_clear find v(xdut_b.x{$branch}.n{$stage}) at=219n
    meas tran load_measure find v(xdut_b.x{$branch}.n{$stage}) at=419n
    let fraction_clear = load_clear/rail_clear
    let fraction_measure = load_measure/rail_measure
    if fraction_clear < 0.5
      let fraction_clear = 1 - fraction_clear
    end
    if fraction_measure < 0.5
      let fraction_measure = 1 - fraction_measure
    end
    if fraction_clear < worst
      let worst = fraction_clear
    end
    if fraction_measure < worst
      let worst = fraction_measure
    end
  end
end
let settled = worst*100
echo "settled_pct = $&settled"

* Comparator decision, both orders
meas tran lead_early_first find v(lead_a) at=219n
meas tran lead_signal_first find v(lead_c) at=219n
meas tran lead_cleared find v(lead_a) at=419n
let lead_early_first_v = lead_early_first
let lead_signal_first_v = lead_signal_first
let lead_cleared_v = lead_cleared
echo "lead_early_first_v = $&lead_early_first_v"
echo "lead_signal_first_v = $&lead_signal_first_v"
echo "lead_cleared_v = $&lead_cleared_v"
.endc
.end
