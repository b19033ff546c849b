v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=phi2}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=fill}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=bias_en}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=rrl_fast}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=rrl_reset}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=out}
C {texfill_bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -100 10 0 0 {name=l_xbias_vdd lab=vdd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l_xbias_vss lab=vss}
C {devices/lab_pin.sym} 100 10 2 0 {name=l_xbias_ib_gm1 lab=ib_gm1}
C {devices/lab_pin.sym} 100 30 2 0 {name=l_xbias_ib_gm2 lab=ib_gm2}
C {devices/lab_pin.sym} 100 50 2 0 {name=l_xbias_ib_out lab=ib_out}
C {devices/lab_pin.sym} 100 70 2 0 {name=l_xbias_ib_rrl lab=ib_rrl}
C {texfill_gm1.sym} 400 0 0 0 {name=xgm1}
C {devices/lab_pin.sym} 300 10 0 0 {name=l_xgm1_vdd lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l_xgm1_vss lab=vss}
C {devices/lab_pin.sym} 300 50 0 0 {name=l_xgm1_inp lab=inp}
C {devices/lab_pin.sym} 300 70 0 0 {name=l_xgm1_inn lab=inn}
C {devices/lab_pin.sym} 300 90 0 0 {name=l_xgm1_corp lab=corp}
C {devices/lab_pin.sym} 300 110 0 0 {name=l_xgm1_corn lab=corn}
C {devices/lab_pin.sym} 300 130 0 0 {name=l_xgm1_ib lab=ib_gm1}
C {devices/lab_pin.sym} 300 150 0 0 {name=l_xgm1_phi1 lab=phi1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l_xgm1_phi2 lab=phi2}
C {devices/lab_pin.sym} 300 190 0 0 {name=l_xgm1_fill lab=fill}
C {devices/lab_pin.sym} 500 10 2 0 {name=l_xgm1_vm lab=vm}
C {devices/lab_pin.sym} 500 30 2 0 {name=l_xgm1_dump lab=dump}
C {texfill_gm2.sym} 400 320 0 0 {name=xgm2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l_xgm2_vdd lab=vdd}
C {devices/lab_pin.sym} 300 350 0 0 {name=l_xgm2_vss lab=vss}
C {devices/lab_pin.sym} 300 370 0 0 {name=l_xgm2_inp lab=inp}
C {devices/lab_pin.sym} 300 390 0 0 {name=l_xgm2_inn lab=inn}
C {devices/lab_pin.sym} 300 410 0 0 {name=l_xgm2_ib lab=ib_gm2}
C {devices/lab_pin.sym} 300 430 0 0 {name=l_xgm2_bias_en lab=bias_en}
C {devices/lab_pin.sym} 300 450 0 0 {name=l_xgm2_fill lab=fill}
C {devices/lab_pin.sym} 300 470 0 0 {name=l_xgm2_rrl_fast lab=rrl_fast}
C {devices/lab_pin.sym} 500 330 2 0 {name=l_xgm2_vm lab=vm}
C {devices/lab_pin.sym} 500 350 2 0 {name=l_xgm2_dump lab=dump}
C {texfill_out.sym} 800 0 0 0 {name=xout}
C {devices/lab_pin.sym} 700 10 0 0 {name=l_xout_vdd lab=vdd}
C {devices/lab_pin.sym} 700 30 0 0 {name=l_xout_vss lab=vss}
C {devices/lab_pin.sym} 700 50 0 0 {name=l_xout_vm lab=vm}
C {devices/lab_pin.sym} 700 70 0 0 {name=l_xout_dump lab=dump}
C {devices/lab_pin.sym} 700 90 0 0 {name=l_xout_ib lab=ib_out}
C {devices/lab_pin.sym} 900 10 2 0 {name=l_xout_out lab=out}
C {texfill_rrl.sym} 0 320 0 0 {name=xrrl}
C {devices/lab_pin.sym} -100 330 0 0 {name=l_xrrl_vdd lab=vdd}
C {devices/lab_pin.sym} -100 350 0 0 {name=l_xrrl_vss lab=vss}
C {devices/lab_pin.sym} -100 370 0 0 {name=l_xrrl_inp lab=inp}
C {devices/lab_pin.sym} -100 390 0 0 {name=l_xrrl_inn lab=inn}
C {devices/lab_pin.sym} -100 410 0 0 {name=l_xrrl_ib lab=ib_rrl}
C {devices/lab_pin.sym} -100 430 0 0 {name=l_xrrl_phi1 lab=phi1}
C {devices/lab_pin.sym} -100 450 0 0 {name=l_xrrl_phi2 lab=phi2}
C {devices/lab_pin.sym} -100 470 0 0 {name=l_xrrl_rrl_fast lab=rrl_fast}
C {devices/lab_pin.sym} -100 490 0 0 {name=l_xrrl_rrl_reset lab=rrl_reset}
C {devices/lab_pin.sym} 100 330 2 0 {name=l_xrrl_corp lab=corp}
C {devices/lab_pin.sym} 100 350 2 0 {name=l_xrrl_corn lab=corn}
C {wire_load.sym} 1100 400 0 0 {name=CWvm value=20f}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l_cw_vm_p lab=vm}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l_cw_vm_m lab=vss}
C {wire_load.sym} 1180 400 0 0 {name=CWdump value=20f}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l_cw_dump_p lab=dump}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l_cw_dump_m lab=vss}
C {wire_load.sym} 1260 400 0 0 {name=CWcorp value=10f}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l_cw_corp_p lab=corp}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l_cw_corp_m lab=vss}
C {wire_load.sym} 1340 400 0 0 {name=CWcorn value=10f}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l_cw_corn_p lab=corn}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l_cw_corn_m lab=vss}
T {Estimated wire load between blocks: 20 fF on vm and dump, 10 fF on corp and corn} 1100 300 0 0 0.3 0.3 {}
