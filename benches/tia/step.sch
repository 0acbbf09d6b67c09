v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia differential current step} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l113 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l114 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l116 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l118 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l120 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l121 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l122 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l123 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l124 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l126 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l128 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="pulse(0 10u 100p 1p 1p 10n 20n)"}
C {lab_pin.sym} 720 370 0 0 {name=l129 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l130 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
tran 1p 3n
let vd = v(outn) - v(outp)
meas tran v0 avg vd from=0 to=90p
meas tran vfinal avg vd from=2.5n to=3n
let swing = vfinal - v0
let v10 = v0 + 0.1 * swing
let v90 = v0 + 0.9 * swing
meas tran t10 when vd = v10 rise=1
meas tran t90 when vd = v90 rise=1
meas tran vmax max vd from=100p to=3n
let rise_ps = (t90 - t10) * 1e12
let overshoot_pct = (vmax - vfinal) / swing * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let step_tz_ohm = swing / 10u
print rise_ps overshoot_pct step_tz_ohm
.endc
"}
