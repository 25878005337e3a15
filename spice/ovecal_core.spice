* ovecal analog core

.subckt ovecal_core avdd dvdd vss vref vinp vinn sample_d seq_d clk_cmp_d
+ b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d b11_d
+ dd0_d dd1_d dd2_d dd3_d dd4_d dd_en_d cmp_b

* sampling switches
xswp vinp top_p sample sample_b avdd vss ovecal_bootsw
xswn vinn top_n sample sample_b avdd vss ovecal_bootsw

* capacitor DAC: a set bit pulls the P bottom plate to vss and the N bottom plate to vref
xdac top_p top_n dummy_p dummy_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vref avdd vss
+ vinp vinn track track_b hold hold_b ovecal_cdac

* d-DAC: bit 4 of the code on the N dummy and a string tap on the P dummy, so a higher code
* lowers top_p - top_n like a set bit
xddac dummy_n dummy_p dd0 dd1 dd2 dd3 dd4 dd_en_a vref avdd vss ovecal_ddac

* comparator
xcmp top_p top_n clk_cmp_a cmp_p cmp_n avdd vss ovecal_comparator

* S_eq: LVT transmission gate of two halves with source and drain swapped, so the channel
* charge at turn-off splits evenly between the plates; 160 ohm at tt and 680 ohm at ss_cold at
* the 0.9 V common mode; calibration holds it closed for a clock and a half, 30 time constants
xeqn1 top_p seq_a top_n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xeqn2 top_n seq_a top_p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xeqp1 top_p seq_b top_n avdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xeqp2 top_n seq_b top_p avdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* S_eq gate resistors: 0.35 um res_high_po of about 60 kohm give a 2 to 3 ns gate edge, slow
* against the bottom-plate drivers, so the charge that S_eq leaves splits by the plates'
* capacitance and not by their drivers, whose strength follows the bit pattern
xrseqa seq_a_drive seq_a vss sky130_fd_pr__res_high_po_0p35 l=59
xrseqb seq_b_drive seq_b vss sky130_fd_pr__res_high_po_0p35 l=59

* vref decoupling: 2400 um2 of gate oxide in 4 um fingers (the longest with a model bin), about 20 pF
xdec vref vss vss vss sky130_fd_pr__nfet_01v8 l=4 w=600 nf=30
+ ad=87 as=92.8 pd=609 ps=649.6

* control buffers on dvdd: buf_2 and inv_2 where a line drives wide gates (both sampling
* switches, S_eq through its gate resistors, the comparator clock), buf_1 and inv_1 into the
* DAC's own pre-inverters and the d-DAC selects, which are small loads
xbsam sample_d vss vss dvdd dvdd sample sky130_fd_sc_hd__buf_2
xisam sample_d vss vss dvdd dvdd sample_b sky130_fd_sc_hd__inv_2

* bit 6 and 8 input switches, break before make against their drivers
* track follows sample one buffer late, so the input switches let go of the input together with
* the sampling switches, whose gates fall through their own discharge path in the same tenth of a
* nanosecond; so timed, the codes' gain against the ideal stays within 0.07% at every corner
* (Design failures, "Sine codes a code off at ff_hot once bits 6 and 8 took the input");
* hold falls as soon as sample rises and rises only once track has fallen
xbtrk sample vss vss dvdd dvdd track sky130_fd_sc_hd__buf_1
xitrk track vss vss dvdd dvdd track_b sky130_fd_sc_hd__inv_1
xnhold sample_d track vss vss dvdd dvdd hold sky130_fd_sc_hd__nor2_1
xihold hold vss vss dvdd dvdd hold_b sky130_fd_sc_hd__inv_1
xbseq seq_d vss vss dvdd dvdd seq_a_drive sky130_fd_sc_hd__buf_2
xiseq seq_d vss vss dvdd dvdd seq_b_drive sky130_fd_sc_hd__inv_2
xbcmp clk_cmp_d vss vss dvdd dvdd clk_cmp_a sky130_fd_sc_hd__buf_2
xben dd_en_d vss vss dvdd dvdd dd_en_a sky130_fd_sc_hd__buf_1
xbdd0 dd0_d vss vss dvdd dvdd dd0 sky130_fd_sc_hd__buf_1
xbdd1 dd1_d vss vss dvdd dvdd dd1 sky130_fd_sc_hd__buf_1
xbdd2 dd2_d vss vss dvdd dvdd dd2 sky130_fd_sc_hd__buf_1
xbdd3 dd3_d vss vss dvdd dvdd dd3 sky130_fd_sc_hd__buf_1
xbdd4 dd4_d vss vss dvdd dvdd dd4 sky130_fd_sc_hd__buf_1
xip0 b0_d vss vss dvdd dvdd bp0 sky130_fd_sc_hd__inv_1
xip1 b1_d vss vss dvdd dvdd bp1 sky130_fd_sc_hd__inv_1
xip2 b2_d vss vss dvdd dvdd bp2 sky130_fd_sc_hd__inv_1
xip3 b3_d vss vss dvdd dvdd bp3 sky130_fd_sc_hd__inv_1
xip4 b4_d vss vss dvdd dvdd bp4 sky130_fd_sc_hd__inv_1
xip5 b5_d vss vss dvdd dvdd bp5 sky130_fd_sc_hd__inv_1
xip6 b6_d vss vss dvdd dvdd bp6 sky130_fd_sc_hd__inv_1
xip7 b7_d vss vss dvdd dvdd bp7 sky130_fd_sc_hd__inv_1
xip8 b8_d vss vss dvdd dvdd bp8 sky130_fd_sc_hd__inv_1
xip9 b9_d vss vss dvdd dvdd bp9 sky130_fd_sc_hd__inv_1
xip10 b10_d vss vss dvdd dvdd bp10 sky130_fd_sc_hd__inv_1
xip11 b11_d vss vss dvdd dvdd bp11 sky130_fd_sc_hd__inv_1
xbn0 b0_d vss vss dvdd dvdd bn0 sky130_fd_sc_hd__buf_1
xbn1 b1_d vss vss dvdd dvdd bn1 sky130_fd_sc_hd__buf_1
xbn2 b2_d vss vss dvdd dvdd bn2 sky130_fd_sc_hd__buf_1
xbn3 b3_d vss vss dvdd dvdd bn3 sky130_fd_sc_hd__buf_1
xbn4 b4_d vss vss dvdd dvdd bn4 sky130_fd_sc_hd__buf_1
xbn5 b5_d vss vss dvdd dvdd bn5 sky130_fd_sc_hd__buf_1
xbn6 b6_d vss vss dvdd dvdd bn6 sky130_fd_sc_hd__buf_1
xbn7 b7_d vss vss dvdd dvdd bn7 sky130_fd_sc_hd__buf_1
xbn8 b8_d vss vss dvdd dvdd bn8 sky130_fd_sc_hd__buf_1
xbn9 b9_d vss vss dvdd dvdd bn9 sky130_fd_sc_hd__buf_1
xbn10 b10_d vss vss dvdd dvdd bn10 sky130_fd_sc_hd__buf_1
xbn11 b11_d vss vss dvdd dvdd bn11 sky130_fd_sc_hd__buf_1

* comparator outputs: equal buf_1 loads keep the latch symmetric, cmp_b goes to the controller
xbcmpo cmp_p vss vss avdd avdd cmp_b sky130_fd_sc_hd__buf_1
xbcmpn cmp_n vss vss avdd avdd cmp_nb sky130_fd_sc_hd__buf_1

.ends ovecal_core
