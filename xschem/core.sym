v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=rf dir=in sim_pinnumber=3}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vbdet dir=in sim_pinnumber=4}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vthr dir=in sim_pinnumber=5}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in sim_pinnumber=6}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=en dir=in sim_pinnumber=7}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=enb dir=in sim_pinnumber=8}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=dis dir=in sim_pinnumber=9}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=smp dir=in sim_pinnumber=10}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=q dir=out sim_pinnumber=11}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=qb dir=out sim_pinnumber=12}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vpark dir=in sim_pinnumber=13}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vcas dir=in sim_pinnumber=14}
T {vdd} 5 -108 0 0 0.2 0.2 {}
T {vss} 5 94 0 0 0.2 0.2 {}
T {rf} -75 -97 0 0 0.2 0.2 {}
T {vbdet} -75 -77 0 0 0.2 0.2 {}
T {vthr} -75 -57 0 0 0.2 0.2 {}
T {vbn} -75 -37 0 0 0.2 0.2 {}
T {en} -75 -17 0 0 0.2 0.2 {}
T {enb} -75 3 0 0 0.2 0.2 {}
T {dis} -75 23 0 0 0.2 0.2 {}
T {smp} -75 43 0 0 0.2 0.2 {}
T {q} 75 -97 0 1 0.2 0.2 {}
T {qb} 75 -77 0 1 0.2 0.2 {}
T {vpark} -75 63 0 0 0.2 0.2 {}
T {vcas} -75 83 0 0 0.2 0.2 {}
T {@symname} -75 -140 0 0 0.25 0.25 {}
T {@name} -75 115 0 0 0.2 0.2 {}
