v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal_ddac: calibration d-DAC on the two dummy capacitors} 0 -560 0 0 0.6 0.6 {}
T {Each side is a binary-weighted resistor DAC: leg i is 2^(4-i) units of res_high_po in series, and an
inverter switches its far end between vref and vss, so out sits at k/31 of vref and out_mirror, whose
inverters take the other polarity, at (31-k)/31. Leg inverters scale with their legs, so each switch is about 4%
of its leg at tt and the ratios hold. With en low the header is off, the outputs are pulled to vss and no
current flows. The legs draw about 48 uA from vref at code 16, which changes with the code.} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=out}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=out_mirror}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=d0}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=d2}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=d3}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=d4}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=en}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=vref}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=avdd}
C {iopin.sym} -300 0 0 0 {name=p11 lab=vss}
T {header: 100 um LVT, about 100 ohm; its drop follows the code but moves a tap by under 0.1 step} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MH L=0.35 W=200 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=lh1 lab=vref}
C {lab_pin.sym} 20 -60 0 1 {name=lh2 lab=vref}
C {lab_pin.sym} -20 -60 0 0 {name=lh3 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=lh4 lab=vrefd}
T {enable inverter: 2 um into the header's 35 um2 gate} 300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=le1 lab=avdd}
C {lab_pin.sym} 320 -60 0 1 {name=le2 lab=avdd}
C {lab_pin.sym} 280 -60 0 0 {name=le3 lab=en}
C {lab_pin.sym} 320 -30 0 1 {name=le4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=le5 lab=enb}
C {lab_pin.sym} 280 40 0 0 {name=le6 lab=en}
C {lab_pin.sym} 320 40 0 1 {name=le7 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=le8 lab=vss}
T {output pull-downs while disabled} 600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MDO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=ld1 lab=out}
C {lab_pin.sym} 580 -60 0 0 {name=ld2 lab=enb}
C {lab_pin.sym} 620 -60 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=ld4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MDM L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=ld5 lab=out_mirror}
C {lab_pin.sym} 580 40 0 0 {name=ld6 lab=enb}
C {lab_pin.sym} 620 40 0 1 {name=ld7 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=ld8 lab=vss}
T {code inverters: bits 3 and 4 drive 5 and 10 um leg gates} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MCP[4:3] L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=lc1 lab=avdd}
C {lab_pin.sym} 920 -60 0 1 {name=lc2 lab=avdd}
C {lab_pin.sym} 880 -60 0 0 {name=lc3 lab=d4,d3}
C {lab_pin.sym} 920 -30 0 1 {name=lc4 lab=db4,db3}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MCN[4:3] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=lc5 lab=db4,db3}
C {lab_pin.sym} 880 40 0 0 {name=lc6 lab=d4,d3}
C {lab_pin.sym} 920 40 0 1 {name=lc7 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=lc8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=MCP[2:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=lc9 lab=avdd}
C {lab_pin.sym} 1120 -60 0 1 {name=lc10 lab=avdd}
C {lab_pin.sym} 1080 -60 0 0 {name=lc11 lab=d2,d1,d0}
C {lab_pin.sym} 1120 -30 0 1 {name=lc12 lab=db2,db1,db0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=MCN[2:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=lc13 lab=db2,db1,db0}
C {lab_pin.sym} 1080 40 0 0 {name=lc14 lab=d2,d1,d0}
C {lab_pin.sym} 1120 40 0 1 {name=lc15 lab=vss}
C {lab_pin.sym} 1120 70 0 1 {name=lc16 lab=vss}
T {leg inverters of out, driven by db so that a set bit puts its leg on vref; LVT PMOS 0.8 um and
NMOS 0.5/0.15 um per unit of conductance, PMOS wells on vref} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MOP4 L=0.35 W=12.8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=lo1 lab=vrefd}
C {lab_pin.sym} 20 250 0 1 {name=lo2 lab=vref}
C {lab_pin.sym} -20 250 0 0 {name=lo3 lab=db4}
C {lab_pin.sym} 20 280 0 1 {name=lo4 lab=lo4}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MON4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=lo5 lab=lo4}
C {lab_pin.sym} -20 350 0 0 {name=lo6 lab=db4}
C {lab_pin.sym} 20 350 0 1 {name=lo7 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=lo8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=MOP3 L=0.35 W=6.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=lo9 lab=vrefd}
C {lab_pin.sym} 220 250 0 1 {name=lo10 lab=vref}
C {lab_pin.sym} 180 250 0 0 {name=lo11 lab=db3}
C {lab_pin.sym} 220 280 0 1 {name=lo12 lab=lo3}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MON3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=lo13 lab=lo3}
C {lab_pin.sym} 180 350 0 0 {name=lo14 lab=db3}
C {lab_pin.sym} 220 350 0 1 {name=lo15 lab=vss}
C {lab_pin.sym} 220 380 0 1 {name=lo16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MOP2 L=0.35 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=lo17 lab=vrefd}
C {lab_pin.sym} 420 250 0 1 {name=lo18 lab=vref}
C {lab_pin.sym} 380 250 0 0 {name=lo19 lab=db2}
C {lab_pin.sym} 420 280 0 1 {name=lo20 lab=lo2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MOP1 L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=lo21 lab=vrefd}
C {lab_pin.sym} 620 250 0 1 {name=lo22 lab=vref}
C {lab_pin.sym} 580 250 0 0 {name=lo23 lab=db1}
C {lab_pin.sym} 620 280 0 1 {name=lo24 lab=lo1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MOP0 L=0.35 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=lo25 lab=vrefd}
C {lab_pin.sym} 820 250 0 1 {name=lo26 lab=vref}
C {lab_pin.sym} 780 250 0 0 {name=lo27 lab=db0}
C {lab_pin.sym} 820 280 0 1 {name=lo28 lab=lo0}
T {bits 0 to 2: minimum width, lengthened to keep their share of the leg} 400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MON2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=lo29 lab=lo2}
C {lab_pin.sym} 380 350 0 0 {name=lo30 lab=db2}
C {lab_pin.sym} 420 350 0 1 {name=lo31 lab=vss}
C {lab_pin.sym} 420 380 0 1 {name=lo32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MON1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=lo33 lab=lo1}
C {lab_pin.sym} 580 350 0 0 {name=lo34 lab=db1}
C {lab_pin.sym} 620 350 0 1 {name=lo35 lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=lo36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MON0 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=lo37 lab=lo0}
C {lab_pin.sym} 780 350 0 0 {name=lo38 lab=db0}
C {lab_pin.sym} 820 350 0 1 {name=lo39 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=lo40 lab=vss}
T {leg inverters of out_mirror, driven by d, sized as those of out} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MMP4 L=0.35 W=12.8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=lm1 lab=vrefd}
C {lab_pin.sym} 20 650 0 1 {name=lm2 lab=vref}
C {lab_pin.sym} -20 650 0 0 {name=lm3 lab=d4}
C {lab_pin.sym} 20 680 0 1 {name=lm4 lab=lm4}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MMN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=lm5 lab=lm4}
C {lab_pin.sym} -20 750 0 0 {name=lm6 lab=d4}
C {lab_pin.sym} 20 750 0 1 {name=lm7 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=lm8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 650 0 0 {name=MMP3 L=0.35 W=6.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=lm9 lab=vrefd}
C {lab_pin.sym} 220 650 0 1 {name=lm10 lab=vref}
C {lab_pin.sym} 180 650 0 0 {name=lm11 lab=d3}
C {lab_pin.sym} 220 680 0 1 {name=lm12 lab=lm3}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MMN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=lm13 lab=lm3}
C {lab_pin.sym} 180 750 0 0 {name=lm14 lab=d3}
C {lab_pin.sym} 220 750 0 1 {name=lm15 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=lm16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=MMP2 L=0.35 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=lm17 lab=vrefd}
C {lab_pin.sym} 420 650 0 1 {name=lm18 lab=vref}
C {lab_pin.sym} 380 650 0 0 {name=lm19 lab=d2}
C {lab_pin.sym} 420 680 0 1 {name=lm20 lab=lm2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MMP1 L=0.35 W=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=lm21 lab=vrefd}
C {lab_pin.sym} 620 650 0 1 {name=lm22 lab=vref}
C {lab_pin.sym} 580 650 0 0 {name=lm23 lab=d1}
C {lab_pin.sym} 620 680 0 1 {name=lm24 lab=lm1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 650 0 0 {name=MMP0 L=0.35 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=lm25 lab=vrefd}
C {lab_pin.sym} 820 650 0 1 {name=lm26 lab=vref}
C {lab_pin.sym} 780 650 0 0 {name=lm27 lab=d0}
C {lab_pin.sym} 820 680 0 1 {name=lm28 lab=lm0}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MMN2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=lm29 lab=lm2}
C {lab_pin.sym} 380 750 0 0 {name=lm30 lab=d2}
C {lab_pin.sym} 420 750 0 1 {name=lm31 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=lm32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MMN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=lm33 lab=lm1}
C {lab_pin.sym} 580 750 0 0 {name=lm34 lab=d1}
C {lab_pin.sym} 620 750 0 1 {name=lm35 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=lm36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MMN0 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=lm37 lab=lm0}
C {lab_pin.sym} 780 750 0 0 {name=lm38 lab=d0}
C {lab_pin.sym} 820 750 0 1 {name=lm39 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=lm40 lab=vss}
T {legs of out: res_high_po units of 0.35 x 19 um, about 20 kohm, 0.8% sigma each} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=RO4 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 1 {name=lr1 lab=out}
C {lab_pin.sym} 1200 280 0 1 {name=lr2 lab=lo4}
C {lab_pin.sym} 1180 250 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 250 0 0 {name=RO3[1:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 220 0 1 {name=lr4 lab=out,o3_1}
C {lab_pin.sym} 1300 280 0 1 {name=lr5 lab=o3_1,lo3}
C {lab_pin.sym} 1280 250 0 0 {name=lr6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 250 0 0 {name=RO2[3:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 220 0 1 {name=lr7 lab=out,o2_1,o2_2,o2_3}
C {lab_pin.sym} 1400 280 0 1 {name=lr8 lab=o2_1,o2_2,o2_3,lo2}
C {lab_pin.sym} 1380 250 0 0 {name=lr9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=RO1[7:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 1 {name=lr10 lab=out,o1_1,o1_2,o1_3,o1_4,o1_5,o1_6,o1_7}
C {lab_pin.sym} 1500 280 0 1 {name=lr11 lab=o1_1,o1_2,o1_3,o1_4,o1_5,o1_6,o1_7,lo1}
C {lab_pin.sym} 1480 250 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 250 0 0 {name=RO0[15:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 1 {name=lr13 lab=out,o0_1,o0_2,o0_3,o0_4,o0_5,o0_6,o0_7,o0_8,o0_9,o0_10,o0_11,o0_12,o0_13,o0_14,o0_15}
C {lab_pin.sym} 1600 280 0 1 {name=lr14 lab=o0_1,o0_2,o0_3,o0_4,o0_5,o0_6,o0_7,o0_8,o0_9,o0_10,o0_11,o0_12,o0_13,o0_14,o0_15,lo0}
C {lab_pin.sym} 1580 250 0 0 {name=lr15 lab=vss}
T {legs of out_mirror, the same units} 1200 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 650 0 0 {name=RM4 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 620 0 1 {name=lr16 lab=out_mirror}
C {lab_pin.sym} 1200 680 0 1 {name=lr17 lab=lm4}
C {lab_pin.sym} 1180 650 0 0 {name=lr18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 650 0 0 {name=RM3[1:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 620 0 1 {name=lr19 lab=out_mirror,m3_1}
C {lab_pin.sym} 1300 680 0 1 {name=lr20 lab=m3_1,lm3}
C {lab_pin.sym} 1280 650 0 0 {name=lr21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 650 0 0 {name=RM2[3:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 620 0 1 {name=lr22 lab=out_mirror,m2_1,m2_2,m2_3}
C {lab_pin.sym} 1400 680 0 1 {name=lr23 lab=m2_1,m2_2,m2_3,lm2}
C {lab_pin.sym} 1380 650 0 0 {name=lr24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 650 0 0 {name=RM1[7:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 620 0 1 {name=lr25 lab=out_mirror,m1_1,m1_2,m1_3,m1_4,m1_5,m1_6,m1_7}
C {lab_pin.sym} 1500 680 0 1 {name=lr26 lab=m1_1,m1_2,m1_3,m1_4,m1_5,m1_6,m1_7,lm1}
C {lab_pin.sym} 1480 650 0 0 {name=lr27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 650 0 0 {name=RM0[15:0] L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 620 0 1 {name=lr28 lab=out_mirror,m0_1,m0_2,m0_3,m0_4,m0_5,m0_6,m0_7,m0_8,m0_9,m0_10,m0_11,m0_12,m0_13,m0_14,m0_15}
C {lab_pin.sym} 1600 680 0 1 {name=lr29 lab=m0_1,m0_2,m0_3,m0_4,m0_5,m0_6,m0_7,m0_8,m0_9,m0_10,m0_11,m0_12,m0_13,m0_14,m0_15,lm0}
C {lab_pin.sym} 1580 650 0 0 {name=lr30 lab=vss}
