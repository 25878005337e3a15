v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ovecal_cdac_driver: bottom-plate drivers of one DAC side} 0 -560 0 0 0.6 0.6 {}
T {Drivers scale with the bit's unit count, so every bit settles with the same time constant.
The LVT PMOS to vref (6 um a unit) and the NMOS to vss (0.3 um a unit) have equal on-resistance,
so the comparator's kick returns alike through either rail and stays common mode on the top plates.
With the NMOS ten times stronger (the first sizing) the threshold moved by 3.1 W0 with the top bits.
Pre-inverters on avdd turn b high into a bottom plate at vref.} 0 -500 0 0 0.3 0.3 {}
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
T {bit 0: 1 units; driver 6 um LVT PMOS and 0.42/0.21 um NMOS, pre-inverter 0.84/0.42 um} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPA0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l0a lab=avdd}
C {lab_pin.sym} 20 600 0 1 {name=l0b lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l0c lab=b0}
C {lab_pin.sym} 20 630 0 1 {name=l0d lab=nb0}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l0e lab=nb0}
C {lab_pin.sym} -20 700 0 0 {name=l0f lab=b0}
C {lab_pin.sym} 20 700 0 1 {name=l0g lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l0h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPB0 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l0i lab=vref}
C {lab_pin.sym} 220 600 0 1 {name=l0j lab=vref}
C {lab_pin.sym} 180 600 0 0 {name=l0k lab=nb0}
C {lab_pin.sym} 220 630 0 1 {name=l0l lab=bot0}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNB0 L=0.21 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l0m lab=bot0}
C {lab_pin.sym} 180 700 0 0 {name=l0n lab=nb0}
C {lab_pin.sym} 220 700 0 1 {name=l0o lab=vss}
C {lab_pin.sym} 220 730 0 1 {name=l0p lab=vss}
T {bit 1: 2 units; driver 12 um LVT PMOS and 0.6/0.15 um NMOS, pre-inverter 0.84/0.42 um} 500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l1a lab=avdd}
C {lab_pin.sym} 520 600 0 1 {name=l1b lab=avdd}
C {lab_pin.sym} 480 600 0 0 {name=l1c lab=b1}
C {lab_pin.sym} 520 630 0 1 {name=l1d lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l1e lab=nb1}
C {lab_pin.sym} 480 700 0 0 {name=l1f lab=b1}
C {lab_pin.sym} 520 700 0 1 {name=l1g lab=vss}
C {lab_pin.sym} 520 730 0 1 {name=l1h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MPB1 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l1i lab=vref}
C {lab_pin.sym} 720 600 0 1 {name=l1j lab=vref}
C {lab_pin.sym} 680 600 0 0 {name=l1k lab=nb1}
C {lab_pin.sym} 720 630 0 1 {name=l1l lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNB1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l1m lab=bot1}
C {lab_pin.sym} 680 700 0 0 {name=l1n lab=nb1}
C {lab_pin.sym} 720 700 0 1 {name=l1o lab=vss}
C {lab_pin.sym} 720 730 0 1 {name=l1p lab=vss}
T {bit 2: 3 units; driver 18 um LVT PMOS and 0.9/0.15 um NMOS, pre-inverter 0.9/0.45 um} 1000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPA2 L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l2a lab=avdd}
C {lab_pin.sym} 1020 600 0 1 {name=l2b lab=avdd}
C {lab_pin.sym} 980 600 0 0 {name=l2c lab=b2}
C {lab_pin.sym} 1020 630 0 1 {name=l2d lab=nb2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNA2 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l2e lab=nb2}
C {lab_pin.sym} 980 700 0 0 {name=l2f lab=b2}
C {lab_pin.sym} 1020 700 0 1 {name=l2g lab=vss}
C {lab_pin.sym} 1020 730 0 1 {name=l2h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPB2 L=0.35 W=18 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l2i lab=vref}
C {lab_pin.sym} 1220 600 0 1 {name=l2j lab=vref}
C {lab_pin.sym} 1180 600 0 0 {name=l2k lab=nb2}
C {lab_pin.sym} 1220 630 0 1 {name=l2l lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNB2 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l2m lab=bot2}
C {lab_pin.sym} 1180 700 0 0 {name=l2n lab=nb2}
C {lab_pin.sym} 1220 700 0 1 {name=l2o lab=vss}
C {lab_pin.sym} 1220 730 0 1 {name=l2p lab=vss}
T {bit 3: 6 units; driver 36 um LVT PMOS and 1.8/0.15 um NMOS, pre-inverter 1.8/0.9 um} 1500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPA3 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l3a lab=avdd}
C {lab_pin.sym} 1520 600 0 1 {name=l3b lab=avdd}
C {lab_pin.sym} 1480 600 0 0 {name=l3c lab=b3}
C {lab_pin.sym} 1520 630 0 1 {name=l3d lab=nb3}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MNA3 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l3e lab=nb3}
C {lab_pin.sym} 1480 700 0 0 {name=l3f lab=b3}
C {lab_pin.sym} 1520 700 0 1 {name=l3g lab=vss}
C {lab_pin.sym} 1520 730 0 1 {name=l3h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=MPB3 L=0.35 W=36 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l3i lab=vref}
C {lab_pin.sym} 1720 600 0 1 {name=l3j lab=vref}
C {lab_pin.sym} 1680 600 0 0 {name=l3k lab=nb3}
C {lab_pin.sym} 1720 630 0 1 {name=l3l lab=bot3}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MNB3 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l3m lab=bot3}
C {lab_pin.sym} 1680 700 0 0 {name=l3n lab=nb3}
C {lab_pin.sym} 1720 700 0 1 {name=l3o lab=vss}
C {lab_pin.sym} 1720 730 0 1 {name=l3p lab=vss}
T {bit 4: 11 units; driver 66 um LVT PMOS and 3.3/0.15 um NMOS, pre-inverter 3.3/1.65 um} 2000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPA4 L=0.15 W=3.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l4a lab=avdd}
C {lab_pin.sym} 2020 600 0 1 {name=l4b lab=avdd}
C {lab_pin.sym} 1980 600 0 0 {name=l4c lab=b4}
C {lab_pin.sym} 2020 630 0 1 {name=l4d lab=nb4}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MNA4 L=0.15 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l4e lab=nb4}
C {lab_pin.sym} 1980 700 0 0 {name=l4f lab=b4}
C {lab_pin.sym} 2020 700 0 1 {name=l4g lab=vss}
C {lab_pin.sym} 2020 730 0 1 {name=l4h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MPB4 L=0.35 W=66 nf=13 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l4i lab=vref}
C {lab_pin.sym} 2220 600 0 1 {name=l4j lab=vref}
C {lab_pin.sym} 2180 600 0 0 {name=l4k lab=nb4}
C {lab_pin.sym} 2220 630 0 1 {name=l4l lab=bot4}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MNB4 L=0.15 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l4m lab=bot4}
C {lab_pin.sym} 2180 700 0 0 {name=l4n lab=nb4}
C {lab_pin.sym} 2220 700 0 1 {name=l4o lab=vss}
C {lab_pin.sym} 2220 730 0 1 {name=l4p lab=vss}
T {bit 5: 20 units; driver 120 um LVT PMOS and 6/0.15 um NMOS, pre-inverter 6/3 um} 2500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MPA5 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l5a lab=avdd}
C {lab_pin.sym} 2520 600 0 1 {name=l5b lab=avdd}
C {lab_pin.sym} 2480 600 0 0 {name=l5c lab=b5}
C {lab_pin.sym} 2520 630 0 1 {name=l5d lab=nb5}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=MNA5 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l5e lab=nb5}
C {lab_pin.sym} 2480 700 0 0 {name=l5f lab=b5}
C {lab_pin.sym} 2520 700 0 1 {name=l5g lab=vss}
C {lab_pin.sym} 2520 730 0 1 {name=l5h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=MPB5 L=0.35 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l5i lab=vref}
C {lab_pin.sym} 2720 600 0 1 {name=l5j lab=vref}
C {lab_pin.sym} 2680 600 0 0 {name=l5k lab=nb5}
C {lab_pin.sym} 2720 630 0 1 {name=l5l lab=bot5}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MNB5 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l5m lab=bot5}
C {lab_pin.sym} 2680 700 0 0 {name=l5n lab=nb5}
C {lab_pin.sym} 2720 700 0 1 {name=l5o lab=vss}
C {lab_pin.sym} 2720 730 0 1 {name=l5p lab=vss}
T {bit 6: 1 units; driver 6 um LVT PMOS and 0.42/0.21 um NMOS, pre-inverter 0.84/0.42 um} 3000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MPA6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l6a lab=avdd}
C {lab_pin.sym} 3020 600 0 1 {name=l6b lab=avdd}
C {lab_pin.sym} 2980 600 0 0 {name=l6c lab=b6}
C {lab_pin.sym} 3020 630 0 1 {name=l6d lab=nb6}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MNA6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l6e lab=nb6}
C {lab_pin.sym} 2980 700 0 0 {name=l6f lab=b6}
C {lab_pin.sym} 3020 700 0 1 {name=l6g lab=vss}
C {lab_pin.sym} 3020 730 0 1 {name=l6h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 600 0 0 {name=MPB6 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l6i lab=vref}
C {lab_pin.sym} 3220 600 0 1 {name=l6j lab=vref}
C {lab_pin.sym} 3180 600 0 0 {name=l6k lab=nb6}
C {lab_pin.sym} 3220 630 0 1 {name=l6l lab=bot6}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MNB6 L=0.21 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l6m lab=bot6}
C {lab_pin.sym} 3180 700 0 0 {name=l6n lab=nb6}
C {lab_pin.sym} 3220 700 0 1 {name=l6o lab=vss}
C {lab_pin.sym} 3220 730 0 1 {name=l6p lab=vss}
T {bit 7: 2 units; driver 12 um LVT PMOS and 0.6/0.15 um NMOS, pre-inverter 0.84/0.42 um} 3500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=MPA7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l7a lab=avdd}
C {lab_pin.sym} 3520 600 0 1 {name=l7b lab=avdd}
C {lab_pin.sym} 3480 600 0 0 {name=l7c lab=b7}
C {lab_pin.sym} 3520 630 0 1 {name=l7d lab=nb7}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=MNA7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 670 0 1 {name=l7e lab=nb7}
C {lab_pin.sym} 3480 700 0 0 {name=l7f lab=b7}
C {lab_pin.sym} 3520 700 0 1 {name=l7g lab=vss}
C {lab_pin.sym} 3520 730 0 1 {name=l7h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 600 0 0 {name=MPB7 L=0.35 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 570 0 1 {name=l7i lab=vref}
C {lab_pin.sym} 3720 600 0 1 {name=l7j lab=vref}
C {lab_pin.sym} 3680 600 0 0 {name=l7k lab=nb7}
C {lab_pin.sym} 3720 630 0 1 {name=l7l lab=bot7}
C {sky130_fd_pr/nfet_01v8.sym} 3700 700 0 0 {name=MNB7 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 670 0 1 {name=l7m lab=bot7}
C {lab_pin.sym} 3680 700 0 0 {name=l7n lab=nb7}
C {lab_pin.sym} 3720 700 0 1 {name=l7o lab=vss}
C {lab_pin.sym} 3720 730 0 1 {name=l7p lab=vss}
T {bit 8: 3 units; driver 18 um LVT PMOS and 0.9/0.15 um NMOS, pre-inverter 0.9/0.45 um} 4000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MPA8 L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l8a lab=avdd}
C {lab_pin.sym} 4020 600 0 1 {name=l8b lab=avdd}
C {lab_pin.sym} 3980 600 0 0 {name=l8c lab=b8}
C {lab_pin.sym} 4020 630 0 1 {name=l8d lab=nb8}
C {sky130_fd_pr/nfet_01v8.sym} 4000 700 0 0 {name=MNA8 L=0.15 W=0.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l8e lab=nb8}
C {lab_pin.sym} 3980 700 0 0 {name=l8f lab=b8}
C {lab_pin.sym} 4020 700 0 1 {name=l8g lab=vss}
C {lab_pin.sym} 4020 730 0 1 {name=l8h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 600 0 0 {name=MPB8 L=0.35 W=18 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l8i lab=vref}
C {lab_pin.sym} 4220 600 0 1 {name=l8j lab=vref}
C {lab_pin.sym} 4180 600 0 0 {name=l8k lab=nb8}
C {lab_pin.sym} 4220 630 0 1 {name=l8l lab=bot8}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MNB8 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l8m lab=bot8}
C {lab_pin.sym} 4180 700 0 0 {name=l8n lab=nb8}
C {lab_pin.sym} 4220 700 0 1 {name=l8o lab=vss}
C {lab_pin.sym} 4220 730 0 1 {name=l8p lab=vss}
T {bit 9: 6 units; driver 36 um LVT PMOS and 1.8/0.15 um NMOS, pre-inverter 1.8/0.9 um} 4500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 600 0 0 {name=MPA9 L=0.15 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l9a lab=avdd}
C {lab_pin.sym} 4520 600 0 1 {name=l9b lab=avdd}
C {lab_pin.sym} 4480 600 0 0 {name=l9c lab=b9}
C {lab_pin.sym} 4520 630 0 1 {name=l9d lab=nb9}
C {sky130_fd_pr/nfet_01v8.sym} 4500 700 0 0 {name=MNA9 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 670 0 1 {name=l9e lab=nb9}
C {lab_pin.sym} 4480 700 0 0 {name=l9f lab=b9}
C {lab_pin.sym} 4520 700 0 1 {name=l9g lab=vss}
C {lab_pin.sym} 4520 730 0 1 {name=l9h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 600 0 0 {name=MPB9 L=0.35 W=36 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 570 0 1 {name=l9i lab=vref}
C {lab_pin.sym} 4720 600 0 1 {name=l9j lab=vref}
C {lab_pin.sym} 4680 600 0 0 {name=l9k lab=nb9}
C {lab_pin.sym} 4720 630 0 1 {name=l9l lab=bot9}
C {sky130_fd_pr/nfet_01v8.sym} 4700 700 0 0 {name=MNB9 L=0.15 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 670 0 1 {name=l9m lab=bot9}
C {lab_pin.sym} 4680 700 0 0 {name=l9n lab=nb9}
C {lab_pin.sym} 4720 700 0 1 {name=l9o lab=vss}
C {lab_pin.sym} 4720 730 0 1 {name=l9p lab=vss}
T {bit 10: 11 units; driver 66 um LVT PMOS and 3.3/0.15 um NMOS, pre-inverter 3.3/1.65 um} 5000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 600 0 0 {name=MPA10 L=0.15 W=3.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 570 0 1 {name=l10a lab=avdd}
C {lab_pin.sym} 5020 600 0 1 {name=l10b lab=avdd}
C {lab_pin.sym} 4980 600 0 0 {name=l10c lab=b10}
C {lab_pin.sym} 5020 630 0 1 {name=l10d lab=nb10}
C {sky130_fd_pr/nfet_01v8.sym} 5000 700 0 0 {name=MNA10 L=0.15 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 670 0 1 {name=l10e lab=nb10}
C {lab_pin.sym} 4980 700 0 0 {name=l10f lab=b10}
C {lab_pin.sym} 5020 700 0 1 {name=l10g lab=vss}
C {lab_pin.sym} 5020 730 0 1 {name=l10h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 600 0 0 {name=MPB10 L=0.35 W=66 nf=13 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5220 570 0 1 {name=l10i lab=vref}
C {lab_pin.sym} 5220 600 0 1 {name=l10j lab=vref}
C {lab_pin.sym} 5180 600 0 0 {name=l10k lab=nb10}
C {lab_pin.sym} 5220 630 0 1 {name=l10l lab=bot10}
C {sky130_fd_pr/nfet_01v8.sym} 5200 700 0 0 {name=MNB10 L=0.15 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 670 0 1 {name=l10m lab=bot10}
C {lab_pin.sym} 5180 700 0 0 {name=l10n lab=nb10}
C {lab_pin.sym} 5220 700 0 1 {name=l10o lab=vss}
C {lab_pin.sym} 5220 730 0 1 {name=l10p lab=vss}
T {bit 11: 20 units; driver 120 um LVT PMOS and 6/0.15 um NMOS, pre-inverter 6/3 um} 5500 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 600 0 0 {name=MPA11 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 570 0 1 {name=l11a lab=avdd}
C {lab_pin.sym} 5520 600 0 1 {name=l11b lab=avdd}
C {lab_pin.sym} 5480 600 0 0 {name=l11c lab=b11}
C {lab_pin.sym} 5520 630 0 1 {name=l11d lab=nb11}
C {sky130_fd_pr/nfet_01v8.sym} 5500 700 0 0 {name=MNA11 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 670 0 1 {name=l11e lab=nb11}
C {lab_pin.sym} 5480 700 0 0 {name=l11f lab=b11}
C {lab_pin.sym} 5520 700 0 1 {name=l11g lab=vss}
C {lab_pin.sym} 5520 730 0 1 {name=l11h lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 600 0 0 {name=MPB11 L=0.35 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 570 0 1 {name=l11i lab=vref}
C {lab_pin.sym} 5720 600 0 1 {name=l11j lab=vref}
C {lab_pin.sym} 5680 600 0 0 {name=l11k lab=nb11}
C {lab_pin.sym} 5720 630 0 1 {name=l11l lab=bot11}
C {sky130_fd_pr/nfet_01v8.sym} 5700 700 0 0 {name=MNB11 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 670 0 1 {name=l11m lab=bot11}
C {lab_pin.sym} 5680 700 0 0 {name=l11n lab=nb11}
C {lab_pin.sym} 5720 700 0 1 {name=l11o lab=vss}
C {lab_pin.sym} 5720 730 0 1 {name=l11p lab=vss}
