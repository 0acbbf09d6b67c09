v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia operating point} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l6 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 0 0 0 {name=xrf}
C {lab_pin.sym} 500 10 0 0 {name=l7 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 500 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 50 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l11 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l13 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l15 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l17 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 720 400 0 0 {name=Vrf value="0.1" savecurrent=false}
C {lab_pin.sym} 720 370 0 0 {name=l20 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 720 430 0 0 {name=l21 sig_type=std_logic lab=0}
C {isource.sym} 840 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 840 370 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 430 0 0 {name=l23 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let idd_ma = -i(vvdd) * 1e3
let vin_v = v(inp)
let vout_v = v(outp)
let rf_ohm = 0.1 / abs(i(vrf))
let rf_dc_ua = (v(outn) - v(inp)) / rf_ohm * 1e6
print idd_ma vin_v vout_v rf_ohm rf_dc_ua
alter iin dc = 10u
op
let dvout_10ua_mv = (v(outp) - v(outn)) * 1e3
print dvout_10ua_mv
.endc
"}
