v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divmag tia bias chain currents and bandwidth on the schematic} 0 -120 0 0 0.4 0.4 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l299 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l300 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 10 0 0 {name=l301 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l302 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 0 {name=l304 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l306 sig_type=std_logic lab=0}
C {capa.sym} 240 400 0 0 {name=Cpdp value="\{cpd\}" m=1}
C {lab_pin.sym} 240 370 0 0 {name=l307 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 430 0 0 {name=l308 sig_type=std_logic lab=0}
C {capa.sym} 360 400 0 0 {name=Cpdn value="\{cpd\}" m=1}
C {lab_pin.sym} 360 370 0 0 {name=l309 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 430 0 0 {name=l310 sig_type=std_logic lab=0}
C {capa.sym} 480 400 0 0 {name=Clp value="\{cload\}" m=1}
C {lab_pin.sym} 480 370 0 0 {name=l311 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 430 0 0 {name=l312 sig_type=std_logic lab=0}
C {capa.sym} 600 400 0 0 {name=Cln value="\{cload\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l313 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l314 sig_type=std_logic lab=0}
C {isource.sym} 720 400 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 720 370 0 0 {name=l315 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 430 0 0 {name=l316 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 600 0 0 {name=control only_toplevel=false value=".options klu
.control
op
let i_iptat_ua = abs(@m.xdut.xamp.xmpa.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_iref_ua = abs(@m.xdut.xamp.xmrout.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_mref_ua = abs(@m.xdut.xamp.xmref.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_pref_ua = abs(@m.xdut.xamp.xmpref.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_rsrc_ua = abs(@m.xdut.xamp.xmrsrc.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_rep_ua = abs(@m.xdut.xamp.xmrep.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_cgp_ua = abs(@m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_cgn_ua = abs(@m.xdut.xamp.xmcgn.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_t1_ua = abs(@m.xdut.xamp.xmt1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_t2_ua = abs(@m.xdut.xamp.xmt2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_t3_ua = abs(@m.xdut.xamp.xmt3.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_t4_ua = abs(@m.xdut.xamp.xmt4.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_bsp_ua = abs(@m.xdut.xamp.xmbsp.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_bsn_ua = abs(@m.xdut.xamp.xmbsn.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_osp_ua = abs(@m.xdut.xamp.xmosp.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i_osn_ua = abs(@m.xdut.xamp.xmosn.msky130_fd_pr__nfet_01v8[id]) * 1e6
print i_iptat_ua i_iref_ua i_mref_ua i_pref_ua i_rsrc_ua i_rep_ua i_cgp_ua i_cgn_ua i_t1_ua i_t2_ua i_t3_ua i_t4_ua i_bsp_ua i_bsn_ua i_osp_ua i_osn_ua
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
