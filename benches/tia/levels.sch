v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia device levels on the schematic} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l167 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l168 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l172 sig_type=std_logic lab=0}
C {tia_fb.sym} 400 0 0 0 {name=xrf}
C {lab_pin.sym} 500 10 0 0 {name=l173 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 500 30 0 0 {name=l174 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 50 0 0 {name=l175 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l177 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l178 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l179 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l180 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l181 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l182 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l183 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l184 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l185 sig_type=std_logic lab=0}
C {vsource.sym} 720 400 0 0 {name=Vrf value="0.1" savecurrent=false}
C {lab_pin.sym} 720 370 0 0 {name=l186 sig_type=std_logic lab=rfa}
C {lab_pin.sym} 720 430 0 0 {name=l187 sig_type=std_logic lab=0}
C {isource.sym} 840 400 0 0 {name=Iin value="0"}
C {lab_pin.sym} 840 370 0 0 {name=l188 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 430 0 0 {name=l189 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let idd_ma = -i(vvdd) * 1e3
let cg_ma = @m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8[id] * 1e3
let iref_ua = abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[id]) * 1e6
let rf_ohm = 0.1 / abs(i(vrf))
let rf_dc_ua = (v(outn) - v(inp)) / rf_ohm * 1e6
print idd_ma cg_ma iref_ua rf_ohm rf_dc_ua
let branch_sum_ma = (abs(@m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmcgn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmt3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xamp.xmt4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmbsp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmbsn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmosp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmosn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmref.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmpref.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xamp.xmrsrc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xamp.xmpa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xamp.xmpb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xamp.xmla.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xamp.xmlb.msky130_fd_pr__pfet_01v8[id])) * 1e3
let x2_v = v(xdut.xamp.x2p)
let y2_v = v(xdut.xamp.y2p)
print branch_sum_ma x2_v y2_v
let m_mpa = (abs(@m.xdut.xamp.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmpa.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mpb = (abs(@m.xdut.xamp.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmpb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mea = (abs(@m.xdut.xamp.xmea.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmea.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_meb = (abs(@m.xdut.xamp.xmeb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmeb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mla = (abs(@m.xdut.xamp.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmla.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mlb = (abs(@m.xdut.xamp.xmlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmlb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mtail = (abs(@m.xdut.xamp.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mrout = (abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_msi = (abs(@m.xdut.xamp.xmsi.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmsi.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_msu = (abs(@m.xdut.xamp.xmsu.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmsu.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mref = (abs(@m.xdut.xamp.xmref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmref.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mpref = (abs(@m.xdut.xamp.xmpref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmpref.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mpdio = (abs(@m.xdut.xamp.xmpdio.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmpdio.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mrsrc = (abs(@m.xdut.xamp.xmrsrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmrsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mrep = (abs(@m.xdut.xamp.xmrep.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmrep.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mcgp = (abs(@m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m1p = (abs(@m.xdut.xamp.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm1p.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m2p = (abs(@m.xdut.xamp.xm2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm2p.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mbp = (abs(@m.xdut.xamp.xmbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmbp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mbsp = (abs(@m.xdut.xamp.xmbsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmbsp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m3p = (abs(@m.xdut.xamp.xm3p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xm3p.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_m4p = (abs(@m.xdut.xamp.xm4p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm4p.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mop = (abs(@m.xdut.xamp.xmop.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmop.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mosp = (abs(@m.xdut.xamp.xmosp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmosp.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mcgn = (abs(@m.xdut.xamp.xmcgn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmcgn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m1n = (abs(@m.xdut.xamp.xm1n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm1n.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m2n = (abs(@m.xdut.xamp.xm2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm2n.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mbn = (abs(@m.xdut.xamp.xmbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mbsn = (abs(@m.xdut.xamp.xmbsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmbsn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_m3n = (abs(@m.xdut.xamp.xm3n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xm3n.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_m4n = (abs(@m.xdut.xamp.xm4n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xm4n.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mon = (abs(@m.xdut.xamp.xmon.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmon.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mosn = (abs(@m.xdut.xamp.xmosn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmosn.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mt1 = (abs(@m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mt2 = (abs(@m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_mt3 = (abs(@m.xdut.xamp.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmt3.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_mt4 = (abs(@m.xdut.xamp.xmt4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmt4.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m_mpa
print m_mpb
print m_mea
print m_meb
print m_mla
print m_mlb
print m_mtail
print m_mrout
print m_msi
print m_msu
print m_mref
print m_mpref
print m_mpdio
print m_mrsrc
print m_mrep
print m_mcgp
print m_m1p
print m_m2p
print m_mbp
print m_mbsp
print m_m3p
print m_m4p
print m_mop
print m_mosp
print m_mcgn
print m_m1n
print m_m2n
print m_mbn
print m_mbsn
print m_m3n
print m_m4n
print m_mon
print m_mosn
print m_mt1
print m_mt2
print m_mt3
print m_mt4
.endc
"}
