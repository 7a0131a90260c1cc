v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference generator: 800 mV buffer, divider, vcm follower} -600 -900 0 0 0.5 0.5 {}
C {ipin.sym} -560 -760 0 0 {name=p1 lab=vrefin}
C {ipin.sym} -560 -720 0 0 {name=p2 lab=fbref}
C {ipin.sym} -560 -680 0 0 {name=p3 lab=fbcm}
C {opin.sym} -560 -640 0 0 {name=p4 lab=vref}
C {opin.sym} -560 -600 0 0 {name=p5 lab=vcm}
C {ipin.sym} -560 -560 0 0 {name=p6 lab=ib}
C {iopin.sym} -560 -520 0 1 {name=p7 lab=vdd}
C {iopin.sym} -560 -480 0 1 {name=p8 lab=vss}
T {Bias from ib} -160 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -700 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -700 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -100 -730 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -100 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -100 -700 0 1 {name=l4 lab=vss}
T {L=2u: terminates ib at 0.2 to 0.3 V} -50 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -540 0 0 {name=M2 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -540 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -100 -570 0 1 {name=l6 lab=tailr}
C {lab_pin.sym} -100 -510 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -100 -540 0 1 {name=l8 lab=vss}
T {two 3u fingers: 0.96 uA at tt, as narrow M1 has the higher threshold; keeps the dr1 pole high} -50 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -380 0 0 {name=M3 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -380 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -100 -410 0 1 {name=l10 lab=tailc}
C {lab_pin.sym} -100 -350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -100 -380 0 1 {name=l12 lab=vss}
T {four fingers of M1: 450 nA follower tail, so M15 holds the ga pole near 2 MHz} -50 -390 0 0 0.2 0.2 {}
T {vref buffer} 560 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l13 lab=fbref}
C {lab_pin.sym} 620 -730 0 1 {name=l14 lab=dr1}
C {lab_pin.sym} 620 -670 0 1 {name=l15 lab=tailr}
C {lab_pin.sym} 620 -700 0 1 {name=l16 lab=vss}
T {8u/2u: 1 mV sigma, the pair is the main offset} 670 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -540 0 0 {name=l17 lab=vrefin}
C {lab_pin.sym} 620 -570 0 1 {name=l18 lab=gp}
C {lab_pin.sym} 620 -510 0 1 {name=l19 lab=tailr}
C {lab_pin.sym} 620 -540 0 1 {name=l20 lab=vss}
T {matched to M4} 670 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -380 0 0 {name=M6 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -380 0 0 {name=l21 lab=dr1}
C {lab_pin.sym} 620 -410 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l23 lab=dr1}
C {lab_pin.sym} 620 -380 0 1 {name=l24 lab=vdd}
T {12u/2u in four fingers: its gate area sets vref flicker, about 0.5 mV sigma by area} 670 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=M7 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -220 0 0 {name=l25 lab=dr1}
C {lab_pin.sym} 620 -250 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -190 0 1 {name=l27 lab=gp}
C {lab_pin.sym} 620 -220 0 1 {name=l28 lab=vdd}
T {mirror of M6, drives the pass gate} 670 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M8 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l29 lab=gp}
C {lab_pin.sym} 620 -90 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 620 -60 0 1 {name=l32 lab=vdd}
T {3u/1u at the divider current: gp rests within 14 mV of dr1} 670 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 140 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 600 110 0 1 {name=l33 lab=vref}
C {lab_pin.sym} 600 170 0 1 {name=l34 lab=vss}
T {60u square, 5.4 pF: four set the dominant pole and take the DAC charge} 670 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 140 0 0 {name=C2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 860 170 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 140 0 0 {name=C3 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 110 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 1120 170 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 140 0 0 {name=C4 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 110 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 1380 170 0 1 {name=l40 lab=vss}
T {Divider, 5 over 11 units} 1760 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1800 -700 0 0 {name=R1 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -730 0 1 {name=l41 lab=vref}
C {lab_pin.sym} 1800 -670 0 1 {name=l42 lab=n1}
T {312.5k unit: 5 MOhm in all, 160 nA at tt} 1870 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -570 0 0 {name=R2 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -600 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 1800 -540 0 1 {name=l44 lab=n2}
C {sg13g2_pr/rhigh.sym} 1800 -440 0 0 {name=R3 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -470 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1800 -410 0 1 {name=l46 lab=n3}
C {sg13g2_pr/rhigh.sym} 1800 -310 0 0 {name=R4 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -340 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 1800 -280 0 1 {name=l48 lab=n4}
C {sg13g2_pr/rhigh.sym} 1800 -180 0 0 {name=R5 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -210 0 1 {name=l49 lab=n4}
C {lab_pin.sym} 1800 -150 0 1 {name=l50 lab=tap}
C {sg13g2_pr/rhigh.sym} 1800 -50 0 0 {name=R6 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 -80 0 1 {name=l51 lab=tap}
C {lab_pin.sym} 1800 -20 0 1 {name=l52 lab=n6}
C {sg13g2_pr/rhigh.sym} 1800 80 0 0 {name=R7 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 50 0 1 {name=l53 lab=n6}
C {lab_pin.sym} 1800 110 0 1 {name=l54 lab=n7}
C {sg13g2_pr/rhigh.sym} 1800 210 0 0 {name=R8 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1800 180 0 1 {name=l55 lab=n7}
C {lab_pin.sym} 1800 240 0 1 {name=l56 lab=n8}
C {sg13g2_pr/rhigh.sym} 2060 -700 0 0 {name=R9 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -730 0 1 {name=l57 lab=n8}
C {lab_pin.sym} 2060 -670 0 1 {name=l58 lab=n9}
C {sg13g2_pr/rhigh.sym} 2060 -570 0 0 {name=R10 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -600 0 1 {name=l59 lab=n9}
C {lab_pin.sym} 2060 -540 0 1 {name=l60 lab=n10}
C {sg13g2_pr/rhigh.sym} 2060 -440 0 0 {name=R11 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -470 0 1 {name=l61 lab=n10}
C {lab_pin.sym} 2060 -410 0 1 {name=l62 lab=n11}
C {sg13g2_pr/rhigh.sym} 2060 -310 0 0 {name=R12 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -340 0 1 {name=l63 lab=n11}
C {lab_pin.sym} 2060 -280 0 1 {name=l64 lab=n12}
C {sg13g2_pr/rhigh.sym} 2060 -180 0 0 {name=R13 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -210 0 1 {name=l65 lab=n12}
C {lab_pin.sym} 2060 -150 0 1 {name=l66 lab=n13}
C {sg13g2_pr/rhigh.sym} 2060 -50 0 0 {name=R14 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 -80 0 1 {name=l67 lab=n13}
C {lab_pin.sym} 2060 -20 0 1 {name=l68 lab=n14}
C {sg13g2_pr/rhigh.sym} 2060 80 0 0 {name=R15 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 50 0 1 {name=l69 lab=n14}
C {lab_pin.sym} 2060 110 0 1 {name=l70 lab=n15}
C {sg13g2_pr/rhigh.sym} 2060 210 0 0 {name=R16 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2060 180 0 1 {name=l71 lab=n15}
C {lab_pin.sym} 2060 240 0 1 {name=l72 lab=vss}
T {Tap filter} 2560 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2600 -700 0 0 {name=R17 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2600 -730 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 2600 -670 0 1 {name=l74 lab=f1}
T {four units, 1.25 MOhm} 2670 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -570 0 0 {name=R18 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2600 -600 0 1 {name=l75 lab=f1}
C {lab_pin.sym} 2600 -540 0 1 {name=l76 lab=f2}
C {sg13g2_pr/rhigh.sym} 2600 -440 0 0 {name=R19 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2600 -470 0 1 {name=l77 lab=f2}
C {lab_pin.sym} 2600 -410 0 1 {name=l78 lab=f3}
C {sg13g2_pr/rhigh.sym} 2600 -310 0 0 {name=R20 w=0.5u l=105.6u model=rhigh body=vss spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2600 -340 0 1 {name=l79 lab=f3}
C {lab_pin.sym} 2600 -280 0 1 {name=l80 lab=tapf}
C {sg13g2_pr/cap_cmim.sym} 2600 -140 0 0 {name=C5 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -170 0 1 {name=l81 lab=tapf}
C {lab_pin.sym} 2600 -110 0 1 {name=l82 lab=vss}
T {3.5 pF: 8 us with the divider, keeps vref recovery off vcm} 2670 -150 0 0 0.2 0.2 {}
T {vcm follower} -160 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 80 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 80 0 0 {name=l83 lab=tapf}
C {lab_pin.sym} -100 50 0 1 {name=l84 lab=ga}
C {lab_pin.sym} -100 110 0 1 {name=l85 lab=tailc}
C {lab_pin.sym} -100 80 0 1 {name=l86 lab=vss}
T {8u/2u: 1 mV sigma} -50 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 240 0 0 {name=M10 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 240 0 0 {name=l87 lab=fbcm}
C {lab_pin.sym} -100 210 0 1 {name=l88 lab=dc2}
C {lab_pin.sym} -100 270 0 1 {name=l89 lab=tailc}
C {lab_pin.sym} -100 240 0 1 {name=l90 lab=vss}
T {matched to M9} -50 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 400 0 0 {name=M11 l=1u w=4.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 400 0 0 {name=l91 lab=dc2}
C {lab_pin.sym} -100 370 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} -100 430 0 1 {name=l93 lab=dc2}
C {lab_pin.sym} -100 400 0 1 {name=l94 lab=vdd}
T {diode load, 15 fingers of 0.3u: one share in 15 goes to M15} -50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 560 0 0 {name=M12 l=1u w=4.2u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 560 0 0 {name=l95 lab=dc2}
C {lab_pin.sym} -100 530 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -100 590 0 1 {name=l97 lab=ga}
C {lab_pin.sym} -100 560 0 1 {name=l98 lab=vdd}
T {14 fingers: with M15 it matches M11, so ga rests at dc2} -50 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 720 0 0 {name=M13 l=1u w=8.4u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 720 0 0 {name=l99 lab=ga}
C {lab_pin.sym} -100 690 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -100 750 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} -100 720 0 1 {name=l102 lab=vdd}
T {28 fingers: the finger current of M11 at the 380 nA of M14, so ga rests at dc2} -50 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 880 0 0 {name=M14 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 880 0 0 {name=l103 lab=ib}
C {lab_pin.sym} -100 850 0 1 {name=l104 lab=vcm}
C {lab_pin.sym} -100 910 0 1 {name=l105 lab=vss}
C {lab_pin.sym} -100 880 0 1 {name=l106 lab=vss}
T {three fingers of M1: 380 nA sink removes 0.175 pC in 0.5 us} -50 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1040 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 1040 0 0 {name=l125 lab=ga}
C {lab_pin.sym} -100 1010 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -100 1070 0 1 {name=l127 lab=ga}
C {lab_pin.sym} -100 1040 0 1 {name=l128 lab=vdd}
T {one finger as a diode on ga: first-stage gain near 12, ga pole near 2 MHz} -50 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=C7 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 600 850 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 600 910 0 1 {name=l118 lab=vss}
T {55u square, 4.5 pF: four set the dominant pole and take top-plate charge} 670 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 880 0 0 {name=C8 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 860 910 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 880 0 0 {name=C9 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l121 lab=vcm}
C {lab_pin.sym} 1120 910 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 880 0 0 {name=C10 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 1380 910 0 1 {name=l124 lab=vss}
T {row dummies} -160 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1200 0 0 {name=M16 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 1200 0 0 {name=l129 lab=vss}
C {lab_pin.sym} -100 1170 0 1 {name=l130 lab=tailr}
C {lab_pin.sym} -100 1230 0 1 {name=l131 lab=tailr}
C {lab_pin.sym} -100 1200 0 1 {name=l132 lab=vss}
T {ends of the M4/M5 row: gates grounded, off the tail} -50 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1360 0 0 {name=M17 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 1360 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -100 1330 0 1 {name=l134 lab=tailc}
C {lab_pin.sym} -100 1390 0 1 {name=l135 lab=tailc}
C {lab_pin.sym} -100 1360 0 1 {name=l136 lab=vss}
T {ends of the M9/M10 row: gates grounded, off the tail} -50 1350 0 0 0.2 0.2 {}
