v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.6p as=9.1p pd=43.04u ps=53.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 1 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.6p as=9.1p pd=43.04u ps=53.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 220 -70 2 0 {name=R1 w=0.5u l=243u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 -70 2 0 {name=R2 w=0.5u l=243u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 300 50 0 0 {name=CS1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 50 0 0 {name=CS2 model=cparasitic C=2f spiceprefix=X}
N 400 -160 400 -100 {}
N 220 -100 400 -100 {}
N 400 -100 580 -100 {}
T {R1, R2: 125 k each, so 3 uS of} 250 -90 0 0 0.2 0.2 {}
T {pair gm against 4.8 uS per device} 250 -72 0 0 0.2 0.2 {}
T {ib_tail 300 nA from bias_gen, 0.57 V (tt)} 420 -150 0 0 0.2 0.2 {}
N 220 -40 220 20 {}
N 220 20 220 70 {}
N 220 100 250 100 {}
N 250 100 250 20 {}
N 250 20 220 20 {}
N 580 -40 580 20 {}
N 580 20 580 70 {}
N 580 100 550 100 {}
N 550 100 550 20 {}
N 550 20 580 20 {}
T {M1, M2: W/L 40 in 8 fingers, weak} 640 20 0 0 0.2 0.2 {}
T {inversion at 150 nA, 40 um2 for offset} 640 38 0 0 0.2 0.2 {}
T {at rest, tt: 150 nA each, s1 and s2 0.55 V,} 640 64 0 0 0.2 0.2 {}
T {lcp and lcn at vcm 0.31 V, i1 0.22 V, i2 0.20 V} 640 82 0 0 0.2 0.2 {}
N 120 100 180 100 {}
N 620 100 680 100 {}
N 220 130 220 200 {}
N 580 130 580 200 {}
N 250 20 300 20 {}
N 550 20 500 20 {}
T {CS1, CS2: wire load estimates} 310 150 0 0 0.2 0.2 {}
N 300 80 300 140 {}
N 300 140 400 140 {}
N 400 140 500 140 {}
N 500 140 500 80 {}
T {Degenerated subthreshold PMOS pair, gates on the tank} 100 -260 0 0 0.25 0.25 {}
T {10 mV peak between lcp and lcn gives 25 to 35 nA peak of I1 - I2 at every corner} 100 -230 0 0 0.25 0.25 {}
C {iopin.sym} 120 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} 400 140 0 0 {name=p2 lab=vssa}
C {ipin.sym} 120 100 0 0 {name=p3 lab=lcp}
C {ipin.sym} 680 100 0 1 {name=p4 lab=lcn}
C {opin.sym} 220 200 0 0 {name=p5 lab=i1}
C {opin.sym} 580 200 0 1 {name=p6 lab=i2}
C {iopin.sym} 400 -160 0 0 {name=p7 lab=ib_tail}
