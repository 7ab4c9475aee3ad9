v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 420 -30 0 0 {name=R1 w=0.5u l=102u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MS l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 560 60 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
N 300 -120 420 -120 {}
N 420 -120 420 -60 {}
N 420 0 420 30 {}
N 420 30 420 70 {}
N 420 30 560 30 {}
N 300 100 380 100 {}
N 420 130 420 200 {}
N 300 200 420 200 {}
N 420 100 480 100 {}
N 480 100 480 160 {}
N 560 90 560 160 {}
N 480 160 560 160 {}
N 560 160 660 160 {}
T {R1: 51.9 k (tt), with MS 52.2 k across the tank,} 460 -136 0 0 0.2 0.2 {}
T {so Q falls from 20 to 11 while damping} 460 -118 0 0 0.2 0.2 {}
T {(10.5 to 11.5 over the rppd corners)} 460 -100 0 0 0.2 0.2 {}
T {MS: W/L 5/0.13, 0.3 k on at tt, 0.8 k at slow_cold,} 620 76 0 0 0.2 0.2 {}
T {1.4% of the tank voltage} 620 94 0 0 0.2 0.2 {}
T {shortest L for the least gate charge per siemens} 620 112 0 0 0.2 0.2 {}
T {on the lcn side, so its channel stays at vcm while lcp swings} 620 130 0 0 0.2 0.2 {}
T {damp high (tt): vgs 0.9 V, 3.2 uA peak at 165 mV} 150 -10 0 0 0.2 0.2 {}
T {damp low: vgs = -vcm, -0.21 V at fast_hot, 5.4 G off} 150 8 0 0 0.2 0.2 {}
T {tap at vcm, no standing current} 150 26 0 0 0.2 0.2 {}
T {CW1: wire load estimate} 640 20 0 0 0.2 0.2 {}
T {Switched rppd across the tank} 100 -260 0 0 0.25 0.25 {}
T {damp high lowers the tank's Q from 20 to 11 for a shorter ring-down at strong fields} 100 -230 0 0 0.25 0.25 {}
T {vdda reaches no device} 100 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 30 0 0 {name=l1 lab=tap}
C {iopin.sym} 100 -160 0 0 {name=p1 lab=vdda}
C {iopin.sym} 660 160 0 0 {name=p2 lab=vssa}
C {iopin.sym} 300 -120 0 1 {name=p3 lab=lcp}
C {iopin.sym} 300 200 0 1 {name=p4 lab=lcn}
C {ipin.sym} 300 100 0 0 {name=p5 lab=damp}
