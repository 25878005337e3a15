v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal_cdac_array: capacitor array of both DAC sides} 0 -560 0 0 0.6 0.6 {}
T {Units are 4 x 4 um cap_mim_m3_1 (34 fF, 0.11% matching) with the top plate (c0) on top or lsb.
Unit counts 1 2 3 6 11 20 in each section give radix about 1.85 with the 1.25-unit bridge.
The two-unit dummy on lsb takes the d-DAC, whose step is W0/16 differentially.
Edge dummies ring the array with both plates on vss.} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=top_p}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=top_n}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=dummy_p}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=dummy_n}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=botp0}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=botp1}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=botp2}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=botp3}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=botp4}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=botp5}
C {ipin.sym} -300 0 0 0 {name=p11 lab=botp6}
C {ipin.sym} -300 30 0 0 {name=p12 lab=botp7}
C {ipin.sym} -300 60 0 0 {name=p13 lab=botp8}
C {ipin.sym} -300 90 0 0 {name=p14 lab=botp9}
C {ipin.sym} -300 120 0 0 {name=p15 lab=botp10}
C {ipin.sym} -300 150 0 0 {name=p16 lab=botp11}
C {ipin.sym} -300 180 0 0 {name=p17 lab=botn0}
C {ipin.sym} -300 210 0 0 {name=p18 lab=botn1}
C {ipin.sym} -300 240 0 0 {name=p19 lab=botn2}
C {ipin.sym} -300 270 0 0 {name=p20 lab=botn3}
C {ipin.sym} -300 300 0 0 {name=p21 lab=botn4}
C {ipin.sym} -300 330 0 0 {name=p22 lab=botn5}
C {ipin.sym} -300 360 0 0 {name=p23 lab=botn6}
C {ipin.sym} -300 390 0 0 {name=p24 lab=botn7}
C {ipin.sym} -300 420 0 0 {name=p25 lab=botn8}
C {ipin.sym} -300 450 0 0 {name=p26 lab=botn9}
C {ipin.sym} -300 480 0 0 {name=p27 lab=botn10}
C {ipin.sym} -300 510 0 0 {name=p28 lab=botn11}
C {iopin.sym} -300 540 0 0 {name=p29 lab=vss}
T {side P: bridge 4 x 5 um (1.25 units), dummy of two units, bits 0 to 11} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CBP model=cap_mim_m3_1 W=4 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l1 lab=top_p}
C {lab_pin.sym} 0 430 0 1 {name=l2 lab=lsb_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CDP[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l3 lab=lsb_p}
C {lab_pin.sym} 200 430 0 1 {name=l4 lab=dummy_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CP0[0:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l5 lab=lsb_p}
C {lab_pin.sym} 400 430 0 1 {name=l6 lab=botp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CP1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l7 lab=lsb_p}
C {lab_pin.sym} 600 430 0 1 {name=l8 lab=botp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CP2[2:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l9 lab=lsb_p}
C {lab_pin.sym} 800 430 0 1 {name=l10 lab=botp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CP3[5:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l11 lab=lsb_p}
C {lab_pin.sym} 1000 430 0 1 {name=l12 lab=botp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CP4[10:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l13 lab=lsb_p}
C {lab_pin.sym} 1200 430 0 1 {name=l14 lab=botp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CP5[19:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l15 lab=lsb_p}
C {lab_pin.sym} 1400 430 0 1 {name=l16 lab=botp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CP6[0:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l17 lab=top_p}
C {lab_pin.sym} 1600 430 0 1 {name=l18 lab=botp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CP7[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l19 lab=top_p}
C {lab_pin.sym} 1800 430 0 1 {name=l20 lab=botp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CP8[2:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l21 lab=top_p}
C {lab_pin.sym} 2000 430 0 1 {name=l22 lab=botp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=CP9[5:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 1 {name=l23 lab=top_p}
C {lab_pin.sym} 2200 430 0 1 {name=l24 lab=botp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CP10[10:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l25 lab=top_p}
C {lab_pin.sym} 2400 430 0 1 {name=l26 lab=botp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=CP11[19:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=l27 lab=top_p}
C {lab_pin.sym} 2600 430 0 1 {name=l28 lab=botp11}
T {side N: bridge 4 x 5 um (1.25 units), dummy of two units, bits 0 to 11} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CBN model=cap_mim_m3_1 W=4 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l29 lab=top_n}
C {lab_pin.sym} 0 930 0 1 {name=l30 lab=lsb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=CDN[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l31 lab=lsb_n}
C {lab_pin.sym} 200 930 0 1 {name=l32 lab=dummy_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CN0[0:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l33 lab=lsb_n}
C {lab_pin.sym} 400 930 0 1 {name=l34 lab=botn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CN1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l35 lab=lsb_n}
C {lab_pin.sym} 600 930 0 1 {name=l36 lab=botn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CN2[2:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l37 lab=lsb_n}
C {lab_pin.sym} 800 930 0 1 {name=l38 lab=botn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=CN3[5:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l39 lab=lsb_n}
C {lab_pin.sym} 1000 930 0 1 {name=l40 lab=botn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CN4[10:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l41 lab=lsb_n}
C {lab_pin.sym} 1200 930 0 1 {name=l42 lab=botn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=CN5[19:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=l43 lab=lsb_n}
C {lab_pin.sym} 1400 930 0 1 {name=l44 lab=botn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CN6[0:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l45 lab=top_n}
C {lab_pin.sym} 1600 930 0 1 {name=l46 lab=botn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CN7[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l47 lab=top_n}
C {lab_pin.sym} 1800 930 0 1 {name=l48 lab=botn7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CN8[2:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l49 lab=top_n}
C {lab_pin.sym} 2000 930 0 1 {name=l50 lab=botn8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 900 0 0 {name=CN9[5:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 870 0 1 {name=l51 lab=top_n}
C {lab_pin.sym} 2200 930 0 1 {name=l52 lab=botn9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CN10[10:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l53 lab=top_n}
C {lab_pin.sym} 2400 930 0 1 {name=l54 lab=botn10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 900 0 0 {name=CN11[19:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 870 0 1 {name=l55 lab=top_n}
C {lab_pin.sym} 2600 930 0 1 {name=l56 lab=botn11}
T {edge dummies: one ring of 58 units around the 16 x 11 units of both sides, both plates on vss} 0 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CE[57:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 0 1430 0 1 {name=l58 lab=vss}
