v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia loop gain, Tian probes in antiphase} 0 -120 0 0 0.4 0.4 {}
C {tia_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l78 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l79 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l83 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 0 0 0 {name=xfbp}
C {lab_pin.sym} 500 10 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 30 0 0 {name=l85 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 500 50 0 0 {name=l86 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 200 0 0 {name=xfbn}
C {lab_pin.sym} 500 210 0 0 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 230 0 0 {name=l88 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 500 250 0 0 {name=l89 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l91 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l92 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l93 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l94 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l95 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l96 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l97 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l99 sig_type=std_logic lab=0}
C {vsource.sym} 720 400 0 0 {name=Vtp value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 720 370 0 0 {name=l100 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 720 430 0 0 {name=l101 sig_type=std_logic lab=inp}
C {vsource.sym} 840 400 0 0 {name=Vtn value="dc 0 ac -1" savecurrent=false}
C {lab_pin.sym} 840 370 0 0 {name=l102 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 840 430 0 0 {name=l103 sig_type=std_logic lab=inn}
C {isource.sym} 960 400 0 0 {name=Itp value="dc 0 ac 0"}
C {lab_pin.sym} 960 370 0 0 {name=l104 sig_type=std_logic lab=0}
C {lab_pin.sym} 960 430 0 0 {name=l105 sig_type=std_logic lab=inp}
C {isource.sym} 1080 400 0 0 {name=Itn value="dc 0 ac 0"}
C {lab_pin.sym} 1080 370 0 0 {name=l106 sig_type=std_logic lab=0}
C {lab_pin.sym} 1080 430 0 0 {name=l107 sig_type=std_logic lab=inn}
C {tia_fb.sym} 400 400 0 0 {name=xzf}
C {lab_pin.sym} 500 410 0 0 {name=l108 sig_type=std_logic lab=zfa}
C {lab_pin.sym} 500 430 0 0 {name=l109 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 450 0 0 {name=l110 sig_type=std_logic lab=0}
C {vsource.sym} 1200 400 0 0 {name=Vzf value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1200 370 0 0 {name=l111 sig_type=std_logic lab=zfa}
C {lab_pin.sym} 1200 430 0 0 {name=l112 sig_type=std_logic lab=0}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
ac dec 50 1e5 1e10
let vx1 = v(inp)
let ip1 = i(vtp)
let izf = i(vzf)
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 50 1e5 1e10
let vx2 = v(inp)
let ip2 = i(vtp)
let tian = 2 * (ac1.ip1 * vx2 - ac1.vx1 * ip2) - ac1.vx1 - ip2
let t = -1 / (1 - 1 / tian)
let tmag = abs(t)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac t0 find tmag at=1e6
meas ac fc_hz when tdb = 0 fall=1
meas ac ph_fc find tph when tdb = 0 fall=1
let pm_deg = 180 + ph_fc
let fc_mhz = fc_hz / 1e6
let trel = tmag / t0
meas ac p1_hz when trel = 0.70710678 fall=1
meas ac f135_hz when tph = -135 fall=1
let p1_mhz = p1_hz / 1e6
let f135_mhz = f135_hz / 1e6
print pm_deg fc_mhz p1_mhz f135_mhz
* The closed loop that this loop gain predicts, by the asymptotic-gain
* model: the ideal transimpedance 2 Zf, with Zf of a third tia_fb across
* a 1 V source, times T / (1 + T); its bandwidth and peaking against the
* ac bench's on the whole tia (design review, finding 10).
let zf = -1 / ac1.izf
let tzl = abs(2 * zf * t / (1 + t))
meas ac tzl_1mhz find tzl at=1e6
let tzl_rel = tzl / tzl_1mhz
meas ac lg_bw_hz when tzl_rel = 0.70710678 fall=1
meas ac tzl_max max tzl_rel
let lg_peaking_db = 20 * log10(tzl_max)
if lg_peaking_db < 0
  let lg_peaking_db = 0
end
let lg_bw_mhz = lg_bw_hz / 1e6
print lg_peaking_db lg_bw_mhz
.endc
"}
