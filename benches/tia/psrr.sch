v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia supply rejection with mismatch} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l149 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l150 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l152 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l154 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l156 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l157 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l158 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l159 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l160 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l162 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l164 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 720 370 0 0 {name=l165 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l166 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
ac dec 20 1e6 1e8
let gain = abs(v(outp) - v(outn)) / abs(v(vdd))
meas ac gain_10mhz find gain at=10e6
let psrr_10mhz_db = -20 * log10(max(gain_10mhz, 1e-12))
print psrr_10mhz_db
.endc
"}
