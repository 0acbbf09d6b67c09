v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia reference startup on the schematic} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l208 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l209 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l210 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l211 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l213 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="dc \{vdd\} pwl(0 0 1u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l215 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l216 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l217 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l218 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l219 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l220 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l221 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l222 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l223 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 720 370 0 0 {name=l224 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l225 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let iref_op_ua = abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[id]) * 1e6
let idd_op_ma = -i(vvdd) * 1e3
print iref_op_ua idd_op_ma
save @m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[id] vvdd#branch
tran 2n 5u
let iref = abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[id]) * 1e6
let idd = -i(vvdd) * 1e3
meas tran iref_peak_ua max iref
meas tran idd_peak_ma max idd
meas tran iref_5us_ua find iref at=5u
meas tran iref_ripple_ua pp iref from=4u to=5u
let iref_err_pct = 100 * (iref_5us_ua / op1.iref_op_ua - 1)
let iref_err_abs_pct = abs(iref_err_pct)
let iref_ripple_pct = 100 * iref_ripple_ua / op1.iref_op_ua
let band = 0.98 * op1.iref_op_ua
meas tran t_band when iref = band rise=1
let t_band_us = t_band * 1e6
print iref_err_pct iref_err_abs_pct iref_ripple_pct t_band_us
.endc
"}
