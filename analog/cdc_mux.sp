* Capacitor and reference mux

* Transmission gate with its own complement
.subckt cdc_mux_gate vdd vss a b on wp=6u lp=0.13u
* Make complement
; drives the wide PMOS gate
xmp1 onb on vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn1 onb on vss vss sg13_lv_nmos w=1u l=0.13u
; NMOS gate a stage later, so both halves open together
xmp2 ond onb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2 ond onb vss vss sg13_lv_nmos w=1u l=0.13u

* Pass gate
; PMOS carries Vcx from 0.65 V up to VDD
xmp3 a onb b vdd sg13_lv_pmos w={wp} l={lp}
; NMOS helps only at the low end of the Vcx range
xmn3 a ond b vss sg13_lv_nmos w={wp/2} l=0.13u
.ends cdc_mux_gate

.subckt cdc_mux vdd vss sense vref vcx s_sense s_cref s_vref s_chg
* Sensor, reference capacitor and Vref
* The sensor and Cref gates are kept moderate because the gate current of the closed
* PMOS leaves vcx at every step, about 0.2 nA at ff_hot for 8 um.
xsense vdd vss sense vcx s_sense cdc_mux_gate wp=8u
; matches the sensor path so Cref is read the same way
xcref vdd vss cref vcx s_cref cdc_mux_gate wp=8u
; longer PMOS leaks less out of vcx near VDD, still small beside the follower output impedance
xvref vdd vss vref vcx s_vref cdc_mux_gate wp=8u lp=0.3u

* Reference capacitor
; 4 pF at 1.5 fF/um2
xcref_cap cref vss cap_cmim w=51.64u l=51.64u

* Charge switch
; drives the wide switch gates
xmp1 chargeb s_chg vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn1 chargeb s_chg vss vss sg13_lv_nmos w=1u l=0.13u
; one stage later, so the middle node is grounded only once the switch is open
xmp2 charge chargeb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2 charge chargeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 ground_middle charge vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn3 ground_middle charge vss vss sg13_lv_nmos w=0.15u l=0.13u

* Series switch with grounded middle
* Open, the middle node sits at ground, so the device on vcx has its gate above its source
* once Vcx is below VDD, and leaks far less than one device at zero gate voltage.
* Near VDD it still leaks out of vcx, so that device has a longer channel.
xmp4 middle chargeb vdd vdd sg13_lv_pmos w=16u l=0.13u
xmp5 vcx chargeb middle vdd sg13_lv_pmos w=12u l=0.3u
xmn4 middle ground_middle vss vss sg13_lv_nmos w=0.3u l=0.13u

* Cancel charge switch injection
; a quarter of the vcx device, as its gate current also leaves vcx at every step
xmp6 vcx charge vcx vdd sg13_lv_pmos w=3u l=0.3u

* Wire loads
cw_vcx vcx vss 5f ; wire estimate, long route to the front end
cw_sense sense vss 3f ; wire estimate, pad route
cw_vref vref vss 3f ; wire estimate
cw_cref cref vss 2f ; wire estimate
.ends cdc_mux
