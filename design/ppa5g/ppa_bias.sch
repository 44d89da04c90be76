v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by rocsa schematic from design/ppa5g/sizing.tcl; rerun it, never edit} -300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vb1}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mp1 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 20 30 20 50 {lab=pg}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=pg}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=pg}
N 20 -30 20 -50 {lab=vcc}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=vcc}
N 20 0 40 0 {lab=vcc}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=mp2_1 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 340 30 340 50 {lab=ya}
C {devices/lab_pin.sym} 340 50 0 1 {name=l5 sig_type=std_logic lab=ya}
N 300 0 280 0 {lab=pg}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pg}
N 340 -30 340 -50 {lab=vcc}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l7 sig_type=std_logic lab=vcc}
N 340 0 360 0 {lab=vcc}
C {devices/lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=mp2_2 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 660 30 660 50 {lab=ya}
C {devices/lab_pin.sym} 660 50 0 1 {name=l9 sig_type=std_logic lab=ya}
N 620 0 600 0 {lab=pg}
C {devices/lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=pg}
N 660 -30 660 -50 {lab=vcc}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l11 sig_type=std_logic lab=vcc}
N 660 0 680 0 {lab=vcc}
C {devices/lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=mp2_3 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 30 980 50 {lab=ya}
C {devices/lab_pin.sym} 980 50 0 1 {name=l13 sig_type=std_logic lab=ya}
N 940 0 920 0 {lab=pg}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=pg}
N 980 -30 980 -50 {lab=vcc}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l15 sig_type=std_logic lab=vcc}
N 980 0 1000 0 {lab=vcc}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=mp2_4 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 30 1300 50 {lab=ya}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l17 sig_type=std_logic lab=ya}
N 1260 0 1240 0 {lab=pg}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l18 sig_type=std_logic lab=pg}
N 1300 -30 1300 -50 {lab=vcc}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l19 sig_type=std_logic lab=vcc}
N 1300 0 1320 0 {lab=vcc}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=qd1_1 model=npn13G2 spiceprefix=X Nx=1}
N 1620 -30 1620 -50 {lab=pg}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l21 sig_type=std_logic lab=pg}
N 1580 0 1560 0 {lab=pg}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l22 sig_type=std_logic lab=pg}
N 1620 30 1620 50 {lab=xb}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l23 sig_type=std_logic lab=xb}
N 1620 0 1640 0 {lab=gnd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=qb_1 model=npn13G2 spiceprefix=X Nx=1}
N 20 190 20 170 {lab=xb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=xb}
N -20 220 -40 220 {lab=nb}
C {devices/lab_pin.sym} -40 220 0 0 {name=l26 sig_type=std_logic lab=nb}
N 20 250 20 270 {lab=r1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=r1}
N 20 220 40 220 {lab=gnd}
C {devices/lab_pin.sym} 40 220 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 220 0 0 {name=qb_2 model=npn13G2 spiceprefix=X Nx=1}
N 340 190 340 170 {lab=xb}
C {devices/lab_pin.sym} 340 170 0 1 {name=l29 sig_type=std_logic lab=xb}
N 300 220 280 220 {lab=nb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=nb}
N 340 250 340 270 {lab=r1}
C {devices/lab_pin.sym} 340 270 0 1 {name=l31 sig_type=std_logic lab=r1}
N 340 220 360 220 {lab=gnd}
C {devices/lab_pin.sym} 360 220 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 220 0 0 {name=qb_3 model=npn13G2 spiceprefix=X Nx=1}
N 660 190 660 170 {lab=xb}
C {devices/lab_pin.sym} 660 170 0 1 {name=l33 sig_type=std_logic lab=xb}
N 620 220 600 220 {lab=nb}
C {devices/lab_pin.sym} 600 220 0 0 {name=l34 sig_type=std_logic lab=nb}
N 660 250 660 270 {lab=r1}
C {devices/lab_pin.sym} 660 270 0 1 {name=l35 sig_type=std_logic lab=r1}
N 660 220 680 220 {lab=gnd}
C {devices/lab_pin.sym} 680 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 220 0 0 {name=qb_4 model=npn13G2 spiceprefix=X Nx=1}
N 980 190 980 170 {lab=xb}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 sig_type=std_logic lab=xb}
N 940 220 920 220 {lab=nb}
C {devices/lab_pin.sym} 920 220 0 0 {name=l38 sig_type=std_logic lab=nb}
N 980 250 980 270 {lab=r1}
C {devices/lab_pin.sym} 980 270 0 1 {name=l39 sig_type=std_logic lab=r1}
N 980 220 1000 220 {lab=gnd}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1280 220 0 0 {name=qb_5 model=npn13G2 spiceprefix=X Nx=1}
N 1300 190 1300 170 {lab=xb}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l41 sig_type=std_logic lab=xb}
N 1260 220 1240 220 {lab=nb}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l42 sig_type=std_logic lab=nb}
N 1300 250 1300 270 {lab=r1}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l43 sig_type=std_logic lab=r1}
N 1300 220 1320 220 {lab=gnd}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 220 0 0 {name=qb_6 model=npn13G2 spiceprefix=X Nx=1}
N 1620 190 1620 170 {lab=xb}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 sig_type=std_logic lab=xb}
N 1580 220 1560 220 {lab=nb}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l46 sig_type=std_logic lab=nb}
N 1620 250 1620 270 {lab=r1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l47 sig_type=std_logic lab=r1}
N 1620 220 1640 220 {lab=gnd}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=qb_7 model=npn13G2 spiceprefix=X Nx=1}
N 20 410 20 390 {lab=xb}
C {devices/lab_pin.sym} 20 390 0 1 {name=l49 sig_type=std_logic lab=xb}
N -20 440 -40 440 {lab=nb}
C {devices/lab_pin.sym} -40 440 0 0 {name=l50 sig_type=std_logic lab=nb}
N 20 470 20 490 {lab=r1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=r1}
N 20 440 40 440 {lab=gnd}
C {devices/lab_pin.sym} 40 440 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 440 0 0 {name=qb_8 model=npn13G2 spiceprefix=X Nx=1}
N 340 410 340 390 {lab=xb}
C {devices/lab_pin.sym} 340 390 0 1 {name=l53 sig_type=std_logic lab=xb}
N 300 440 280 440 {lab=nb}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 sig_type=std_logic lab=nb}
N 340 470 340 490 {lab=r1}
C {devices/lab_pin.sym} 340 490 0 1 {name=l55 sig_type=std_logic lab=r1}
N 340 440 360 440 {lab=gnd}
C {devices/lab_pin.sym} 360 440 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 440 0 0 {name=qb_9 model=npn13G2 spiceprefix=X Nx=1}
N 660 410 660 390 {lab=xb}
C {devices/lab_pin.sym} 660 390 0 1 {name=l57 sig_type=std_logic lab=xb}
N 620 440 600 440 {lab=nb}
C {devices/lab_pin.sym} 600 440 0 0 {name=l58 sig_type=std_logic lab=nb}
N 660 470 660 490 {lab=r1}
C {devices/lab_pin.sym} 660 490 0 1 {name=l59 sig_type=std_logic lab=r1}
N 660 440 680 440 {lab=gnd}
C {devices/lab_pin.sym} 680 440 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 440 0 0 {name=qb_10 model=npn13G2 spiceprefix=X Nx=1}
N 980 410 980 390 {lab=xb}
C {devices/lab_pin.sym} 980 390 0 1 {name=l61 sig_type=std_logic lab=xb}
N 940 440 920 440 {lab=nb}
C {devices/lab_pin.sym} 920 440 0 0 {name=l62 sig_type=std_logic lab=nb}
N 980 470 980 490 {lab=r1}
C {devices/lab_pin.sym} 980 490 0 1 {name=l63 sig_type=std_logic lab=r1}
N 980 440 1000 440 {lab=gnd}
C {devices/lab_pin.sym} 1000 440 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1280 440 0 0 {name=qb_11 model=npn13G2 spiceprefix=X Nx=1}
N 1300 410 1300 390 {lab=xb}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l65 sig_type=std_logic lab=xb}
N 1260 440 1240 440 {lab=nb}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l66 sig_type=std_logic lab=nb}
N 1300 470 1300 490 {lab=r1}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l67 sig_type=std_logic lab=r1}
N 1300 440 1320 440 {lab=gnd}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 440 0 0 {name=qb_12 model=npn13G2 spiceprefix=X Nx=1}
N 1620 410 1620 390 {lab=xb}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l69 sig_type=std_logic lab=xb}
N 1580 440 1560 440 {lab=nb}
C {devices/lab_pin.sym} 1560 440 0 0 {name=l70 sig_type=std_logic lab=nb}
N 1620 470 1620 490 {lab=r1}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l71 sig_type=std_logic lab=r1}
N 1620 440 1640 440 {lab=gnd}
C {devices/lab_pin.sym} 1640 440 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=qb_13 model=npn13G2 spiceprefix=X Nx=1}
N 20 630 20 610 {lab=xb}
C {devices/lab_pin.sym} 20 610 0 1 {name=l73 sig_type=std_logic lab=xb}
N -20 660 -40 660 {lab=nb}
C {devices/lab_pin.sym} -40 660 0 0 {name=l74 sig_type=std_logic lab=nb}
N 20 690 20 710 {lab=r1}
C {devices/lab_pin.sym} 20 710 0 1 {name=l75 sig_type=std_logic lab=r1}
N 20 660 40 660 {lab=gnd}
C {devices/lab_pin.sym} 40 660 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 660 0 0 {name=qb_14 model=npn13G2 spiceprefix=X Nx=1}
N 340 630 340 610 {lab=xb}
C {devices/lab_pin.sym} 340 610 0 1 {name=l77 sig_type=std_logic lab=xb}
N 300 660 280 660 {lab=nb}
C {devices/lab_pin.sym} 280 660 0 0 {name=l78 sig_type=std_logic lab=nb}
N 340 690 340 710 {lab=r1}
C {devices/lab_pin.sym} 340 710 0 1 {name=l79 sig_type=std_logic lab=r1}
N 340 660 360 660 {lab=gnd}
C {devices/lab_pin.sym} 360 660 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 660 0 0 {name=qb_15 model=npn13G2 spiceprefix=X Nx=1}
N 660 630 660 610 {lab=xb}
C {devices/lab_pin.sym} 660 610 0 1 {name=l81 sig_type=std_logic lab=xb}
N 620 660 600 660 {lab=nb}
C {devices/lab_pin.sym} 600 660 0 0 {name=l82 sig_type=std_logic lab=nb}
N 660 690 660 710 {lab=r1}
C {devices/lab_pin.sym} 660 710 0 1 {name=l83 sig_type=std_logic lab=r1}
N 660 660 680 660 {lab=gnd}
C {devices/lab_pin.sym} 680 660 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 660 0 0 {name=qb_16 model=npn13G2 spiceprefix=X Nx=1}
N 980 630 980 610 {lab=xb}
C {devices/lab_pin.sym} 980 610 0 1 {name=l85 sig_type=std_logic lab=xb}
N 940 660 920 660 {lab=nb}
C {devices/lab_pin.sym} 920 660 0 0 {name=l86 sig_type=std_logic lab=nb}
N 980 690 980 710 {lab=r1}
C {devices/lab_pin.sym} 980 710 0 1 {name=l87 sig_type=std_logic lab=r1}
N 980 660 1000 660 {lab=gnd}
C {devices/lab_pin.sym} 1000 660 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1280 660 0 0 {name=r1 model=rsil spiceprefix=X b=0 w=0.5u l=174.36u m=1 body=gnd}
N 1280 630 1280 610 {lab=r1}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l89 sig_type=std_logic lab=r1}
N 1280 690 1280 710 {lab=gnd}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 660 0 0 {name=qd2_1 model=npn13G2 spiceprefix=X Nx=1}
N 1620 630 1620 610 {lab=ya}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l91 sig_type=std_logic lab=ya}
N 1580 660 1560 660 {lab=ya}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l92 sig_type=std_logic lab=ya}
N 1620 690 1620 710 {lab=nb}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l93 sig_type=std_logic lab=nb}
N 1620 660 1640 660 {lab=gnd}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=qa_1 model=npn13G2 spiceprefix=X Nx=1}
N 20 850 20 830 {lab=nb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l95 sig_type=std_logic lab=nb}
N -20 880 -40 880 {lab=nb}
C {devices/lab_pin.sym} -40 880 0 0 {name=l96 sig_type=std_logic lab=nb}
N 20 910 20 930 {lab=gnd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=gnd}
N 20 880 40 880 {lab=gnd}
C {devices/lab_pin.sym} 40 880 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 880 0 0 {name=qa_2 model=npn13G2 spiceprefix=X Nx=1}
N 340 850 340 830 {lab=nb}
C {devices/lab_pin.sym} 340 830 0 1 {name=l99 sig_type=std_logic lab=nb}
N 300 880 280 880 {lab=nb}
C {devices/lab_pin.sym} 280 880 0 0 {name=l100 sig_type=std_logic lab=nb}
N 340 910 340 930 {lab=gnd}
C {devices/lab_pin.sym} 340 930 0 1 {name=l101 sig_type=std_logic lab=gnd}
N 340 880 360 880 {lab=gnd}
C {devices/lab_pin.sym} 360 880 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 640 880 0 0 {name=rstart model=rhigh spiceprefix=X b=0 w=0.5u l=115u m=1 body=gnd}
N 640 850 640 830 {lab=vcc}
C {devices/lab_pin.sym} 640 830 0 1 {name=l103 sig_type=std_logic lab=vcc}
N 640 910 640 930 {lab=nb}
C {devices/lab_pin.sym} 640 930 0 1 {name=l104 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 880 0 0 {name=mp5_1 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 910 980 930 {lab=nd}
C {devices/lab_pin.sym} 980 930 0 1 {name=l105 sig_type=std_logic lab=nd}
N 940 880 920 880 {lab=pg}
C {devices/lab_pin.sym} 920 880 0 0 {name=l106 sig_type=std_logic lab=pg}
N 980 850 980 830 {lab=vcc}
C {devices/lab_pin.sym} 980 830 0 1 {name=l107 sig_type=std_logic lab=vcc}
N 980 880 1000 880 {lab=vcc}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l108 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 880 0 0 {name=mp5_2 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 910 1300 930 {lab=nd}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l109 sig_type=std_logic lab=nd}
N 1260 880 1240 880 {lab=pg}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=pg}
N 1300 850 1300 830 {lab=vcc}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l111 sig_type=std_logic lab=vcc}
N 1300 880 1320 880 {lab=vcc}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l112 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1600 880 0 0 {name=qd3 model=npn13G2 spiceprefix=X Nx=1}
N 1620 850 1620 830 {lab=nd}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l113 sig_type=std_logic lab=nd}
N 1580 880 1560 880 {lab=nd}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l114 sig_type=std_logic lab=nd}
N 1620 910 1620 930 {lab=ne}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l115 sig_type=std_logic lab=ne}
N 1620 880 1640 880 {lab=gnd}
C {devices/lab_pin.sym} 1640 880 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=rnd model=rppd spiceprefix=X b=0 w=0.5u l=0.5u m=1 body=gnd}
N 0 1070 0 1050 {lab=ne}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l117 sig_type=std_logic lab=ne}
N 0 1130 0 1150 {lab=ng}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l118 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=mn0_1 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 340 1070 340 1050 {lab=ng}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l119 sig_type=std_logic lab=ng}
N 300 1100 280 1100 {lab=ng}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l120 sig_type=std_logic lab=ng}
N 340 1130 340 1150 {lab=gnd}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l121 sig_type=std_logic lab=gnd}
N 340 1100 360 1100 {lab=gnd}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=mn0_2 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 660 1070 660 1050 {lab=ng}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l123 sig_type=std_logic lab=ng}
N 620 1100 600 1100 {lab=ng}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l124 sig_type=std_logic lab=ng}
N 660 1130 660 1150 {lab=gnd}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l125 sig_type=std_logic lab=gnd}
N 660 1100 680 1100 {lab=gnd}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=mp3_1 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 1130 980 1150 {lab=x}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l127 sig_type=std_logic lab=x}
N 940 1100 920 1100 {lab=pg}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l128 sig_type=std_logic lab=pg}
N 980 1070 980 1050 {lab=vcc}
C {devices/lab_pin.sym} 980 1050 0 1 {name=l129 sig_type=std_logic lab=vcc}
N 980 1100 1000 1100 {lab=vcc}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l130 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1100 0 0 {name=mp3_2 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 1130 1300 1150 {lab=x}
C {devices/lab_pin.sym} 1300 1150 0 1 {name=l131 sig_type=std_logic lab=x}
N 1260 1100 1240 1100 {lab=pg}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l132 sig_type=std_logic lab=pg}
N 1300 1070 1300 1050 {lab=vcc}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=l133 sig_type=std_logic lab=vcc}
N 1300 1100 1320 1100 {lab=vcc}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l134 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=mp3_3 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1620 1130 1620 1150 {lab=x}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l135 sig_type=std_logic lab=x}
N 1580 1100 1560 1100 {lab=pg}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l136 sig_type=std_logic lab=pg}
N 1620 1070 1620 1050 {lab=vcc}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l137 sig_type=std_logic lab=vcc}
N 1620 1100 1640 1100 {lab=vcc}
C {devices/lab_pin.sym} 1640 1100 0 1 {name=l138 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=mp3_4 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 20 1350 20 1370 {lab=x}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l139 sig_type=std_logic lab=x}
N -20 1320 -40 1320 {lab=pg}
C {devices/lab_pin.sym} -40 1320 0 0 {name=l140 sig_type=std_logic lab=pg}
N 20 1290 20 1270 {lab=vcc}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l141 sig_type=std_logic lab=vcc}
N 20 1320 40 1320 {lab=vcc}
C {devices/lab_pin.sym} 40 1320 0 1 {name=l142 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1320 0 0 {name=mp3_5 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 340 1350 340 1370 {lab=x}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l143 sig_type=std_logic lab=x}
N 300 1320 280 1320 {lab=pg}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l144 sig_type=std_logic lab=pg}
N 340 1290 340 1270 {lab=vcc}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l145 sig_type=std_logic lab=vcc}
N 340 1320 360 1320 {lab=vcc}
C {devices/lab_pin.sym} 360 1320 0 1 {name=l146 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1320 0 0 {name=mp3_6 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 660 1350 660 1370 {lab=x}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l147 sig_type=std_logic lab=x}
N 620 1320 600 1320 {lab=pg}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l148 sig_type=std_logic lab=pg}
N 660 1290 660 1270 {lab=vcc}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l149 sig_type=std_logic lab=vcc}
N 660 1320 680 1320 {lab=vcc}
C {devices/lab_pin.sym} 680 1320 0 1 {name=l150 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=mp3_7 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 1350 980 1370 {lab=x}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l151 sig_type=std_logic lab=x}
N 940 1320 920 1320 {lab=pg}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l152 sig_type=std_logic lab=pg}
N 980 1290 980 1270 {lab=vcc}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l153 sig_type=std_logic lab=vcc}
N 980 1320 1000 1320 {lab=vcc}
C {devices/lab_pin.sym} 1000 1320 0 1 {name=l154 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1320 0 0 {name=mp3_8 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 1350 1300 1370 {lab=x}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l155 sig_type=std_logic lab=x}
N 1260 1320 1240 1320 {lab=pg}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l156 sig_type=std_logic lab=pg}
N 1300 1290 1300 1270 {lab=vcc}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l157 sig_type=std_logic lab=vcc}
N 1300 1320 1320 1320 {lab=vcc}
C {devices/lab_pin.sym} 1320 1320 0 1 {name=l158 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=mp3_9 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1620 1350 1620 1370 {lab=x}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l159 sig_type=std_logic lab=x}
N 1580 1320 1560 1320 {lab=pg}
C {devices/lab_pin.sym} 1560 1320 0 0 {name=l160 sig_type=std_logic lab=pg}
N 1620 1290 1620 1270 {lab=vcc}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l161 sig_type=std_logic lab=vcc}
N 1620 1320 1640 1320 {lab=vcc}
C {devices/lab_pin.sym} 1640 1320 0 1 {name=l162 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=mp3_10 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 20 1570 20 1590 {lab=x}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l163 sig_type=std_logic lab=x}
N -20 1540 -40 1540 {lab=pg}
C {devices/lab_pin.sym} -40 1540 0 0 {name=l164 sig_type=std_logic lab=pg}
N 20 1510 20 1490 {lab=vcc}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l165 sig_type=std_logic lab=vcc}
N 20 1540 40 1540 {lab=vcc}
C {devices/lab_pin.sym} 40 1540 0 1 {name=l166 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1540 0 0 {name=mp3_11 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 340 1570 340 1590 {lab=x}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l167 sig_type=std_logic lab=x}
N 300 1540 280 1540 {lab=pg}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l168 sig_type=std_logic lab=pg}
N 340 1510 340 1490 {lab=vcc}
C {devices/lab_pin.sym} 340 1490 0 1 {name=l169 sig_type=std_logic lab=vcc}
N 340 1540 360 1540 {lab=vcc}
C {devices/lab_pin.sym} 360 1540 0 1 {name=l170 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1540 0 0 {name=mp3_12 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 660 1570 660 1590 {lab=x}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l171 sig_type=std_logic lab=x}
N 620 1540 600 1540 {lab=pg}
C {devices/lab_pin.sym} 600 1540 0 0 {name=l172 sig_type=std_logic lab=pg}
N 660 1510 660 1490 {lab=vcc}
C {devices/lab_pin.sym} 660 1490 0 1 {name=l173 sig_type=std_logic lab=vcc}
N 660 1540 680 1540 {lab=vcc}
C {devices/lab_pin.sym} 680 1540 0 1 {name=l174 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1540 0 0 {name=mp3_13 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 1570 980 1590 {lab=x}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l175 sig_type=std_logic lab=x}
N 940 1540 920 1540 {lab=pg}
C {devices/lab_pin.sym} 920 1540 0 0 {name=l176 sig_type=std_logic lab=pg}
N 980 1510 980 1490 {lab=vcc}
C {devices/lab_pin.sym} 980 1490 0 1 {name=l177 sig_type=std_logic lab=vcc}
N 980 1540 1000 1540 {lab=vcc}
C {devices/lab_pin.sym} 1000 1540 0 1 {name=l178 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1540 0 0 {name=mp3_14 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 1570 1300 1590 {lab=x}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l179 sig_type=std_logic lab=x}
N 1260 1540 1240 1540 {lab=pg}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l180 sig_type=std_logic lab=pg}
N 1300 1510 1300 1490 {lab=vcc}
C {devices/lab_pin.sym} 1300 1490 0 1 {name=l181 sig_type=std_logic lab=vcc}
N 1300 1540 1320 1540 {lab=vcc}
C {devices/lab_pin.sym} 1320 1540 0 1 {name=l182 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=mp3_15 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1620 1570 1620 1590 {lab=x}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l183 sig_type=std_logic lab=x}
N 1580 1540 1560 1540 {lab=pg}
C {devices/lab_pin.sym} 1560 1540 0 0 {name=l184 sig_type=std_logic lab=pg}
N 1620 1510 1620 1490 {lab=vcc}
C {devices/lab_pin.sym} 1620 1490 0 1 {name=l185 sig_type=std_logic lab=vcc}
N 1620 1540 1640 1540 {lab=vcc}
C {devices/lab_pin.sym} 1640 1540 0 1 {name=l186 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=mp3_16 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 20 1790 20 1810 {lab=x}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l187 sig_type=std_logic lab=x}
N -20 1760 -40 1760 {lab=pg}
C {devices/lab_pin.sym} -40 1760 0 0 {name=l188 sig_type=std_logic lab=pg}
N 20 1730 20 1710 {lab=vcc}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l189 sig_type=std_logic lab=vcc}
N 20 1760 40 1760 {lab=vcc}
C {devices/lab_pin.sym} 40 1760 0 1 {name=l190 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 320 1760 0 0 {name=qrc_1 model=npn13G2 spiceprefix=X Nx=1}
N 340 1730 340 1710 {lab=x}
C {devices/lab_pin.sym} 340 1710 0 1 {name=l191 sig_type=std_logic lab=x}
N 300 1760 280 1760 {lab=vb2}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l192 sig_type=std_logic lab=vb2}
N 340 1790 340 1810 {lab=y}
C {devices/lab_pin.sym} 340 1810 0 1 {name=l193 sig_type=std_logic lab=y}
N 340 1760 360 1760 {lab=gnd}
C {devices/lab_pin.sym} 360 1760 0 1 {name=l194 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 1760 0 0 {name=qrc_2 model=npn13G2 spiceprefix=X Nx=1}
N 660 1730 660 1710 {lab=x}
C {devices/lab_pin.sym} 660 1710 0 1 {name=l195 sig_type=std_logic lab=x}
N 620 1760 600 1760 {lab=vb2}
C {devices/lab_pin.sym} 600 1760 0 0 {name=l196 sig_type=std_logic lab=vb2}
N 660 1790 660 1810 {lab=y}
C {devices/lab_pin.sym} 660 1810 0 1 {name=l197 sig_type=std_logic lab=y}
N 660 1760 680 1760 {lab=gnd}
C {devices/lab_pin.sym} 680 1760 0 1 {name=l198 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 1760 0 0 {name=qr_1 model=npn13G2 spiceprefix=X Nx=1}
N 980 1730 980 1710 {lab=y}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l199 sig_type=std_logic lab=y}
N 940 1760 920 1760 {lab=vb1r}
C {devices/lab_pin.sym} 920 1760 0 0 {name=l200 sig_type=std_logic lab=vb1r}
N 980 1790 980 1810 {lab=qr_e1}
C {devices/lab_pin.sym} 980 1810 0 1 {name=l201 sig_type=std_logic lab=qr_e1}
N 980 1760 1000 1760 {lab=gnd}
C {devices/lab_pin.sym} 1000 1760 0 1 {name=l202 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1280 1760 0 0 {name=rrdeg_1 model=rsil spiceprefix=X b=0 w=1u l=3.35u m=1 body=gnd}
N 1280 1730 1280 1710 {lab=qr_e1}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l203 sig_type=std_logic lab=qr_e1}
N 1280 1790 1280 1810 {lab=gnd}
C {devices/lab_pin.sym} 1280 1810 0 1 {name=l204 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1760 0 0 {name=qr_2 model=npn13G2 spiceprefix=X Nx=1}
N 1620 1730 1620 1710 {lab=y}
C {devices/lab_pin.sym} 1620 1710 0 1 {name=l205 sig_type=std_logic lab=y}
N 1580 1760 1560 1760 {lab=vb1r}
C {devices/lab_pin.sym} 1560 1760 0 0 {name=l206 sig_type=std_logic lab=vb1r}
N 1620 1790 1620 1810 {lab=qr_e2}
C {devices/lab_pin.sym} 1620 1810 0 1 {name=l207 sig_type=std_logic lab=qr_e2}
N 1620 1760 1640 1760 {lab=gnd}
C {devices/lab_pin.sym} 1640 1760 0 1 {name=l208 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 0 1980 0 0 {name=rrdeg_2 model=rsil spiceprefix=X b=0 w=1u l=3.35u m=1 body=gnd}
N 0 1950 0 1930 {lab=qr_e2}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l209 sig_type=std_logic lab=qr_e2}
N 0 2010 0 2030 {lab=gnd}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l210 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=rrb model=rppd spiceprefix=X b=0 w=0.5u l=1.2u m=1 body=gnd}
N 320 1950 320 1930 {lab=vb1}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l211 sig_type=std_logic lab=vb1}
N 320 2010 320 2030 {lab=vb1r}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l212 sig_type=std_logic lab=vb1r}
C {sg13g2_pr/cap_cmim.sym} 640 1980 0 0 {name=crep_1 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 640 1950 640 1930 {lab=x}
C {devices/lab_pin.sym} 640 1930 0 1 {name=l213 sig_type=std_logic lab=x}
N 640 2010 640 2030 {lab=xz}
C {devices/lab_pin.sym} 640 2030 0 1 {name=l214 sig_type=std_logic lab=xz}
C {sg13g2_pr/cap_cmim.sym} 960 1980 0 0 {name=crep_2 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 960 1950 960 1930 {lab=x}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l215 sig_type=std_logic lab=x}
N 960 2010 960 2030 {lab=xz}
C {devices/lab_pin.sym} 960 2030 0 1 {name=l216 sig_type=std_logic lab=xz}
C {sg13g2_pr/cap_cmim.sym} 1280 1980 0 0 {name=crep_3 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1280 1950 1280 1930 {lab=x}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l217 sig_type=std_logic lab=x}
N 1280 2010 1280 2030 {lab=xz}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l218 sig_type=std_logic lab=xz}
C {sg13g2_pr/cap_cmim.sym} 1600 1980 0 0 {name=crep_4 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1600 1950 1600 1930 {lab=x}
C {devices/lab_pin.sym} 1600 1930 0 1 {name=l219 sig_type=std_logic lab=x}
N 1600 2010 1600 2030 {lab=xz}
C {devices/lab_pin.sym} 1600 2030 0 1 {name=l220 sig_type=std_logic lab=xz}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=rz model=rppd spiceprefix=X b=0 w=2u l=1.2u m=1 body=gnd}
N 0 2170 0 2150 {lab=xz}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l221 sig_type=std_logic lab=xz}
N 0 2230 0 2250 {lab=gnd}
C {devices/lab_pin.sym} 0 2250 0 1 {name=l222 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 2200 0 0 {name=qdh model=npn13G2 spiceprefix=X Nx=1}
N 340 2170 340 2150 {lab=vcc}
C {devices/lab_pin.sym} 340 2150 0 1 {name=l223 sig_type=std_logic lab=vcc}
N 300 2200 280 2200 {lab=vcc}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l224 sig_type=std_logic lab=vcc}
N 340 2230 340 2250 {lab=hc}
C {devices/lab_pin.sym} 340 2250 0 1 {name=l225 sig_type=std_logic lab=hc}
N 340 2200 360 2200 {lab=gnd}
C {devices/lab_pin.sym} 360 2200 0 1 {name=l226 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 2200 0 0 {name=qh model=npn13G2 spiceprefix=X Nx=1}
N 660 2170 660 2150 {lab=hc}
C {devices/lab_pin.sym} 660 2150 0 1 {name=l227 sig_type=std_logic lab=hc}
N 620 2200 600 2200 {lab=x}
C {devices/lab_pin.sym} 600 2200 0 0 {name=l228 sig_type=std_logic lab=x}
N 660 2230 660 2250 {lab=vb1}
C {devices/lab_pin.sym} 660 2250 0 1 {name=l229 sig_type=std_logic lab=vb1}
N 660 2200 680 2200 {lab=gnd}
C {devices/lab_pin.sym} 680 2200 0 1 {name=l230 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=mn1_1 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 980 2170 980 2150 {lab=vb1}
C {devices/lab_pin.sym} 980 2150 0 1 {name=l231 sig_type=std_logic lab=vb1}
N 940 2200 920 2200 {lab=ng}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l232 sig_type=std_logic lab=ng}
N 980 2230 980 2250 {lab=gnd}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l233 sig_type=std_logic lab=gnd}
N 980 2200 1000 2200 {lab=gnd}
C {devices/lab_pin.sym} 1000 2200 0 1 {name=l234 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=mn1_2 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 1300 2170 1300 2150 {lab=vb1}
C {devices/lab_pin.sym} 1300 2150 0 1 {name=l235 sig_type=std_logic lab=vb1}
N 1260 2200 1240 2200 {lab=ng}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l236 sig_type=std_logic lab=ng}
N 1300 2230 1300 2250 {lab=gnd}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l237 sig_type=std_logic lab=gnd}
N 1300 2200 1320 2200 {lab=gnd}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l238 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=cvb1_1 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1600 2170 1600 2150 {lab=vb1}
C {devices/lab_pin.sym} 1600 2150 0 1 {name=l239 sig_type=std_logic lab=vb1}
N 1600 2230 1600 2250 {lab=gnd}
C {devices/lab_pin.sym} 1600 2250 0 1 {name=l240 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=cvb1_2 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 0 2390 0 2370 {lab=vb1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l241 sig_type=std_logic lab=vb1}
N 0 2450 0 2470 {lab=gnd}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l242 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2420 0 0 {name=mp4_1 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 340 2450 340 2470 {lab=vb2}
C {devices/lab_pin.sym} 340 2470 0 1 {name=l243 sig_type=std_logic lab=vb2}
N 300 2420 280 2420 {lab=pg}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l244 sig_type=std_logic lab=pg}
N 340 2390 340 2370 {lab=vcc}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l245 sig_type=std_logic lab=vcc}
N 340 2420 360 2420 {lab=vcc}
C {devices/lab_pin.sym} 360 2420 0 1 {name=l246 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2420 0 0 {name=mp4_2 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 660 2450 660 2470 {lab=vb2}
C {devices/lab_pin.sym} 660 2470 0 1 {name=l247 sig_type=std_logic lab=vb2}
N 620 2420 600 2420 {lab=pg}
C {devices/lab_pin.sym} 600 2420 0 0 {name=l248 sig_type=std_logic lab=pg}
N 660 2390 660 2370 {lab=vcc}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l249 sig_type=std_logic lab=vcc}
N 660 2420 680 2420 {lab=vcc}
C {devices/lab_pin.sym} 680 2420 0 1 {name=l250 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2420 0 0 {name=mp4_3 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 980 2450 980 2470 {lab=vb2}
C {devices/lab_pin.sym} 980 2470 0 1 {name=l251 sig_type=std_logic lab=vb2}
N 940 2420 920 2420 {lab=pg}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l252 sig_type=std_logic lab=pg}
N 980 2390 980 2370 {lab=vcc}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l253 sig_type=std_logic lab=vcc}
N 980 2420 1000 2420 {lab=vcc}
C {devices/lab_pin.sym} 1000 2420 0 1 {name=l254 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2420 0 0 {name=mp4_4 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1300 2450 1300 2470 {lab=vb2}
C {devices/lab_pin.sym} 1300 2470 0 1 {name=l255 sig_type=std_logic lab=vb2}
N 1260 2420 1240 2420 {lab=pg}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l256 sig_type=std_logic lab=pg}
N 1300 2390 1300 2370 {lab=vcc}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l257 sig_type=std_logic lab=vcc}
N 1300 2420 1320 2420 {lab=vcc}
C {devices/lab_pin.sym} 1320 2420 0 1 {name=l258 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2420 0 0 {name=mp4_5 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 1620 2450 1620 2470 {lab=vb2}
C {devices/lab_pin.sym} 1620 2470 0 1 {name=l259 sig_type=std_logic lab=vb2}
N 1580 2420 1560 2420 {lab=pg}
C {devices/lab_pin.sym} 1560 2420 0 0 {name=l260 sig_type=std_logic lab=pg}
N 1620 2390 1620 2370 {lab=vcc}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l261 sig_type=std_logic lab=vcc}
N 1620 2420 1640 2420 {lab=vcc}
C {devices/lab_pin.sym} 1640 2420 0 1 {name=l262 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=mp4_6 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 20 2670 20 2690 {lab=vb2}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l263 sig_type=std_logic lab=vb2}
N -20 2640 -40 2640 {lab=pg}
C {devices/lab_pin.sym} -40 2640 0 0 {name=l264 sig_type=std_logic lab=pg}
N 20 2610 20 2590 {lab=vcc}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l265 sig_type=std_logic lab=vcc}
N 20 2640 40 2640 {lab=vcc}
C {devices/lab_pin.sym} 40 2640 0 1 {name=l266 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2640 0 0 {name=mp4_7 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 340 2670 340 2690 {lab=vb2}
C {devices/lab_pin.sym} 340 2690 0 1 {name=l267 sig_type=std_logic lab=vb2}
N 300 2640 280 2640 {lab=pg}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l268 sig_type=std_logic lab=pg}
N 340 2610 340 2590 {lab=vcc}
C {devices/lab_pin.sym} 340 2590 0 1 {name=l269 sig_type=std_logic lab=vcc}
N 340 2640 360 2640 {lab=vcc}
C {devices/lab_pin.sym} 360 2640 0 1 {name=l270 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2640 0 0 {name=mp4_8 model=sg13_lv_pmos spiceprefix=X ng=1 w=10u l=1u m=1}
N 660 2670 660 2690 {lab=vb2}
C {devices/lab_pin.sym} 660 2690 0 1 {name=l271 sig_type=std_logic lab=vb2}
N 620 2640 600 2640 {lab=pg}
C {devices/lab_pin.sym} 600 2640 0 0 {name=l272 sig_type=std_logic lab=pg}
N 660 2610 660 2590 {lab=vcc}
C {devices/lab_pin.sym} 660 2590 0 1 {name=l273 sig_type=std_logic lab=vcc}
N 660 2640 680 2640 {lab=vcc}
C {devices/lab_pin.sym} 680 2640 0 1 {name=l274 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 960 2640 0 0 {name=r2 model=rppd spiceprefix=X b=0 w=0.5u l=9.81u m=1 body=gnd}
N 960 2610 960 2590 {lab=vb2}
C {devices/lab_pin.sym} 960 2590 0 1 {name=l275 sig_type=std_logic lab=vb2}
N 960 2670 960 2690 {lab=t}
C {devices/lab_pin.sym} 960 2690 0 1 {name=l276 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=mn2_1 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 1300 2610 1300 2590 {lab=t}
C {devices/lab_pin.sym} 1300 2590 0 1 {name=l277 sig_type=std_logic lab=t}
N 1260 2640 1240 2640 {lab=ng}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l278 sig_type=std_logic lab=ng}
N 1300 2670 1300 2690 {lab=gnd}
C {devices/lab_pin.sym} 1300 2690 0 1 {name=l279 sig_type=std_logic lab=gnd}
N 1300 2640 1320 2640 {lab=gnd}
C {devices/lab_pin.sym} 1320 2640 0 1 {name=l280 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2640 0 0 {name=mn2_2 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 1620 2610 1620 2590 {lab=t}
C {devices/lab_pin.sym} 1620 2590 0 1 {name=l281 sig_type=std_logic lab=t}
N 1580 2640 1560 2640 {lab=ng}
C {devices/lab_pin.sym} 1560 2640 0 0 {name=l282 sig_type=std_logic lab=ng}
N 1620 2670 1620 2690 {lab=gnd}
C {devices/lab_pin.sym} 1620 2690 0 1 {name=l283 sig_type=std_logic lab=gnd}
N 1620 2640 1640 2640 {lab=gnd}
C {devices/lab_pin.sym} 1640 2640 0 1 {name=l284 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=mn2_3 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 20 2830 20 2810 {lab=t}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l285 sig_type=std_logic lab=t}
N -20 2860 -40 2860 {lab=ng}
C {devices/lab_pin.sym} -40 2860 0 0 {name=l286 sig_type=std_logic lab=ng}
N 20 2890 20 2910 {lab=gnd}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l287 sig_type=std_logic lab=gnd}
N 20 2860 40 2860 {lab=gnd}
C {devices/lab_pin.sym} 40 2860 0 1 {name=l288 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=mn2_4 model=sg13_lv_nmos spiceprefix=X ng=1 w=5u l=4u m=1}
N 340 2830 340 2810 {lab=t}
C {devices/lab_pin.sym} 340 2810 0 1 {name=l289 sig_type=std_logic lab=t}
N 300 2860 280 2860 {lab=ng}
C {devices/lab_pin.sym} 280 2860 0 0 {name=l290 sig_type=std_logic lab=ng}
N 340 2890 340 2910 {lab=gnd}
C {devices/lab_pin.sym} 340 2910 0 1 {name=l291 sig_type=std_logic lab=gnd}
N 340 2860 360 2860 {lab=gnd}
C {devices/lab_pin.sym} 360 2860 0 1 {name=l292 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 2860 0 0 {name=qds model=npn13G2 spiceprefix=X Nx=1}
N 660 2830 660 2810 {lab=vb2}
C {devices/lab_pin.sym} 660 2810 0 1 {name=l293 sig_type=std_logic lab=vb2}
N 620 2860 600 2860 {lab=vb2}
C {devices/lab_pin.sym} 600 2860 0 0 {name=l294 sig_type=std_logic lab=vb2}
N 660 2890 660 2910 {lab=sc}
C {devices/lab_pin.sym} 660 2910 0 1 {name=l295 sig_type=std_logic lab=sc}
N 660 2860 680 2860 {lab=gnd}
C {devices/lab_pin.sym} 680 2860 0 1 {name=l296 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 2860 0 0 {name=qs model=npn13G2 spiceprefix=X Nx=1}
N 980 2830 980 2810 {lab=sc}
C {devices/lab_pin.sym} 980 2810 0 1 {name=l297 sig_type=std_logic lab=sc}
N 940 2860 920 2860 {lab=t}
C {devices/lab_pin.sym} 920 2860 0 0 {name=l298 sig_type=std_logic lab=t}
N 980 2890 980 2910 {lab=gnd}
C {devices/lab_pin.sym} 980 2910 0 1 {name=l299 sig_type=std_logic lab=gnd}
N 980 2860 1000 2860 {lab=gnd}
C {devices/lab_pin.sym} 1000 2860 0 1 {name=l300 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1280 2860 0 0 {name=cvb2 model=cap_cmim spiceprefix=X w=10u l=10u m=1}
N 1280 2830 1280 2810 {lab=vb2}
C {devices/lab_pin.sym} 1280 2810 0 1 {name=l301 sig_type=std_logic lab=vb2}
N 1280 2890 1280 2910 {lab=gnd}
C {devices/lab_pin.sym} 1280 2910 0 1 {name=l302 sig_type=std_logic lab=gnd}
