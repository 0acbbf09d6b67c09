v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia PTAT core current from net voltages} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l250 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l251 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l252 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l253 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l255 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 0 0 0 {name=xrf}
C {lab_pin.sym} 500 10 0 0 {name=l256 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 500 30 0 0 {name=l257 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 50 0 0 {name=l258 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l260 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l261 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l262 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l263 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l264 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l265 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l266 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l267 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l268 sig_type=std_logic lab=0}
C {vsource.sym} 720 400 0 0 {name=Vrf value="0.1" savecurrent=false}
C {lab_pin.sym} 720 370 0 0 {name=l269 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 720 430 0 0 {name=l270 sig_type=std_logic lab=0}
C {isource.sym} 840 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 840 370 0 0 {name=l271 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 430 0 0 {name=l272 sig_type=std_logic lab=inn}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 700 0 0 {name=Rcopy_1
L=28.480
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l273 sig_type=std_logic lab=rsa}
C {lab_pin.sym} 1200 730 0 0 {name=l274 sig_type=std_logic lab=rsa_1}
C {lab_pin.sym} 1180 700 0 0 {name=l275 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 700 0 0 {name=Rcopy_2
L=28.480
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 670 0 0 {name=l276 sig_type=std_logic lab=rsa_1}
C {lab_pin.sym} 1440 730 0 0 {name=l277 sig_type=std_logic lab=0}
C {lab_pin.sym} 1420 700 0 0 {name=l278 sig_type=std_logic lab=0}
C {vsource.sym} 1440 400 0 0 {name=Vrs value="1" savecurrent=false}
C {lab_pin.sym} 1440 370 0 0 {name=l279 sig_type=std_logic lab=rsa}
C {lab_pin.sym} 1440 430 0 0 {name=l280 sig_type=std_logic lab=0}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let rsh_ohm = 1 / abs(i(vrs))
let iptat_ua = (v(xdut.xamp.da) - v(xdut.xamp.ea)) / rsh_ohm * 1e6
print rsh_ohm iptat_ua
.endc
"}
