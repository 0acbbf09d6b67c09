v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia closed-loop AC of the three cells} 0 -120 0 0 0.4 0.4 {}
C {tia_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l226 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l227 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l228 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l229 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l231 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 0 0 0 {name=xfbp}
C {lab_pin.sym} 500 10 0 0 {name=l232 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 30 0 0 {name=l233 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 50 0 0 {name=l234 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 200 0 0 {name=xfbn}
C {lab_pin.sym} 500 210 0 0 {name=l235 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 230 0 0 {name=l236 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 250 0 0 {name=l237 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l239 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l240 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l241 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l242 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l243 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l244 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l245 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l246 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l247 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 720 370 0 0 {name=l248 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l249 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
ac dec 50 1e5 1e10
let tz = abs(v(outp) - v(outn))
meas ac tz_1mhz_ohm find tz at=1e6
let rel = tz / tz_1mhz_ohm
meas ac bw_3db_hz when rel = 0.70710678 fall=1
let bw_3db_mhz = bw_3db_hz / 1e6
meas ac rel_max max rel
let peaking_db = 20 * log10(rel_max)
if peaking_db < 0
  let peaking_db = 0
end
print bw_3db_mhz peaking_db
.endc
"}
