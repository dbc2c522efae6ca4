v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 140 0 0 {name=p3 lab=bl}
C {iopin.sym} -160 170 0 0 {name=p4 lab=sl}
C {ipin.sym} -160 200 0 0 {name=p5 lab=blh}
C {ipin.sym} -160 230 0 0 {name=p6 lab=bll}
C {ipin.sym} -160 260 0 0 {name=p7 lab=slh}
C {ipin.sym} -160 290 0 0 {name=p8 lab=sll}
C {ipin.sym} -160 320 0 0 {name=p9 lab=rngb}
C {ipin.sym} -160 350 0 0 {name=p10 lab=vbnb}
C {ipin.sym} -160 380 0 0 {name=p11 lab=slk}
C {sky130_fd_pr/pfet_01v8.sym} 80 80 0 0 {name=MIBLLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 110 0 0 {name=l_MIBLLP_d sig_type=std_logic lab=bll_b}
C {lab_pin.sym} 60 80 0 0 {name=l_MIBLLP_g sig_type=std_logic lab=bll}
C {lab_pin.sym} 100 50 0 0 {name=l_MIBLLP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l_MIBLLP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 80 0 0 {name=MIBLLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 50 0 0 {name=l_MIBLLN_d sig_type=std_logic lab=bll_b}
C {lab_pin.sym} 320 80 0 0 {name=l_MIBLLN_g sig_type=std_logic lab=bll}
C {lab_pin.sym} 360 110 0 0 {name=l_MIBLLN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 80 0 0 {name=l_MIBLLN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MISLLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_MISLLP_d sig_type=std_logic lab=sll_b}
C {lab_pin.sym} 580 80 0 0 {name=l_MISLLP_g sig_type=std_logic lab=sll}
C {lab_pin.sym} 620 50 0 0 {name=l_MISLLP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l_MISLLP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 80 0 0 {name=MISLLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l_MISLLN_d sig_type=std_logic lab=sll_b}
C {lab_pin.sym} 840 80 0 0 {name=l_MISLLN_g sig_type=std_logic lab=sll}
C {lab_pin.sym} 880 110 0 0 {name=l_MISLLN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 80 0 0 {name=l_MISLLN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 80 0 0 {name=MIRNGBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 110 0 0 {name=l_MIRNGBP_d sig_type=std_logic lab=rngb_b}
C {lab_pin.sym} 1100 80 0 0 {name=l_MIRNGBP_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1140 50 0 0 {name=l_MIRNGBP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l_MIRNGBP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 80 0 0 {name=MIRNGBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 50 0 0 {name=l_MIRNGBN_d sig_type=std_logic lab=rngb_b}
C {lab_pin.sym} 1360 80 0 0 {name=l_MIRNGBN_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1400 110 0 0 {name=l_MIRNGBN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 80 0 0 {name=l_MIRNGBN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 320 0 0 {name=MBLHP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 350 0 0 {name=l_MBLHP_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 60 320 0 0 {name=l_MBLHP_g sig_type=std_logic lab=blg}
C {lab_pin.sym} 100 290 0 0 {name=l_MBLHP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 320 0 0 {name=l_MBLHP_b sig_type=std_logic lab=vdd}
T {L=0.35 keeps read leakage into bl in the pA range at ff, 100 C} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 320 0 0 {name=CMBL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l_CMBL_c0 sig_type=std_logic lab=bl}
C {lab_pin.sym} 340 350 0 0 {name=l_CMBL_c1 sig_type=std_logic lab=blg}
T {about 100 fF, a slow bl rise keeps the floating cell nodes of HRS rows near sl} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MBGU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l_MBGU_d sig_type=std_logic lab=blg}
C {lab_pin.sym} 580 320 0 0 {name=l_MBGU_g sig_type=std_logic lab=blh}
C {lab_pin.sym} 620 290 0 0 {name=l_MBGU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l_MBGU_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=MBGDS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 290 0 0 {name=l_MBGDS_d sig_type=std_logic lab=blg}
C {lab_pin.sym} 840 320 0 0 {name=l_MBGDS_g sig_type=std_logic lab=blh}
C {lab_pin.sym} 880 350 0 0 {name=l_MBGDS_s sig_type=std_logic lab=bgd}
C {lab_pin.sym} 880 320 0 0 {name=l_MBGDS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MBGDB L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 0 {name=l_MBGDB_d sig_type=std_logic lab=bgd}
C {lab_pin.sym} 1100 320 0 0 {name=l_MBGDB_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 350 0 0 {name=l_MBGDB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 320 0 0 {name=l_MBGDB_b sig_type=std_logic lab=vss}
T {bl rises near 10 mV/ns in range B} 1080 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=MBGDA L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l_MBGDA_d sig_type=std_logic lab=bgda}
C {lab_pin.sym} 1360 320 0 0 {name=l_MBGDA_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 350 0 0 {name=l_MBGDA_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 320 0 0 {name=l_MBGDA_b sig_type=std_logic lab=vss}
T {and near 40 mV/ns in range A} 1340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 560 0 0 {name=MBGDAS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 530 0 0 {name=l_MBGDAS_d sig_type=std_logic lab=bgd}
C {lab_pin.sym} 60 560 0 0 {name=l_MBGDAS_g sig_type=std_logic lab=rngb_b}
C {lab_pin.sym} 100 590 0 0 {name=l_MBGDAS_s sig_type=std_logic lab=bgda}
C {lab_pin.sym} 100 560 0 0 {name=l_MBGDAS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 560 0 0 {name=MBLLN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 530 0 0 {name=l_MBLLN_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 320 560 0 0 {name=l_MBLLN_g sig_type=std_logic lab=bll}
C {lab_pin.sym} 360 590 0 0 {name=l_MBLLN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 560 0 0 {name=l_MBLLN_b sig_type=std_logic lab=vss}
T {carries up to 0.3 mA of reset current} 300 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MBLLP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l_MBLLP_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 580 560 0 0 {name=l_MBLLP_g sig_type=std_logic lab=bll_b}
C {lab_pin.sym} 620 530 0 0 {name=l_MBLLP_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l_MBLLP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 560 0 0 {name=MSLHP L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 590 0 0 {name=l_MSLHP_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 840 560 0 0 {name=l_MSLHP_g sig_type=std_logic lab=slg}
C {lab_pin.sym} 880 530 0 0 {name=l_MSLHP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 560 0 0 {name=l_MSLHP_b sig_type=std_logic lab=vdd}
T {about 300 Ohm at 0.3 mA of reset current} 820 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 560 0 0 {name=CMIL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l_CMIL_c0 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1120 590 0 0 {name=l_CMIL_c1 sig_type=std_logic lab=slg}
T {about 100 fF, sl rises at the gate current over this capacitor} 1080 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 560 0 0 {name=MSGU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l_MSGU_d sig_type=std_logic lab=slg}
C {lab_pin.sym} 1360 560 0 0 {name=l_MSGU_g sig_type=std_logic lab=slh}
C {lab_pin.sym} 1400 530 0 0 {name=l_MSGU_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 560 0 0 {name=l_MSGU_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 800 0 0 {name=MSGDS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l_MSGDS_d sig_type=std_logic lab=slg}
C {lab_pin.sym} 60 800 0 0 {name=l_MSGDS_g sig_type=std_logic lab=slh}
C {lab_pin.sym} 100 830 0 0 {name=l_MSGDS_s sig_type=std_logic lab=sgd}
C {lab_pin.sym} 100 800 0 0 {name=l_MSGDS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=MSGDB L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l_MSGDB_d sig_type=std_logic lab=sgd}
C {lab_pin.sym} 320 800 0 0 {name=l_MSGDB_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 830 0 0 {name=l_MSGDB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 800 0 0 {name=l_MSGDB_b sig_type=std_logic lab=vss}
T {four bleed units, sl rises near 10 mV/ns in range B so the floating cell nodes of undefined rows keep up} 300 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MSGDA L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l_MSGDA_d sig_type=std_logic lab=sgda}
C {lab_pin.sym} 580 800 0 0 {name=l_MSGDA_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 830 0 0 {name=l_MSGDA_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l_MSGDA_b sig_type=std_logic lab=vss}
T {twelve more units in range A, near 40 mV/ns} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=MSGDAS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l_MSGDAS_d sig_type=std_logic lab=sgd}
C {lab_pin.sym} 840 800 0 0 {name=l_MSGDAS_g sig_type=std_logic lab=rngb_b}
C {lab_pin.sym} 880 830 0 0 {name=l_MSGDAS_s sig_type=std_logic lab=sgda}
C {lab_pin.sym} 880 800 0 0 {name=l_MSGDAS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MSLLN L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l_MSLLN_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 1100 800 0 0 {name=l_MSLLN_g sig_type=std_logic lab=sll}
C {lab_pin.sym} 1140 830 0 0 {name=l_MSLLN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l_MSLLN_b sig_type=std_logic lab=vss}
T {under 30 Ohm, the sl path in read stays under 75 Ohm} 1080 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 800 0 0 {name=MSLLP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 830 0 0 {name=l_MSLLP_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 1360 800 0 0 {name=l_MSLLP_g sig_type=std_logic lab=sll_b}
C {lab_pin.sym} 1400 770 0 0 {name=l_MSLLP_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 800 0 0 {name=l_MSLLP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 1040 0 0 {name=MRMPB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1010 0 0 {name=l_MRMPB_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 60 1040 0 0 {name=l_MRMPB_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 1070 0 0 {name=l_MRMPB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1040 0 0 {name=l_MRMPB_b sig_type=std_logic lab=vss}
T {sl falls near 11 mV/ns in range B, so the floating cell nodes of HRS rows keep up} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MRMPA L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l_MRMPA_d sig_type=std_logic lab=rmpa}
C {lab_pin.sym} 320 1040 0 0 {name=l_MRMPA_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1070 0 0 {name=l_MRMPA_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1040 0 0 {name=l_MRMPA_b sig_type=std_logic lab=vss}
T {near 44 mV/ns in range A} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MRMSA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_MRMSA_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 580 1040 0 0 {name=l_MRMSA_g sig_type=std_logic lab=rngb_b}
C {lab_pin.sym} 620 1070 0 0 {name=l_MRMSA_s sig_type=std_logic lab=rmpa}
C {lab_pin.sym} 620 1040 0 0 {name=l_MRMSA_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1040 0 0 {name=MSLK L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1070 0 0 {name=l_MSLK_d sig_type=std_logic lab=sl}
C {lab_pin.sym} 840 1040 0 0 {name=l_MSLK_g sig_type=std_logic lab=slk}
C {lab_pin.sym} 880 1010 0 0 {name=l_MSLK_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l_MSLK_b sig_type=std_logic lab=vdd}
T {holds sl at vdd while slg rises after a reset, so the Miller capacitor cannot lift sl above vdd} 820 1090 0 0 0.2 0.2 {}
