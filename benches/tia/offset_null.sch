v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia output offset, operating point and null sweep} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l281 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l282 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l283 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l284 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l286 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l288 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l289 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l290 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l291 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l292 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l293 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l294 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l295 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l296 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 720 370 0 0 {name=l297 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l298 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let vos_abs_mv = abs(vos_mv)
print vos_abs_mv vos_mv
dc iin -40u 40u 4u
let vd = v(outp) - v(outn)
meas dc i_null when vd = 0 cross=1
meas dc vd_low find vd at=-10u
meas dc vd_high find vd at=10u
let tz_dc_ohm = (vd_low - vd_high) / 20u
let vos_null_mv = i_null * tz_dc_ohm * 1e3
print vos_null_mv tz_dc_ohm
.endc
"}
