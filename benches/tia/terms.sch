v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia noise terms on the schematic} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l190 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l191 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l192 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l193 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l195 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l197 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l198 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l199 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l200 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l201 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l202 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l203 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l204 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l205 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 720 370 0 0 {name=l206 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l207 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".control
noise v(outp, outn) iin dec 50 1e6 350e6 1
setplot noise2
let irn_na = inoise_total * 1e9
print irn_na
print all > terms.txt
.endc
"}
