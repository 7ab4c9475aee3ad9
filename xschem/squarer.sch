v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 20 -30 20 -120 {}
N -20 0 -40 0 {lab=a}
N -40 0 -40 -150 {lab=a}
N 20 30 20 50 {lab=s12}
N 20 50 60 50 {lab=s12}
N 60 50 60 -180 {lab=s12}
N 20 0 40 0 {lab=vssa}
N 40 0 40 -210 {lab=vssa}
T {loop units 7.5/1.5, two a device: 22.5 um2 for 0.05 of gain spread, W/L 10 keeps IC near 0.02 at 160 nA} -40 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1B l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 220 -30 220 -120 {}
N 180 0 160 0 {lab=a}
N 160 0 160 -150 {lab=a}
N 220 30 220 50 {lab=s12}
N 220 50 260 50 {lab=s12}
N 260 50 260 -180 {lab=s12}
N 220 0 240 0 {lab=vssa}
N 240 0 240 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2A l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 420 -30 420 -240 {}
N 380 0 360 0 {lab=b}
N 360 0 360 -270 {lab=b}
N 420 30 420 50 {lab=s12}
N 420 50 460 50 {lab=s12}
N 460 50 460 -180 {lab=s12}
N 420 0 440 0 {lab=vssa}
N 440 0 440 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2B l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 620 -30 620 -240 {}
N 580 0 560 0 {lab=b}
N 560 0 560 -270 {lab=b}
N 620 30 620 50 {lab=s12}
N 620 50 660 50 {lab=s12}
N 660 50 660 -180 {lab=s12}
N 620 0 640 0 {lab=vssa}
N 640 0 640 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3A l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 820 -30 820 -300 {}
N 780 0 760 0 {lab=b}
N 760 0 760 -270 {lab=b}
N 820 30 820 50 {lab=s34}
N 820 50 860 50 {lab=s34}
N 860 50 860 -330 {lab=s34}
N 820 0 840 0 {lab=vssa}
N 840 0 840 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3B l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1020 -30 1020 -300 {}
N 980 0 960 0 {lab=b}
N 960 0 960 -270 {lab=b}
N 1020 30 1020 50 {lab=s34}
N 1020 50 1060 50 {lab=s34}
N 1060 50 1060 -330 {lab=s34}
N 1020 0 1040 0 {lab=vssa}
N 1040 0 1040 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4A l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1220 -30 1220 -360 {}
N 1180 0 1160 0 {lab=a}
N 1160 0 1160 -150 {lab=a}
N 1220 30 1220 50 {lab=s34}
N 1220 50 1260 50 {lab=s34}
N 1260 50 1260 -330 {lab=s34}
N 1220 0 1240 0 {lab=vssa}
N 1240 0 1240 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4B l=1.5u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.55p as=2.55p pd=15.68u ps=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1420 -30 1420 -360 {}
N 1380 0 1360 0 {lab=a}
N 1360 0 1360 -150 {lab=a}
N 1420 30 1420 50 {lab=s34}
N 1420 50 1460 50 {lab=s34}
N 1460 50 1460 -330 {lab=s34}
N 1420 0 1440 0 {lab=vssa}
N 1440 0 1440 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1620 -30 1620 -390 {lab=iin}
N 1580 0 1560 0 {lab=cg}
N 1560 0 1560 -420 {lab=cg}
N 1620 30 1620 50 {}
N 1620 50 1660 50 {}
N 1660 50 1660 -120 {}
N 1620 0 1640 0 {lab=vssa}
N 1640 0 1640 -210 {lab=vssa}
T {cascodes W/L 2 on one gate line cg, so the loop drains differ by UT ln of the loop currents} 1560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 1820 -30 1820 -450 {lab=iref}
N 1780 0 1760 0 {lab=cg}
N 1760 0 1760 -420 {lab=cg}
N 1820 30 1820 50 {}
N 1820 50 1860 50 {}
N 1860 50 1860 -240 {}
N 1820 0 1840 0 {lab=vssa}
N 1840 0 1840 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MC3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 2020 -30 2020 -480 {lab=iin2}
N 1980 0 1960 0 {lab=cg}
N 1960 0 1960 -420 {lab=cg}
N 2020 30 2020 50 {}
N 2020 50 2060 50 {}
N 2060 50 2060 -300 {}
N 2020 0 2040 0 {lab=vssa}
N 2040 0 2040 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 2220 -30 2220 -510 {lab=iout}
N 2180 0 2160 0 {lab=cg}
N 2160 0 2160 -420 {lab=cg}
N 2220 30 2220 50 {}
N 2220 50 2260 50 {}
N 2260 50 2260 -360 {}
N 2220 0 2240 0 {lab=vssa}
N 2240 0 2240 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 2420 -30 2420 -180 {lab=s12}
N 2380 0 2360 0 {lab=b}
N 2360 0 2360 -270 {lab=b}
N 2420 30 2420 50 {lab=vssa}
N 2420 50 2460 50 {lab=vssa}
N 2460 50 2460 -210 {lab=vssa}
N 2420 0 2440 0 {lab=vssa}
N 2440 0 2440 -210 {lab=vssa}
T {gate on b: sinks Iin + Iref and holds s12 near 0.12 V at every corner} 2360 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MF1 l=48u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 2620 -30 2620 -540 {lab=vdda}
N 2580 0 2560 0 {lab=iin}
N 2560 0 2560 -390 {lab=iin}
N 2620 30 2620 50 {lab=a}
N 2620 50 2660 50 {lab=a}
N 2660 50 2660 -150 {lab=a}
N 2620 0 2640 0 {lab=vssa}
N 2640 0 2640 -210 {lab=vssa}
T {0.3/48 follower at 40 nA (0.3 um, because the kit draws no contact on a 0.15 um finger): room for the cascode at fast_hot, iin below vdda - 0.2 V at slow_cold} 2560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MF2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 2820 -30 2820 -540 {lab=vdda}
N 2780 0 2760 0 {lab=iref}
N 2760 0 2760 -450 {lab=iref}
N 2820 30 2820 50 {lab=b}
N 2820 50 2860 50 {lab=b}
N 2860 50 2860 -270 {lab=b}
N 2820 0 2840 0 {lab=vssa}
N 2840 0 2840 -210 {lab=vssa}
T {0.3/40 follower at 40 nA drives b} 2760 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MF3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 3020 -30 3020 -540 {lab=vdda}
N 2980 0 2960 0 {lab=iin2}
N 2960 0 2960 -480 {lab=iin2}
N 3020 30 3020 50 {lab=g3}
N 3020 50 3060 50 {lab=g3}
N 3060 50 3060 -570 {lab=g3}
N 3020 0 3040 0 {lab=vssa}
N 3040 0 3040 -210 {lab=vssa}
T {4/0.5 follower at 40 nA: a small gate-source drop, so iin2 stays below the rail at slow_cold with the thick-oxide driver} 2960 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MFG l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 3220 -30 3220 -540 {lab=vdda}
N 3180 0 3160 0 {lab=iref}
N 3160 0 3160 -450 {lab=iref}
N 3220 30 3220 50 {lab=cg}
N 3220 50 3260 50 {lab=cg}
N 3260 50 3260 -420 {lab=cg}
N 3220 0 3240 0 {lab=vssa}
N 3240 0 3240 -210 {lab=vssa}
T {2/1 follower from iref puts cg so that the loop drains sit 0.05 to 0.2 V above their sources} 3160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=MS l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 3420 -30 3420 -330 {lab=s34}
N 3380 0 3360 0 {lab=g3}
N 3360 0 3360 -570 {lab=g3}
N 3420 30 3420 50 {lab=vssa}
N 3420 50 3460 50 {lab=vssa}
N 3460 50 3460 -210 {lab=vssa}
N 3420 0 3440 0 {lab=vssa}
N 3440 0 3440 -210 {lab=vssa}
T {thick-oxide s34 driver: a thin-oxide one leaks 3.3 nA at fast_hot with g3 at 0, all of it through M4 into iout; 6/0.5 sinks 720 nA at 80 nA input within the headroom} 3360 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 3620 -30 3620 -600 {lab=ib_sq}
N 3580 0 3560 0 {lab=ib_sq}
N 3560 0 3560 -600 {lab=ib_sq}
N 3620 30 3620 50 {lab=vssa}
N 3620 50 3660 50 {lab=vssa}
N 3660 50 3660 -210 {lab=vssa}
N 3620 0 3640 0 {lab=vssa}
N 3640 0 3640 -210 {lab=vssa}
T {10 nA units from ib_sq: four on a, four on b, four on g3, one on cg} 3560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MBG l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 3820 -30 3820 -420 {lab=cg}
N 3780 0 3760 0 {lab=ib_sq}
N 3760 0 3760 -600 {lab=ib_sq}
N 3820 30 3820 50 {lab=vssa}
N 3820 50 3860 50 {lab=vssa}
N 3860 50 3860 -210 {lab=vssa}
N 3820 0 3840 0 {lab=vssa}
N 3840 0 3840 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MB1A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 4020 -30 4020 -150 {lab=a}
N 3980 0 3960 0 {lab=ib_sq}
N 3960 0 3960 -600 {lab=ib_sq}
N 4020 30 4020 50 {lab=vssa}
N 4020 50 4060 50 {lab=vssa}
N 4060 50 4060 -210 {lab=vssa}
N 4020 0 4040 0 {lab=vssa}
N 4040 0 4040 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MB1B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 4220 -30 4220 -150 {lab=a}
N 4180 0 4160 0 {lab=ib_sq}
N 4160 0 4160 -600 {lab=ib_sq}
N 4220 30 4220 50 {lab=vssa}
N 4220 50 4260 50 {lab=vssa}
N 4260 50 4260 -210 {lab=vssa}
N 4220 0 4240 0 {lab=vssa}
N 4240 0 4240 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MB1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 4420 -30 4420 -150 {lab=a}
N 4380 0 4360 0 {lab=ib_sq}
N 4360 0 4360 -600 {lab=ib_sq}
N 4420 30 4420 50 {lab=vssa}
N 4420 50 4460 50 {lab=vssa}
N 4460 50 4460 -210 {lab=vssa}
N 4420 0 4440 0 {lab=vssa}
N 4440 0 4440 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MB1D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 4620 -30 4620 -150 {lab=a}
N 4580 0 4560 0 {lab=ib_sq}
N 4560 0 4560 -600 {lab=ib_sq}
N 4620 30 4620 50 {lab=vssa}
N 4620 50 4660 50 {lab=vssa}
N 4660 50 4660 -210 {lab=vssa}
N 4620 0 4640 0 {lab=vssa}
N 4640 0 4640 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MB2A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 4820 -30 4820 -270 {lab=b}
N 4780 0 4760 0 {lab=ib_sq}
N 4760 0 4760 -600 {lab=ib_sq}
N 4820 30 4820 50 {lab=vssa}
N 4820 50 4860 50 {lab=vssa}
N 4860 50 4860 -210 {lab=vssa}
N 4820 0 4840 0 {lab=vssa}
N 4840 0 4840 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MB2B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 5020 -30 5020 -270 {lab=b}
N 4980 0 4960 0 {lab=ib_sq}
N 4960 0 4960 -600 {lab=ib_sq}
N 5020 30 5020 50 {lab=vssa}
N 5020 50 5060 50 {lab=vssa}
N 5060 50 5060 -210 {lab=vssa}
N 5020 0 5040 0 {lab=vssa}
N 5040 0 5040 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MB2C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 5220 -30 5220 -270 {lab=b}
N 5180 0 5160 0 {lab=ib_sq}
N 5160 0 5160 -600 {lab=ib_sq}
N 5220 30 5220 50 {lab=vssa}
N 5220 50 5260 50 {lab=vssa}
N 5260 50 5260 -210 {lab=vssa}
N 5220 0 5240 0 {lab=vssa}
N 5240 0 5240 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MB2D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 5420 -30 5420 -270 {lab=b}
N 5380 0 5360 0 {lab=ib_sq}
N 5360 0 5360 -600 {lab=ib_sq}
N 5420 30 5420 50 {lab=vssa}
N 5420 50 5460 50 {lab=vssa}
N 5460 50 5460 -210 {lab=vssa}
N 5420 0 5440 0 {lab=vssa}
N 5440 0 5440 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MB3A l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 5620 -30 5620 -570 {lab=g3}
N 5580 0 5560 0 {lab=ib_sq}
N 5560 0 5560 -600 {lab=ib_sq}
N 5620 30 5620 50 {lab=vssa}
N 5620 50 5660 50 {lab=vssa}
N 5660 50 5660 -210 {lab=vssa}
N 5620 0 5640 0 {lab=vssa}
N 5640 0 5640 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 0 0 0 {name=MB3B l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 5820 -30 5820 -570 {lab=g3}
N 5780 0 5760 0 {lab=ib_sq}
N 5760 0 5760 -600 {lab=ib_sq}
N 5820 30 5820 50 {lab=vssa}
N 5820 50 5860 50 {lab=vssa}
N 5860 50 5860 -210 {lab=vssa}
N 5820 0 5840 0 {lab=vssa}
N 5840 0 5840 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 0 0 0 {name=MB3C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 6020 -30 6020 -570 {lab=g3}
N 5980 0 5960 0 {lab=ib_sq}
N 5960 0 5960 -600 {lab=ib_sq}
N 6020 30 6020 50 {lab=vssa}
N 6020 50 6060 50 {lab=vssa}
N 6060 50 6060 -210 {lab=vssa}
N 6020 0 6040 0 {lab=vssa}
N 6040 0 6040 -210 {lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MB3D l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N 6220 -30 6220 -570 {lab=g3}
N 6180 0 6160 0 {lab=ib_sq}
N 6160 0 6160 -600 {lab=ib_sq}
N 6220 30 6220 50 {lab=vssa}
N 6220 50 6260 50 {lab=vssa}
N 6260 50 6260 -210 {lab=vssa}
N 6220 0 6240 0 {lab=vssa}
N 6240 0 6240 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6400 0 0 0 {name=CS12A model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 6400 -30 6400 -180 {lab=s12}
N 6400 30 6400 50 {lab=vssa}
N 6400 50 6440 50 {lab=vssa}
N 6440 50 6440 -210 {lab=vssa}
T {eight 28.5 um units, about 9 pF, hold s12 at the signal frequency, so M2 keeps Iref; large, so the MT path of the b loop stays below its crossover (48 degrees at 100 nA)} 6360 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6600 0 0 0 {name=CS12B model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 6600 -30 6600 -180 {lab=s12}
N 6600 30 6600 50 {lab=vssa}
N 6600 50 6640 50 {lab=vssa}
N 6640 50 6640 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6800 0 0 0 {name=CS12C model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 6800 -30 6800 -180 {lab=s12}
N 6800 30 6800 50 {lab=vssa}
N 6800 50 6840 50 {lab=vssa}
N 6840 50 6840 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=CS12D model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 7000 -30 7000 -180 {lab=s12}
N 7000 30 7000 50 {lab=vssa}
N 7000 50 7040 50 {lab=vssa}
N 7040 50 7040 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 7200 0 0 0 {name=CS12E model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 7200 -30 7200 -180 {lab=s12}
N 7200 30 7200 50 {lab=vssa}
N 7200 50 7240 50 {lab=vssa}
N 7240 50 7240 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 7400 0 0 0 {name=CS12F model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 7400 -30 7400 -180 {lab=s12}
N 7400 30 7400 50 {lab=vssa}
N 7400 50 7440 50 {lab=vssa}
N 7440 50 7440 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 7600 0 0 0 {name=CREF model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N 7600 -30 7600 -450 {lab=iref}
N 7600 30 7600 50 {lab=vssa}
N 7600 50 7640 50 {lab=vssa}
N 7640 50 7640 -210 {lab=vssa}
T {dominant pole of the b loop} 7560 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7800 0 0 0 {name=CC1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 7800 -30 7800 -390 {lab=iin}
N 7800 30 7800 50 {lab=vssa}
N 7800 50 7840 50 {lab=vssa}
N 7840 50 7840 -210 {lab=vssa}
T {input poles well below the cascode poles: 45 degrees at 5 nA} 7760 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8000 0 0 0 {name=CC3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 8000 -30 8000 -480 {lab=iin2}
N 8000 30 8000 50 {lab=vssa}
N 8000 50 8040 50 {lab=vssa}
N 8040 50 8040 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 8200 0 0 0 {name=CF1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 8200 -30 8200 -390 {lab=iin}
N 8200 30 8200 50 {lab=a}
N 8200 50 8240 50 {lab=a}
N 8240 50 8240 -150 {lab=a}
T {bypasses the a follower above its pole: 45 degrees at 100 nA} 8160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8400 0 0 0 {name=CS12G model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 8400 -30 8400 -180 {lab=s12}
N 8400 30 8400 50 {lab=vssa}
N 8400 50 8440 50 {lab=vssa}
N 8440 50 8440 -210 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 8600 0 0 0 {name=CS12H model=cap_cmim w=28.5u l=28.5u m=1 spiceprefix=X}
N 8600 -30 8600 -180 {lab=s12}
N 8600 30 8600 50 {lab=vssa}
N 8600 50 8640 50 {lab=vssa}
N 8640 50 8640 -210 {lab=vssa}
N 20 -120 1660 -120 {}
N -40 -150 8240 -150 {lab=a}
C {lab_pin.sym} -40 -150 0 0 {name=l_a sig_type=std_logic lab=a}
N 20 -180 8600 -180 {lab=s12}
C {lab_pin.sym} 20 -180 0 0 {name=l_s12 sig_type=std_logic lab=s12}
N 20 -210 8640 -210 {lab=vssa}
N 420 -240 1860 -240 {}
N 360 -270 5420 -270 {lab=b}
C {lab_pin.sym} 360 -270 0 0 {name=l_b sig_type=std_logic lab=b}
N 820 -300 2060 -300 {}
N 820 -330 3420 -330 {lab=s34}
C {lab_pin.sym} 820 -330 0 0 {name=l_s34 sig_type=std_logic lab=s34}
N 1220 -360 2260 -360 {}
N 1620 -390 8200 -390 {lab=iin}
N 1560 -420 3820 -420 {lab=cg}
C {lab_pin.sym} 1560 -420 0 0 {name=l_cg sig_type=std_logic lab=cg}
N 1820 -450 7600 -450 {lab=iref}
N 2020 -480 8000 -480 {lab=iin2}
N 2220 -510 2220 -510 {lab=iout}
N 2620 -540 3220 -540 {lab=vdda}
N 3020 -570 6220 -570 {lab=g3}
C {lab_pin.sym} 3020 -570 0 0 {name=l_g3 sig_type=std_logic lab=g3}
N 3560 -600 6180 -600 {lab=ib_sq}
T {operating point, tt, Iin = Iin2 = 30 nA, Iref = ib_sq = 10 nA: iin 0.63 V, iin2 0.72 V, iref 0.56 V, a 0.23 V, b 0.19 V, g3 0.54 V, s12 0.14 V, s34 0.11 V, cg 0.41 V, iout 92 nA; followers 40 nA each, cg follower 10 nA; slow_cold at 80 nA: iin 0.83 V, iin2 0.97 V} 0 -680 0 0 0.4 0.4 {}
C {iopin.sym} 2620 -540 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} 20 -210 0 0 {name=p_vssa lab=vssa}
C {ipin.sym} 1620 -390 0 1 {name=p_iin lab=iin}
C {ipin.sym} 2020 -480 0 1 {name=p_iin2 lab=iin2}
C {ipin.sym} 1820 -450 0 1 {name=p_iref lab=iref}
C {opin.sym} 2220 -510 0 0 {name=p_iout lab=iout}
C {ipin.sym} 3560 -600 0 1 {name=p_ib_sq lab=ib_sq}
