v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia input-referred noise} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l60 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l61 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l65 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l67 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l68 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l69 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l71 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l72 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l73 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l75 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 720 370 0 0 {name=l76 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l77 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".control
noise v(outp, outn) iin dec 50 1e6 350e6 1
setplot noise2
let irn_na = inoise_total * 1e9
print irn_na
.endc
"}
