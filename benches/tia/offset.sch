v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia output offset with mismatch} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l131 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l132 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l134 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l136 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l138 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l139 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l140 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l141 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l142 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l144 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l146 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 720 370 0 0 {name=l147 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l148 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let vos_abs_mv = abs(vos_mv)
print vos_abs_mv vos_mv
.endc
"}
