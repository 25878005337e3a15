v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal_ddac: calibration d-DAC on the two dummy capacitors} 0 -560 0 0 0.6 0.6 {}
T {out carries bit 4 alone, vrefd or vss. out_mirror takes tap m of a 16-tap res_high_po string, with m the
complement of bits 3 to 0, and the taps sit at (m + 0.5)/16 of vrefd. So out - out_mirror = (k - 15.5)/16 of vrefd,
one sixteenth of W0 a code. The string always carries the same current and the taps' switches none,
so the current from vref does not follow the code. Tree switches are LVT NMOS where the taps lie below
0.75 V and transmission gates above, with PMOS wells on vref, sized for a step that settles within a
sixth of a d-DAC step 5 ns after its code edge at ss_cold with the drawn array on both outputs. With en low the header is off, out is low
and out_mirror is pulled to vss, and no current flows.} 0 -500 0 0 0.3 0.3 {}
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
T {header: 200 um LVT, about 50 ohm; its constant drop scales out and the string alike, and it holds vrefd while out swings} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MH L=0.35 W=200 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=lh1 lab=vref}
C {lab_pin.sym} 20 -60 0 1 {name=lh2 lab=vref}
C {lab_pin.sym} -20 -60 0 0 {name=lh3 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=lh4 lab=vrefd}
T {enable inverter: 4 um into the header's 70 um2 gate} 300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MEP L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=le1 lab=avdd}
C {lab_pin.sym} 320 -60 0 1 {name=le2 lab=avdd}
C {lab_pin.sym} 280 -60 0 0 {name=le3 lab=en}
C {lab_pin.sym} 320 -30 0 1 {name=le4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=le5 lab=enb}
C {lab_pin.sym} 280 40 0 0 {name=le6 lab=en}
C {lab_pin.sym} 320 40 0 1 {name=le7 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=le8 lab=vss}
T {code inverters, minimum size} 600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MCP[4:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=lc1 lab=avdd}
C {lab_pin.sym} 620 -60 0 1 {name=lc2 lab=avdd}
C {lab_pin.sym} 580 -60 0 0 {name=lc3 lab=d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 -30 0 1 {name=lc4 lab=db4,db3,db2,db1,db0}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MCN[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=lc5 lab=db4,db3,db2,db1,db0}
C {lab_pin.sym} 580 40 0 0 {name=lc6 lab=d4,d3,d2,d1,d0}
C {lab_pin.sym} 620 40 0 1 {name=lc7 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=lc8 lab=vss}
T {out: NOR of enb and db4 on vrefd; 16 um LVT PMOS into the 96 fF of a drawn dummy} 900 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=MOE L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=lo1 lab=vrefd}
C {lab_pin.sym} 920 -60 0 1 {name=lo2 lab=vref}
C {lab_pin.sym} 880 -60 0 0 {name=lo3 lab=enb}
C {lab_pin.sym} 920 -30 0 1 {name=lo4 lab=outs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 40 0 0 {name=MOD L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=lo5 lab=outs}
C {lab_pin.sym} 920 40 0 1 {name=lo6 lab=vref}
C {lab_pin.sym} 880 40 0 0 {name=lo7 lab=db4}
C {lab_pin.sym} 920 70 0 1 {name=lo8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MON[1:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=lo9 lab=out}
C {lab_pin.sym} 1080 -60 0 0 {name=lo10 lab=enb,db4}
C {lab_pin.sym} 1120 -60 0 1 {name=lo11 lab=vss}
C {lab_pin.sym} 1120 -30 0 1 {name=lo12 lab=vss}
T {out_mirror pull-down while disabled} 1300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MDM L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=ld1 lab=out_mirror}
C {lab_pin.sym} 1280 -60 0 0 {name=ld2 lab=enb}
C {lab_pin.sym} 1320 -60 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 1320 -30 0 1 {name=ld4 lab=vss}
T {string: res_high_po units of 1.41 x 2 um, about 740 ohm, 85 uA at tt; the half units at the ends are pairs in parallel} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 250 0 0 {name=RT[1:0] L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=lr1 lab=vrefd}
C {lab_pin.sym} 0 280 0 1 {name=lr2 lab=t15}
C {lab_pin.sym} -20 250 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 250 0 0 {name=RS[14:0] L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 220 0 1 {name=lr4 lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1}
C {lab_pin.sym} 100 280 0 1 {name=lr5 lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 80 250 0 0 {name=lr6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 250 0 0 {name=RB[1:0] L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 220 0 1 {name=lr7 lab=t0}
C {lab_pin.sym} 200 280 0 1 {name=lr8 lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=lr9 lab=vss}
T {tree level 0, on bit 0: 3 um LVT NMOS for taps 0 to 12} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNA[12:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=la1 lab=a6,a5,a5,a4,a4,a3,a3,a2,a2,a1,a1,a0,a0}
C {lab_pin.sym} -20 500 0 0 {name=la2 lab=d0,db0,d0,db0,d0,db0,d0,db0,d0,db0,d0,db0,d0}
C {lab_pin.sym} 20 500 0 1 {name=la3 lab=vss}
C {lab_pin.sym} 20 530 0 1 {name=la4 lab=t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
T {tree level 0: 12 um LVT PMOS beside the NMOS of taps 12 to 15} 400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MNA[15:13] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=la5 lab=a7,a7,a6}
C {lab_pin.sym} 380 500 0 0 {name=la6 lab=db0,d0,db0}
C {lab_pin.sym} 420 500 0 1 {name=la7 lab=vss}
C {lab_pin.sym} 420 530 0 1 {name=la8 lab=t15,t14,t13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MPA[15:12] L=0.35 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=la9 lab=t15,t14,t13,t12}
C {lab_pin.sym} 580 500 0 0 {name=la10 lab=d0,db0,d0,db0}
C {lab_pin.sym} 620 500 0 1 {name=la11 lab=vref}
C {lab_pin.sym} 620 530 0 1 {name=la12 lab=a7,a7,a6,a6}
T {tree level 1, on bit 1: NMOS below 0.75 V, 8 um PMOS beside those of a6 and a7} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 740 0 0 {name=MNB[7:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=lb1 lab=b3,b3,b2,b2,b1,b1,b0,b0}
C {lab_pin.sym} -20 740 0 0 {name=lb2 lab=db1,d1,db1,d1,db1,d1,db1,d1}
C {lab_pin.sym} 20 740 0 1 {name=lb3 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=lb4 lab=a7,a6,a5,a4,a3,a2,a1,a0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 740 0 0 {name=MPB[7:6] L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=lb5 lab=a7,a6}
C {lab_pin.sym} 380 740 0 0 {name=lb6 lab=d1,db1}
C {lab_pin.sym} 420 740 0 1 {name=lb7 lab=vref}
C {lab_pin.sym} 420 770 0 1 {name=lb8 lab=b3,b3}
T {tree level 2, on bit 2: a gate for b3} 0 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 980 0 0 {name=MNC[3:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=lc9 lab=c1,c1,c0,c0}
C {lab_pin.sym} -20 980 0 0 {name=lc10 lab=db2,d2,db2,d2}
C {lab_pin.sym} 20 980 0 1 {name=lc11 lab=vss}
C {lab_pin.sym} 20 1010 0 1 {name=lc12 lab=b3,b2,b1,b0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 980 0 0 {name=MPC3 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=lc13 lab=b3}
C {lab_pin.sym} 380 980 0 0 {name=lc14 lab=d2}
C {lab_pin.sym} 420 980 0 1 {name=lc15 lab=vref}
C {lab_pin.sym} 420 1010 0 1 {name=lc16 lab=c1}
T {tree level 3, on bit 3: a gate for c1, which spans 0.53 to 0.97 V} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1220 0 0 {name=MND[1:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=ln1 lab=out_mirror}
C {lab_pin.sym} -20 1220 0 0 {name=ln2 lab=db3,d3}
C {lab_pin.sym} 20 1220 0 1 {name=ln3 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=ln4 lab=c1,c0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1220 0 0 {name=MPD1 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1190 0 1 {name=ln5 lab=c1}
C {lab_pin.sym} 380 1220 0 0 {name=ln6 lab=d3}
C {lab_pin.sym} 420 1220 0 1 {name=ln7 lab=vref}
C {lab_pin.sym} 420 1250 0 1 {name=ln8 lab=out_mirror}
