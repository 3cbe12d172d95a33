* Capacitor and reference mux

* Transmission gate with its own complement
.subckt cdc_mux_gate vdd vss a b on wp=6u
* Make complement
; drives the wide PMOS gate
xmp1 onb on vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn1 onb on vss vss sg13_lv_nmos w=1u l=0.13u
; NMOS gate a stage later, so both halves open together
xmp2 ond onb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2 ond onb vss vss sg13_lv_nmos w=1u l=0.13u

* Pass gate
; PMOS carries Vcx from 0.65 V up to VDD
xmp3 a onb b vdd sg13_lv_pmos w={wp} l=0.13u
; NMOS helps only at the low end of the Vcx range
xmn3 a ond b vss sg13_lv_nmos w={wp/2} l=0.13u
.ends cdc_mux_gate

.subckt cdc_mux vdd vss sense vref vcx s_sense s_cref s_vref s_chg
* Sensor, reference capacitor and Vref
; wide for a low drop at Vcx = 0.7 V, slow cold
xsense vdd vss sense vcx s_sense cdc_mux_gate wp=16u
; matches the sensor path so Cref is read the same way
xcref vdd vss cref vcx s_cref cdc_mux_gate wp=16u
; small beside the follower output impedance
xvref vdd vss vref vcx s_vref cdc_mux_gate wp=8u

* Reference capacitor
; 4 pF at 1.5 fF/um2
xcref_cap cref vss cap_cmim w=51.64u l=51.64u

* Charge switch
; drives the wide switch gate
xmp1 chargeb s_chg vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 chargeb s_chg vss vss sg13_lv_nmos w=0.5u l=0.13u
; wide for 8.5 pF behind 1 kOhm in one period, slow cold
xmp2 vcx chargeb vdd vdd sg13_lv_pmos w=8u l=0.13u

* Cancel charge switch injection
; dummy takes back the channel charge released at turn-off,
; below half width because more than half of it goes to VDD
xmp3 chargeb_late chargeb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn3 chargeb_late chargeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp4 vcx chargeb_late vcx vdd sg13_lv_pmos w=3u l=0.13u

* Wire loads
cw_vcx vcx vss 5f ; wire estimate, long route to the front end
cw_sense sense vss 3f ; wire estimate, pad route
cw_vref vref vss 3f ; wire estimate
cw_cref cref vss 2f ; wire estimate
.ends cdc_mux
