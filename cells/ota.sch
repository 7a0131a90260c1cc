v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, nMOS input pair} -1500 -760 0 0 0.4 0.4 {}
C {ipin.sym} -1460 -640 0 0 {name=p1 lab=inp}
C {ipin.sym} -1460 -600 0 0 {name=p2 lab=inm}
C {opin.sym} -1460 -560 0 0 {name=p3 lab=out}
C {ipin.sym} -1460 -520 0 0 {name=p4 lab=ib}
C {iopin.sym} -1460 -480 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1460 -440 0 1 {name=p6 lab=vss}
T {Bias from ib} -1500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=M1 l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 200 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -1380 170 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -1380 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib termination, 0.5u fingers like every nMOS mirror device} -1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -40 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 -40 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} -1380 -70 0 1 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} -1380 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one finger: 50 nA into the pMOS diode} -1290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -280 0 0 {name=M3 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 -280 0 0 {name=l9 sig_type=std_logic lab=vp}
C {lab_pin.sym} -1380 -310 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -250 0 1 {name=l11 sig_type=std_logic lab=vp}
C {lab_pin.sym} -1380 -280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {0.5u fingers like M13, M14} -1290 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 440 0 0 {name=M4 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 440 0 0 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} -1380 410 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 470 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1380 440 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {50 nA into the vbn stack} -1290 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 560 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 560 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1380 530 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1380 590 0 1 {name=l19 sig_type=std_logic lab=stackn}
C {lab_pin.sym} -1380 560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {L=4u like M17, M18, sized with M6 for gain at 0.27 V} -1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 680 0 0 {name=M6 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 680 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1380 650 0 1 {name=l22 sig_type=std_logic lab=stackn}
C {lab_pin.sym} -1380 710 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 680 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L=20u, triode: holds M19, M20 near 0.15 V} -1290 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 440 0 0 {name=M7 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 440 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 410 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 470 0 1 {name=l27 sig_type=std_logic lab=stackp}
C {lab_pin.sym} -680 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L=5u, triode: holds M13, M14 near 0.15 V} -590 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 560 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 560 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 530 0 1 {name=l30 sig_type=std_logic lab=stackp}
C {lab_pin.sym} -680 590 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 560 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {same density as M15, M16} -590 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 680 0 0 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 680 0 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} -680 650 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -680 710 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 680 0 1 {name=l36 sig_type=std_logic lab=vss}
T {50 nA through the vbp stack} -590 660 0 0 0.2 0.2 {}
T {Signal path} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M13 l=1u w=15u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l37 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -310 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l39 sig_type=std_logic lab=folda}
C {lab_pin.sym} 20 -280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {30 fingers: about 1 uA, not below the tail} 110 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=M14 l=1u w=15u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -280 0 0 {name=l41 sig_type=std_logic lab=vp}
C {lab_pin.sym} 720 -310 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -250 0 1 {name=l43 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 720 -280 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matches M13} 810 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l45 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 50 0 1 {name=l46 sig_type=std_logic lab=folda}
C {lab_pin.sym} 20 110 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 80 0 1 {name=l48 sig_type=std_logic lab=vss}
T {L=4u: threshold near 0.25 V, room for the tail} 110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 80 0 0 {name=l49 sig_type=std_logic lab=inm}
C {lab_pin.sym} 720 50 0 1 {name=l50 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 720 110 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak inversion for gm per current} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 320 0 0 {name=M10 l=2u w=9u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 320 0 0 {name=l53 sig_type=std_logic lab=ib}
C {lab_pin.sym} 370 290 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 370 350 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {18 fingers: tail 9 x ib for slew at ss_cold} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -190 0 1 {name=l58 sig_type=std_logic lab=folda}
C {lab_pin.sym} 1420 -130 0 1 {name=l59 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 -160 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W=8u, weak inversion: Vdsat near 0.1 V} 1510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -160 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -190 0 1 {name=l62 sig_type=std_logic lab=foldb}
C {lab_pin.sym} 2120 -130 0 1 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 -160 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {keeps swing up to 0.83 V at 1.08 V} 2210 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=M17 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 80 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 50 0 1 {name=l66 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 110 0 1 {name=l67 sig_type=std_logic lab=lowa}
C {lab_pin.sym} 1420 80 0 1 {name=l68 sig_type=std_logic lab=vss}
T {L=4u: nMOS output resistance sets the gain} 1510 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 80 0 0 {name=M18 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 80 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 50 0 1 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 110 0 1 {name=l71 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 2120 80 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W=8u keeps it in weak inversion} 2210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M19 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l73 sig_type=std_logic lab=mgate}
C {lab_pin.sym} 1420 170 0 1 {name=l74 sig_type=std_logic lab=lowa}
C {lab_pin.sym} 1420 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {L=6u for output resistance, 12 um2 for matching} 1510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M20 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l77 sig_type=std_logic lab=mgate}
C {lab_pin.sym} 2120 170 0 1 {name=l78 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 2120 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches M19} 2210 180 0 0 0.2 0.2 {}
T {Mirror level shift} 1400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M21 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 440 0 0 {name=l81 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 410 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 470 0 1 {name=l83 sig_type=std_logic lab=mgate}
C {lab_pin.sym} 1420 440 0 1 {name=l84 sig_type=std_logic lab=vss}
T {follower: mirror sits a Vgs above mgate, so M17 stays saturated at ff_hot} 1510 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=M22 l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 560 0 0 {name=l85 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 530 0 1 {name=l86 sig_type=std_logic lab=mgate}
C {lab_pin.sym} 1420 590 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 560 0 1 {name=l88 sig_type=std_logic lab=vss}
T {copy of M1: ib into the follower} 1510 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 470 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 440 0 1 {name=l89 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2100 500 0 1 {name=l90 sig_type=std_logic lab=mgate}
T {0.49 pF: carries mirror to mgate above a few MHz, so the mirror loop does not ring through the follower} 2160 460 0 0 0.2 0.2 {}
