v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MA1 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 420 170 420 200 {}
N 420 170 420 140 {}
N 380 200 360 200 {}
N 360 200 360 280 {}
N 420 230 420 250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MA2 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 580 170 580 200 {}
N 580 170 580 140 {}
N 540 200 520 200 {}
N 520 200 520 280 {}
N 580 230 580 250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MA3 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 170 740 200 {}
N 740 170 740 140 {}
N 700 200 680 200 {}
N 680 200 680 280 {}
N 740 230 740 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=MA4 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 900 170 900 200 {}
N 900 170 900 140 {}
N 860 200 840 200 {}
N 840 200 840 280 {}
N 900 230 900 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MA5 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1060 170 1060 200 {}
N 1060 170 1060 140 {}
N 1020 200 1000 200 {}
N 1000 200 1000 280 {}
N 1060 230 1060 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MA6 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1220 170 1220 200 {}
N 1220 170 1220 140 {}
N 1180 200 1160 200 {}
N 1160 200 1160 280 {}
N 1220 230 1220 340 {}
N 420 140 1220 140 {}
N 360 280 1160 280 {}
N 420 250 580 250 {}
N 740 320 900 320 {}
N 1060 340 1220 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MF1 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 420 610 420 640 {}
N 420 610 420 580 {}
N 380 640 360 640 {}
N 360 640 360 720 {}
N 420 670 420 690 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 640 0 0 {name=MF2 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 580 610 580 640 {}
N 580 610 580 580 {}
N 540 640 520 640 {}
N 520 640 520 720 {}
N 580 670 580 690 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MF3 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 610 740 640 {}
N 740 610 740 580 {}
N 700 640 680 640 {}
N 680 640 680 720 {}
N 740 670 740 760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 640 0 0 {name=MF4 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 900 610 900 640 {}
N 900 610 900 580 {}
N 860 640 840 640 {}
N 840 640 840 720 {}
N 900 670 900 760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=MF5 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1060 610 1060 640 {}
N 1060 610 1060 580 {}
N 1020 640 1000 640 {}
N 1000 640 1000 720 {}
N 1060 670 1060 780 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MF6 l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1220 610 1220 640 {}
N 1220 610 1220 580 {}
N 1180 640 1160 640 {}
N 1160 640 1160 720 {}
N 1220 670 1220 780 {}
N 420 580 1220 580 {}
N 360 720 1160 720 {}
N 420 690 580 690 {}
N 740 760 900 760 {}
N 1060 780 1220 780 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1120 0 0 {name=MB1 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 420 1150 420 1120 {}
N 420 1150 420 1180 {}
N 380 1120 360 1120 {}
N 360 1120 360 1040 {}
N 420 1090 420 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1120 0 0 {name=MB2 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 580 1150 580 1120 {}
N 580 1150 580 1180 {}
N 540 1120 520 1120 {}
N 520 1120 520 1040 {}
N 580 1090 580 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1120 0 0 {name=MB3 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 740 1150 740 1120 {}
N 740 1150 740 1180 {}
N 700 1120 680 1120 {}
N 680 1120 680 1040 {}
N 740 1090 740 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1120 0 0 {name=MB4 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 900 1150 900 1120 {}
N 900 1150 900 1180 {}
N 860 1120 840 1120 {}
N 840 1120 840 1040 {}
N 900 1090 900 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1120 0 0 {name=MB5 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1060 1150 1060 1120 {}
N 1060 1150 1060 1180 {}
N 1020 1120 1000 1120 {}
N 1000 1120 1000 1040 {}
N 1060 1090 1060 1070 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1120 0 0 {name=MB6 l=2.2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.06p as=3.06p pd=18.68u ps=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1220 1150 1220 1120 {}
N 1220 1150 1220 1180 {}
N 1180 1120 1160 1120 {}
N 1160 1120 1160 1040 {}
N 1220 1090 1220 1070 {}
N 420 1180 1220 1180 {}
N 360 1040 1160 1040 {}
N 420 1070 740 1070 {}
N 900 1070 1220 1070 {}
N 200 140 420 140 {}
N 200 580 420 580 {}
N 200 140 200 580 {}
N 200 140 200 100 {}
N 900 320 1360 320 {}
N 900 760 1360 760 {}
N 1360 320 1360 760 {}
N 1220 340 1420 340 {}
N 1220 780 1420 780 {}
N 1420 340 1420 780 {}
N 1360 760 1360 820 {}
N 1420 780 1420 880 {}
N 420 250 300 250 {}
N 360 280 240 280 {}
N 420 690 280 690 {}
N 420 1070 280 1070 {}
N 280 690 280 1070 {}
N 280 1070 220 1070 {}
N 360 720 240 720 {}
N 1220 1070 1340 1070 {}
N 360 1040 240 1040 {}
N 420 1180 300 1180 {}
T {sourced half: 2 units per copy, 10 um2 each, so 20 um2 per copy for the mismatch budget} 340 20 0 0 0.2 0.2 {}
T {L = 5 um holds the Vsg = 0 leak of a unit near 40 pA at fast_hot} 340 45 0 0 0.2 0.2 {}
T {MA1, MA2 take the sourced current from da; 12 nA gives Vsg of about 0.28 V (tt)} 340 70 0 0 0.2 0.2 {}
T {fold of the sunk half, same unit as the sourced half} 340 490 0 0 0.2 0.2 {}
T {MF1, MF2 take the copy from fd} 340 515 0 0 0.2 0.2 {}
T {sunk half: 3 thick-oxide units per copy, 20 um2 each, so 60 um2 per copy} 340 1230 0 0 0.2 0.2 {}
T {thick oxide, because a thin-oxide nMOS copy leaks several nA at Vgs = 0 and 70 C while its diode idles} 340 1255 0 0 0.2 0.2 {}
T {MB1 to MB3 copy the sunk current into fd, MB4 to MB6 take it from db; Vgs about 0.45 V at 30 nA (tt)} 340 1280 0 0 0.2 0.2 {}
C {iopin.sym} 200 100 0 0 {name=p1 lab=vdda}
C {iopin.sym} 300 1180 0 0 {name=p2 lab=vssa}
C {iopin.sym} 300 250 0 0 {name=p3 lab=da}
C {ipin.sym} 240 280 0 0 {name=p4 lab=ga}
C {iopin.sym} 1340 1070 0 0 {name=p5 lab=db}
C {ipin.sym} 240 1040 0 0 {name=p6 lab=gb}
C {iopin.sym} 220 1070 0 0 {name=p7 lab=fd}
C {ipin.sym} 240 720 0 0 {name=p8 lab=gf}
C {opin.sym} 1360 820 0 0 {name=p9 lab=iin}
C {opin.sym} 1420 880 0 0 {name=p10 lab=iin2}
