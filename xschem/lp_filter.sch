v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 1 {name=MD l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 300 20 2 0 {name=CF model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=ME l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MM l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 150 0 1 {name=MN l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MNO l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 240 130 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 130 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
N 100 -100 150 -100 {}
N 150 -100 180 -100 {}
N 180 -100 300 -100 {}
N 300 -100 420 -100 {}
N 420 -100 450 -100 {}
N 450 -100 620 -100 {}
N 620 -100 650 -100 {}
N 180 -30 180 -100 {}
N 180 0 150 0 {}
N 150 0 150 -100 {}
N 420 -30 420 -100 {}
N 420 0 450 0 {}
N 450 0 450 -100 {}
N 620 -30 620 -100 {}
N 620 0 650 0 {}
N 650 0 650 -100 {}
N 220 0 240 0 {}
N 240 0 240 50 {}
N 240 50 240 80 {}
N 380 0 360 0 {}
N 360 0 360 50 {}
N 580 0 560 0 {}
N 560 0 560 50 {}
N 240 50 300 50 {}
N 300 50 360 50 {}
N 360 50 560 50 {}
N 300 -10 300 -100 {}
N 180 30 180 80 {}
N 100 80 180 80 {}
N 180 80 240 80 {}
N 240 80 240 100 {}
C {lab_pin.sym} 240 160 0 0 {name=l1 lab=vssa}
T {MD: W/L 10 keeps iout above 0.6 V at 160 nA,} -260 -40 0 0 0.2 0.2 {}
T {slow_cold, 1.08 V. bias_gen sinks a 1 nA} -260 -22 0 0 0.2 0.2 {}
T {standing current from iout} -260 -4 0 0 0.2 0.2 {}
T {CF: about 2 pF, tau = C n UT / I,} 320 -170 0 0 0.2 0.2 {}
T {about 15 us at the 4.5 nA threshold of tt} 320 -152 0 0 0.2 0.2 {}
T {iout 1.07 V at rest, 0.96 V at 10 mV (tt)} -260 30 0 0 0.2 0.2 {}
N 420 30 420 140 {}
T {ME, MM: 1:1 copies of MD} 460 40 0 0 0.2 0.2 {}
T {e 1.8 nA at rest, 49 nA at 10 mV (tt)} 460 58 0 0 0.2 0.2 {}
N 620 30 620 80 {}
N 620 80 680 80 {}
N 680 80 740 80 {}
N 740 80 810 80 {}
N 680 80 680 100 {}
C {lab_pin.sym} 680 160 0 0 {name=l2 lab=vssa}
T {CW1, CW2: wire load estimates} 100 200 0 0 0.2 0.2 {}
N 740 80 740 120 {}
N 780 150 810 150 {}
N 810 150 880 150 {}
N 810 150 810 80 {}
N 920 120 920 60 {}
N 740 180 740 240 {}
N 740 150 710 150 {}
N 710 150 710 240 {}
N 920 180 920 240 {}
N 920 150 950 150 {}
N 950 150 950 240 {}
N 710 240 740 240 {}
N 740 240 920 240 {}
N 920 240 950 240 {}
N 950 240 1000 240 {}
T {MN, MNO: thick oxide 4/8 (32 um2 against 7 mV um of VT mismatch), because a thin-oxide copy read 7.7 nA at zero input at fast_hot} 980 120 0 0 0.2 0.2 {}
T {mon 0.06 V at rest, 0.16 V at 10 mV (tt)} 980 138 0 0 0.2 0.2 {}
T {Mirror filter of the squared current, energy e to the comparator and a copy on iemon} -260 -260 0 0 0.25 0.25 {}
C {iopin.sym} 100 -100 0 0 {name=p1 lab=vdda}
C {iopin.sym} 1000 240 0 0 {name=p2 lab=vssa}
C {ipin.sym} 100 80 0 0 {name=p3 lab=iout}
C {opin.sym} 420 140 0 0 {name=p4 lab=e}
C {opin.sym} 920 60 0 0 {name=p5 lab=iemon}
