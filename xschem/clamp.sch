v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 140 0 0 {name=p3 lab=vbg}
C {iopin.sym} -160 170 0 0 {name=p4 lab=bl}
C {iopin.sym} -160 200 0 0 {name=p5 lab=fd}
C {opin.sym} -160 230 0 0 {name=p6 lab=og}
C {iopin.sym} -160 260 0 0 {name=p7 lab=fg}
C {iopin.sym} -160 290 0 0 {name=p8 lab=wr}
C {iopin.sym} -160 320 0 0 {name=p9 lab=rngb}
C {iopin.sym} -160 350 0 0 {name=p10 lab=vbp}
C {iopin.sym} -160 380 0 0 {name=p11 lab=vbnb}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 80 0 0 {name=RTOP0 L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 50 0 0 {name=l_RTOP0_p sig_type=std_logic lab=vbg}
C {lab_pin.sym} 80 110 0 0 {name=l_RTOP0_m sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 80 0 0 {name=l_RTOP0_b sig_type=std_logic lab=vss}
T {104 kOhm units} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 80 0 0 {name=RTOP1 L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 50 0 0 {name=l_RTOP1_p sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 110 0 0 {name=l_RTOP1_m sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 80 0 0 {name=l_RTOP1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 80 0 0 {name=RTOP2 L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 50 0 0 {name=l_RTOP2_p sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 110 0 0 {name=l_RTOP2_m sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 80 0 0 {name=l_RTOP2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 80 0 0 {name=RTOP3 L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 50 0 0 {name=l_RTOP3_p sig_type=std_logic lab=d3}
C {lab_pin.sym} 860 110 0 0 {name=l_RTOP3_m sig_type=std_logic lab=d4}
C {lab_pin.sym} 840 80 0 0 {name=l_RTOP3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=RTOP4 L=220 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 50 0 0 {name=l_RTOP4_p sig_type=std_logic lab=d4}
C {lab_pin.sym} 1120 110 0 0 {name=l_RTOP4_m sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 80 0 0 {name=l_RTOP4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 80 0 0 {name=RBOT L=226 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 50 0 0 {name=l_RBOT_p sig_type=std_logic lab=vref}
C {lab_pin.sym} 1380 110 0 0 {name=l_RBOT_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 80 0 0 {name=l_RBOT_b sig_type=std_logic lab=vss}
T {L=226 puts vref 4 mV above vbg/6 to centre the cell voltage band} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 320 0 0 {name=CREF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 290 0 0 {name=l_CREF_c0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 80 350 0 0 {name=l_CREF_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 320 0 0 {name=MIP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 350 0 0 {name=l_MIP_d sig_type=std_logic lab=x}
C {lab_pin.sym} 320 320 0 0 {name=l_MIP_g sig_type=std_logic lab=vref}
C {lab_pin.sym} 360 290 0 0 {name=l_MIP_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 320 0 0 {name=l_MIP_b sig_type=std_logic lab=vdd}
T {lvt pair with its body at vdd for drain headroom, the inputs sit at 0.2 V} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=MIM L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l_MIM_d sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 320 0 0 {name=l_MIM_g sig_type=std_logic lab=bl}
C {lab_pin.sym} 620 290 0 0 {name=l_MIM_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 320 0 0 {name=l_MIM_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 320 0 0 {name=MLD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 290 0 0 {name=l_MLD_d sig_type=std_logic lab=dn}
C {lab_pin.sym} 840 320 0 0 {name=l_MLD_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 880 350 0 0 {name=l_MLD_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l_MLD_b sig_type=std_logic lab=vss}
T {lvt load keeps the pair saturated at fs} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 320 0 0 {name=MLX L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 290 0 0 {name=l_MLX_d sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 320 0 0 {name=l_MLX_g sig_type=std_logic lab=dn}
C {lab_pin.sym} 1140 350 0 0 {name=l_MLX_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 320 0 0 {name=l_MLX_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 320 0 0 {name=MT0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 350 0 0 {name=l_MT0_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1360 320 0 0 {name=l_MT0_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 290 0 0 {name=l_MT0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 320 0 0 {name=l_MT0_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 560 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l_MT1_d sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 60 560 0 0 {name=l_MT1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 530 0 0 {name=l_MT1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=l_MT1_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 560 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 590 0 0 {name=l_MT2_d sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 320 560 0 0 {name=l_MT2_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 530 0 0 {name=l_MT2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l_MT2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MT3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l_MT3_d sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 580 560 0 0 {name=l_MT3_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 530 0 0 {name=l_MT3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 560 0 0 {name=l_MT3_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 560 0 0 {name=MTSW L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 590 0 0 {name=l_MTSW_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 560 0 0 {name=l_MTSW_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 880 530 0 0 {name=l_MTSW_s sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 880 560 0 0 {name=l_MTSW_b sig_type=std_logic lab=vdd}
T {range B drops to one tail unit because its bleed puts the bitline pole lower} 820 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 560 0 0 {name=MO L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 530 0 0 {name=l_MO_d sig_type=std_logic lab=og}
C {lab_pin.sym} 1100 560 0 0 {name=l_MO_g sig_type=std_logic lab=x}
C {lab_pin.sym} 1140 590 0 0 {name=l_MO_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 560 0 0 {name=l_MO_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 560 0 0 {name=MS0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l_MS0_d sig_type=std_logic lab=srcsw}
C {lab_pin.sym} 1360 560 0 0 {name=l_MS0_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 530 0 0 {name=l_MS0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 560 0 0 {name=l_MS0_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 800 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 830 0 0 {name=l_MS1_d sig_type=std_logic lab=srcrng}
C {lab_pin.sym} 60 800 0 0 {name=l_MS1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 770 0 0 {name=l_MS1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 800 0 0 {name=l_MS1_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 800 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 830 0 0 {name=l_MS2_d sig_type=std_logic lab=srcrng}
C {lab_pin.sym} 320 800 0 0 {name=l_MS2_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 770 0 0 {name=l_MS2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 800 0 0 {name=l_MS2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MS3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l_MS3_d sig_type=std_logic lab=srcrng}
C {lab_pin.sym} 580 800 0 0 {name=l_MS3_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 770 0 0 {name=l_MS3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l_MS3_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 800 0 0 {name=MSRNG L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 830 0 0 {name=l_MSRNG_d sig_type=std_logic lab=srcsw}
C {lab_pin.sym} 840 800 0 0 {name=l_MSRNG_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 880 770 0 0 {name=l_MSRNG_s sig_type=std_logic lab=srcrng}
C {lab_pin.sym} 880 800 0 0 {name=l_MSRNG_b sig_type=std_logic lab=vdd}
T {output stage follows the tail to hold the offset under 1 mV} 820 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 800 0 0 {name=MSWR L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l_MSWR_d sig_type=std_logic lab=og}
C {lab_pin.sym} 1100 800 0 0 {name=l_MSWR_g sig_type=std_logic lab=wr}
C {lab_pin.sym} 1140 770 0 0 {name=l_MSWR_s sig_type=std_logic lab=srcsw}
C {lab_pin.sym} 1140 800 0 0 {name=l_MSWR_b sig_type=std_logic lab=vdd}
T {parks the output stage during writes} 1080 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 800 0 0 {name=RZ L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 770 0 0 {name=l_RZ_p sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 830 0 0 {name=l_RZ_m sig_type=std_logic lab=zc}
C {lab_pin.sym} 1360 800 0 0 {name=l_RZ_b sig_type=std_logic lab=vss}
T {19 kOhm, above 1/gm of the output stage in range B} 1340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1040 0 0 {name=CC model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1010 0 0 {name=l_CC_c0 sig_type=std_logic lab=zc}
C {lab_pin.sym} 80 1070 0 0 {name=l_CC_c1 sig_type=std_logic lab=og}
T {0.34 pF alone in range A: crossover 19 to 35 MHz, so the bitline settles in about 20 ns; 0.25 pF left 49 degrees at ff with the drawn mirror} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MF L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l_MF_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 320 1040 0 0 {name=l_MF_g sig_type=std_logic lab=fg}
C {lab_pin.sym} 360 1070 0 0 {name=l_MF_s sig_type=std_logic lab=bl}
C {lab_pin.sym} 360 1040 0 0 {name=l_MF_b sig_type=std_logic lab=vss}
T {40 uA at 0.1 V drain-source with the gate at 1.11 V at ss} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MFOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_MFOFF_d sig_type=std_logic lab=fg}
C {lab_pin.sym} 580 1040 0 0 {name=l_MFOFF_g sig_type=std_logic lab=wr}
C {lab_pin.sym} 620 1070 0 0 {name=l_MFOFF_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l_MFOFF_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1040 0 0 {name=MBL0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1010 0 0 {name=l_MBL0_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 840 1040 0 0 {name=l_MBL0_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1070 0 0 {name=l_MBL0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1040 0 0 {name=l_MBL0_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1040 0 0 {name=MBL1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 0 {name=l_MBL1_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 1100 1040 0 0 {name=l_MBL1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1070 0 0 {name=l_MBL1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1040 0 0 {name=l_MBL1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1040 0 0 {name=MBL2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 0 {name=l_MBL2_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 1360 1040 0 0 {name=l_MBL2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1070 0 0 {name=l_MBL2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1040 0 0 {name=l_MBL2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1280 0 0 {name=MBL3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=l_MBL3_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 60 1280 0 0 {name=l_MBL3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 1310 0 0 {name=l_MBL3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1280 0 0 {name=l_MBL3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1280 0 0 {name=MBL4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l_MBL4_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 320 1280 0 0 {name=l_MBL4_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1310 0 0 {name=l_MBL4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1280 0 0 {name=l_MBL4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MBLSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l_MBLSW_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 580 1280 0 0 {name=l_MBLSW_g sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 620 1310 0 0 {name=l_MBLSW_s sig_type=std_logic lab=blsw}
C {lab_pin.sym} 620 1280 0 0 {name=l_MBLSW_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1280 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1310 0 0 {name=l_MINVP_d sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 840 1280 0 0 {name=l_MINVP_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 880 1250 0 0 {name=l_MINVP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1280 0 0 {name=l_MINVP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 0 {name=l_MINVN_d sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 1100 1280 0 0 {name=l_MINVN_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1140 1310 0 0 {name=l_MINVN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1280 0 0 {name=l_MINVN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1520 0 0 {name=CCB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 1490 0 0 {name=l_CCB_c0 sig_type=std_logic lab=zcb}
C {lab_pin.sym} 80 1550 0 0 {name=l_CCB_c1 sig_type=std_logic lab=og}
T {0.45 pF more in range B, where the smaller bleed puts the bitline pole near 10 MHz} 40 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1520 0 0 {name=MCCB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1490 0 0 {name=l_MCCB_d sig_type=std_logic lab=zc}
C {lab_pin.sym} 320 1520 0 0 {name=l_MCCB_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 360 1550 0 0 {name=l_MCCB_s sig_type=std_logic lab=zcb}
C {lab_pin.sym} 360 1520 0 0 {name=l_MCCB_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=MBLB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l_MBLB_d sig_type=std_logic lab=bl}
C {lab_pin.sym} 580 1520 0 0 {name=l_MBLB_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1550 0 0 {name=l_MBLB_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1520 0 0 {name=l_MBLB_b sig_type=std_logic lab=vss}
T {second fixed bleed unit: 0.5 uA in range B, 2.5 uA with the eight switched units in range A} 560 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1520 0 0 {name=MBL5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1490 0 0 {name=l_MBL5_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 840 1520 0 0 {name=l_MBL5_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1550 0 0 {name=l_MBL5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1520 0 0 {name=l_MBL5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1520 0 0 {name=MBL6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1490 0 0 {name=l_MBL6_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 1100 1520 0 0 {name=l_MBL6_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1550 0 0 {name=l_MBL6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1520 0 0 {name=l_MBL6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1520 0 0 {name=MBL7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1490 0 0 {name=l_MBL7_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 1360 1520 0 0 {name=l_MBL7_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1550 0 0 {name=l_MBL7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1520 0 0 {name=l_MBL7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1520 0 0 {name=MBL8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1490 0 0 {name=l_MBL8_d sig_type=std_logic lab=blsw}
C {lab_pin.sym} 1620 1520 0 0 {name=l_MBL8_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1660 1550 0 0 {name=l_MBL8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1520 0 0 {name=l_MBL8_b sig_type=std_logic lab=vss}
