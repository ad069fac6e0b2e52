v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {fm_top.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -60 0 1 {name=p_ifp lab=ifp}
C {lab_pin.sym} 100 -40 0 1 {name=p_ifn lab=ifn}
C {lab_pin.sym} -100 -60 0 0 {name=p_rfp lab=rfp}
C {lab_pin.sym} -100 -40 0 0 {name=p_rfn lab=rfn}
C {lab_pin.sym} -100 0 0 0 {name=p_lop lab=lop}
C {lab_pin.sym} -100 20 0 0 {name=p_lon lab=lon}
C {lab_pin.sym} -100 60 0 0 {name=p_pd lab=pd}
C {lab_pin.sym} -100 80 0 0 {name=p_iref lab=iref}
C {lab_pin.sym} 0 -120 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=p_vss lab=0}
