v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MA1 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sourced half, input unit} 240 70 0 0 0.16 0.16 {}
T {in the loop, 1/3 unit} 240 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MA2 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {input unit} 460 70 0 0 0.16 0.16 {}
T {L 3 um: 20 pA at Vsg 0, 70 C} 460 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MA3 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy to iin} 680 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MA4 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy to iin} 900 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 200 0 0 {name=MA5 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy to iin2} 1120 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MA6 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy to iin2} 1340 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 200 0 0 {name=MB1 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {sunk half, input unit} 1560 70 0 0 0.16 0.16 {}
T {thick oxide: pA at Vgs 0, 70 C} 1560 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 200 0 0 {name=MB2 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {input unit} 1780 70 0 0 0.16 0.16 {}
T {W/L 12 keeps Vgs near 0.4 V} 1780 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 200 0 0 {name=MB3 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=4.08p as=4.08p pd=24.68u ps=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {copy into the fold} 2000 70 0 0 0.16 0.16 {}
T {half the sunk current} 2000 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 200 0 0 {name=MF1 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {fold input} 2220 70 0 0 0.16 0.16 {}
T {one unit for half the current} 2220 88 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MF2 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {fold copy to iin} 2440 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 200 0 0 {name=MF3 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {fold copy to iin} 2660 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 200 0 0 {name=MF4 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {fold copy to iin2} 2880 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 200 0 0 {name=MF5 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {fold copy to iin2} 3100 70 0 0 0.16 0.16 {}
C {iopin.sym} 120 400 0 0 {name=p1 lab=vdda}
C {iopin.sym} 120 550 0 0 {name=p2 lab=vssa}
C {iopin.sym} 120 340 0 0 {name=p3 lab=da}
C {ipin.sym} 120 370 0 0 {name=p4 lab=ga}
C {iopin.sym} 120 490 0 0 {name=p5 lab=db}
C {ipin.sym} 120 520 0 0 {name=p6 lab=gb}
C {iopin.sym} 120 580 0 0 {name=p7 lab=fd}
C {ipin.sym} 120 610 0 0 {name=p8 lab=gf}
C {opin.sym} 120 430 0 0 {name=p9 lab=iin}
C {opin.sym} 120 460 0 0 {name=p10 lab=iin2}
T {Output mirrors of the rectifier, drawn common centroid from this netlist} 100 -120 0 0 0.22 0.22 {}
T {Each half delivers |I1 - I2| to iin and iin2; the sunk half passes the fold MF1 to MF5} 100 -94 0 0 0.22 0.22 {}
T {At 30 nA peak the pMOS gate lines sit about 0.3 V below vdda and gb near 0.4 V (tt)} 100 -68 0 0 0.22 0.22 {}
N 320 170 320 155 {}
N 320 155 375 155 {}
N 320 200 350 200 {}
N 280 200 250 200 {}
N 540 170 540 155 {}
N 540 155 595 155 {}
N 540 200 570 200 {}
N 500 200 470 200 {}
N 760 170 760 155 {}
N 760 155 815 155 {}
N 760 200 790 200 {}
N 720 200 690 200 {}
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
N 375 155 375 400 {}
N 320 230 320 340 {}
N 350 200 350 400 {}
N 250 200 250 370 {}
N 595 155 595 400 {}
N 540 230 540 340 {}
N 570 200 570 400 {}
N 470 200 470 370 {}
N 815 155 815 400 {}
N 760 230 760 430 {}
N 790 200 790 400 {}
N 690 200 690 370 {}
N 1035 155 1035 400 {}
N 980 230 980 430 {}
N 1010 200 1010 400 {}
N 910 200 910 370 {}
N 1255 155 1255 400 {}
N 1200 230 1200 460 {}
N 1230 200 1230 400 {}
N 1130 200 1130 370 {}
N 1475 155 1475 400 {}
N 1420 230 1420 460 {}
N 1450 200 1450 400 {}
N 1350 200 1350 370 {}
N 1695 155 1695 490 {}
N 1640 230 1640 550 {}
N 1670 200 1670 550 {}
N 1570 200 1570 520 {}
N 1915 155 1915 490 {}
N 1860 230 1860 550 {}
N 1890 200 1890 550 {}
N 1790 200 1790 520 {}
N 2135 155 2135 580 {}
N 2080 230 2080 550 {}
N 2110 200 2110 550 {}
N 2010 200 2010 520 {}
N 2355 155 2355 400 {}
N 2300 230 2300 580 {}
N 2330 200 2330 400 {}
N 2230 200 2230 610 {}
N 2575 155 2575 400 {}
N 2520 230 2520 430 {}
N 2550 200 2550 400 {}
N 2450 200 2450 610 {}
N 2795 155 2795 400 {}
N 2740 230 2740 430 {}
N 2770 200 2770 400 {}
N 2670 200 2670 610 {}
N 3015 155 3015 400 {}
N 2960 230 2960 460 {}
N 2990 200 2990 400 {}
N 2890 200 2890 610 {}
N 3235 155 3235 400 {}
N 3180 230 3180 460 {}
N 3210 200 3210 400 {}
N 3110 200 3110 610 {}
N 120 340 320 340 {}
N 320 340 540 340 {}
N 120 370 250 370 {}
N 250 370 470 370 {}
N 470 370 690 370 {}
N 690 370 910 370 {}
N 910 370 1130 370 {}
N 1130 370 1350 370 {}
N 120 400 350 400 {}
N 350 400 375 400 {}
N 375 400 570 400 {}
N 570 400 595 400 {}
N 595 400 790 400 {}
N 790 400 815 400 {}
N 815 400 1010 400 {}
N 1010 400 1035 400 {}
N 1035 400 1230 400 {}
N 1230 400 1255 400 {}
N 1255 400 1450 400 {}
N 1450 400 1475 400 {}
N 1475 400 2330 400 {}
N 2330 400 2355 400 {}
N 2355 400 2550 400 {}
N 2550 400 2575 400 {}
N 2575 400 2770 400 {}
N 2770 400 2795 400 {}
N 2795 400 2990 400 {}
N 2990 400 3015 400 {}
N 3015 400 3210 400 {}
N 3210 400 3235 400 {}
N 120 430 760 430 {}
N 760 430 980 430 {}
N 980 430 2520 430 {}
N 2520 430 2740 430 {}
N 120 460 1200 460 {}
N 1200 460 1420 460 {}
N 1420 460 2960 460 {}
N 2960 460 3180 460 {}
N 120 490 1695 490 {}
N 1695 490 1915 490 {}
N 120 520 1570 520 {}
N 1570 520 1790 520 {}
N 1790 520 2010 520 {}
N 120 550 1640 550 {}
N 1640 550 1670 550 {}
N 1670 550 1860 550 {}
N 1860 550 1890 550 {}
N 1890 550 2080 550 {}
N 2080 550 2110 550 {}
N 120 580 2135 580 {}
N 2135 580 2300 580 {}
N 120 610 2230 610 {}
N 2230 610 2450 610 {}
N 2450 610 2670 610 {}
N 2670 610 2890 610 {}
N 2890 610 3110 610 {}
