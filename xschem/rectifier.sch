v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MI2D l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {I2 diode, 150 nA} 240 70 0 0 0.16 0.16 {}
T {40 um2 for the offset} 240 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MI2O l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {I2 onto the i1 node} 460 70 0 0 0.16 0.16 {}
T {matched to MI2D} 460 88 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 740 200 0 0 {name=CA model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {0.1 pF, dominant pole} 680 70 0 0 0.16 0.16 {}
T {zero with RZ near 0.43 MHz} 680 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MA l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sense, about 35 nA at rest} 900 70 0 0 0.16 0.16 {}
T {i1 near 0.21 V (tt), source on MLIM} 900 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 200 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sense diode} 1120 70 0 0 0.16 0.16 {}
T {small, keeps pa fast} 1120 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sense copy to gn} 1340 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 200 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sense copy to gp} 1560 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 200 0 0 {name=MBN l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {10 nA unit reference} 1780 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 200 0 0 {name=MTHN1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {upper threshold unit} 2000 70 0 0 0.16 0.16 {}
T {7 units, 70 nA} 2000 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 200 0 0 {name=MTHN2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 2220 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MTHN3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 2440 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 200 0 0 {name=MTHN4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 2660 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 200 0 0 {name=MTHP1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {lower threshold unit} 2880 70 0 0 0.16 0.16 {}
T {4 units, 60 nA at 1 V} 2880 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 200 0 0 {name=MTHP2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 3100 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 200 0 0 {name=MDN l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sunk-half diode, 2 units} 3320 70 0 0 0.16 0.16 {}
T {gain 1 into MB1, MB2} 3320 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MDP l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sourced-half diode, 2 units} 3540 70 0 0 0.16 0.16 {}
T {gain 1 into MA1, MA2} 3540 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 200 0 0 {name=MNV l=1u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.816p as=0.816p pd=5.48u ps=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {servo copy, 1/10} 3760 70 0 0 0.16 0.16 {}
T {of the sunk half} 3760 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 200 0 0 {name=MPV l=7.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {servo copy, 1/10} 3980 70 0 0 0.16 0.16 {}
T {of the sourced half, small on gp} 3980 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 200 0 0 {name=MBP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {20 nA servo reference} 4200 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 200 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {servo tail, 20 nA} 4420 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 200 0 0 {name=MS1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {servo pair, two 6 um fingers} 4640 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 200 0 0 {name=MS2 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {servo pair, reference side} 4860 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 5140 200 0 0 {name=CS model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF servo integrator} 5080 70 0 0 0.16 0.16 {}
T {to ib_servo, starts balanced} 5080 88 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 5360 200 0 0 {name=CWPA model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5300 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 5580 200 0 0 {name=CWGN model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5520 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 5800 200 0 0 {name=CWGP model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5740 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 6020 200 0 0 {name=CWFD model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 5960 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 6240 200 0 0 {name=CWC model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 6180 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 6460 200 0 0 {name=CWCS model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 6400 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6680 200 0 0 {name=MLIM l=10u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.92p as=1.92p pd=20.48u ps=20.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {limiter, 8 units of MBN} 6620 70 0 0 0.16 0.16 {}
T {triode at rest, 35 nA} 6620 88 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 6900 200 0 0 {name=RZ w=0.5u l=1140u model=rhigh body=vssa spiceprefix=X b=0 m=1}
T {3.7 Mohm, zero near 0.43 MHz} 6840 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 7120 200 0 0 {name=CWZA model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 7060 70 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 7340 200 0 0 {name=CWSA model=cparasitic C=2f spiceprefix=X}
T {wire load estimate} 7280 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 200 0 0 {name=MP1B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {second sense copy to gn} 7500 70 0 0 0.16 0.16 {}
T {gain 2 into the thresholds} 7500 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 200 0 0 {name=MP2B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {second sense copy to gp} 7720 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 200 0 0 {name=MTHN5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 7940 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 200 0 0 {name=MTHN6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 8160 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8440 200 0 0 {name=MTHN7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 8380 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8660 200 0 0 {name=MTHP3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 8600 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8880 200 0 0 {name=MTHP4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {threshold unit} 8820 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 200 0 0 {name=MDN2 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sunk-half diode unit} 9040 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9540 200 0 0 {name=MDP2 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sourced-half diode unit} 9480 70 0 0 0.16 0.16 {}
C {iopin.sym} 120 460 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 370 0 0 {name=p2 lab=vssa}
C {ipin.sym} 120 400 0 0 {name=p3 lab=i1}
C {ipin.sym} 120 340 0 0 {name=p4 lab=i2}
C {iopin.sym} 120 550 0 0 {name=p5 lab=ib_rect}
C {iopin.sym} 120 610 0 0 {name=p6 lab=ib_servo}
C {iopin.sym} 120 520 0 0 {name=p7 lab=gp}
C {iopin.sym} 120 490 0 0 {name=p8 lab=gn}
C {iopin.sym} 120 670 0 0 {name=p9 lab=fd}
C {lab_pin.sym} 120 580 0 0 {name=l1 sig_type=std_logic lab=c}
T {Class-B current rectifier: MA senses i1 and its copies MP1, MP2 steer past the threshold sinks into MDN or MDP} 100 -120 0 0 0.22 0.22 {}
T {gn drives the thick-oxide sunk half and gp the sourced half in rect_mirror, whose inputs sit on i1} 100 -94 0 0 0.22 0.22 {}
T {At rest MTHN1 to MTHN7 hold gn at 60 to 130 mV and MTHP1 to MTHP4 leave gp within 0.17 V of vdda, so both halves are off} 100 -68 0 0 0.22 0.22 {}
T {The servo integrates one tenth of each half on CS and nulls the DC of I1 - I2 through MS1, MS2} 100 -42 0 0 0.22 0.22 {}
N 6700 170 6700 155 {}
N 6700 155 6755 155 {}
N 6755 155 6755 730 {}
N 6700 200 6730 200 {}
N 6730 200 6730 370 {}
N 6660 200 6630 200 {}
N 6630 200 6630 550 {}
N 3110 550 6630 550 {}
N 6700 230 6700 370 {}
N 6900 170 6900 155 {}
N 6900 155 6960 155 {}
N 6960 155 6960 700 {}
N 6900 230 6900 370 {}
N 7120 170 7120 155 {}
N 7120 155 7180 155 {}
N 7180 155 7180 700 {}
N 7120 230 7120 370 {}
N 7340 170 7340 155 {}
N 7340 155 7400 155 {}
N 7400 155 7400 730 {}
N 7340 230 7340 370 {}
N 740 700 6960 700 {}
N 6960 700 7180 700 {}
N 980 730 6755 730 {}
N 6755 730 7400 730 {}
N 320 170 320 155 {}
N 320 155 375 155 {}
N 320 200 350 200 {}
N 280 200 250 200 {}
N 540 170 540 155 {}
N 540 155 595 155 {}
N 540 200 570 200 {}
N 500 200 470 200 {}
N 740 170 740 155 {}
N 740 155 800 155 {}
N 980 170 980 155 {}
N 980 155 1035 155 {}
N 980 200 1010 200 {}
N 940 200 910 200 {}
N 1200 170 1200 155 {}
N 1200 155 1255 155 {}
N 1200 200 1230 200 {}
N 1160 200 1130 200 {}
N 1420 170 1420 155 {}
N 1420 155 1475 155 {}
N 1420 200 1450 200 {}
N 1380 200 1350 200 {}
N 1640 170 1640 155 {}
N 1640 155 1695 155 {}
N 1640 200 1670 200 {}
N 1600 200 1570 200 {}
N 1860 170 1860 155 {}
N 1860 155 1915 155 {}
N 1860 200 1890 200 {}
N 1820 200 1790 200 {}
N 2080 170 2080 155 {}
N 2080 155 2135 155 {}
N 2080 200 2110 200 {}
N 2040 200 2010 200 {}
N 2300 170 2300 155 {}
N 2300 155 2355 155 {}
N 2300 200 2330 200 {}
N 2260 200 2230 200 {}
N 2520 170 2520 155 {}
N 2520 155 2575 155 {}
N 2520 200 2550 200 {}
N 2480 200 2450 200 {}
N 2740 170 2740 155 {}
N 2740 155 2795 155 {}
N 2740 200 2770 200 {}
N 2700 200 2670 200 {}
N 2960 170 2960 155 {}
N 2960 155 3015 155 {}
N 2960 200 2990 200 {}
N 2920 200 2890 200 {}
N 3180 170 3180 155 {}
N 3180 155 3235 155 {}
N 3180 200 3210 200 {}
N 3140 200 3110 200 {}
N 3400 170 3400 155 {}
N 3400 155 3455 155 {}
N 3400 200 3430 200 {}
N 3360 200 3330 200 {}
N 3620 170 3620 155 {}
N 3620 155 3675 155 {}
N 3620 200 3650 200 {}
N 3580 200 3550 200 {}
N 3840 170 3840 155 {}
N 3840 155 3895 155 {}
N 3840 200 3870 200 {}
N 3800 200 3770 200 {}
N 4060 170 4060 155 {}
N 4060 155 4115 155 {}
N 4060 200 4090 200 {}
N 4020 200 3990 200 {}
N 4280 170 4280 155 {}
N 4280 155 4335 155 {}
N 4280 200 4310 200 {}
N 4240 200 4210 200 {}
N 4500 170 4500 155 {}
N 4500 155 4555 155 {}
N 4500 200 4530 200 {}
N 4460 200 4430 200 {}
N 4720 170 4720 155 {}
N 4720 155 4775 155 {}
N 4720 200 4750 200 {}
N 4680 200 4650 200 {}
N 4940 170 4940 155 {}
N 4940 155 4995 155 {}
N 4940 200 4970 200 {}
N 4900 200 4870 200 {}
N 5140 170 5140 155 {}
N 5140 155 5200 155 {}
N 5360 170 5360 155 {}
N 5360 155 5420 155 {}
N 5580 170 5580 155 {}
N 5580 155 5640 155 {}
N 5800 170 5800 155 {}
N 5800 155 5860 155 {}
N 6020 170 6020 155 {}
N 6020 155 6080 155 {}
N 6240 170 6240 155 {}
N 6240 155 6300 155 {}
N 6460 170 6460 155 {}
N 6460 155 6520 155 {}
N 375 155 375 340 {}
N 320 230 320 370 {}
N 350 200 350 370 {}
N 250 200 250 340 {}
N 595 155 595 400 {}
N 540 230 540 370 {}
N 570 200 570 370 {}
N 470 200 470 340 {}
N 800 155 800 400 {}
N 740 230 740 700 {}
N 1035 155 1035 430 {}
N 980 230 980 730 {}
N 1010 200 1010 370 {}
N 910 200 910 400 {}
N 1255 155 1255 460 {}
N 1200 230 1200 430 {}
N 1230 200 1230 460 {}
N 1130 200 1130 430 {}
N 1475 155 1475 460 {}
N 1420 230 1420 490 {}
N 1450 200 1450 460 {}
N 1350 200 1350 430 {}
N 1695 155 1695 460 {}
N 1640 230 1640 520 {}
N 1670 200 1670 460 {}
N 1570 200 1570 430 {}
N 1915 155 1915 550 {}
N 1860 230 1860 370 {}
N 1890 200 1890 370 {}
N 1790 200 1790 550 {}
N 2135 155 2135 490 {}
N 2080 230 2080 370 {}
N 2110 200 2110 370 {}
N 2010 200 2010 550 {}
N 2355 155 2355 490 {}
N 2300 230 2300 370 {}
N 2330 200 2330 370 {}
N 2230 200 2230 550 {}
N 2575 155 2575 490 {}
N 2520 230 2520 370 {}
N 2550 200 2550 370 {}
N 2450 200 2450 550 {}
N 2795 155 2795 490 {}
N 2740 230 2740 370 {}
N 2770 200 2770 370 {}
N 2670 200 2670 550 {}
N 3015 155 3015 520 {}
N 2960 230 2960 370 {}
N 2990 200 2990 370 {}
N 2890 200 2890 550 {}
N 3235 155 3235 520 {}
N 3180 230 3180 370 {}
N 3210 200 3210 370 {}
N 3110 200 3110 550 {}
N 3455 155 3455 490 {}
N 3400 230 3400 370 {}
N 3430 200 3430 370 {}
N 3330 200 3330 490 {}
N 3675 155 3675 460 {}
N 3620 230 3620 520 {}
N 3650 200 3650 460 {}
N 3550 200 3550 520 {}
N 3895 155 3895 580 {}
N 3840 230 3840 370 {}
N 3870 200 3870 370 {}
N 3770 200 3770 490 {}
N 4115 155 4115 460 {}
N 4060 230 4060 580 {}
N 4090 200 4090 460 {}
N 3990 200 3990 520 {}
N 4335 155 4335 460 {}
N 4280 230 4280 610 {}
N 4310 200 4310 460 {}
N 4210 200 4210 610 {}
N 4555 155 4555 460 {}
N 4500 230 4500 640 {}
N 4530 200 4530 460 {}
N 4430 200 4430 610 {}
N 4775 155 4775 640 {}
N 4720 230 4720 340 {}
N 4750 200 4750 640 {}
N 4650 200 4650 580 {}
N 4995 155 4995 640 {}
N 4940 230 4940 400 {}
N 4970 200 4970 640 {}
N 4870 200 4870 610 {}
N 5200 155 5200 580 {}
N 5140 230 5140 610 {}
N 5420 155 5420 430 {}
N 5360 230 5360 370 {}
N 5640 155 5640 490 {}
N 5580 230 5580 370 {}
N 5860 155 5860 520 {}
N 5800 230 5800 370 {}
N 6080 155 6080 670 {}
N 6020 230 6020 370 {}
N 6300 155 6300 580 {}
N 6240 230 6240 370 {}
N 6520 155 6520 640 {}
N 6460 230 6460 370 {}
N 120 340 250 340 {}
N 250 340 375 340 {}
N 375 340 470 340 {}
N 470 340 4720 340 {}
N 120 370 320 370 {}
N 320 370 350 370 {}
N 350 370 540 370 {}
N 540 370 570 370 {}
N 570 370 1010 370 {}
N 1010 370 1860 370 {}
N 1860 370 1890 370 {}
N 1890 370 2080 370 {}
N 2080 370 2110 370 {}
N 2110 370 2300 370 {}
N 2300 370 2330 370 {}
N 2330 370 2520 370 {}
N 2520 370 2550 370 {}
N 2550 370 2740 370 {}
N 2740 370 2770 370 {}
N 2770 370 2960 370 {}
N 2960 370 2990 370 {}
N 2990 370 3180 370 {}
N 3180 370 3210 370 {}
N 3210 370 3400 370 {}
N 3400 370 3430 370 {}
N 3430 370 3840 370 {}
N 3840 370 3870 370 {}
N 3870 370 5360 370 {}
N 5360 370 5580 370 {}
N 5580 370 5800 370 {}
N 5800 370 6020 370 {}
N 6020 370 6240 370 {}
N 6240 370 6460 370 {}
N 6460 370 6700 370 {}
N 6700 370 6730 370 {}
N 6730 370 6900 370 {}
N 6900 370 7120 370 {}
N 7120 370 7340 370 {}
N 120 400 595 400 {}
N 595 400 800 400 {}
N 800 400 910 400 {}
N 910 400 4940 400 {}
N 1035 430 1130 430 {}
N 1130 430 1200 430 {}
N 1200 430 1350 430 {}
N 1350 430 1570 430 {}
N 1570 430 5420 430 {}
N 120 460 1230 460 {}
N 1230 460 1255 460 {}
N 1255 460 1450 460 {}
N 1450 460 1475 460 {}
N 1475 460 1670 460 {}
N 1670 460 1695 460 {}
N 1695 460 3650 460 {}
N 3650 460 3675 460 {}
N 3675 460 4090 460 {}
N 4090 460 4115 460 {}
N 4115 460 4310 460 {}
N 4310 460 4335 460 {}
N 4335 460 4530 460 {}
N 4530 460 4555 460 {}
N 120 490 1420 490 {}
N 1420 490 2135 490 {}
N 2135 490 2355 490 {}
N 2355 490 2575 490 {}
N 2575 490 2795 490 {}
N 2795 490 3330 490 {}
N 3330 490 3455 490 {}
N 3455 490 3770 490 {}
N 3770 490 5640 490 {}
N 120 520 1640 520 {}
N 1640 520 3015 520 {}
N 3015 520 3235 520 {}
N 3235 520 3550 520 {}
N 3550 520 3620 520 {}
N 3620 520 3990 520 {}
N 3990 520 5860 520 {}
N 120 550 1790 550 {}
N 1790 550 1915 550 {}
N 1915 550 2010 550 {}
N 2010 550 2230 550 {}
N 2230 550 2450 550 {}
N 2450 550 2670 550 {}
N 2670 550 2890 550 {}
N 2890 550 3110 550 {}
N 120 580 3895 580 {}
N 3895 580 4060 580 {}
N 4060 580 4650 580 {}
N 4650 580 5200 580 {}
N 5200 580 6300 580 {}
N 120 610 4210 610 {}
N 4210 610 4280 610 {}
N 4280 610 4430 610 {}
N 4430 610 4870 610 {}
N 4870 610 5140 610 {}
N 4500 640 4750 640 {}
N 4750 640 4775 640 {}
N 4775 640 4970 640 {}
N 4970 640 4995 640 {}
N 4995 640 6520 640 {}
N 120 670 6080 670 {}
N 7580 170 7580 155 {}
N 7580 155 7635 155 {}
N 7635 155 7635 460 {}
N 7580 200 7610 200 {}
N 7610 200 7610 460 {}
N 7540 200 7510 200 {}
N 7510 200 7510 430 {}
N 7580 230 7580 490 {}
N 7800 170 7800 155 {}
N 7800 155 7855 155 {}
N 7855 155 7855 460 {}
N 7800 200 7830 200 {}
N 7830 200 7830 460 {}
N 7760 200 7730 200 {}
N 7730 200 7730 430 {}
N 7800 230 7800 520 {}
N 8020 170 8020 155 {}
N 8020 155 8075 155 {}
N 8075 155 8075 490 {}
N 8020 200 8050 200 {}
N 8050 200 8050 370 {}
N 7980 200 7950 200 {}
N 7950 200 7950 550 {}
N 8020 230 8020 370 {}
N 8240 170 8240 155 {}
N 8240 155 8295 155 {}
N 8295 155 8295 490 {}
N 8240 200 8270 200 {}
N 8270 200 8270 370 {}
N 8200 200 8170 200 {}
N 8170 200 8170 550 {}
N 8240 230 8240 370 {}
N 8460 170 8460 155 {}
N 8460 155 8515 155 {}
N 8515 155 8515 490 {}
N 8460 200 8490 200 {}
N 8490 200 8490 370 {}
N 8420 200 8390 200 {}
N 8390 200 8390 550 {}
N 8460 230 8460 370 {}
N 8680 170 8680 155 {}
N 8680 155 8735 155 {}
N 8735 155 8735 520 {}
N 8680 200 8710 200 {}
N 8710 200 8710 370 {}
N 8640 200 8610 200 {}
N 8610 200 8610 550 {}
N 8680 230 8680 370 {}
N 8900 170 8900 155 {}
N 8900 155 8955 155 {}
N 8955 155 8955 520 {}
N 8900 200 8930 200 {}
N 8930 200 8930 370 {}
N 8860 200 8830 200 {}
N 8830 200 8830 550 {}
N 8900 230 8900 370 {}
N 9120 170 9120 155 {}
N 9120 155 9175 155 {}
N 9175 155 9175 490 {}
N 9120 200 9150 200 {}
N 9150 200 9150 370 {}
N 9080 200 9050 200 {}
N 9050 200 9050 490 {}
N 9120 230 9120 370 {}
N 9560 170 9560 155 {}
N 9560 155 9615 155 {}
N 9615 155 9615 460 {}
N 9560 200 9590 200 {}
N 9590 200 9590 460 {}
N 9520 200 9490 200 {}
N 9490 200 9490 520 {}
N 9560 230 9560 520 {}
N 4555 460 7610 460 {}
N 7610 460 7635 460 {}
N 7635 460 7830 460 {}
N 7830 460 7855 460 {}
N 7855 460 9590 460 {}
N 9590 460 9615 460 {}
N 5420 430 7510 430 {}
N 7510 430 7730 430 {}
N 5640 490 7580 490 {}
N 7580 490 8075 490 {}
N 8075 490 8295 490 {}
N 8295 490 8515 490 {}
N 8515 490 9050 490 {}
N 9050 490 9175 490 {}
N 9175 490 9270 490 {}
N 9270 490 9395 490 {}
N 5860 520 7800 520 {}
N 7800 520 8735 520 {}
N 8735 520 8955 520 {}
N 8955 520 9490 520 {}
N 9490 520 9560 520 {}
N 7340 370 8020 370 {}
N 8020 370 8050 370 {}
N 8050 370 8240 370 {}
N 8240 370 8270 370 {}
N 8270 370 8460 370 {}
N 8460 370 8490 370 {}
N 8490 370 8680 370 {}
N 8680 370 8710 370 {}
N 8710 370 8900 370 {}
N 8900 370 8930 370 {}
N 8930 370 9120 370 {}
N 9120 370 9150 370 {}
N 9150 370 9340 370 {}
N 9340 370 9370 370 {}
N 6630 550 7950 550 {}
N 7950 550 8170 550 {}
N 8170 550 8390 550 {}
N 8390 550 8610 550 {}
N 8610 550 8830 550 {}
