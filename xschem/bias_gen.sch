v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master diode MPM1-5: five 2/4 units as their own
instances, 50 nA from ibias through MCG, VSG
0.29 V at tt; uncascoded so it starts without
pc. CPG (about 600 fF) holds pg to vdda through
supply edges. CW: wire load estimates} -40 3900 0 0 0.2 0.2 {}
T {MCG 2/1: the pin capacitance never reaches pg.
MT3 and MT3C copy 10 nA into the two 0.5/4
diodes MVD1 and MVD2, so vcg is 0.35 V and ibias
0.18 V at tt (0.11 V at fast_hot, 0.25 V at
slow_cold). CVCG filters vcg} 920 3900 0 0 0.2 0.2 {}
T {MST1 0.5/1 lifts vcg while pg sits at vdda. MST2
1/1, a master copy, pulls st to vdda once the
master runs, so MST1 is off in operation. MST3
0.15/1 at VGS = 0 leaks st low in the zero
state, pA while running} 1880 3900 0 0 0.2 0.2 {}
T {MPC 0.15/20, W/L a 67th of a 2/4 unit, puts pc
about 0.2 V below pg (0.71 V at tt). CPC holds
pc to vdda. MNPC and MNPCM draw 10 nA out of it} 2480 3900 0 0 0.2 0.2 {}
T {MT1 feeds 10 nA into MNM, one 0.5/40 nmos unit
(VGS 0.22 V at tt, 0.15 V at ff and 70 C, where
wider units sit near VGS = 0); uncascoded to
avoid a second zero state. MT2 feeds 10 nA into
MNC1 and MNC2, two stacked unit diodes, so nc
(0.47 V at tt) leaves every nmos copy about one
VGS of drain voltage} 3200 3900 0 0 0.2 0.2 {}
T {tail MTA1-30: thirty 2/4 units, 300 nA, 240 um2
against the master's 40 um2 for the pair's share
of the gain spread; 0.11 V above vdss at
slow_cold. MTAC 60/1 cascode from pc} 4280 3900 0 0 0.2 0.2 {}
T {rectifier bias MR1, one unit, 10 nA} 8240 3900 0 0 0.2 0.2 {}
T {squarer reference MQ11-14: two units in
parallel, twice in series, one unit of current
on 32 um2 for its 0.02 share of the gain spread} 8600 3900 0 0 0.2 0.2 {}
T {squarer bias MQ2, one unit, 10 nA} 9440 3900 0 0 0.2 0.2 {}
T {servo bias MSV1-2, two nmos units, 20 nA} 9800 3900 0 0 0.2 0.2 {}
T {comparator reference MCP: three nmos units wide
and five deep, 0.6 unit (6 nA) centres the trim
on the energy at 4 mV} 10280 3900 0 0 0.2 0.2 {}
T {filter standing current MLP1-10: ten nmos units
in series, 0.1 unit (1 nA); 1 fF wire load
estimate on each series node} 12800 3900 0 0 0.2 0.2 {}
T {about 2 pF on lcn} 1240 640 0 0 0.2 0.2 {}
T {pmos diode holds vcm within 0.22 to 0.38 V over corners} 940 640 0 0 0.2 0.2 {}
T {10 nA into the common-mode diodes} 340 640 0 0 0.2 0.2 {}
N 20 2970 20 2240 {lab=vdda}
N 20 3000 40 3000 {lab=vdda}
N 40 3000 40 2240 {lab=vdda}
N 140 2970 140 2240 {lab=vdda}
N 140 3000 160 3000 {lab=vdda}
N 160 3000 160 2240 {lab=vdda}
N 260 2970 260 2240 {lab=vdda}
N 260 3000 280 3000 {lab=vdda}
N 280 3000 280 2240 {lab=vdda}
N 380 2970 380 2240 {lab=vdda}
N 380 3000 400 3000 {lab=vdda}
N 400 3000 400 2240 {lab=vdda}
N 500 2970 500 2240 {lab=vdda}
N 500 3000 520 3000 {lab=vdda}
N 520 3000 520 2240 {lab=vdda}
N 1100 2970 1100 2240 {lab=vdda}
N 1100 3000 1120 3000 {lab=vdda}
N 1120 3000 1120 2240 {lab=vdda}
N 1220 3000 1240 3000 {lab=vdda}
N 1240 3000 1240 2240 {lab=vdda}
N 1940 2970 1940 2240 {lab=vdda}
N 1940 3000 1960 3000 {lab=vdda}
N 1960 3000 1960 2240 {lab=vdda}
N 2060 2970 2060 2240 {lab=vdda}
N 2060 3000 2080 3000 {lab=vdda}
N 2080 3000 2080 2240 {lab=vdda}
N 2540 2970 2540 2240 {lab=vdda}
N 2540 3000 2560 3000 {lab=vdda}
N 2560 3000 2560 2240 {lab=vdda}
N 3260 2970 3260 2240 {lab=vdda}
N 3260 3000 3280 3000 {lab=vdda}
N 3280 3000 3280 2240 {lab=vdda}
N 3620 2970 3620 2240 {lab=vdda}
N 3620 3000 3640 3000 {lab=vdda}
N 3640 3000 3640 2240 {lab=vdda}
N 4340 2970 4340 2240 {lab=vdda}
N 4340 3000 4360 3000 {lab=vdda}
N 4360 3000 4360 2240 {lab=vdda}
N 4460 2970 4460 2240 {lab=vdda}
N 4460 3000 4480 3000 {lab=vdda}
N 4480 3000 4480 2240 {lab=vdda}
N 4580 2970 4580 2240 {lab=vdda}
N 4580 3000 4600 3000 {lab=vdda}
N 4600 3000 4600 2240 {lab=vdda}
N 4700 2970 4700 2240 {lab=vdda}
N 4700 3000 4720 3000 {lab=vdda}
N 4720 3000 4720 2240 {lab=vdda}
N 4820 2970 4820 2240 {lab=vdda}
N 4820 3000 4840 3000 {lab=vdda}
N 4840 3000 4840 2240 {lab=vdda}
N 4940 2970 4940 2240 {lab=vdda}
N 4940 3000 4960 3000 {lab=vdda}
N 4960 3000 4960 2240 {lab=vdda}
N 5060 2970 5060 2240 {lab=vdda}
N 5060 3000 5080 3000 {lab=vdda}
N 5080 3000 5080 2240 {lab=vdda}
N 5180 2970 5180 2240 {lab=vdda}
N 5180 3000 5200 3000 {lab=vdda}
N 5200 3000 5200 2240 {lab=vdda}
N 5300 2970 5300 2240 {lab=vdda}
N 5300 3000 5320 3000 {lab=vdda}
N 5320 3000 5320 2240 {lab=vdda}
N 5420 2970 5420 2240 {lab=vdda}
N 5420 3000 5440 3000 {lab=vdda}
N 5440 3000 5440 2240 {lab=vdda}
N 5540 2970 5540 2240 {lab=vdda}
N 5540 3000 5560 3000 {lab=vdda}
N 5560 3000 5560 2240 {lab=vdda}
N 5660 2970 5660 2240 {lab=vdda}
N 5660 3000 5680 3000 {lab=vdda}
N 5680 3000 5680 2240 {lab=vdda}
N 5780 2970 5780 2240 {lab=vdda}
N 5780 3000 5800 3000 {lab=vdda}
N 5800 3000 5800 2240 {lab=vdda}
N 5900 2970 5900 2240 {lab=vdda}
N 5900 3000 5920 3000 {lab=vdda}
N 5920 3000 5920 2240 {lab=vdda}
N 6020 2970 6020 2240 {lab=vdda}
N 6020 3000 6040 3000 {lab=vdda}
N 6040 3000 6040 2240 {lab=vdda}
N 6140 2970 6140 2240 {lab=vdda}
N 6140 3000 6160 3000 {lab=vdda}
N 6160 3000 6160 2240 {lab=vdda}
N 6260 2970 6260 2240 {lab=vdda}
N 6260 3000 6280 3000 {lab=vdda}
N 6280 3000 6280 2240 {lab=vdda}
N 6380 2970 6380 2240 {lab=vdda}
N 6380 3000 6400 3000 {lab=vdda}
N 6400 3000 6400 2240 {lab=vdda}
N 6500 2970 6500 2240 {lab=vdda}
N 6500 3000 6520 3000 {lab=vdda}
N 6520 3000 6520 2240 {lab=vdda}
N 6620 2970 6620 2240 {lab=vdda}
N 6620 3000 6640 3000 {lab=vdda}
N 6640 3000 6640 2240 {lab=vdda}
N 6740 2970 6740 2240 {lab=vdda}
N 6740 3000 6760 3000 {lab=vdda}
N 6760 3000 6760 2240 {lab=vdda}
N 6860 2970 6860 2240 {lab=vdda}
N 6860 3000 6880 3000 {lab=vdda}
N 6880 3000 6880 2240 {lab=vdda}
N 6980 2970 6980 2240 {lab=vdda}
N 6980 3000 7000 3000 {lab=vdda}
N 7000 3000 7000 2240 {lab=vdda}
N 7100 2970 7100 2240 {lab=vdda}
N 7100 3000 7120 3000 {lab=vdda}
N 7120 3000 7120 2240 {lab=vdda}
N 7220 2970 7220 2240 {lab=vdda}
N 7220 3000 7240 3000 {lab=vdda}
N 7240 3000 7240 2240 {lab=vdda}
N 7340 2970 7340 2240 {lab=vdda}
N 7340 3000 7360 3000 {lab=vdda}
N 7360 3000 7360 2240 {lab=vdda}
N 7460 2970 7460 2240 {lab=vdda}
N 7460 3000 7480 3000 {lab=vdda}
N 7480 3000 7480 2240 {lab=vdda}
N 7580 2970 7580 2240 {lab=vdda}
N 7580 3000 7600 3000 {lab=vdda}
N 7600 3000 7600 2240 {lab=vdda}
N 7700 2970 7700 2240 {lab=vdda}
N 7700 3000 7720 3000 {lab=vdda}
N 7720 3000 7720 2240 {lab=vdda}
N 7820 2970 7820 2240 {lab=vdda}
N 7820 3000 7840 3000 {lab=vdda}
N 7840 3000 7840 2240 {lab=vdda}
N 8060 3000 8080 3000 {lab=vdda}
N 8080 3000 8080 2240 {lab=vdda}
N 8300 2970 8300 2240 {lab=vdda}
N 8300 3000 8320 3000 {lab=vdda}
N 8320 3000 8320 2240 {lab=vdda}
N 8420 3000 8440 3000 {lab=vdda}
N 8440 3000 8440 2240 {lab=vdda}
N 8660 2970 8660 2240 {lab=vdda}
N 8660 3000 8680 3000 {lab=vdda}
N 8680 3000 8680 2240 {lab=vdda}
N 8780 2970 8780 2240 {lab=vdda}
N 8780 3000 8800 3000 {lab=vdda}
N 8800 3000 8800 2240 {lab=vdda}
N 8900 3000 8920 3000 {lab=vdda}
N 8920 3000 8920 2240 {lab=vdda}
N 9020 3000 9040 3000 {lab=vdda}
N 9040 3000 9040 2240 {lab=vdda}
N 9260 3000 9280 3000 {lab=vdda}
N 9280 3000 9280 2240 {lab=vdda}
N 9500 2970 9500 2240 {lab=vdda}
N 9500 3000 9520 3000 {lab=vdda}
N 9520 3000 9520 2240 {lab=vdda}
N 9620 3000 9640 3000 {lab=vdda}
N 9640 3000 9640 2240 {lab=vdda}
N 20 2240 16560 2240 {lab=vdda}
N -20 3000 -20 2260 {lab=pg}
N 100 3000 100 2260 {lab=pg}
N 220 3000 220 2260 {lab=pg}
N 340 3000 340 2260 {lab=pg}
N 460 3000 460 2260 {lab=pg}
N 600 2970 600 2260 {lab=pg}
N 720 2970 720 2260 {lab=pg}
N 980 2970 980 2260 {lab=pg}
N 1060 3000 1060 2260 {lab=pg}
N 2020 3000 2020 2260 {lab=pg}
N 3220 3000 3220 2260 {lab=pg}
N 3580 3000 3580 2260 {lab=pg}
N 4300 3000 4300 2260 {lab=pg}
N 4420 3000 4420 2260 {lab=pg}
N 4540 3000 4540 2260 {lab=pg}
N 4660 3000 4660 2260 {lab=pg}
N 4780 3000 4780 2260 {lab=pg}
N 4900 3000 4900 2260 {lab=pg}
N 5020 3000 5020 2260 {lab=pg}
N 5140 3000 5140 2260 {lab=pg}
N 5260 3000 5260 2260 {lab=pg}
N 5380 3000 5380 2260 {lab=pg}
N 5500 3000 5500 2260 {lab=pg}
N 5620 3000 5620 2260 {lab=pg}
N 5740 3000 5740 2260 {lab=pg}
N 5860 3000 5860 2260 {lab=pg}
N 5980 3000 5980 2260 {lab=pg}
N 6100 3000 6100 2260 {lab=pg}
N 6220 3000 6220 2260 {lab=pg}
N 6340 3000 6340 2260 {lab=pg}
N 6460 3000 6460 2260 {lab=pg}
N 6580 3000 6580 2260 {lab=pg}
N 6700 3000 6700 2260 {lab=pg}
N 6820 3000 6820 2260 {lab=pg}
N 6940 3000 6940 2260 {lab=pg}
N 7060 3000 7060 2260 {lab=pg}
N 7180 3000 7180 2260 {lab=pg}
N 7300 3000 7300 2260 {lab=pg}
N 7420 3000 7420 2260 {lab=pg}
N 7540 3000 7540 2260 {lab=pg}
N 7660 3000 7660 2260 {lab=pg}
N 7780 3000 7780 2260 {lab=pg}
N 8260 3000 8260 2260 {lab=pg}
N 8620 3000 8620 2260 {lab=pg}
N 8740 3000 8740 2260 {lab=pg}
N 8860 3000 8860 2260 {lab=pg}
N 8980 3000 8980 2260 {lab=pg}
N 9460 3000 9460 2260 {lab=pg}
N -20 2260 16160 2260 {lab=pg}
N 940 3000 940 2540 {lab=vcg}
N 1340 2970 1340 2540 {lab=vcg}
N 1300 3000 1300 2540 {lab=vcg}
N 1560 2970 1560 2540 {lab=vcg}
N 1680 2970 1680 2540 {lab=vcg}
N 940 2540 16520 2540 {lab=vcg}
N 1220 2970 1220 2900 {lab=t3}
N 1220 2900 16440 2900 {lab=t3}
N 1180 3000 1180 2280 {lab=pc}
N 2500 3000 2500 2280 {lab=pc}
N 2640 2970 2640 2280 {lab=pc}
N 2760 2970 2760 2280 {lab=pc}
N 2900 2970 2900 2280 {lab=pc}
N 8020 3000 8020 2280 {lab=pc}
N 8380 3000 8380 2280 {lab=pc}
N 9220 3000 9220 2280 {lab=pc}
N 9580 3000 9580 2280 {lab=pc}
N 1180 2280 16120 2280 {lab=pc}
N 1460 2970 1460 2700 {lab=vmid}
N 1420 3000 1420 2700 {lab=vmid}
N 1420 2700 16600 2700 {lab=vmid}
N 1900 3000 1900 2580 {lab=st}
N 2180 2970 2180 2580 {lab=st}
N 2280 2970 2280 2580 {lab=st}
N 1900 2580 16400 2580 {lab=st}
N 2140 3000 2140 2880 {lab=vssa}
N 2140 2880 16640 2880 {lab=vssa}
N 2860 3000 2860 2200 {lab=nc}
N 3740 2970 3740 2200 {lab=nc}
N 3700 3000 3700 2200 {lab=nc}
N 3960 2970 3960 2200 {lab=nc}
N 10060 3000 10060 2200 {lab=nc}
N 12580 3000 12580 2200 {lab=nc}
N 15100 3000 15100 2200 {lab=nc}
N 2860 2200 15960 2200 {lab=nc}
N 3020 2970 3020 2860 {lab=ncs}
N 3020 2860 16040 2860 {lab=ncs}
N 2980 3000 2980 2220 {lab=ng}
N 3380 2970 3380 2220 {lab=ng}
N 3340 3000 3340 2220 {lab=ng}
N 3480 2970 3480 2220 {lab=ng}
N 9820 3000 9820 2220 {lab=ng}
N 9940 3000 9940 2220 {lab=ng}
N 10300 3000 10300 2220 {lab=ng}
N 10420 3000 10420 2220 {lab=ng}
N 10540 3000 10540 2220 {lab=ng}
N 10660 3000 10660 2220 {lab=ng}
N 10780 3000 10780 2220 {lab=ng}
N 10900 3000 10900 2220 {lab=ng}
N 11020 3000 11020 2220 {lab=ng}
N 11140 3000 11140 2220 {lab=ng}
N 11260 3000 11260 2220 {lab=ng}
N 11380 3000 11380 2220 {lab=ng}
N 11500 3000 11500 2220 {lab=ng}
N 11620 3000 11620 2220 {lab=ng}
N 11740 3000 11740 2220 {lab=ng}
N 11860 3000 11860 2220 {lab=ng}
N 11980 3000 11980 2220 {lab=ng}
N 12820 3000 12820 2220 {lab=ng}
N 12940 3000 12940 2220 {lab=ng}
N 13060 3000 13060 2220 {lab=ng}
N 13180 3000 13180 2220 {lab=ng}
N 13300 3000 13300 2220 {lab=ng}
N 13420 3000 13420 2220 {lab=ng}
N 13540 3000 13540 2220 {lab=ng}
N 13660 3000 13660 2220 {lab=ng}
N 13780 3000 13780 2220 {lab=ng}
N 13900 3000 13900 2220 {lab=ng}
N 2980 2220 16080 2220 {lab=ng}
N 3860 2970 3860 2600 {lab=ncm}
N 3820 3000 3820 2600 {lab=ncm}
N 4080 2970 4080 2600 {lab=ncm}
N 3820 2600 16000 2600 {lab=ncm}
N 7920 2970 7920 2660 {lab=ta}
N 8060 2970 8060 2660 {lab=ta}
N 7920 2660 16480 2660 {lab=ta}
N 8420 2970 8420 2840 {lab=r1}
N 8420 2840 16320 2840 {lab=r1}
N 8900 2970 8900 2640 {lab=q1m}
N 9020 2970 9020 2640 {lab=q1m}
N 9120 2970 9120 2640 {lab=q1m}
N 8900 2640 16240 2640 {lab=q1m}
N 9260 2970 9260 2820 {lab=q1}
N 9260 2820 16200 2820 {lab=q1}
N 9620 2970 9620 2800 {lab=q2}
N 9620 2800 16280 2800 {lab=q2}
N 9860 2970 9860 2680 {lab=s1}
N 9980 2970 9980 2680 {lab=s1}
N 9860 2680 16360 2680 {lab=s1}
N 10100 2970 10100 2780 {lab=ib_servo}
N 10340 2970 10340 2620 {lab=c1}
N 10460 2970 10460 2620 {lab=c1}
N 10580 2970 10580 2620 {lab=c1}
N 10340 2620 15360 2620 {lab=c1}
N 10700 2970 10700 2300 {lab=c1b}
N 10820 2970 10820 2300 {lab=c1b}
N 10940 2970 10940 2300 {lab=c1b}
N 12120 2970 12120 2300 {lab=c1b}
N 10700 2300 15400 2300 {lab=c1b}
N 11060 2970 11060 2320 {lab=c1c}
N 11180 2970 11180 2320 {lab=c1c}
N 11300 2970 11300 2320 {lab=c1c}
N 12240 2970 12240 2320 {lab=c1c}
N 11060 2320 15440 2320 {lab=c1c}
N 11420 2970 11420 2520 {lab=c1d}
N 11540 2970 11540 2520 {lab=c1d}
N 11660 2970 11660 2520 {lab=c1d}
N 12360 2970 12360 2520 {lab=c1d}
N 11420 2520 15480 2520 {lab=c1d}
N 11780 2970 11780 2560 {lab=c1e}
N 11900 2970 11900 2560 {lab=c1e}
N 12020 2970 12020 2560 {lab=c1e}
N 12480 2970 12480 2560 {lab=c1e}
N 11780 2560 15520 2560 {lab=c1e}
N 12620 2970 12620 2760 {lab=ib_cmp}
N 12860 2970 12860 2740 {lab=l1}
N 12860 2740 15560 2740 {lab=l1}
N 12980 2970 12980 2500 {lab=l1b}
N 14040 2970 14040 2500 {lab=l1b}
N 12980 2500 15600 2500 {lab=l1b}
N 13100 2970 13100 2480 {lab=l1c}
N 14160 2970 14160 2480 {lab=l1c}
N 13100 2480 15640 2480 {lab=l1c}
N 13220 2970 13220 2460 {lab=l1d}
N 14280 2970 14280 2460 {lab=l1d}
N 13220 2460 15680 2460 {lab=l1d}
N 13340 2970 13340 2440 {lab=l1e}
N 14400 2970 14400 2440 {lab=l1e}
N 13340 2440 15720 2440 {lab=l1e}
N 13460 2970 13460 2420 {lab=l1f}
N 14520 2970 14520 2420 {lab=l1f}
N 13460 2420 15760 2420 {lab=l1f}
N 13580 2970 13580 2400 {lab=l1g}
N 14640 2970 14640 2400 {lab=l1g}
N 13580 2400 15800 2400 {lab=l1g}
N 13700 2970 13700 2380 {lab=l1h}
N 14760 2970 14760 2380 {lab=l1h}
N 13700 2380 15840 2380 {lab=l1h}
N 13820 2970 13820 2360 {lab=l1i}
N 14880 2970 14880 2360 {lab=l1i}
N 13820 2360 15880 2360 {lab=l1i}
N 13940 2970 13940 2340 {lab=l1j}
N 15000 2970 15000 2340 {lab=l1j}
N 13940 2340 15920 2340 {lab=l1j}
N 15140 2970 15140 2720 {lab=ib_lp}
N 20 3030 20 3760 {lab=pg}
N 140 3030 140 3760 {lab=pg}
N 260 3030 260 3760 {lab=pg}
N 380 3030 380 3760 {lab=pg}
N 500 3030 500 3760 {lab=pg}
N 20 3760 16160 3760 {lab=pg}
N 600 3030 600 3820 {lab=vdda}
N 720 3030 720 3820 {lab=vdda}
N 2640 3030 2640 3820 {lab=vdda}
N 2760 3030 2760 3820 {lab=vdda}
N 7920 3030 7920 3820 {lab=vdda}
N 9120 3030 9120 3820 {lab=vdda}
N 600 3820 16560 3820 {lab=vdda}
N 980 3030 980 3100 {lab=ibias}
N 980 3000 1000 3000 {lab=vssa}
N 1000 3000 1000 3840 {lab=vssa}
N 1340 3000 1360 3000 {lab=vssa}
N 1360 3000 1360 3840 {lab=vssa}
N 1460 3030 1460 3840 {lab=vssa}
N 1460 3000 1480 3000 {lab=vssa}
N 1480 3000 1480 3840 {lab=vssa}
N 1560 3030 1560 3840 {lab=vssa}
N 1680 3030 1680 3840 {lab=vssa}
N 2180 3030 2180 3840 {lab=vssa}
N 2180 3000 2200 3000 {lab=vssa}
N 2200 3000 2200 3840 {lab=vssa}
N 2280 3030 2280 3840 {lab=vssa}
N 2900 3000 2920 3000 {lab=vssa}
N 2920 3000 2920 3840 {lab=vssa}
N 3020 3030 3020 3840 {lab=vssa}
N 3020 3000 3040 3000 {lab=vssa}
N 3040 3000 3040 3840 {lab=vssa}
N 3380 3030 3380 3840 {lab=vssa}
N 3380 3000 3400 3000 {lab=vssa}
N 3400 3000 3400 3840 {lab=vssa}
N 3480 3030 3480 3840 {lab=vssa}
N 3740 3000 3760 3000 {lab=vssa}
N 3760 3000 3760 3840 {lab=vssa}
N 3860 3030 3860 3840 {lab=vssa}
N 3860 3000 3880 3000 {lab=vssa}
N 3880 3000 3880 3840 {lab=vssa}
N 3960 3030 3960 3840 {lab=vssa}
N 4080 3030 4080 3840 {lab=vssa}
N 9860 3030 9860 3840 {lab=vssa}
N 9860 3000 9880 3000 {lab=vssa}
N 9880 3000 9880 3840 {lab=vssa}
N 9980 3030 9980 3840 {lab=vssa}
N 9980 3000 10000 3000 {lab=vssa}
N 10000 3000 10000 3840 {lab=vssa}
N 10100 3000 10120 3000 {lab=vssa}
N 10120 3000 10120 3840 {lab=vssa}
N 10340 3000 10360 3000 {lab=vssa}
N 10360 3000 10360 3840 {lab=vssa}
N 10460 3000 10480 3000 {lab=vssa}
N 10480 3000 10480 3840 {lab=vssa}
N 10580 3000 10600 3000 {lab=vssa}
N 10600 3000 10600 3840 {lab=vssa}
N 10700 3000 10720 3000 {lab=vssa}
N 10720 3000 10720 3840 {lab=vssa}
N 10820 3000 10840 3000 {lab=vssa}
N 10840 3000 10840 3840 {lab=vssa}
N 10940 3000 10960 3000 {lab=vssa}
N 10960 3000 10960 3840 {lab=vssa}
N 11060 3000 11080 3000 {lab=vssa}
N 11080 3000 11080 3840 {lab=vssa}
N 11180 3000 11200 3000 {lab=vssa}
N 11200 3000 11200 3840 {lab=vssa}
N 11300 3000 11320 3000 {lab=vssa}
N 11320 3000 11320 3840 {lab=vssa}
N 11420 3000 11440 3000 {lab=vssa}
N 11440 3000 11440 3840 {lab=vssa}
N 11540 3000 11560 3000 {lab=vssa}
N 11560 3000 11560 3840 {lab=vssa}
N 11660 3000 11680 3000 {lab=vssa}
N 11680 3000 11680 3840 {lab=vssa}
N 11780 3030 11780 3840 {lab=vssa}
N 11780 3000 11800 3000 {lab=vssa}
N 11800 3000 11800 3840 {lab=vssa}
N 11900 3030 11900 3840 {lab=vssa}
N 11900 3000 11920 3000 {lab=vssa}
N 11920 3000 11920 3840 {lab=vssa}
N 12020 3030 12020 3840 {lab=vssa}
N 12020 3000 12040 3000 {lab=vssa}
N 12040 3000 12040 3840 {lab=vssa}
N 12120 3030 12120 3840 {lab=vssa}
N 12240 3030 12240 3840 {lab=vssa}
N 12360 3030 12360 3840 {lab=vssa}
N 12480 3030 12480 3840 {lab=vssa}
N 12620 3000 12640 3000 {lab=vssa}
N 12640 3000 12640 3840 {lab=vssa}
N 12860 3000 12880 3000 {lab=vssa}
N 12880 3000 12880 3840 {lab=vssa}
N 12980 3000 13000 3000 {lab=vssa}
N 13000 3000 13000 3840 {lab=vssa}
N 13100 3000 13120 3000 {lab=vssa}
N 13120 3000 13120 3840 {lab=vssa}
N 13220 3000 13240 3000 {lab=vssa}
N 13240 3000 13240 3840 {lab=vssa}
N 13340 3000 13360 3000 {lab=vssa}
N 13360 3000 13360 3840 {lab=vssa}
N 13460 3000 13480 3000 {lab=vssa}
N 13480 3000 13480 3840 {lab=vssa}
N 13580 3000 13600 3000 {lab=vssa}
N 13600 3000 13600 3840 {lab=vssa}
N 13700 3000 13720 3000 {lab=vssa}
N 13720 3000 13720 3840 {lab=vssa}
N 13820 3000 13840 3000 {lab=vssa}
N 13840 3000 13840 3840 {lab=vssa}
N 13940 3030 13940 3840 {lab=vssa}
N 13940 3000 13960 3000 {lab=vssa}
N 13960 3000 13960 3840 {lab=vssa}
N 14040 3030 14040 3840 {lab=vssa}
N 14160 3030 14160 3840 {lab=vssa}
N 14280 3030 14280 3840 {lab=vssa}
N 14400 3030 14400 3840 {lab=vssa}
N 14520 3030 14520 3840 {lab=vssa}
N 14640 3030 14640 3840 {lab=vssa}
N 14760 3030 14760 3840 {lab=vssa}
N 14880 3030 14880 3840 {lab=vssa}
N 15000 3030 15000 3840 {lab=vssa}
N 15140 3000 15160 3000 {lab=vssa}
N 15160 3000 15160 3840 {lab=vssa}
N 1000 3840 16640 3840 {lab=vssa}
N 1100 3030 1100 3120 {lab=t3}
N 1100 3120 16440 3120 {lab=t3}
N 1220 3030 1220 3780 {lab=vcg}
N 1940 3030 1940 3780 {lab=vcg}
N 1220 3780 16520 3780 {lab=vcg}
N 1340 3030 1340 3140 {lab=vmid}
N 1340 3140 16600 3140 {lab=vmid}
N 2060 3030 2060 3160 {lab=st}
N 2060 3160 16400 3160 {lab=st}
N 2540 3030 2540 3180 {lab=pc}
N 2540 3180 16120 3180 {lab=pc}
N 2900 3030 2900 3200 {lab=ncs}
N 2900 3200 16040 3200 {lab=ncs}
N 3260 3030 3260 3220 {lab=ng}
N 3260 3220 16080 3220 {lab=ng}
N 3620 3030 3620 3240 {lab=nc}
N 3620 3240 15960 3240 {lab=nc}
N 3740 3030 3740 3260 {lab=ncm}
N 3740 3260 16000 3260 {lab=ncm}
N 4340 3030 4340 3800 {lab=ta}
N 4460 3030 4460 3800 {lab=ta}
N 4580 3030 4580 3800 {lab=ta}
N 4700 3030 4700 3800 {lab=ta}
N 4820 3030 4820 3800 {lab=ta}
N 4940 3030 4940 3800 {lab=ta}
N 5060 3030 5060 3800 {lab=ta}
N 5180 3030 5180 3800 {lab=ta}
N 5300 3030 5300 3800 {lab=ta}
N 5420 3030 5420 3800 {lab=ta}
N 5540 3030 5540 3800 {lab=ta}
N 5660 3030 5660 3800 {lab=ta}
N 5780 3030 5780 3800 {lab=ta}
N 5900 3030 5900 3800 {lab=ta}
N 6020 3030 6020 3800 {lab=ta}
N 6140 3030 6140 3800 {lab=ta}
N 6260 3030 6260 3800 {lab=ta}
N 6380 3030 6380 3800 {lab=ta}
N 6500 3030 6500 3800 {lab=ta}
N 6620 3030 6620 3800 {lab=ta}
N 6740 3030 6740 3800 {lab=ta}
N 6860 3030 6860 3800 {lab=ta}
N 6980 3030 6980 3800 {lab=ta}
N 7100 3030 7100 3800 {lab=ta}
N 7220 3030 7220 3800 {lab=ta}
N 7340 3030 7340 3800 {lab=ta}
N 7460 3030 7460 3800 {lab=ta}
N 7580 3030 7580 3800 {lab=ta}
N 7700 3030 7700 3800 {lab=ta}
N 7820 3030 7820 3800 {lab=ta}
N 4340 3800 16480 3800 {lab=ta}
N 8060 3030 8060 3280 {lab=ib_tail}
N 8300 3030 8300 3300 {lab=r1}
N 8300 3300 16320 3300 {lab=r1}
N 8420 3030 8420 3320 {lab=ib_rect}
N 8660 3030 8660 3640 {lab=q1m}
N 8780 3030 8780 3640 {lab=q1m}
N 8660 3640 16240 3640 {lab=q1m}
N 8900 3030 8900 3660 {lab=q1}
N 9020 3030 9020 3660 {lab=q1}
N 8900 3660 16200 3660 {lab=q1}
N 9260 3030 9260 3340 {lab=iref}
N 9500 3030 9500 3360 {lab=q2}
N 9500 3360 16280 3360 {lab=q2}
N 9620 3030 9620 3380 {lab=ib_sq}
N 10100 3030 10100 3400 {lab=s1}
N 10100 3400 16360 3400 {lab=s1}
N 10340 3030 10340 3680 {lab=c1b}
N 10460 3030 10460 3680 {lab=c1b}
N 10580 3030 10580 3680 {lab=c1b}
N 10340 3680 15400 3680 {lab=c1b}
N 10700 3030 10700 3700 {lab=c1c}
N 10820 3030 10820 3700 {lab=c1c}
N 10940 3030 10940 3700 {lab=c1c}
N 10700 3700 15440 3700 {lab=c1c}
N 11060 3030 11060 3720 {lab=c1d}
N 11180 3030 11180 3720 {lab=c1d}
N 11300 3030 11300 3720 {lab=c1d}
N 11060 3720 15480 3720 {lab=c1d}
N 11420 3030 11420 3740 {lab=c1e}
N 11540 3030 11540 3740 {lab=c1e}
N 11660 3030 11660 3740 {lab=c1e}
N 11420 3740 15520 3740 {lab=c1e}
N 12620 3030 12620 3420 {lab=c1}
N 12620 3420 15360 3420 {lab=c1}
N 12860 3030 12860 3440 {lab=l1b}
N 12860 3440 15600 3440 {lab=l1b}
N 12980 3030 12980 3460 {lab=l1c}
N 12980 3460 15640 3460 {lab=l1c}
N 13100 3030 13100 3480 {lab=l1d}
N 13100 3480 15680 3480 {lab=l1d}
N 13220 3030 13220 3500 {lab=l1e}
N 13220 3500 15720 3500 {lab=l1e}
N 13340 3030 13340 3520 {lab=l1f}
N 13340 3520 15760 3520 {lab=l1f}
N 13460 3030 13460 3540 {lab=l1g}
N 13460 3540 15800 3540 {lab=l1g}
N 13580 3030 13580 3560 {lab=l1h}
N 13580 3560 15840 3560 {lab=l1h}
N 13700 3030 13700 3580 {lab=l1i}
N 13700 3580 15880 3580 {lab=l1i}
N 13820 3030 13820 3600 {lab=l1j}
N 13820 3600 15920 3600 {lab=l1j}
N 15140 3030 15140 3620 {lab=l1}
N 15140 3620 15560 3620 {lab=l1}
N 15360 2620 15360 3420 {lab=c1}
N 15400 2300 15400 3680 {lab=c1b}
N 15440 2320 15440 3700 {lab=c1c}
N 15480 2520 15480 3720 {lab=c1d}
N 15520 2560 15520 3740 {lab=c1e}
N 15560 2740 15560 3620 {lab=l1}
N 15600 2500 15600 3440 {lab=l1b}
N 15640 2480 15640 3460 {lab=l1c}
N 15680 2460 15680 3480 {lab=l1d}
N 15720 2440 15720 3500 {lab=l1e}
N 15760 2420 15760 3520 {lab=l1f}
N 15800 2400 15800 3540 {lab=l1g}
N 15840 2380 15840 3560 {lab=l1h}
N 15880 2360 15880 3580 {lab=l1i}
N 15920 2340 15920 3600 {lab=l1j}
N 15960 2200 15960 3240 {lab=nc}
N 16000 2600 16000 3260 {lab=ncm}
N 16040 2860 16040 3200 {lab=ncs}
N 16080 2220 16080 3220 {lab=ng}
N 16120 2280 16120 3180 {lab=pc}
N 16160 2260 16160 3760 {lab=pg}
N 16200 2820 16200 3660 {lab=q1}
N 16240 2640 16240 3640 {lab=q1m}
N 16280 2800 16280 3360 {lab=q2}
N 16320 2840 16320 3300 {lab=r1}
N 16360 2680 16360 3400 {lab=s1}
N 16400 2580 16400 3160 {lab=st}
N 16440 2900 16440 3120 {lab=t3}
N 16480 2660 16480 3800 {lab=ta}
N 16520 2540 16520 3780 {lab=vcg}
N 16560 2240 16560 3820 {lab=vdda}
N 16600 2700 16600 3140 {lab=vmid}
N 16640 2880 16640 3840 {lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPM1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3000 0 0 {name=MPM2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3000 0 0 {name=MPM3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3000 0 0 {name=MPM4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3000 0 0 {name=MPM5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 600 3000 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 3000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3000 0 0 {name=MCG l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3000 0 0 {name=MT3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MT3C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3000 0 0 {name=MVD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3000 0 0 {name=MVD2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 1560 3000 0 0 {name=CVCG model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3000 0 0 {name=MST1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 3000 0 0 {name=MST2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3000 0 0 {name=MST3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 2280 3000 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3000 0 0 {name=MPC l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cmim.sym} 2640 3000 0 0 {name=CPC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2760 3000 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 3000 0 0 {name=MNPC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3000 0 0 {name=MNPCM l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 3000 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 3000 0 0 {name=MNM l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 3480 3000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3000 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 3000 0 0 {name=MNC1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 3000 0 0 {name=MNC2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 3960 3000 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4080 3000 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 3000 0 0 {name=MTA1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 3000 0 0 {name=MTA2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 3000 0 0 {name=MTA3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 3000 0 0 {name=MTA4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 3000 0 0 {name=MTA5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 3000 0 0 {name=MTA6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 3000 0 0 {name=MTA7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5160 3000 0 0 {name=MTA8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 3000 0 0 {name=MTA9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 3000 0 0 {name=MTA10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 3000 0 0 {name=MTA11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 3000 0 0 {name=MTA12 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 3000 0 0 {name=MTA13 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 3000 0 0 {name=MTA14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 3000 0 0 {name=MTA15 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 3000 0 0 {name=MTA16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 3000 0 0 {name=MTA17 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 3000 0 0 {name=MTA18 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 3000 0 0 {name=MTA19 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 3000 0 0 {name=MTA20 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 3000 0 0 {name=MTA21 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6840 3000 0 0 {name=MTA22 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 3000 0 0 {name=MTA23 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 3000 0 0 {name=MTA24 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 3000 0 0 {name=MTA25 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7320 3000 0 0 {name=MTA26 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 3000 0 0 {name=MTA27 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 3000 0 0 {name=MTA28 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7680 3000 0 0 {name=MTA29 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 3000 0 0 {name=MTA30 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 7920 3000 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8040 3000 0 0 {name=MTAC l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X ad=11.4p as=14.4p pd=62.28u ps=82.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8280 3000 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 3000 0 0 {name=MR1C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8640 3000 0 0 {name=MQ11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 3000 0 0 {name=MQ12 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8880 3000 0 0 {name=MQ13 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 3000 0 0 {name=MQ14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 9120 3000 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9240 3000 0 0 {name=MQ1C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9480 3000 0 0 {name=MQ2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 3000 0 0 {name=MQ2C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9840 3000 0 0 {name=MSV1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9960 3000 0 0 {name=MSV2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10080 3000 0 0 {name=MS1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10320 3000 0 0 {name=MCP11 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10440 3000 0 0 {name=MCP12 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10560 3000 0 0 {name=MCP13 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10680 3000 0 0 {name=MCP21 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10800 3000 0 0 {name=MCP22 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10920 3000 0 0 {name=MCP23 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11040 3000 0 0 {name=MCP31 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11160 3000 0 0 {name=MCP32 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11280 3000 0 0 {name=MCP33 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11400 3000 0 0 {name=MCP41 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11520 3000 0 0 {name=MCP42 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11640 3000 0 0 {name=MCP43 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11760 3000 0 0 {name=MCP51 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11880 3000 0 0 {name=MCP52 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12000 3000 0 0 {name=MCP53 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 12120 3000 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 12240 3000 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 12360 3000 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 12480 3000 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12600 3000 0 0 {name=MC1C l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12840 3000 0 0 {name=MLP1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12960 3000 0 0 {name=MLP2 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13080 3000 0 0 {name=MLP3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13200 3000 0 0 {name=MLP4 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13320 3000 0 0 {name=MLP5 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13440 3000 0 0 {name=MLP6 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13560 3000 0 0 {name=MLP7 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13680 3000 0 0 {name=MLP8 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13800 3000 0 0 {name=MLP9 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13920 3000 0 0 {name=MLP10 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/cap_cpara.sym} 14040 3000 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14160 3000 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14280 3000 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14400 3000 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14520 3000 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14640 3000 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14760 3000 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 14880 3000 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 15000 3000 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 15120 3000 0 0 {name=ML1C l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MT4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=t4}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 320 570 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 320 600 0 0 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MT4C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=pc}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=t4}
C {lab_pin.sym} 620 600 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MVC l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vssa}
C {lab_pin.sym} 880 600 0 0 {name=l80 lab=vssa}
C {lab_pin.sym} 920 570 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 920 600 0 0 {name=l82 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CVCM model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 1200 630 0 0 {name=l84 lab=vssa}
C {lab_pin.sym} 12620 2760 0 0 {name=l1001 lab=ib_cmp}
C {lab_pin.sym} 15140 2720 0 0 {name=l1002 lab=ib_lp}
C {lab_pin.sym} 8420 3320 0 0 {name=l1003 lab=ib_rect}
C {lab_pin.sym} 10100 2780 0 0 {name=l1004 lab=ib_servo}
C {lab_pin.sym} 9620 3380 0 0 {name=l1005 lab=ib_sq}
C {lab_pin.sym} 8060 3280 0 0 {name=l1006 lab=ib_tail}
C {lab_pin.sym} 980 3100 0 0 {name=l1007 lab=ibias}
C {lab_pin.sym} 9260 3340 0 0 {name=l1008 lab=iref}
C {lab_pin.sym} 1180 2280 0 0 {name=l1009 lab=pc}
C {lab_pin.sym} -20 2260 0 0 {name=l1010 lab=pg}
C {lab_pin.sym} 1900 2580 0 0 {name=l1011 lab=st}
C {lab_pin.sym} 940 2540 0 0 {name=l1012 lab=vcg}
C {lab_pin.sym} 20 2240 0 0 {name=l1013 lab=vdda}
C {lab_pin.sym} 2140 2880 0 0 {name=l1014 lab=vssa}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 40 0 0 {name=p3 lab=ibias}
C {opin.sym} -200 60 0 0 {name=p4 lab=vcm}
C {opin.sym} -200 80 0 0 {name=p5 lab=ib_tail}
C {opin.sym} -200 100 0 0 {name=p6 lab=ib_rect}
C {opin.sym} -200 120 0 0 {name=p7 lab=ib_servo}
C {opin.sym} -200 140 0 0 {name=p8 lab=iref}
C {opin.sym} -200 160 0 0 {name=p9 lab=ib_sq}
C {opin.sym} -200 180 0 0 {name=p10 lab=ib_lp}
C {opin.sym} -200 200 0 0 {name=p11 lab=ib_cmp}
