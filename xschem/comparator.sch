v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 1 {name=MEN l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MEO l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MR l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MA4A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MA4B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MA4C l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MA4D l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MA1 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA2A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=MA2B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MA3A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=MA3B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MA3C l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MA3D l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 120 0 0 {name=MSA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=MSA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 120 0 0 {name=MSA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 0 0 0 {name=MB4A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MB4B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 0 0 {name=MB4C l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MB4D l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 0 0 0 {name=MB1 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 0 0 0 {name=MB2A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 0 0 0 {name=MB2B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 0 0 0 {name=MB3A l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MB3B l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MB3C l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 0 0 0 {name=MB3D l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 120 0 0 {name=MSB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 120 0 0 {name=MSB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 120 0 0 {name=MSB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 250 0 0 {name=MH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 0 0 0 {name=MSP1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 120 0 0 {name=MIP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 240 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 360 0 0 {name=MSN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 0 0 0 {name=MSP2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 120 0 0 {name=MIP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 240 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 360 0 0 {name=MSN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MSP3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 120 0 0 {name=MIP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 240 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 360 0 0 {name=MSN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4570 0 0 0 {name=MNR l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 360 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=MT0P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MT0N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 760 0 0 {name=MT1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 880 0 0 {name=MT1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 0 {name=MT2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=MT2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 2540 290 2 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4030 250 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 -50 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4470 570 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4200 210 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4340 210 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MOA l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MOB l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MOC l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MOD l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 220 -30 220 -60 {}
N 220 -60 220 -200 {}
N 220 0 250 0 {}
N 250 0 250 -60 {}
N 250 -60 220 -60 {}
N 180 0 160 0 {}
N 160 -100 160 0 {}
N 160 0 160 60 {}
N 160 60 220 60 {}
N 220 60 220 30 {}
N 100 -100 100 -80 {}
C {lab_pin.sym} 100 -20 0 0 {name=l1 lab=vssa}
T {MR: 8/8 diode for the 6 nA reference} -100 -180 0 0 0.2 0.2 {}
T {from bias_gen, ib_cmp 0.95 V (tt)} -100 -162 0 0 0.2 0.2 {}
N 360 -30 360 -60 {}
N 360 -60 360 -200 {}
N 360 0 390 0 {}
N 390 0 390 -60 {}
N 390 -60 360 -60 {}
N 320 0 300 0 {}
N 300 0 300 -100 {}
N 360 30 360 60 {}
N 500 -30 500 -60 {}
N 500 -60 500 -200 {}
N 500 0 530 0 {}
N 530 0 530 -60 {}
N 530 -60 500 -60 {}
N 460 0 440 0 {}
N 440 0 440 -100 {}
N 500 30 500 60 {}
N 640 -30 640 -60 {}
N 640 -60 640 -200 {}
N 640 0 670 0 {}
N 670 0 670 -60 {}
N 670 -60 640 -60 {}
N 600 0 580 0 {}
N 580 0 580 -100 {}
N 640 30 640 60 {}
N 780 -30 780 -60 {}
N 780 -60 780 -200 {}
N 780 0 810 0 {}
N 810 0 810 -60 {}
N 810 -60 780 -60 {}
N 740 0 720 0 {}
N 720 0 720 -100 {}
N 780 30 780 60 {}
N 360 60 780 60 {}
N 360 60 360 320 {}
N 920 -30 920 -60 {}
N 920 -60 920 -200 {}
N 920 0 950 0 {}
N 950 0 950 -60 {}
N 950 -60 920 -60 {}
N 880 0 860 0 {}
N 860 0 860 -100 {}
N 920 30 920 60 {}
N 1060 -30 1060 -60 {}
N 1060 -60 1060 -200 {}
N 1060 0 1090 0 {}
N 1090 0 1090 -60 {}
N 1090 -60 1060 -60 {}
N 1020 0 1000 0 {}
N 1000 0 1000 -100 {}
N 1060 30 1060 60 {}
N 1200 -30 1200 -60 {}
N 1200 -60 1200 -200 {}
N 1200 0 1230 0 {}
N 1230 0 1230 -60 {}
N 1230 -60 1200 -60 {}
N 1160 0 1140 0 {}
N 1140 0 1140 -100 {}
N 1200 30 1200 60 {}
N 1340 -30 1340 -60 {}
N 1340 -60 1340 -200 {}
N 1340 0 1370 0 {}
N 1370 0 1370 -60 {}
N 1370 -60 1340 -60 {}
N 1300 0 1280 0 {}
N 1280 0 1280 -100 {}
N 1340 30 1340 60 {}
N 920 60 1340 60 {}
N 920 60 920 320 {}
N 1480 -30 1480 -60 {}
N 1480 -60 1480 -200 {}
N 1480 0 1510 0 {}
N 1510 0 1510 -60 {}
N 1510 -60 1480 -60 {}
N 1440 0 1420 0 {}
N 1420 0 1420 -100 {}
N 1480 30 1480 60 {}
N 1480 60 1480 90 {}
N 1480 150 1480 320 {}
N 1480 120 1510 120 {}
C {lab_pin.sym} 1510 120 0 0 {name=l2 lab=vdda}
N 1620 -30 1620 -60 {}
N 1620 -60 1620 -200 {}
N 1620 0 1650 0 {}
N 1650 0 1650 -60 {}
N 1650 -60 1620 -60 {}
N 1580 0 1560 0 {}
N 1560 0 1560 -100 {}
N 1620 30 1620 60 {}
N 1760 -30 1760 -60 {}
N 1760 -60 1760 -200 {}
N 1760 0 1790 0 {}
N 1790 0 1790 -60 {}
N 1790 -60 1760 -60 {}
N 1720 0 1700 0 {}
N 1700 0 1700 -100 {}
N 1760 30 1760 60 {}
N 1620 60 1760 60 {}
N 1620 60 1620 90 {}
N 1620 150 1620 320 {}
N 1620 120 1650 120 {}
C {lab_pin.sym} 1650 120 0 0 {name=l3 lab=vdda}
N 1900 -30 1900 -60 {}
N 1900 -60 1900 -200 {}
N 1900 0 1930 0 {}
N 1930 0 1930 -60 {}
N 1930 -60 1900 -60 {}
N 1860 0 1840 0 {}
N 1840 0 1840 -100 {}
N 1900 30 1900 60 {}
N 2040 -30 2040 -60 {}
N 2040 -60 2040 -200 {}
N 2040 0 2070 0 {}
N 2070 0 2070 -60 {}
N 2070 -60 2040 -60 {}
N 2000 0 1980 0 {}
N 1980 0 1980 -100 {}
N 2040 30 2040 60 {}
N 2180 -30 2180 -60 {}
N 2180 -60 2180 -200 {}
N 2180 0 2210 0 {}
N 2210 0 2210 -60 {}
N 2210 -60 2180 -60 {}
N 2140 0 2120 0 {}
N 2120 0 2120 -100 {}
N 2180 30 2180 60 {}
N 2320 -30 2320 -60 {}
N 2320 -60 2320 -200 {}
N 2320 0 2350 0 {}
N 2350 0 2350 -60 {}
N 2350 -60 2320 -60 {}
N 2280 0 2260 0 {}
N 2260 0 2260 -100 {}
N 2320 30 2320 60 {}
N 1900 60 2320 60 {}
N 1900 60 1900 90 {}
N 1900 150 1900 320 {}
N 1900 120 1930 120 {}
C {lab_pin.sym} 1930 120 0 0 {name=l4 lab=vdda}
T {MA4A-D, MA1, MA2A-B, MA3A-D: 1/30 um units, Iu 0.26 nA (tt), four on x and 1, 2, 4} 300 -330 0 0 0.2 0.2 {}
T {more through the trim switches. L 30 um puts E(4 mV) of the drawn core, 5.1 nA, at code 4 at tt} 300 -312 0 0 0.2 0.2 {}
T {Every unit is its own instance, so each one takes its own mismatch draw} 300 -294 0 0 0.2 0.2 {}
T {MSA1-MSA3: 0.5/0.5 switches, on for a trim bit at 1} 300 -268 0 0 0.2 0.2 {}
T {MOA-MOD: 4 more units always on x, about the 1 nA standing current of the filter,} 300 -250 0 0 0.2 0.2 {}
T {so the falling threshold is half the rising one in signal energy and clears the zero-input energy} 300 -232 0 0 0.2 0.2 {}
N 2460 280 2460 320 {}
N 2460 250 2490 250 {}
C {lab_pin.sym} 2490 250 0 0 {name=l5 lab=vdda}
N 2600 -30 2600 -60 {}
N 2600 -60 2600 -200 {}
N 2600 0 2630 0 {}
N 2630 0 2630 -60 {}
N 2630 -60 2600 -60 {}
N 2560 0 2540 0 {}
N 2540 0 2540 -100 {}
N 2600 30 2600 60 {}
N 2740 -30 2740 -60 {}
N 2740 -60 2740 -200 {}
N 2740 0 2770 0 {}
N 2770 0 2770 -60 {}
N 2770 -60 2740 -60 {}
N 2700 0 2680 0 {}
N 2680 0 2680 -100 {}
N 2740 30 2740 60 {}
N 2880 -30 2880 -60 {}
N 2880 -60 2880 -200 {}
N 2880 0 2910 0 {}
N 2910 0 2910 -60 {}
N 2910 -60 2880 -60 {}
N 2840 0 2820 0 {}
N 2820 0 2820 -100 {}
N 2880 30 2880 60 {}
N 3020 -30 3020 -60 {}
N 3020 -60 3020 -200 {}
N 3020 0 3050 0 {}
N 3050 0 3050 -60 {}
N 3050 -60 3020 -60 {}
N 2980 0 2960 0 {}
N 2960 0 2960 -100 {}
N 3020 30 3020 60 {}
N 2600 60 3020 60 {}
N 2600 60 2600 220 {}
N 3160 -30 3160 -60 {}
N 3160 -60 3160 -200 {}
N 3160 0 3190 0 {}
N 3190 0 3190 -60 {}
N 3190 -60 3160 -60 {}
N 3120 0 3100 0 {}
N 3100 0 3100 -100 {}
N 3160 30 3160 60 {}
N 3160 60 3160 90 {}
N 3160 150 3160 220 {}
N 3160 120 3190 120 {}
C {lab_pin.sym} 3190 120 0 0 {name=l6 lab=vdda}
N 3300 -30 3300 -60 {}
N 3300 -60 3300 -200 {}
N 3300 0 3330 0 {}
N 3330 0 3330 -60 {}
N 3330 -60 3300 -60 {}
N 3260 0 3240 0 {}
N 3240 0 3240 -100 {}
N 3300 30 3300 60 {}
N 3440 -30 3440 -60 {}
N 3440 -60 3440 -200 {}
N 3440 0 3470 0 {}
N 3470 0 3470 -60 {}
N 3470 -60 3440 -60 {}
N 3400 0 3380 0 {}
N 3380 0 3380 -100 {}
N 3440 30 3440 60 {}
N 3300 60 3440 60 {}
N 3300 60 3300 90 {}
N 3300 150 3300 220 {}
N 3300 120 3330 120 {}
C {lab_pin.sym} 3330 120 0 0 {name=l7 lab=vdda}
N 3580 -30 3580 -60 {}
N 3580 -60 3580 -200 {}
N 3580 0 3610 0 {}
N 3610 0 3610 -60 {}
N 3610 -60 3580 -60 {}
N 3540 0 3520 0 {}
N 3520 0 3520 -100 {}
N 3580 30 3580 60 {}
N 3720 -30 3720 -60 {}
N 3720 -60 3720 -200 {}
N 3720 0 3750 0 {}
N 3750 0 3750 -60 {}
N 3750 -60 3720 -60 {}
N 3680 0 3660 0 {}
N 3660 0 3660 -100 {}
N 3720 30 3720 60 {}
N 3860 -30 3860 -60 {}
N 3860 -60 3860 -200 {}
N 3860 0 3890 0 {}
N 3890 0 3890 -60 {}
N 3890 -60 3860 -60 {}
N 3820 0 3800 0 {}
N 3800 0 3800 -100 {}
N 3860 30 3860 60 {}
N 4000 -30 4000 -60 {}
N 4000 -60 4000 -200 {}
N 4000 0 4030 0 {}
N 4030 0 4030 -60 {}
N 4030 -60 4000 -60 {}
N 3960 0 3940 0 {}
N 3940 0 3940 -100 {}
N 4000 30 4000 60 {}
N 3580 60 4000 60 {}
N 3580 60 3580 90 {}
N 3580 150 3580 220 {}
N 3580 120 3610 120 {}
C {lab_pin.sym} 3610 120 0 0 {name=l8 lab=vdda}
T {MB4, MB1-MB3: half B, the same units on y, with their own switches} 2640 -330 0 0 0.2 0.2 {}
T {MH 0.5/0.5 adds half B onto x while stage 3 is low, so the falling threshold} 2640 -312 0 0 0.2 0.2 {}
T {is half the rising one} 2640 -294 0 0 0.2 0.2 {}
N 2460 220 2600 220 {}
N 2600 220 3160 220 {}
N 3160 220 3300 220 {}
N 3300 220 3580 220 {}
N 3580 220 4030 220 {}
C {lab_pin.sym} 4030 280 0 0 {name=l9 lab=vssa}
N 1440 120 1420 120 {}
N 1420 120 1420 620 {}
N 1580 120 1560 120 {}
N 1560 120 1560 640 {}
N 1860 120 1840 120 {}
N 1840 120 1840 660 {}
N 3120 120 3100 120 {}
N 3100 120 3100 620 {}
N 3260 120 3240 120 {}
N 3240 120 3240 640 {}
N 3540 120 3520 120 {}
N 3520 120 3520 660 {}
N 360 370 360 320 {}
N 180 370 180 340 {}
N 100 340 180 340 {}
N 180 340 250 340 {}
N 250 340 250 400 {}
N 220 400 250 400 {}
N 250 400 320 400 {}
N 180 430 180 450 {}
N 180 450 180 480 {}
N 180 400 150 400 {}
N 150 400 150 450 {}
N 150 450 180 450 {}
C {lab_pin.sym} 180 480 0 0 {name=l10 lab=vssa}
N 360 430 360 450 {}
N 360 450 360 480 {}
N 360 400 390 400 {}
N 390 400 390 450 {}
N 390 450 360 450 {}
C {lab_pin.sym} 360 480 0 0 {name=l11 lab=vssa}
T {MEN, MEO: thick oxide 4/8 (32 um2 against 7 mV um of VT mismatch), because a thin-oxide copy of the 1 nA rest energy leaks several nA at fast_hot} 80 520 0 0 0.2 0.2 {}
T {e 0.40 V at 1.06 nA of rest energy (tt)} 80 538 0 0 0.2 0.2 {}
N 4140 -30 4140 -60 {}
N 4140 -60 4140 -200 {}
N 4140 0 4170 0 {}
N 4170 0 4170 -60 {}
N 4170 -60 4140 -60 {}
N 4100 0 4080 0 {}
N 4080 0 4080 -100 {}
N 4140 30 4140 90 {}
N 4140 120 4170 120 {}
C {lab_pin.sym} 4170 120 0 0 {name=l12 lab=vdda}
N 4140 240 4170 240 {}
C {lab_pin.sym} 4170 240 0 0 {name=l13 lab=vssa}
N 4100 120 4080 120 {}
N 4080 120 4080 180 {}
N 4080 180 4080 240 {}
N 4080 240 4100 240 {}
N 4140 150 4140 180 {}
N 4140 180 4140 210 {}
N 4140 270 4140 330 {}
N 4100 360 4080 360 {}
N 4080 360 4080 440 {}
N 4140 390 4140 410 {}
N 4140 410 4140 480 {}
N 4140 360 4170 360 {}
N 4170 360 4170 410 {}
N 4170 410 4140 410 {}
N 4140 180 4200 180 {}
N 4200 180 4220 180 {}
C {lab_pin.sym} 4200 240 0 0 {name=l14 lab=vssa}
N 4280 -30 4280 -60 {}
N 4280 -60 4280 -200 {}
N 4280 0 4310 0 {}
N 4310 0 4310 -60 {}
N 4310 -60 4280 -60 {}
N 4240 0 4220 0 {}
N 4220 0 4220 -100 {}
N 4280 30 4280 90 {}
N 4280 120 4310 120 {}
C {lab_pin.sym} 4310 120 0 0 {name=l15 lab=vdda}
N 4280 240 4310 240 {}
C {lab_pin.sym} 4310 240 0 0 {name=l16 lab=vssa}
N 4240 120 4220 120 {}
N 4220 120 4220 180 {}
N 4220 180 4220 240 {}
N 4220 240 4240 240 {}
N 4280 150 4280 180 {}
N 4280 180 4280 210 {}
N 4280 270 4280 330 {}
N 4240 360 4220 360 {}
N 4220 360 4220 440 {}
N 4280 390 4280 410 {}
N 4280 410 4280 480 {}
N 4280 360 4310 360 {}
N 4310 360 4310 410 {}
N 4310 410 4280 410 {}
N 4280 180 4340 180 {}
N 4340 180 4360 180 {}
C {lab_pin.sym} 4340 240 0 0 {name=l17 lab=vssa}
N 4420 -30 4420 -60 {}
N 4420 -60 4420 -200 {}
N 4420 0 4450 0 {}
N 4450 0 4450 -60 {}
N 4450 -60 4420 -60 {}
N 4380 0 4360 0 {}
N 4360 0 4360 -100 {}
N 4420 30 4420 90 {}
N 4420 120 4450 120 {}
C {lab_pin.sym} 4450 120 0 0 {name=l18 lab=vdda}
N 4420 240 4450 240 {}
C {lab_pin.sym} 4450 240 0 0 {name=l19 lab=vssa}
N 4380 120 4360 120 {}
N 4360 120 4360 180 {}
N 4360 180 4360 240 {}
N 4360 240 4380 240 {}
N 4420 150 4420 180 {}
N 4420 180 4420 210 {}
N 4420 270 4420 330 {}
N 4380 360 4360 360 {}
N 4360 360 4360 440 {}
N 4420 390 4420 410 {}
N 4420 410 4420 480 {}
N 4420 360 4450 360 {}
N 4450 360 4450 410 {}
N 4450 410 4420 410 {}
T {Current comparator with hysteresis: rising threshold Iu (12 + 2 code) from trim[2:0], falling threshold Iu (8 + code)} 60 -460 0 0 0.25 0.25 {}
T {at rest (tt, code 4, e 1.06 nA): x and y 1.19 V, stage1 0 V, stage2 1.2 V, stage3 0 V, det 0 V; rising threshold 5.2 nA on a 0.25 nA/ms ramp} 60 -420 0 0 0.25 0.25 {}
T {MSP1-MSP3 8/8 and MSN1-MSN3 1/4: 6 nA starve of stages 1 to 3, so no} 4060 600 0 0 0.2 0.2 {}
T {crossbar current while x moves slowly} 4060 618 0 0 0.2 0.2 {}
T {MIP1-MIP3, MIN1-MIN3: 0.5/0.5 inverters} 4060 644 0 0 0.2 0.2 {}
N 360 320 920 320 {}
N 920 320 1480 320 {}
N 1480 320 1620 320 {}
N 1620 320 1900 320 {}
N 1900 320 2460 320 {}
N 2460 320 4060 320 {}
N 4060 320 4060 180 {}
N 4060 180 4080 180 {}
C {lab_pin.sym} 2540 260 0 0 {name=l20 lab=vssa}
N 4420 180 4470 180 {}
N 4470 180 4470 540 {}
N 4470 540 2400 540 {}
N 2400 540 2400 250 {}
N 2400 250 2420 250 {}
C {lab_pin.sym} 4470 600 0 0 {name=l21 lab=vssa}
N 4590 -30 4590 -60 {}
N 4590 -60 4590 -200 {}
N 4590 0 4620 0 {}
N 4620 0 4620 -60 {}
N 4620 -60 4590 -60 {}
N 4550 0 4530 0 {}
N 4530 0 4530 -100 {}
N 4590 30 4590 300 {}
N 4590 300 4590 330 {}
N 4590 300 4530 300 {}
N 4530 300 4530 360 {}
N 4550 360 4530 360 {}
N 4530 360 4530 440 {}
N 4590 390 4590 410 {}
N 4590 410 4590 480 {}
N 4590 360 4620 360 {}
N 4620 360 4620 410 {}
N 4620 410 4590 410 {}
N 4080 440 4220 440 {}
N 4220 440 4360 440 {}
N 4360 440 4530 440 {}
N 4140 480 4280 480 {}
N 4280 480 4420 480 {}
N 4420 480 4590 480 {}
N 4590 480 4670 480 {}
T {MNR 8/8, MNB 1/4: 6 nA into the} 4650 300 0 0 0.2 0.2 {}
T {pull-down reference, nb 0.13 V (tt)} 4650 318 0 0 0.2 0.2 {}
N 480 730 480 710 {}
N 480 710 480 690 {}
N 480 760 510 760 {}
N 510 760 510 710 {}
N 510 710 480 710 {}
C {lab_pin.sym} 480 690 0 0 {name=l22 lab=vdda}
N 480 910 480 930 {}
N 480 930 480 950 {}
N 480 880 510 880 {}
N 510 880 510 930 {}
N 510 930 480 930 {}
C {lab_pin.sym} 480 950 0 0 {name=l23 lab=vssa}
N 480 790 480 820 {}
N 480 820 480 850 {}
N 480 820 540 820 {}
N 540 820 540 660 {}
N 440 760 420 760 {}
N 420 760 420 820 {}
N 420 820 420 880 {}
N 420 880 440 880 {}
N 390 820 420 820 {}
N 540 660 1840 660 {}
N 1840 660 3520 660 {}
N 300 730 300 710 {}
N 300 710 300 690 {}
N 300 760 330 760 {}
N 330 760 330 710 {}
N 330 710 300 710 {}
C {lab_pin.sym} 300 690 0 0 {name=l24 lab=vdda}
N 300 910 300 930 {}
N 300 930 300 950 {}
N 300 880 330 880 {}
N 330 880 330 930 {}
N 330 930 300 930 {}
C {lab_pin.sym} 300 950 0 0 {name=l25 lab=vssa}
N 300 790 300 820 {}
N 300 820 300 850 {}
N 300 820 360 820 {}
N 360 820 360 640 {}
N 260 760 240 760 {}
N 240 760 240 820 {}
N 240 820 240 880 {}
N 240 880 260 880 {}
N 210 820 240 820 {}
N 360 640 1560 640 {}
N 1560 640 3240 640 {}
N 120 730 120 710 {}
N 120 710 120 690 {}
N 120 760 150 760 {}
N 150 760 150 710 {}
N 150 710 120 710 {}
C {lab_pin.sym} 120 690 0 0 {name=l26 lab=vdda}
N 120 910 120 930 {}
N 120 930 120 950 {}
N 120 880 150 880 {}
N 150 880 150 930 {}
N 150 930 120 930 {}
C {lab_pin.sym} 120 950 0 0 {name=l27 lab=vssa}
N 120 790 120 820 {}
N 120 820 120 850 {}
N 120 820 180 820 {}
N 180 820 180 620 {}
N 80 760 60 760 {}
N 60 760 60 820 {}
N 60 820 60 880 {}
N 60 880 80 880 {}
N 30 820 60 820 {}
N 180 620 1420 620 {}
N 1420 620 3100 620 {}
T {MT0-MT2: static trim inverters, 0.5/0.5} 60 990 0 0 0.2 0.2 {}
N 40 -200 100 -200 {}
N 100 -200 220 -200 {}
N 220 -200 360 -200 {}
N 360 -200 500 -200 {}
N 500 -200 640 -200 {}
N 640 -200 780 -200 {}
N 780 -200 920 -200 {}
N 920 -200 1060 -200 {}
N 1060 -200 1200 -200 {}
N 1200 -200 1340 -200 {}
N 1340 -200 1480 -200 {}
N 1480 -200 1620 -200 {}
N 1620 -200 1760 -200 {}
N 1760 -200 1900 -200 {}
N 1900 -200 2040 -200 {}
N 2040 -200 2180 -200 {}
N 2180 -200 2320 -200 {}
N 2320 -200 2600 -200 {}
N 2600 -200 2740 -200 {}
N 2740 -200 2880 -200 {}
N 2880 -200 3020 -200 {}
N 3020 -200 3160 -200 {}
N 3160 -200 3300 -200 {}
N 3300 -200 3440 -200 {}
N 3440 -200 3580 -200 {}
N 3580 -200 3720 -200 {}
N 3720 -200 3860 -200 {}
N 3860 -200 4000 -200 {}
N 4000 -200 4140 -200 {}
N 4140 -200 4280 -200 {}
N 4280 -200 4420 -200 {}
N 4420 -200 4590 -200 {}
N 40 -100 100 -100 {}
N 100 -100 160 -100 {}
N 160 -100 300 -100 {}
N 300 -100 440 -100 {}
N 440 -100 580 -100 {}
N 580 -100 720 -100 {}
N 720 -100 860 -100 {}
N 860 -100 1000 -100 {}
N 1000 -100 1140 -100 {}
N 1140 -100 1280 -100 {}
N 1280 -100 1420 -100 {}
N 1420 -100 1560 -100 {}
N 1560 -100 1700 -100 {}
N 1700 -100 1840 -100 {}
N 1840 -100 1980 -100 {}
N 1980 -100 2120 -100 {}
N 2120 -100 2260 -100 {}
N 2260 -100 2540 -100 {}
N 2540 -100 2680 -100 {}
N 2680 -100 2820 -100 {}
N 2820 -100 2960 -100 {}
N 2960 -100 3100 -100 {}
N 3100 -100 3240 -100 {}
N 3240 -100 3380 -100 {}
N 3380 -100 3520 -100 {}
N 3520 -100 3660 -100 {}
N 3660 -100 3800 -100 {}
N 3800 -100 3940 -100 {}
N 3940 -100 4080 -100 {}
N 4080 -100 4220 -100 {}
N 4220 -100 4360 -100 {}
N 4360 -100 4530 -100 {}
T {CW1-CW10: wire load estimates} 4060 670 0 0 0.2 0.2 {}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 4670 480 0 0 {name=p2 lab=vssa}
C {ipin.sym} 100 340 0 0 {name=p3 lab=e}
C {ipin.sym} 390 820 0 0 {name=p4 lab=trim2}
C {ipin.sym} 210 820 0 0 {name=p5 lab=trim1}
C {ipin.sym} 30 820 0 0 {name=p6 lab=trim0}
C {opin.sym} 5860 420 0 0 {name=p7 lab=det}
C {ipin.sym} 40 -100 0 0 {name=p8 lab=ib_cmp}
C {sg13g2_pr/cap_cmim.sym} 4200 120 0 0 {name=CPU1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 4200 150 4200 180 {}
C {lab_pin.sym} 4200 90 0 0 {name=l_pu1 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4340 120 0 0 {name=CPU2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 4340 150 4340 180 {}
C {lab_pin.sym} 4340 90 0 0 {name=l_pu2 lab=vdda}
N 4470 180 4510 180 {}
N 4510 180 4510 210 {}
C {sg13g2_pr/cap_cmim.sym} 4510 240 0 0 {name=CPU3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 4510 270 0 0 {name=l_pu3 lab=vssa}
T {CPU1-CPU4: 3/3 cap_cmim to the rail that holds each starved stage at its rest state} 4060 700 0 0 0.2 0.2 {}
T {while the bias starts, so det stays low at power-up (98 us high at slow_cold without them)} 4060 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 360 0 0 {name=MIP4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 480 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 600 0 0 {name=MSN4 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 240 0 0 {name=MSP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 360 0 0 {name=MIP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 480 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5420 540 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 660 0 1 {name=MKP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 360 0 0 {name=MDP1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 480 0 0 {name=MDN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 360 0 0 {name=MDP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 480 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 5160 360 0 0 {name=CPU4 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5340 750 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5530 450 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5680 450 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5830 450 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
N 5080 360 5110 360 {}
C {lab_pin.sym} 5110 360 0 0 {name=l31 lab=vdda}
N 5080 390 5080 420 {}
N 5080 420 5080 450 {}
N 5080 480 5110 480 {}
C {lab_pin.sym} 5110 480 0 0 {name=l32 lab=vssa}
N 5080 510 5080 570 {}
N 5080 600 5110 600 {}
C {lab_pin.sym} 5110 600 0 0 {name=l33 lab=vssa}
N 5080 630 5080 660 {}
C {lab_pin.sym} 5080 660 0 0 {name=l34 lab=vssa}
N 5040 360 5020 360 {}
N 5020 360 5020 480 {}
N 5020 480 5040 480 {}
N 4470 540 5020 540 {}
N 5020 540 5020 480 {}
N 4590 120 4990 120 {}
N 4990 120 4990 600 {}
N 4990 600 5040 600 {}
N 5160 330 5160 300 {}
C {lab_pin.sym} 5160 300 0 0 {name=l35 lab=vdda}
N 5160 390 5160 420 {}
N 5080 420 5240 420 {}
N 5240 480 5240 720 {}
N 5240 720 5440 720 {}
N 5340 780 5340 800 {}
C {lab_pin.sym} 5340 800 0 0 {name=l36 lab=vssa}
N 5300 210 5300 180 {}
C {lab_pin.sym} 5300 180 0 0 {name=l37 lab=vdda}
N 5300 240 5330 240 {}
C {lab_pin.sym} 5330 240 0 0 {name=l38 lab=vdda}
N 5260 240 5240 240 {}
C {lab_pin.sym} 5240 240 0 0 {name=l39 lab=ib_cmp}
N 5300 270 5300 330 {}
N 5300 360 5330 360 {}
C {lab_pin.sym} 5330 360 0 0 {name=l40 lab=vdda}
N 5300 390 5300 420 {}
N 5300 420 5300 450 {}
N 5300 480 5330 480 {}
C {lab_pin.sym} 5330 480 0 0 {name=l41 lab=vssa}
N 5300 510 5300 540 {}
C {lab_pin.sym} 5300 540 0 0 {name=l42 lab=vssa}
N 5260 360 5240 360 {}
N 5240 360 5240 480 {}
N 5240 480 5260 480 {}
N 5300 420 5560 420 {}
N 5500 420 5500 660 {}
N 5500 660 5480 660 {}
N 5530 480 5530 500 {}
C {lab_pin.sym} 5530 500 0 0 {name=l43 lab=vssa}
N 5440 510 5440 480 {}
C {lab_pin.sym} 5440 480 0 0 {name=l44 lab=vdda}
N 5440 540 5470 540 {}
C {lab_pin.sym} 5470 540 0 0 {name=l45 lab=vdda}
N 5400 540 5380 540 {}
C {lab_pin.sym} 5380 540 0 0 {name=l46 lab=ib_cmp}
N 5440 570 5440 630 {}
N 5440 660 5410 660 {}
C {lab_pin.sym} 5410 660 0 0 {name=l47 lab=vdda}
N 5440 690 5440 720 {}
N 5620 330 5620 300 {}
C {lab_pin.sym} 5620 300 0 0 {name=l48 lab=vdda}
N 5620 360 5650 360 {}
C {lab_pin.sym} 5650 360 0 0 {name=l49 lab=vdda}
N 5620 390 5620 420 {}
N 5620 420 5620 450 {}
N 5620 480 5650 480 {}
C {lab_pin.sym} 5650 480 0 0 {name=l50 lab=vssa}
N 5620 510 5620 540 {}
C {lab_pin.sym} 5620 540 0 0 {name=l51 lab=vssa}
N 5580 360 5560 360 {}
N 5560 360 5560 480 {}
N 5560 480 5580 480 {}
N 5620 420 5720 420 {}
N 5680 480 5680 500 {}
C {lab_pin.sym} 5680 500 0 0 {name=l52 lab=vssa}
N 5780 330 5780 300 {}
C {lab_pin.sym} 5780 300 0 0 {name=l53 lab=vdda}
N 5780 360 5810 360 {}
C {lab_pin.sym} 5810 360 0 0 {name=l54 lab=vdda}
N 5780 390 5780 420 {}
N 5780 420 5780 450 {}
N 5780 480 5810 480 {}
C {lab_pin.sym} 5810 480 0 0 {name=l55 lab=vssa}
N 5780 510 5780 540 {}
C {lab_pin.sym} 5780 540 0 0 {name=l56 lab=vssa}
N 5740 360 5720 360 {}
N 5720 360 5720 480 {}
N 5720 480 5740 480 {}
N 5780 420 5860 420 {}
N 5830 480 5830 500 {}
C {lab_pin.sym} 5830 500 0 0 {name=l57 lab=vssa}
T {Output stage: stage 3 drives MH and stage 4 only, and det leaves through stages 4 and 5 and the driver} 4700 860 0 0 0.2 0.2 {}
T {MSN4 3/4: 33 nA starve of the pull-down of stage 4, whose pull-up is MIP4 alone} 4700 878 0 0 0.2 0.2 {}
T {MIP4 0.15/4: weak pull-up, so stage 4 falls only once MIP4 passes less than MSN4 less the keeper, with stage 3 at 0.77 V (tt),} 4700 896 0 0 0.2 0.2 {}
T {0.57 V at slow_cold and 1.00 V at fast_hot, above the 0.59 V that stage 3 reaches at power-up (fast_hot, code 0);} 4700 914 0 0 0.2 0.2 {}
T {it rises again below 0.75, 0.56 and 0.98 V} 4700 932 0 0 0.2 0.2 {}
T {MSK 1/1 and MKP 0.5/0.5: 6 nA keeper from stage 5, dropped as det rises and restored as it falls, so stage 4 snaps} 4700 950 0 0 0.2 0.2 {}
T {and settles at a rail even while stage 3 creeps} 4700 968 0 0 0.2 0.2 {}
T {MSP5 4/0.5: 31 nA starve of the pull-up of stage 5 alone, so its unstarved MIN5 holds det low from the first volts of the ramp} 4700 986 0 0 0.2 0.2 {}
T {MSK and MSP5 are short and small on purpose: gate leakage of larger devices on ib_cmp lowered every threshold by 0.3% at the fast process} 4700 1004 0 0 0.2 0.2 {}
T {MIN4, MIN5 0.5/0.13: minimum length, the lowest off-state leakage of the lv nMOS} 4700 1022 0 0 0.2 0.2 {}
T {MDP1 0.3/2, MDN1 0.15/0.13: weak first inverter, its crowbar limited on the 0.1 us edge of stage 5} 4700 1040 0 0 0.2 0.2 {}
T {MDP2 1/0.5, MDN2 0.5/0.13: det driver, 25 ns edges into a standard-cell input and 1 pF (tt)} 4700 1058 0 0 0.2 0.2 {}
T {at rest (tt): stage 4 1.2 V, stage 5 0 V, driver input 1.2 V, det 0 V, 0.2 nA of leakage (1.9 nA at fast_hot);} 4700 1076 0 0 0.2 0.2 {}
T {an edge draws at most the starve currents while stage 3 moves, and the load charge} 4700 1094 0 0 0.2 0.2 {}
N 5080 330 5080 300 {}
C {lab_pin.sym} 5080 300 0 0 {name=l58 lab=vdda}
