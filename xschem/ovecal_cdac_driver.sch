v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal_cdac_driver: bottom-plate drivers of one DAC side} 0 -560 0 0 0.6 0.6 {}
T {Drivers scale with the bit's unit count, so every bit settles with the same time constant.
The LVT PMOS to vref (9 um a unit) and the LVT NMOS to vss (1.1 um a unit) return the comparator's
common-mode kick alike, so that little of it turns differential on the top plates; 1.1 um balances the
NMOS legs against the PMOS legs with vref's network and centres the threshold's move with the top
bits between tt, ss_cold and ff_hot. The NMOS gate swings to vref through its own
pre-inverter, so both drivers see 1.0 V of gate drive and their balance holds over supply and corners.
An NMOS gate driven from avdd moved the threshold by up to 0.58 W0 with the top bits at 1.7 V.
Pre-inverters on avdd turn b high into a bottom plate at vref.
Bits 6 and 8 sample the input on their bottom plates, so the input reaches the top plates
scaled by their share of the top-plate capacitance, while the DAC keeps its whole span.
Their drivers are off while hold is low and the LVT switches join them to vin while track is high.} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=b3}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=b4}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=b5}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=b6}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=b7}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=b8}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=b9}
C {ipin.sym} -300 0 0 0 {name=p11 lab=b10}
C {ipin.sym} -300 30 0 0 {name=p12 lab=b11}
C {opin.sym} -300 60 0 0 {name=p13 lab=bot0}
C {opin.sym} -300 90 0 0 {name=p14 lab=bot1}
C {opin.sym} -300 120 0 0 {name=p15 lab=bot2}
C {opin.sym} -300 150 0 0 {name=p16 lab=bot3}
C {opin.sym} -300 180 0 0 {name=p17 lab=bot4}
C {opin.sym} -300 210 0 0 {name=p18 lab=bot5}
C {opin.sym} -300 240 0 0 {name=p19 lab=bot6}
C {opin.sym} -300 270 0 0 {name=p20 lab=bot7}
C {opin.sym} -300 300 0 0 {name=p21 lab=bot8}
C {opin.sym} -300 330 0 0 {name=p22 lab=bot9}
C {opin.sym} -300 360 0 0 {name=p23 lab=bot10}
C {opin.sym} -300 390 0 0 {name=p24 lab=bot11}
C {iopin.sym} -300 420 0 0 {name=p25 lab=vref}
C {iopin.sym} -300 450 0 0 {name=p26 lab=avdd}
C {iopin.sym} -300 480 0 0 {name=p27 lab=vss}
C {ipin.sym} -300 510 0 0 {name=p28 lab=vin}
C {ipin.sym} -300 540 0 0 {name=p29 lab=track}
C {ipin.sym} -300 570 0 0 {name=p30 lab=track_b}
C {ipin.sym} -300 600 0 0 {name=p31 lab=hold}
C {ipin.sym} -300 630 0 0 {name=p32 lab=hold_b}
T {bit 0: 1 units; drivers 9 um LVT PMOS and 1.1/0.15 um LVT NMOS; pre-inverters 0.84/0.42 um on avdd, 0.42/0.42 um on vref} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPA0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l0paa lab=avdd}
C {lab_pin.sym} 20 600 0 1 {name=l0pab lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l0pac lab=b0}
C {lab_pin.sym} 20 630 0 1 {name=l0pad lab=nb0}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l0naa lab=nb0}
C {lab_pin.sym} 20 700 0 1 {name=l0nab lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l0nac lab=b0}
C {lab_pin.sym} 20 730 0 1 {name=l0nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 600 0 0 {name=MRP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l0rpa lab=vref}
C {lab_pin.sym} 170 600 0 1 {name=l0rpb lab=vref}
C {lab_pin.sym} 130 600 0 0 {name=l0rpc lab=b0}
C {lab_pin.sym} 170 630 0 1 {name=l0rpd lab=nr0}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=MRN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 670 0 1 {name=l0rna lab=nr0}
C {lab_pin.sym} 170 700 0 1 {name=l0rnb lab=vss}
C {lab_pin.sym} 130 700 0 0 {name=l0rnc lab=b0}
C {lab_pin.sym} 170 730 0 1 {name=l0rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 600 0 0 {name=MPB0 L=0.35 W=9 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 570 0 1 {name=l0pba lab=vref}
C {lab_pin.sym} 370 600 0 1 {name=l0pbb lab=vref}
C {lab_pin.sym} 330 600 0 0 {name=l0pbc lab=nb0}
C {lab_pin.sym} 370 630 0 1 {name=l0pbd lab=bot0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 700 0 0 {name=MNB0 L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 670 0 1 {name=l0nba lab=bot0}
C {lab_pin.sym} 370 700 0 1 {name=l0nbb lab=vss}
C {lab_pin.sym} 330 700 0 0 {name=l0nbc lab=nr0}
C {lab_pin.sym} 370 730 0 1 {name=l0nbd lab=vss}
T {bit 1: 2 units; drivers 18 um LVT PMOS and 2.2/0.15 um LVT NMOS; pre-inverters 0.84/0.42 um on avdd, 0.42/0.42 um on vref} 700 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l1paa lab=avdd}
C {lab_pin.sym} 720 600 0 1 {name=l1pab lab=avdd}
C {lab_pin.sym} 680 600 0 0 {name=l1pac lab=b1}
C {lab_pin.sym} 720 630 0 1 {name=l1pad lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l1naa lab=nb1}
C {lab_pin.sym} 720 700 0 1 {name=l1nab lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l1nac lab=b1}
C {lab_pin.sym} 720 730 0 1 {name=l1nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 600 0 0 {name=MRP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 570 0 1 {name=l1rpa lab=vref}
C {lab_pin.sym} 870 600 0 1 {name=l1rpb lab=vref}
C {lab_pin.sym} 830 600 0 0 {name=l1rpc lab=b1}
C {lab_pin.sym} 870 630 0 1 {name=l1rpd lab=nr1}
C {sky130_fd_pr/nfet_01v8.sym} 850 700 0 0 {name=MRN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l1rna lab=nr1}
C {lab_pin.sym} 870 700 0 1 {name=l1rnb lab=vss}
C {lab_pin.sym} 830 700 0 0 {name=l1rnc lab=b1}
C {lab_pin.sym} 870 730 0 1 {name=l1rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 600 0 0 {name=MPB1 L=0.35 W=18 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 570 0 1 {name=l1pba lab=vref}
C {lab_pin.sym} 1070 600 0 1 {name=l1pbb lab=vref}
C {lab_pin.sym} 1030 600 0 0 {name=l1pbc lab=nb1}
C {lab_pin.sym} 1070 630 0 1 {name=l1pbd lab=bot1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 700 0 0 {name=MNB1 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 670 0 1 {name=l1nba lab=bot1}
C {lab_pin.sym} 1070 700 0 1 {name=l1nbb lab=vss}
C {lab_pin.sym} 1030 700 0 0 {name=l1nbc lab=nr1}
C {lab_pin.sym} 1070 730 0 1 {name=l1nbd lab=vss}
T {bit 2: 3 units; drivers 27 um LVT PMOS and 3.3/0.15 um LVT NMOS; pre-inverters 0.9/0.45 um on avdd, 0.42/0.42 um on vref} 1400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPA2 L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l2paa lab=avdd}
C {lab_pin.sym} 1420 600 0 1 {name=l2pab lab=avdd}
C {lab_pin.sym} 1380 600 0 0 {name=l2pac lab=b2}
C {lab_pin.sym} 1420 630 0 1 {name=l2pad lab=nb2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNA2 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l2naa lab=nb2}
C {lab_pin.sym} 1420 700 0 1 {name=l2nab lab=vss}
C {lab_pin.sym} 1380 700 0 0 {name=l2nac lab=b2}
C {lab_pin.sym} 1420 730 0 1 {name=l2nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 600 0 0 {name=MRP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 570 0 1 {name=l2rpa lab=vref}
C {lab_pin.sym} 1570 600 0 1 {name=l2rpb lab=vref}
C {lab_pin.sym} 1530 600 0 0 {name=l2rpc lab=b2}
C {lab_pin.sym} 1570 630 0 1 {name=l2rpd lab=nr2}
C {sky130_fd_pr/nfet_01v8.sym} 1550 700 0 0 {name=MRN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 670 0 1 {name=l2rna lab=nr2}
C {lab_pin.sym} 1570 700 0 1 {name=l2rnb lab=vss}
C {lab_pin.sym} 1530 700 0 0 {name=l2rnc lab=b2}
C {lab_pin.sym} 1570 730 0 1 {name=l2rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 600 0 0 {name=MPB2 L=0.35 W=27 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l2pba lab=vref}
C {lab_pin.sym} 1770 600 0 1 {name=l2pbb lab=vref}
C {lab_pin.sym} 1730 600 0 0 {name=l2pbc lab=nb2}
C {lab_pin.sym} 1770 630 0 1 {name=l2pbd lab=bot2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 700 0 0 {name=MNB2 L=0.15 W=3.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 670 0 1 {name=l2nba lab=bot2}
C {lab_pin.sym} 1770 700 0 1 {name=l2nbb lab=vss}
C {lab_pin.sym} 1730 700 0 0 {name=l2nbc lab=nr2}
C {lab_pin.sym} 1770 730 0 1 {name=l2nbd lab=vss}
T {bit 3: 6 units; drivers 54 um LVT PMOS and 6.6/0.15 um LVT NMOS; pre-inverters 1.8/0.9 um on avdd, 1/0.42 um on vref} 2100 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPA3 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l3paa lab=avdd}
C {lab_pin.sym} 2120 600 0 1 {name=l3pab lab=avdd}
C {lab_pin.sym} 2080 600 0 0 {name=l3pac lab=b3}
C {lab_pin.sym} 2120 630 0 1 {name=l3pad lab=nb3}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MNA3 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l3naa lab=nb3}
C {lab_pin.sym} 2120 700 0 1 {name=l3nab lab=vss}
C {lab_pin.sym} 2080 700 0 0 {name=l3nac lab=b3}
C {lab_pin.sym} 2120 730 0 1 {name=l3nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 600 0 0 {name=MRP3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 570 0 1 {name=l3rpa lab=vref}
C {lab_pin.sym} 2270 600 0 1 {name=l3rpb lab=vref}
C {lab_pin.sym} 2230 600 0 0 {name=l3rpc lab=b3}
C {lab_pin.sym} 2270 630 0 1 {name=l3rpd lab=nr3}
C {sky130_fd_pr/nfet_01v8.sym} 2250 700 0 0 {name=MRN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 670 0 1 {name=l3rna lab=nr3}
C {lab_pin.sym} 2270 700 0 1 {name=l3rnb lab=vss}
C {lab_pin.sym} 2230 700 0 0 {name=l3rnc lab=b3}
C {lab_pin.sym} 2270 730 0 1 {name=l3rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 600 0 0 {name=MPB3 L=0.35 W=54 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2470 570 0 1 {name=l3pba lab=vref}
C {lab_pin.sym} 2470 600 0 1 {name=l3pbb lab=vref}
C {lab_pin.sym} 2430 600 0 0 {name=l3pbc lab=nb3}
C {lab_pin.sym} 2470 630 0 1 {name=l3pbd lab=bot3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 700 0 0 {name=MNB3 L=0.15 W=6.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2470 670 0 1 {name=l3nba lab=bot3}
C {lab_pin.sym} 2470 700 0 1 {name=l3nbb lab=vss}
C {lab_pin.sym} 2430 700 0 0 {name=l3nbc lab=nr3}
C {lab_pin.sym} 2470 730 0 1 {name=l3nbd lab=vss}
T {bit 4: 11 units; drivers 99 um LVT PMOS and 12.1/0.15 um LVT NMOS; pre-inverters 3.3/1.65 um on avdd, 1/0.42 um on vref} 2800 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPA4 L=0.15 W=3.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l4paa lab=avdd}
C {lab_pin.sym} 2820 600 0 1 {name=l4pab lab=avdd}
C {lab_pin.sym} 2780 600 0 0 {name=l4pac lab=b4}
C {lab_pin.sym} 2820 630 0 1 {name=l4pad lab=nb4}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MNA4 L=0.15 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l4naa lab=nb4}
C {lab_pin.sym} 2820 700 0 1 {name=l4nab lab=vss}
C {lab_pin.sym} 2780 700 0 0 {name=l4nac lab=b4}
C {lab_pin.sym} 2820 730 0 1 {name=l4nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 600 0 0 {name=MRP4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 570 0 1 {name=l4rpa lab=vref}
C {lab_pin.sym} 2970 600 0 1 {name=l4rpb lab=vref}
C {lab_pin.sym} 2930 600 0 0 {name=l4rpc lab=b4}
C {lab_pin.sym} 2970 630 0 1 {name=l4rpd lab=nr4}
C {sky130_fd_pr/nfet_01v8.sym} 2950 700 0 0 {name=MRN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 670 0 1 {name=l4rna lab=nr4}
C {lab_pin.sym} 2970 700 0 1 {name=l4rnb lab=vss}
C {lab_pin.sym} 2930 700 0 0 {name=l4rnc lab=b4}
C {lab_pin.sym} 2970 730 0 1 {name=l4rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 600 0 0 {name=MPB4 L=0.35 W=99 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 570 0 1 {name=l4pba lab=vref}
C {lab_pin.sym} 3170 600 0 1 {name=l4pbb lab=vref}
C {lab_pin.sym} 3130 600 0 0 {name=l4pbc lab=nb4}
C {lab_pin.sym} 3170 630 0 1 {name=l4pbd lab=bot4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 700 0 0 {name=MNB4 L=0.15 W=12.1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 670 0 1 {name=l4nba lab=bot4}
C {lab_pin.sym} 3170 700 0 1 {name=l4nbb lab=vss}
C {lab_pin.sym} 3130 700 0 0 {name=l4nbc lab=nr4}
C {lab_pin.sym} 3170 730 0 1 {name=l4nbd lab=vss}
T {bit 5: 20 units; drivers 180 um LVT PMOS and 22/0.15 um LVT NMOS; pre-inverters 6/3 um on avdd, 1/0.42 um on vref} 3500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=MPA5 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l5paa lab=avdd}
C {lab_pin.sym} 3520 600 0 1 {name=l5pab lab=avdd}
C {lab_pin.sym} 3480 600 0 0 {name=l5pac lab=b5}
C {lab_pin.sym} 3520 630 0 1 {name=l5pad lab=nb5}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=MNA5 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 670 0 1 {name=l5naa lab=nb5}
C {lab_pin.sym} 3520 700 0 1 {name=l5nab lab=vss}
C {lab_pin.sym} 3480 700 0 0 {name=l5nac lab=b5}
C {lab_pin.sym} 3520 730 0 1 {name=l5nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3650 600 0 0 {name=MRP5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3670 570 0 1 {name=l5rpa lab=vref}
C {lab_pin.sym} 3670 600 0 1 {name=l5rpb lab=vref}
C {lab_pin.sym} 3630 600 0 0 {name=l5rpc lab=b5}
C {lab_pin.sym} 3670 630 0 1 {name=l5rpd lab=nr5}
C {sky130_fd_pr/nfet_01v8.sym} 3650 700 0 0 {name=MRN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 670 0 1 {name=l5rna lab=nr5}
C {lab_pin.sym} 3670 700 0 1 {name=l5rnb lab=vss}
C {lab_pin.sym} 3630 700 0 0 {name=l5rnc lab=b5}
C {lab_pin.sym} 3670 730 0 1 {name=l5rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 600 0 0 {name=MPB5 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3870 570 0 1 {name=l5pba lab=vref}
C {lab_pin.sym} 3870 600 0 1 {name=l5pbb lab=vref}
C {lab_pin.sym} 3830 600 0 0 {name=l5pbc lab=nb5}
C {lab_pin.sym} 3870 630 0 1 {name=l5pbd lab=bot5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3850 700 0 0 {name=MNB5 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3870 670 0 1 {name=l5nba lab=bot5}
C {lab_pin.sym} 3870 700 0 1 {name=l5nbb lab=vss}
C {lab_pin.sym} 3830 700 0 0 {name=l5nbc lab=nr5}
C {lab_pin.sym} 3870 730 0 1 {name=l5nbd lab=vss}
T {bit 6: 1 units; drivers 9 um LVT PMOS and 1.1/0.15 um LVT NMOS; pre-gates NAND 0.84/0.84 um on avdd, NOR 0.84/0.42 um on vref; input switch 1/0.15 um and 2/0.35 um LVT} 4200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 600 0 0 {name=MPA6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l6paa lab=avdd}
C {lab_pin.sym} 4220 600 0 1 {name=l6pab lab=avdd}
C {lab_pin.sym} 4180 600 0 0 {name=l6pac lab=b6}
C {lab_pin.sym} 4220 630 0 1 {name=l6pad lab=nb6}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l6naa lab=nb6}
C {lab_pin.sym} 4220 700 0 1 {name=l6nab lab=vss}
C {lab_pin.sym} 4180 700 0 0 {name=l6nac lab=b6}
C {lab_pin.sym} 4220 730 0 1 {name=l6nad lab=sb6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4350 600 0 0 {name=MRP6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4370 570 0 1 {name=l6rpa lab=vref}
C {lab_pin.sym} 4370 600 0 1 {name=l6rpb lab=vref}
C {lab_pin.sym} 4330 600 0 0 {name=l6rpc lab=b6}
C {lab_pin.sym} 4370 630 0 1 {name=l6rpd lab=sr6}
C {sky130_fd_pr/nfet_01v8.sym} 4350 700 0 0 {name=MRN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4370 670 0 1 {name=l6rna lab=nr6}
C {lab_pin.sym} 4370 700 0 1 {name=l6rnb lab=vss}
C {lab_pin.sym} 4330 700 0 0 {name=l6rnc lab=b6}
C {lab_pin.sym} 4370 730 0 1 {name=l6rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4550 600 0 0 {name=MPB6 L=0.35 W=9 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4570 570 0 1 {name=l6pba lab=vref}
C {lab_pin.sym} 4570 600 0 1 {name=l6pbb lab=vref}
C {lab_pin.sym} 4530 600 0 0 {name=l6pbc lab=nb6}
C {lab_pin.sym} 4570 630 0 1 {name=l6pbd lab=bot6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4550 700 0 0 {name=MNB6 L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4570 670 0 1 {name=l6nba lab=bot6}
C {lab_pin.sym} 4570 700 0 1 {name=l6nbb lab=vss}
C {lab_pin.sym} 4530 700 0 0 {name=l6nbc lab=nr6}
C {lab_pin.sym} 4570 730 0 1 {name=l6nbd lab=vss}
T {bit 7: 2 units; drivers 18 um LVT PMOS and 2.2/0.15 um LVT NMOS; pre-inverters 0.84/0.42 um on avdd, 0.42/0.42 um on vref} 4900 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 600 0 0 {name=MPA7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 570 0 1 {name=l7paa lab=avdd}
C {lab_pin.sym} 4920 600 0 1 {name=l7pab lab=avdd}
C {lab_pin.sym} 4880 600 0 0 {name=l7pac lab=b7}
C {lab_pin.sym} 4920 630 0 1 {name=l7pad lab=nb7}
C {sky130_fd_pr/nfet_01v8.sym} 4900 700 0 0 {name=MNA7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 670 0 1 {name=l7naa lab=nb7}
C {lab_pin.sym} 4920 700 0 1 {name=l7nab lab=vss}
C {lab_pin.sym} 4880 700 0 0 {name=l7nac lab=b7}
C {lab_pin.sym} 4920 730 0 1 {name=l7nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5050 600 0 0 {name=MRP7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5070 570 0 1 {name=l7rpa lab=vref}
C {lab_pin.sym} 5070 600 0 1 {name=l7rpb lab=vref}
C {lab_pin.sym} 5030 600 0 0 {name=l7rpc lab=b7}
C {lab_pin.sym} 5070 630 0 1 {name=l7rpd lab=nr7}
C {sky130_fd_pr/nfet_01v8.sym} 5050 700 0 0 {name=MRN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5070 670 0 1 {name=l7rna lab=nr7}
C {lab_pin.sym} 5070 700 0 1 {name=l7rnb lab=vss}
C {lab_pin.sym} 5030 700 0 0 {name=l7rnc lab=b7}
C {lab_pin.sym} 5070 730 0 1 {name=l7rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5250 600 0 0 {name=MPB7 L=0.35 W=18 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5270 570 0 1 {name=l7pba lab=vref}
C {lab_pin.sym} 5270 600 0 1 {name=l7pbb lab=vref}
C {lab_pin.sym} 5230 600 0 0 {name=l7pbc lab=nb7}
C {lab_pin.sym} 5270 630 0 1 {name=l7pbd lab=bot7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5250 700 0 0 {name=MNB7 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5270 670 0 1 {name=l7nba lab=bot7}
C {lab_pin.sym} 5270 700 0 1 {name=l7nbb lab=vss}
C {lab_pin.sym} 5230 700 0 0 {name=l7nbc lab=nr7}
C {lab_pin.sym} 5270 730 0 1 {name=l7nbd lab=vss}
T {bit 8: 3 units; drivers 27 um LVT PMOS and 3.3/0.15 um LVT NMOS; pre-gates NAND 0.9/0.9 um on avdd, NOR 0.84/0.42 um on vref; input switch 2/0.15 um and 4/0.35 um LVT} 5600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 600 0 0 {name=MPA8 L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l8paa lab=avdd}
C {lab_pin.sym} 5620 600 0 1 {name=l8pab lab=avdd}
C {lab_pin.sym} 5580 600 0 0 {name=l8pac lab=b8}
C {lab_pin.sym} 5620 630 0 1 {name=l8pad lab=nb8}
C {sky130_fd_pr/nfet_01v8.sym} 5600 700 0 0 {name=MNA8 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 670 0 1 {name=l8naa lab=nb8}
C {lab_pin.sym} 5620 700 0 1 {name=l8nab lab=vss}
C {lab_pin.sym} 5580 700 0 0 {name=l8nac lab=b8}
C {lab_pin.sym} 5620 730 0 1 {name=l8nad lab=sb8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5750 600 0 0 {name=MRP8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5770 570 0 1 {name=l8rpa lab=vref}
C {lab_pin.sym} 5770 600 0 1 {name=l8rpb lab=vref}
C {lab_pin.sym} 5730 600 0 0 {name=l8rpc lab=b8}
C {lab_pin.sym} 5770 630 0 1 {name=l8rpd lab=sr8}
C {sky130_fd_pr/nfet_01v8.sym} 5750 700 0 0 {name=MRN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5770 670 0 1 {name=l8rna lab=nr8}
C {lab_pin.sym} 5770 700 0 1 {name=l8rnb lab=vss}
C {lab_pin.sym} 5730 700 0 0 {name=l8rnc lab=b8}
C {lab_pin.sym} 5770 730 0 1 {name=l8rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5950 600 0 0 {name=MPB8 L=0.35 W=27 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5970 570 0 1 {name=l8pba lab=vref}
C {lab_pin.sym} 5970 600 0 1 {name=l8pbb lab=vref}
C {lab_pin.sym} 5930 600 0 0 {name=l8pbc lab=nb8}
C {lab_pin.sym} 5970 630 0 1 {name=l8pbd lab=bot8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5950 700 0 0 {name=MNB8 L=0.15 W=3.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5970 670 0 1 {name=l8nba lab=bot8}
C {lab_pin.sym} 5970 700 0 1 {name=l8nbb lab=vss}
C {lab_pin.sym} 5930 700 0 0 {name=l8nbc lab=nr8}
C {lab_pin.sym} 5970 730 0 1 {name=l8nbd lab=vss}
T {bit 9: 6 units; drivers 54 um LVT PMOS and 6.6/0.15 um LVT NMOS; pre-inverters 1.8/0.9 um on avdd, 1/0.42 um on vref} 6300 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 600 0 0 {name=MPA9 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 570 0 1 {name=l9paa lab=avdd}
C {lab_pin.sym} 6320 600 0 1 {name=l9pab lab=avdd}
C {lab_pin.sym} 6280 600 0 0 {name=l9pac lab=b9}
C {lab_pin.sym} 6320 630 0 1 {name=l9pad lab=nb9}
C {sky130_fd_pr/nfet_01v8.sym} 6300 700 0 0 {name=MNA9 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 670 0 1 {name=l9naa lab=nb9}
C {lab_pin.sym} 6320 700 0 1 {name=l9nab lab=vss}
C {lab_pin.sym} 6280 700 0 0 {name=l9nac lab=b9}
C {lab_pin.sym} 6320 730 0 1 {name=l9nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6450 600 0 0 {name=MRP9 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6470 570 0 1 {name=l9rpa lab=vref}
C {lab_pin.sym} 6470 600 0 1 {name=l9rpb lab=vref}
C {lab_pin.sym} 6430 600 0 0 {name=l9rpc lab=b9}
C {lab_pin.sym} 6470 630 0 1 {name=l9rpd lab=nr9}
C {sky130_fd_pr/nfet_01v8.sym} 6450 700 0 0 {name=MRN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6470 670 0 1 {name=l9rna lab=nr9}
C {lab_pin.sym} 6470 700 0 1 {name=l9rnb lab=vss}
C {lab_pin.sym} 6430 700 0 0 {name=l9rnc lab=b9}
C {lab_pin.sym} 6470 730 0 1 {name=l9rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6650 600 0 0 {name=MPB9 L=0.35 W=54 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6670 570 0 1 {name=l9pba lab=vref}
C {lab_pin.sym} 6670 600 0 1 {name=l9pbb lab=vref}
C {lab_pin.sym} 6630 600 0 0 {name=l9pbc lab=nb9}
C {lab_pin.sym} 6670 630 0 1 {name=l9pbd lab=bot9}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6650 700 0 0 {name=MNB9 L=0.15 W=6.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6670 670 0 1 {name=l9nba lab=bot9}
C {lab_pin.sym} 6670 700 0 1 {name=l9nbb lab=vss}
C {lab_pin.sym} 6630 700 0 0 {name=l9nbc lab=nr9}
C {lab_pin.sym} 6670 730 0 1 {name=l9nbd lab=vss}
T {bit 10: 11 units; drivers 99 um LVT PMOS and 12.1/0.15 um LVT NMOS; pre-inverters 3.3/1.65 um on avdd, 1/0.42 um on vref} 7000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 600 0 0 {name=MPA10 L=0.15 W=3.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 570 0 1 {name=l10paa lab=avdd}
C {lab_pin.sym} 7020 600 0 1 {name=l10pab lab=avdd}
C {lab_pin.sym} 6980 600 0 0 {name=l10pac lab=b10}
C {lab_pin.sym} 7020 630 0 1 {name=l10pad lab=nb10}
C {sky130_fd_pr/nfet_01v8.sym} 7000 700 0 0 {name=MNA10 L=0.15 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 670 0 1 {name=l10naa lab=nb10}
C {lab_pin.sym} 7020 700 0 1 {name=l10nab lab=vss}
C {lab_pin.sym} 6980 700 0 0 {name=l10nac lab=b10}
C {lab_pin.sym} 7020 730 0 1 {name=l10nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7150 600 0 0 {name=MRP10 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7170 570 0 1 {name=l10rpa lab=vref}
C {lab_pin.sym} 7170 600 0 1 {name=l10rpb lab=vref}
C {lab_pin.sym} 7130 600 0 0 {name=l10rpc lab=b10}
C {lab_pin.sym} 7170 630 0 1 {name=l10rpd lab=nr10}
C {sky130_fd_pr/nfet_01v8.sym} 7150 700 0 0 {name=MRN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7170 670 0 1 {name=l10rna lab=nr10}
C {lab_pin.sym} 7170 700 0 1 {name=l10rnb lab=vss}
C {lab_pin.sym} 7130 700 0 0 {name=l10rnc lab=b10}
C {lab_pin.sym} 7170 730 0 1 {name=l10rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7350 600 0 0 {name=MPB10 L=0.35 W=99 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7370 570 0 1 {name=l10pba lab=vref}
C {lab_pin.sym} 7370 600 0 1 {name=l10pbb lab=vref}
C {lab_pin.sym} 7330 600 0 0 {name=l10pbc lab=nb10}
C {lab_pin.sym} 7370 630 0 1 {name=l10pbd lab=bot10}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7350 700 0 0 {name=MNB10 L=0.15 W=12.1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7370 670 0 1 {name=l10nba lab=bot10}
C {lab_pin.sym} 7370 700 0 1 {name=l10nbb lab=vss}
C {lab_pin.sym} 7330 700 0 0 {name=l10nbc lab=nr10}
C {lab_pin.sym} 7370 730 0 1 {name=l10nbd lab=vss}
T {bit 11: 20 units; drivers 180 um LVT PMOS and 22/0.15 um LVT NMOS; pre-inverters 6/3 um on avdd, 1/0.42 um on vref} 7700 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7700 600 0 0 {name=MPA11 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7720 570 0 1 {name=l11paa lab=avdd}
C {lab_pin.sym} 7720 600 0 1 {name=l11pab lab=avdd}
C {lab_pin.sym} 7680 600 0 0 {name=l11pac lab=b11}
C {lab_pin.sym} 7720 630 0 1 {name=l11pad lab=nb11}
C {sky130_fd_pr/nfet_01v8.sym} 7700 700 0 0 {name=MNA11 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7720 670 0 1 {name=l11naa lab=nb11}
C {lab_pin.sym} 7720 700 0 1 {name=l11nab lab=vss}
C {lab_pin.sym} 7680 700 0 0 {name=l11nac lab=b11}
C {lab_pin.sym} 7720 730 0 1 {name=l11nad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7850 600 0 0 {name=MRP11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7870 570 0 1 {name=l11rpa lab=vref}
C {lab_pin.sym} 7870 600 0 1 {name=l11rpb lab=vref}
C {lab_pin.sym} 7830 600 0 0 {name=l11rpc lab=b11}
C {lab_pin.sym} 7870 630 0 1 {name=l11rpd lab=nr11}
C {sky130_fd_pr/nfet_01v8.sym} 7850 700 0 0 {name=MRN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7870 670 0 1 {name=l11rna lab=nr11}
C {lab_pin.sym} 7870 700 0 1 {name=l11rnb lab=vss}
C {lab_pin.sym} 7830 700 0 0 {name=l11rnc lab=b11}
C {lab_pin.sym} 7870 730 0 1 {name=l11rnd lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8050 600 0 0 {name=MPB11 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8070 570 0 1 {name=l11pba lab=vref}
C {lab_pin.sym} 8070 600 0 1 {name=l11pbb lab=vref}
C {lab_pin.sym} 8030 600 0 0 {name=l11pbc lab=nb11}
C {lab_pin.sym} 8070 630 0 1 {name=l11pbd lab=bot11}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8050 700 0 0 {name=MNB11 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8070 670 0 1 {name=l11nba lab=bot11}
C {lab_pin.sym} 8070 700 0 1 {name=l11nbb lab=vss}
C {lab_pin.sym} 8030 700 0 0 {name=l11nbc lab=nr11}
C {lab_pin.sym} 8070 730 0 1 {name=l11nbd lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 850 0 0 {name=MPH6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 820 0 1 {name=l6phaa lab=avdd}
C {lab_pin.sym} 4220 850 0 1 {name=l6phab lab=avdd}
C {lab_pin.sym} 4180 850 0 0 {name=l6phac lab=hold}
C {lab_pin.sym} 4220 880 0 1 {name=l6phad lab=nb6}
C {sky130_fd_pr/nfet_01v8.sym} 4200 950 0 0 {name=MNH6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 920 0 1 {name=l6nhaa lab=sb6}
C {lab_pin.sym} 4220 950 0 1 {name=l6nhab lab=vss}
C {lab_pin.sym} 4180 950 0 0 {name=l6nhac lab=hold}
C {lab_pin.sym} 4220 980 0 1 {name=l6nhad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4350 850 0 0 {name=MRQ6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4370 820 0 1 {name=l6rqaa lab=sr6}
C {lab_pin.sym} 4370 850 0 1 {name=l6rqab lab=vref}
C {lab_pin.sym} 4330 850 0 0 {name=l6rqac lab=hold_b}
C {lab_pin.sym} 4370 880 0 1 {name=l6rqad lab=nr6}
C {sky130_fd_pr/nfet_01v8.sym} 4350 950 0 0 {name=MRM6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4370 920 0 1 {name=l6rmaa lab=nr6}
C {lab_pin.sym} 4370 950 0 1 {name=l6rmab lab=vss}
C {lab_pin.sym} 4330 950 0 0 {name=l6rmac lab=hold_b}
C {lab_pin.sym} 4370 980 0 1 {name=l6rmad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 850 0 0 {name=MTP6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 820 0 1 {name=l6tpaa lab=vin}
C {lab_pin.sym} 4620 850 0 1 {name=l6tpab lab=avdd}
C {lab_pin.sym} 4580 850 0 0 {name=l6tpac lab=track_b}
C {lab_pin.sym} 4620 880 0 1 {name=l6tpad lab=bot6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 950 0 0 {name=MTN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 920 0 1 {name=l6tnaa lab=vin}
C {lab_pin.sym} 4620 950 0 1 {name=l6tnab lab=vss}
C {lab_pin.sym} 4580 950 0 0 {name=l6tnac lab=track}
C {lab_pin.sym} 4620 980 0 1 {name=l6tnad lab=bot6}
C {sky130_fd_pr/pfet_01v8.sym} 5600 850 0 0 {name=MPH8 L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 820 0 1 {name=l8phaa lab=avdd}
C {lab_pin.sym} 5620 850 0 1 {name=l8phab lab=avdd}
C {lab_pin.sym} 5580 850 0 0 {name=l8phac lab=hold}
C {lab_pin.sym} 5620 880 0 1 {name=l8phad lab=nb8}
C {sky130_fd_pr/nfet_01v8.sym} 5600 950 0 0 {name=MNH8 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 920 0 1 {name=l8nhaa lab=sb8}
C {lab_pin.sym} 5620 950 0 1 {name=l8nhab lab=vss}
C {lab_pin.sym} 5580 950 0 0 {name=l8nhac lab=hold}
C {lab_pin.sym} 5620 980 0 1 {name=l8nhad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5750 850 0 0 {name=MRQ8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5770 820 0 1 {name=l8rqaa lab=sr8}
C {lab_pin.sym} 5770 850 0 1 {name=l8rqab lab=vref}
C {lab_pin.sym} 5730 850 0 0 {name=l8rqac lab=hold_b}
C {lab_pin.sym} 5770 880 0 1 {name=l8rqad lab=nr8}
C {sky130_fd_pr/nfet_01v8.sym} 5750 950 0 0 {name=MRM8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5770 920 0 1 {name=l8rmaa lab=nr8}
C {lab_pin.sym} 5770 950 0 1 {name=l8rmab lab=vss}
C {lab_pin.sym} 5730 950 0 0 {name=l8rmac lab=hold_b}
C {lab_pin.sym} 5770 980 0 1 {name=l8rmad lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 850 0 0 {name=MTP8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 820 0 1 {name=l8tpaa lab=vin}
C {lab_pin.sym} 6020 850 0 1 {name=l8tpab lab=avdd}
C {lab_pin.sym} 5980 850 0 0 {name=l8tpac lab=track_b}
C {lab_pin.sym} 6020 880 0 1 {name=l8tpad lab=bot8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 950 0 0 {name=MTN8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 920 0 1 {name=l8tnaa lab=vin}
C {lab_pin.sym} 6020 950 0 1 {name=l8tnab lab=vss}
C {lab_pin.sym} 5980 950 0 0 {name=l8tnac lab=track}
C {lab_pin.sym} 6020 980 0 1 {name=l8tnad lab=bot8}
T {hold low turns both drivers of bit 6 off; track joins its bottom plate to vin} 4200 1020 0 0 0.2 0.2 {}
T {hold low turns both drivers of bit 8 off; track joins its bottom plate to vin} 5600 1020 0 0 0.2 0.2 {}
T {input switches (MTN, MTP): LVT for a low on-resistance with vin near 0.9 V; the PMOS at LVT's least length, 0.35 um, and twice the NMOS width for its lower mobility; bit 6's pair is half of bit 8's for its smaller plate} 4200 1060 0 0 0.2 0.2 {}
