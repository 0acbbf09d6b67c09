v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia startup from 0 V supply} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l24 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="dc \{vdd\} pwl(0 0 1u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l31 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l33 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l35 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l37 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l39 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 720 370 0 0 {name=l40 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l41 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let idd_op_ma = -i(vvdd) * 1e3
let vocm_op_v = (v(outp) + v(outn)) / 2
print idd_op_ma vocm_op_v
save vvdd#branch outp outn
tran 2n 5u
let idd = -i(vvdd) * 1e3
let vocm = (v(outp) + v(outn)) / 2
meas tran idd_5us_ma find idd at=5u
meas tran vocm_5us_v find vocm at=5u
meas tran idd_ripple_ma pp idd from=4u to=5u
meas tran idd_peak_ma max idd
let idd_err_pct = 100 * (idd_5us_ma / op1.idd_op_ma - 1)
let idd_err_abs_pct = abs(idd_err_pct)
let idd_ripple_pct = 100 * idd_ripple_ma / op1.idd_op_ma
let vocm_err_mv = (vocm_5us_v - op1.vocm_op_v) * 1e3
let idd_peak_pct = 100 * idd_peak_ma / op1.idd_op_ma
print idd_err_pct idd_err_abs_pct idd_ripple_pct vocm_err_mv idd_peak_pct
.endc
"}
