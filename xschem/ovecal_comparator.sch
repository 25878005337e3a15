v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal StrongARM comparator} -400 -520 0 0 0.5 0.5 {}
T {tail and input pair} -400 -150 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {narrow tail stretches the integration for noise; 1.4 um decides in time at ss_cold with the plates at 0.86 V} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 0 0 0 {name=M1 L=0.25 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 -30 0 1 {name=l5 lab=da}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 350 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=vss}
T {4 um2 for 3 mV offset sigma, W/L 64 for gm/I} 270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 L=0.25 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} 640 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 680 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=vss}
T {4 um2 for 3 mV offset sigma, W/L 64 for gm/I} 600 50 0 0 0.2 0.2 {}
T {integration capacitors} -400 210 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l13 lab=da}
C {lab_pin.sym} 0 390 0 1 {name=l14 lab=vss}
T {16 fF lengthens the integration for noise} -60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 360 0 0 {name=C6 model=cap_mim_m3_1 W=4 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 330 330 0 1 {name=l15 lab=db}
C {lab_pin.sym} 330 390 0 1 {name=l16 lab=vss}
T {16 fF lengthens the integration for noise} 270 410 0 0 0.2 0.2 {}
T {regenerative latch} -400 570 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M3 L=0.3 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l17 lab=oa}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=ob}
C {lab_pin.sym} 20 750 0 1 {name=l19 lab=da}
C {lab_pin.sym} 20 720 0 1 {name=l20 lab=vss}
T {4/0.3 so its offset reaches the input divided by 17} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 720 0 0 {name=M4 L=0.3 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 690 0 1 {name=l21 lab=ob}
C {lab_pin.sym} 310 720 0 0 {name=l22 lab=oa}
C {lab_pin.sym} 350 750 0 1 {name=l23 lab=db}
C {lab_pin.sym} 350 720 0 1 {name=l24 lab=vss}
T {4/0.3 so its offset reaches the input divided by 17} 270 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 690 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 640 720 0 0 {name=l26 lab=ob}
C {lab_pin.sym} 680 750 0 1 {name=l27 lab=oa}
C {lab_pin.sym} 680 720 0 1 {name=l28 lab=avdd}
T {restores the losing side} 600 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 720 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 690 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 970 720 0 0 {name=l30 lab=oa}
C {lab_pin.sym} 1010 750 0 1 {name=l31 lab=ob}
C {lab_pin.sym} 1010 720 0 1 {name=l32 lab=avdd}
T {restores the losing side} 930 770 0 0 0.2 0.2 {}
T {precharge} -400 930 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1050 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} -20 1080 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 1110 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 20 1080 0 1 {name=l36 lab=avdd}
T {resets oa well within the low phase} -60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 1080 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 1050 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 310 1080 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 350 1110 0 1 {name=l39 lab=ob}
C {lab_pin.sym} 350 1080 0 1 {name=l40 lab=avdd}
T {resets ob well within the low phase} 270 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1080 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1050 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 640 1080 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 680 1110 0 1 {name=l43 lab=da}
C {lab_pin.sym} 680 1080 0 1 {name=l44 lab=avdd}
T {resets da and C5 within the low phase} 600 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 1080 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 1050 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 970 1080 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1010 1110 0 1 {name=l47 lab=db}
C {lab_pin.sym} 1010 1080 0 1 {name=l48 lab=avdd}
T {resets db and C6 within the low phase} 930 1130 0 0 0.2 0.2 {}
T {output inverters} -400 1290 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1410 0 1 {name=l49 lab=sa}
C {lab_pin.sym} -20 1440 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 20 1470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l52 lab=vss}
T {strong n so only a falling output trips} -60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 1440 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 1410 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 310 1440 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 350 1470 0 1 {name=l55 lab=sa}
C {lab_pin.sym} 350 1440 0 1 {name=l56 lab=avdd}
T {weak p puts the threshold below mid-supply} 270 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1440 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1410 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 640 1440 0 0 {name=l58 lab=ob}
C {lab_pin.sym} 680 1470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 680 1440 0 1 {name=l60 lab=vss}
T {strong n so only a falling output trips} 600 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 1440 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 1410 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 970 1440 0 0 {name=l62 lab=ob}
C {lab_pin.sym} 1010 1470 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 1010 1440 0 1 {name=l64 lab=avdd}
T {weak p puts the threshold below mid-supply} 930 1490 0 0 0.2 0.2 {}
T {set-reset latch} -400 1650 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -20 1800 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 20 1830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l68 lab=vss}
T {reset input, small for a light sb load} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 1800 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 1770 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 310 1800 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 350 1830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 350 1800 0 1 {name=l72 lab=vss}
T {hold, same as the input device} 270 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 1770 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} 640 1800 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 680 1830 0 1 {name=l75 lab=xp}
C {lab_pin.sym} 680 1800 0 1 {name=l76 lab=avdd}
T {series pull-up, 4x the n width} 600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 1800 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 1770 0 1 {name=l77 lab=xp}
C {lab_pin.sym} 970 1800 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1010 1830 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 1010 1800 0 1 {name=l80 lab=avdd}
T {series pull-up, 4x the n width} 930 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1800 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 1770 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1300 1800 0 0 {name=l82 lab=sa}
C {lab_pin.sym} 1340 1830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1340 1800 0 1 {name=l84 lab=vss}
T {set input, small for a light sa load} 1260 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1800 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1670 1770 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1630 1800 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1670 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1670 1800 0 1 {name=l88 lab=vss}
T {hold, same as the input device} 1590 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1800 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 1770 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 1960 1800 0 0 {name=l90 lab=sa}
C {lab_pin.sym} 2000 1830 0 1 {name=l91 lab=xn}
C {lab_pin.sym} 2000 1800 0 1 {name=l92 lab=avdd}
T {series pull-up, 4x the n width} 1920 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2310 1800 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2330 1770 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 2290 1800 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 2330 1830 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 2330 1800 0 1 {name=l96 lab=avdd}
T {series pull-up, 4x the n width} 2250 1850 0 0 0.2 0.2 {}
T {wire estimates} -400 2010 0 0 0.35 0.35 {}
C {capa.sym} 0 2160 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2130 0 1 {name=l97 lab=oa}
C {lab_pin.sym} 0 2190 0 1 {name=l98 lab=vss}
C {capa.sym} 160 2160 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 2130 0 1 {name=l99 lab=ob}
C {lab_pin.sym} 160 2190 0 1 {name=l100 lab=vss}
C {capa.sym} 320 2160 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 320 2130 0 1 {name=l101 lab=da}
C {lab_pin.sym} 320 2190 0 1 {name=l102 lab=vss}
C {capa.sym} 480 2160 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 2130 0 1 {name=l103 lab=db}
C {lab_pin.sym} 480 2190 0 1 {name=l104 lab=vss}
T {Plain capacitors stand in for routing until the cell is drawn.} -400 2220 0 0 0.2 0.2 {}
C {ipin.sym} -400 2410 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 2450 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 2490 0 0 {name=p3 lab=clk}
C {opin.sym} -400 2530 0 0 {name=p4 lab=outp}
C {opin.sym} -400 2570 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 2610 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 2650 0 0 {name=p7 lab=vss}
