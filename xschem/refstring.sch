v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 140 0 0 {name=p3 lab=iref}
C {opin.sym} -160 170 0 0 {name=p4 lab=vbp}
C {opin.sym} -160 200 0 0 {name=p5 lab=vbnb}
C {iopin.sym} -160 230 0 0 {name=p6 lab=load}
C {opin.sym} -160 260 0 0 {name=p7 lab=vlo}
C {opin.sym} -160 290 0 0 {name=p8 lab=vhi}
C {ipin.sym} -160 320 0 0 {name=p9 lab=rst}
C {ipin.sym} -160 350 0 0 {name=p10 lab=pre}
C {opin.sym} -160 380 0 0 {name=p11 lab=nobias}
C {sky130_fd_pr/pfet_01v8.sym} 80 80 0 0 {name=MREF L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 110 0 0 {name=l_MREF_d sig_type=std_logic lab=ref1}
C {lab_pin.sym} 60 80 0 0 {name=l_MREF_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 50 0 0 {name=l_MREF_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l_MREF_b sig_type=std_logic lab=vdd}
T {L=4 for 1 % copy matching} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 80 0 0 {name=MREFC L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {name=l_MREFC_d sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 80 0 0 {name=l_MREFC_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 50 0 0 {name=l_MREFC_s sig_type=std_logic lab=ref1}
C {lab_pin.sym} 360 80 0 0 {name=l_MREFC_b sig_type=std_logic lab=vdd}
T {wide-swing diode, cascode keeps Vds equal to the copy} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MSTR L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_MSTR_d sig_type=std_logic lab=str1}
C {lab_pin.sym} 580 80 0 0 {name=l_MSTR_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 50 0 0 {name=l_MSTR_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l_MSTR_b sig_type=std_logic lab=vdd}
T {1:1 copy into the string} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 80 0 0 {name=MSTRC L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 110 0 0 {name=l_MSTRC_d sig_type=std_logic lab=vhi}
C {lab_pin.sym} 840 80 0 0 {name=l_MSTRC_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 880 50 0 0 {name=l_MSTRC_s sig_type=std_logic lab=str1}
C {lab_pin.sym} 880 80 0 0 {name=l_MSTRC_b sig_type=std_logic lab=vdd}
T {cascode against channel-length modulation} 820 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=RS1 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 50 0 0 {name=l_RS1_p sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1120 110 0 0 {name=l_RS1_m sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1100 80 0 0 {name=l_RS1_b sig_type=std_logic lab=vss}
T {unit 16 kOhm, 0.69 um wide} 1080 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 80 0 0 {name=RS2 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 50 0 0 {name=l_RS2_p sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1380 110 0 0 {name=l_RS2_m sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1360 80 0 0 {name=l_RS2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 320 0 0 {name=RS3 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 290 0 0 {name=l_RS3_p sig_type=std_logic lab=tap7}
C {lab_pin.sym} 80 350 0 0 {name=l_RS3_m sig_type=std_logic lab=tap6}
C {lab_pin.sym} 60 320 0 0 {name=l_RS3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 320 0 0 {name=RS4 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 290 0 0 {name=l_RS4_p sig_type=std_logic lab=tap6}
C {lab_pin.sym} 340 350 0 0 {name=l_RS4_m sig_type=std_logic lab=tap5}
C {lab_pin.sym} 320 320 0 0 {name=l_RS4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 320 0 0 {name=RS5 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l_RS5_p sig_type=std_logic lab=tap5}
C {lab_pin.sym} 600 350 0 0 {name=l_RS5_m sig_type=std_logic lab=tap4}
C {lab_pin.sym} 580 320 0 0 {name=l_RS5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 320 0 0 {name=RS6 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 290 0 0 {name=l_RS6_p sig_type=std_logic lab=tap4}
C {lab_pin.sym} 860 350 0 0 {name=l_RS6_m sig_type=std_logic lab=tap3}
C {lab_pin.sym} 840 320 0 0 {name=l_RS6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 320 0 0 {name=RS7 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 290 0 0 {name=l_RS7_p sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1120 350 0 0 {name=l_RS7_m sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1100 320 0 0 {name=l_RS7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 320 0 0 {name=RS8 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 290 0 0 {name=l_RS8_p sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1380 350 0 0 {name=l_RS8_m sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1360 320 0 0 {name=l_RS8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 560 0 0 {name=RS9 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 530 0 0 {name=l_RS9_p sig_type=std_logic lab=tap1}
C {lab_pin.sym} 80 590 0 0 {name=l_RS9_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 560 0 0 {name=l_RS9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 560 0 0 {name=CHI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 530 0 0 {name=l_CHI_c0 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 340 590 0 0 {name=l_CHI_c1 sig_type=std_logic lab=vss}
T {about 1 pF, V_hi settles in 150 ns} 300 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 560 0 0 {name=CLO model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l_CLO_c0 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 600 590 0 0 {name=l_CLO_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 560 0 0 {name=RL1 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 530 0 0 {name=l_RL1_p sig_type=std_logic lab=load}
C {lab_pin.sym} 860 590 0 0 {name=l_RL1_m sig_type=std_logic lab=ld8}
C {lab_pin.sym} 840 560 0 0 {name=l_RL1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 560 0 0 {name=RL2 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 530 0 0 {name=l_RL2_p sig_type=std_logic lab=ld8}
C {lab_pin.sym} 1120 590 0 0 {name=l_RL2_m sig_type=std_logic lab=ld7}
C {lab_pin.sym} 1100 560 0 0 {name=l_RL2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 560 0 0 {name=RL3 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 530 0 0 {name=l_RL3_p sig_type=std_logic lab=ld7}
C {lab_pin.sym} 1380 590 0 0 {name=l_RL3_m sig_type=std_logic lab=ld6}
C {lab_pin.sym} 1360 560 0 0 {name=l_RL3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 800 0 0 {name=RL4 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 770 0 0 {name=l_RL4_p sig_type=std_logic lab=ld6}
C {lab_pin.sym} 80 830 0 0 {name=l_RL4_m sig_type=std_logic lab=ld5}
C {lab_pin.sym} 60 800 0 0 {name=l_RL4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 800 0 0 {name=RL5 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 770 0 0 {name=l_RL5_p sig_type=std_logic lab=ld5}
C {lab_pin.sym} 340 830 0 0 {name=l_RL5_m sig_type=std_logic lab=ld4}
C {lab_pin.sym} 320 800 0 0 {name=l_RL5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 800 0 0 {name=RL6 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l_RL6_p sig_type=std_logic lab=ld4}
C {lab_pin.sym} 600 830 0 0 {name=l_RL6_m sig_type=std_logic lab=ld3}
C {lab_pin.sym} 580 800 0 0 {name=l_RL6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 800 0 0 {name=RL7 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 770 0 0 {name=l_RL7_p sig_type=std_logic lab=ld3}
C {lab_pin.sym} 860 830 0 0 {name=l_RL7_m sig_type=std_logic lab=ld2}
C {lab_pin.sym} 840 800 0 0 {name=l_RL7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 800 0 0 {name=RL8 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 770 0 0 {name=l_RL8_p sig_type=std_logic lab=ld2}
C {lab_pin.sym} 1120 830 0 0 {name=l_RL8_m sig_type=std_logic lab=ld1}
C {lab_pin.sym} 1100 800 0 0 {name=l_RL8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 800 0 0 {name=RL9 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 770 0 0 {name=l_RL9_p sig_type=std_logic lab=ld1}
C {lab_pin.sym} 1380 830 0 0 {name=l_RL9_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 800 0 0 {name=l_RL9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1040 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1010 0 0 {name=l_MRST_d sig_type=std_logic lab=load}
C {lab_pin.sym} 60 1040 0 0 {name=l_MRST_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 100 1070 0 0 {name=l_MRST_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1040 0 0 {name=l_MRST_b sig_type=std_logic lab=vss}
T {empties the load of the last read before the preset} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=MBL L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l_MBL_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 320 1040 0 0 {name=l_MBL_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 360 1010 0 0 {name=l_MBL_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1040 0 0 {name=l_MBL_b sig_type=std_logic lab=vdd}
T {no cascode, so the bias starts at power-up without help} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MBND0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_MBND0_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 580 1040 0 0 {name=l_MBND0_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1070 0 0 {name=l_MBND0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l_MBND0_b sig_type=std_logic lab=vss}
T {ten separate units, one W=20 device misses the narrow-width effect of a W=2 copy} 560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1040 0 0 {name=MBND1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1010 0 0 {name=l_MBND1_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 840 1040 0 0 {name=l_MBND1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1070 0 0 {name=l_MBND1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1040 0 0 {name=l_MBND1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1040 0 0 {name=MBND2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 0 {name=l_MBND2_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1100 1040 0 0 {name=l_MBND2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1070 0 0 {name=l_MBND2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1040 0 0 {name=l_MBND2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1040 0 0 {name=MBND3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 0 {name=l_MBND3_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1360 1040 0 0 {name=l_MBND3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1070 0 0 {name=l_MBND3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1040 0 0 {name=l_MBND3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1280 0 0 {name=MBND4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=l_MBND4_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 60 1280 0 0 {name=l_MBND4_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 1310 0 0 {name=l_MBND4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1280 0 0 {name=l_MBND4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1280 0 0 {name=MBND5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l_MBND5_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 320 1280 0 0 {name=l_MBND5_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1310 0 0 {name=l_MBND5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1280 0 0 {name=l_MBND5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MBND6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l_MBND6_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 580 1280 0 0 {name=l_MBND6_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1310 0 0 {name=l_MBND6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1280 0 0 {name=l_MBND6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1280 0 0 {name=MBND7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l_MBND7_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 840 1280 0 0 {name=l_MBND7_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1310 0 0 {name=l_MBND7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1280 0 0 {name=l_MBND7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=MBND8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 0 {name=l_MBND8_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1100 1280 0 0 {name=l_MBND8_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1310 0 0 {name=l_MBND8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1280 0 0 {name=l_MBND8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1280 0 0 {name=MBND9 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l_MBND9_d sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1360 1280 0 0 {name=l_MBND9_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1310 0 0 {name=l_MBND9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1280 0 0 {name=l_MBND9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1520 0 0 {name=MCBS L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1490 0 0 {name=l_MCBS_d sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 60 1520 0 0 {name=l_MCBS_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 1550 0 0 {name=l_MCBS_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1520 0 0 {name=l_MCBS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1520 0 0 {name=MCB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1550 0 0 {name=l_MCB_d sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 1520 0 0 {name=l_MCB_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 1490 0 0 {name=l_MCB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1520 0 0 {name=l_MCB_b sig_type=std_logic lab=vdd}
T {W/L 1/16 of the diode for about 4 times its overdrive} 300 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=MBPS L=8 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l_MBPS_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1520 0 0 {name=l_MBPS_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1550 0 0 {name=l_MBPS_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1520 0 0 {name=l_MBPS_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1520 0 0 {name=MBP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1550 0 0 {name=l_MBP_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 1520 0 0 {name=l_MBP_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 1490 0 0 {name=l_MBP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1520 0 0 {name=l_MBP_b sig_type=std_logic lab=vdd}
T {unit W=4 L=1 copies carry 2.52 uA} 820 1570 0 0 0.2 0.2 {}
T {load preset: a copy of the low tap, so every read starts at V_lo} 40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 2000 0 0 {name=MPRE L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2030 0 0 {name=l_MPRE_d sig_type=std_logic lab=pre1}
C {lab_pin.sym} 60 2000 0 0 {name=l_MPRE_g sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 1970 0 0 {name=l_MPRE_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2000 0 0 {name=l_MPRE_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 2000 0 0 {name=MPREC L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2030 0 0 {name=l_MPREC_d sig_type=std_logic lab=vpre}
C {lab_pin.sym} 320 2000 0 0 {name=l_MPREC_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 1970 0 0 {name=l_MPREC_s sig_type=std_logic lab=pre1}
C {lab_pin.sym} 360 2000 0 0 {name=l_MPREC_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2000 0 0 {name=RP1 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l_RP1_p sig_type=std_logic lab=vpre}
C {lab_pin.sym} 600 2030 0 0 {name=l_RP1_m sig_type=std_logic lab=prem}
C {lab_pin.sym} 580 2000 0 0 {name=l_RP1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 2000 0 0 {name=RP2 L=33 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 1970 0 0 {name=l_RP2_p sig_type=std_logic lab=prem}
C {lab_pin.sym} 860 2030 0 0 {name=l_RP2_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2000 0 0 {name=l_RP2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 2000 0 0 {name=CPRE model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l_CPRE_c0 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1120 2030 0 0 {name=l_CPRE_c1 sig_type=std_logic lab=vss}
T {about 1 pF: a preset of 100 fF moves it under 10 mV} 1080 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 2300 0 0 {name=MPSW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2330 0 0 {name=l_MPSW_d sig_type=std_logic lab=vpre}
C {lab_pin.sym} 60 2300 0 0 {name=l_MPSW_g sig_type=std_logic lab=pre}
C {lab_pin.sym} 100 2270 0 0 {name=l_MPSW_s sig_type=std_logic lab=load}
C {lab_pin.sym} 100 2300 0 0 {name=l_MPSW_b sig_type=std_logic lab=vss}
T {narrow, so its charge at release moves the load under 5 mV} 40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 2600 0 0 {name=MBOK0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2570 0 0 {name=l_MBOK0_d sig_type=std_logic lab=nobias}
C {lab_pin.sym} 60 2600 0 0 {name=l_MBOK0_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 2630 0 0 {name=l_MBOK0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2600 0 0 {name=l_MBOK0_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2600 0 0 {name=MBOK1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2570 0 0 {name=l_MBOK1_d sig_type=std_logic lab=nobias}
C {lab_pin.sym} 320 2600 0 0 {name=l_MBOK1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 2630 0 0 {name=l_MBOK1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2600 0 0 {name=l_MBOK1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MBOK2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l_MBOK2_d sig_type=std_logic lab=nobias}
C {lab_pin.sym} 580 2600 0 0 {name=l_MBOK2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 2630 0 0 {name=l_MBOK2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2600 0 0 {name=l_MBOK2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 2600 0 0 {name=MBOK3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2570 0 0 {name=l_MBOK3_d sig_type=std_logic lab=nobias}
C {lab_pin.sym} 840 2600 0 0 {name=l_MBOK3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 2630 0 0 {name=l_MBOK3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2600 0 0 {name=l_MBOK3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 2840 0 0 {name=MKEEP0 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2870 0 0 {name=l_MKEEP0_d sig_type=std_logic lab=nobias}
C {lab_pin.sym} 60 2840 0 0 {name=l_MKEEP0_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2810 0 0 {name=l_MKEEP0_s sig_type=std_logic lab=keep1}
C {lab_pin.sym} 100 2840 0 0 {name=l_MKEEP0_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 2840 0 0 {name=MKEEP1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2870 0 0 {name=l_MKEEP1_d sig_type=std_logic lab=keep1}
C {lab_pin.sym} 320 2840 0 0 {name=l_MKEEP1_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2810 0 0 {name=l_MKEEP1_s sig_type=std_logic lab=keep2}
C {lab_pin.sym} 360 2840 0 0 {name=l_MKEEP1_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2840 0 0 {name=MKEEP2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2870 0 0 {name=l_MKEEP2_d sig_type=std_logic lab=keep2}
C {lab_pin.sym} 580 2840 0 0 {name=l_MKEEP2_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2810 0 0 {name=l_MKEEP2_s sig_type=std_logic lab=keep3}
C {lab_pin.sym} 620 2840 0 0 {name=l_MKEEP2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 2840 0 0 {name=MKEEP3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2870 0 0 {name=l_MKEEP3_d sig_type=std_logic lab=keep3}
C {lab_pin.sym} 840 2840 0 0 {name=l_MKEEP3_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2810 0 0 {name=l_MKEEP3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2840 0 0 {name=l_MKEEP3_b sig_type=std_logic lab=vdd}
T {bias detector: four vbnb units sink 1 uA against a keeper of 70 to 240 nA, so nobias rises only when the bias is missing} 40 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 2600 0 0 {name=CUP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l_CUP_c0 sig_type=std_logic lab=nobias}
C {lab_pin.sym} 1120 2630 0 0 {name=l_CUP_c1 sig_type=std_logic lab=vdd}
T {about 50 fF: nobias rides up with vdd, so a power-up reads as a missing bias until vbnb pulls it down} 1080 2650 0 0 0.2 0.2 {}
