v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 140 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 170 0 0 {name=p4 lab=inm}
C {ipin.sym} -160 200 0 0 {name=p5 lab=clk}
C {ipin.sym} -160 230 0 0 {name=p6 lab=vbp}
C {opin.sym} -160 260 0 0 {name=p7 lab=outp}
C {opin.sym} -160 290 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 80 80 0 0 {name=M1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 110 0 0 {name=l_M1_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 80 0 0 {name=l_M1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 50 0 0 {name=l_M1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l_M1_b sig_type=std_logic lab=vdd}
T {1.5 x iref, 3.8 uA tail} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 80 0 0 {name=M2 L=1.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {name=l_M2_d sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 320 80 0 0 {name=l_M2_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 50 0 0 {name=l_M2_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 80 0 0 {name=l_M2_b sig_type=std_logic lab=vdd}
T {60 um2 lvt: 2.1 mV pair sigma, tail saturated at 0.42 V in, ss} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 80 0 0 {name=M3 L=1.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_M3_d sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 580 80 0 0 {name=l_M3_g sig_type=std_logic lab=inm}
C {lab_pin.sym} 620 50 0 0 {name=l_M3_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 80 0 0 {name=l_M3_b sig_type=std_logic lab=vdd}
T {body at vdd raises Vth for drain headroom} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 80 0 0 {name=R1 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 50 0 0 {name=l_R1_p sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 860 110 0 0 {name=l_R1_m sig_type=std_logic lab=load_n1}
C {lab_pin.sym} 840 80 0 0 {name=l_R1_b sig_type=std_logic lab=vss}
T {3 x L=133 puts pre_n near 0.32 V, gain 5.4} 820 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=R2 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 50 0 0 {name=l_R2_p sig_type=std_logic lab=load_n1}
C {lab_pin.sym} 1120 110 0 0 {name=l_R2_m sig_type=std_logic lab=load_n2}
C {lab_pin.sym} 1100 80 0 0 {name=l_R2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 80 0 0 {name=R3 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 50 0 0 {name=l_R3_p sig_type=std_logic lab=load_n2}
C {lab_pin.sym} 1380 110 0 0 {name=l_R3_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 80 0 0 {name=l_R3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 320 0 0 {name=R4 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 290 0 0 {name=l_R4_p sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 80 350 0 0 {name=l_R4_m sig_type=std_logic lab=load_p1}
C {lab_pin.sym} 60 320 0 0 {name=l_R4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 320 0 0 {name=R5 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 290 0 0 {name=l_R5_p sig_type=std_logic lab=load_p1}
C {lab_pin.sym} 340 350 0 0 {name=l_R5_m sig_type=std_logic lab=load_p2}
C {lab_pin.sym} 320 320 0 0 {name=l_R5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 320 0 0 {name=R6 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l_R6_p sig_type=std_logic lab=load_p2}
C {lab_pin.sym} 600 350 0 0 {name=l_R6_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l_R6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 290 0 0 {name=l_M4_d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 840 320 0 0 {name=l_M4_g sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 880 350 0 0 {name=l_M4_s sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 320 0 0 {name=l_M4_b sig_type=std_logic lab=vss}
T {off device as overlap cap: clkb cancels latch kick on pre_n} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 0 {name=l_M5_d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1100 320 0 0 {name=l_M5_g sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1140 350 0 0 {name=l_M5_s sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1140 320 0 0 {name=l_M5_b sig_type=std_logic lab=vss}
T {same on pre_p} 1080 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l_M6_d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1360 320 0 0 {name=l_M6_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 350 0 0 {name=l_M6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 320 0 0 {name=l_M6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 560 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l_M7_d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 60 560 0 0 {name=l_M7_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 530 0 0 {name=l_M7_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=l_M7_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 560 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 590 0 0 {name=l_M8_d sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 320 560 0 0 {name=l_M8_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 360 530 0 0 {name=l_M8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l_M8_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l_M9_d sig_type=std_logic lab=arm_p}
C {lab_pin.sym} 580 560 0 0 {name=l_M9_g sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 620 530 0 0 {name=l_M9_s sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 620 560 0 0 {name=l_M9_b sig_type=std_logic lab=vdd}
T {1 um2: latch sigma 8 mV, 1.5 mV at the input} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 560 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 590 0 0 {name=l_M10_d sig_type=std_logic lab=arm_n}
C {lab_pin.sym} 840 560 0 0 {name=l_M10_g sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 880 530 0 0 {name=l_M10_s sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 880 560 0 0 {name=l_M10_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 560 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 590 0 0 {name=l_M11_d sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1100 560 0 0 {name=l_M11_g sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1140 530 0 0 {name=l_M11_s sig_type=std_logic lab=arm_p}
C {lab_pin.sym} 1140 560 0 0 {name=l_M11_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 560 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l_M12_d sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1360 560 0 0 {name=l_M12_g sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1400 530 0 0 {name=l_M12_s sig_type=std_logic lab=arm_n}
C {lab_pin.sym} 1400 560 0 0 {name=l_M12_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 800 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l_M13_d sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 60 800 0 0 {name=l_M13_g sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 100 830 0 0 {name=l_M13_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 800 0 0 {name=l_M13_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l_M14_d sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 320 800 0 0 {name=l_M14_g sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 360 830 0 0 {name=l_M14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 800 0 0 {name=l_M14_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l_M15_d sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 580 800 0 0 {name=l_M15_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 830 0 0 {name=l_M15_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l_M15_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l_M16_d sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 840 800 0 0 {name=l_M16_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 830 0 0 {name=l_M16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l_M16_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l_M17_d sig_type=std_logic lab=arm_p}
C {lab_pin.sym} 1100 800 0 0 {name=l_M17_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1140 830 0 0 {name=l_M17_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l_M17_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 800 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l_M18_d sig_type=std_logic lab=arm_n}
C {lab_pin.sym} 1360 800 0 0 {name=l_M18_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1400 830 0 0 {name=l_M18_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 800 0 0 {name=l_M18_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1040 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1010 0 0 {name=l_M19_d sig_type=std_logic lab=set_b}
C {lab_pin.sym} 60 1040 0 0 {name=l_M19_g sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 100 1070 0 0 {name=l_M19_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1040 0 0 {name=l_M19_b sig_type=std_logic lab=vss}
T {strong pmos: threshold above mid-supply ignores the common-mode rise} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l_M20_d sig_type=std_logic lab=set_b}
C {lab_pin.sym} 320 1040 0 0 {name=l_M20_g sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 360 1010 0 0 {name=l_M20_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1040 0 0 {name=l_M20_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_M21_d sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 580 1040 0 0 {name=l_M21_g sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 620 1070 0 0 {name=l_M21_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l_M21_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1040 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1070 0 0 {name=l_M22_d sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 840 1040 0 0 {name=l_M22_g sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 880 1010 0 0 {name=l_M22_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l_M22_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1040 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l_M23_d sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 1040 0 0 {name=l_M23_g sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1140 1010 0 0 {name=l_M23_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1040 0 0 {name=l_M23_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1040 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l_M24_d sig_type=std_logic lab=q}
C {lab_pin.sym} 1360 1040 0 0 {name=l_M24_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 1010 0 0 {name=l_M24_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1040 0 0 {name=l_M24_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 1280 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=l_M25_d sig_type=std_logic lab=q}
C {lab_pin.sym} 60 1280 0 0 {name=l_M25_g sig_type=std_logic lab=set_b}
C {lab_pin.sym} 100 1310 0 0 {name=l_M25_s sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 100 1280 0 0 {name=l_M25_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1280 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l_M26_d sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 320 1280 0 0 {name=l_M26_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1310 0 0 {name=l_M26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1280 0 0 {name=l_M26_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1310 0 0 {name=l_M27_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 1280 0 0 {name=l_M27_g sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 620 1250 0 0 {name=l_M27_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l_M27_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1280 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1310 0 0 {name=l_M28_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 840 1280 0 0 {name=l_M28_g sig_type=std_logic lab=q}
C {lab_pin.sym} 880 1250 0 0 {name=l_M28_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1280 0 0 {name=l_M28_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 0 {name=l_M29_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 1280 0 0 {name=l_M29_g sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1140 1310 0 0 {name=l_M29_s sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1140 1280 0 0 {name=l_M29_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1280 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l_M30_d sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1360 1280 0 0 {name=l_M30_g sig_type=std_logic lab=q}
C {lab_pin.sym} 1400 1310 0 0 {name=l_M30_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1280 0 0 {name=l_M30_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1520 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1490 0 0 {name=l_M31_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 1520 0 0 {name=l_M31_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 100 1550 0 0 {name=l_M31_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1520 0 0 {name=l_M31_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1520 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1550 0 0 {name=l_M32_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1520 0 0 {name=l_M32_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1490 0 0 {name=l_M32_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1520 0 0 {name=l_M32_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l_M33_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1520 0 0 {name=l_M33_g sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1550 0 0 {name=l_M33_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1520 0 0 {name=l_M33_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1520 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1550 0 0 {name=l_M34_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 1520 0 0 {name=l_M34_g sig_type=std_logic lab=q}
C {lab_pin.sym} 880 1490 0 0 {name=l_M34_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1520 0 0 {name=l_M34_b sig_type=std_logic lab=vdd}
