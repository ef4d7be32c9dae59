v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=in sim_pinnumber=3}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vbp dir=out sim_pinnumber=4}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vbn dir=out sim_pinnumber=5}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbdet dir=out sim_pinnumber=6}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbgain dir=out sim_pinnumber=7}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vpark dir=out sim_pinnumber=8}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vcas dir=out sim_pinnumber=9}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vhold dir=out sim_pinnumber=10}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vhold1 dir=out sim_pinnumber=11}
T {vdd} 5 -88 0 0 0.2 0.2 {}
T {vss} 5 74 0 0 0.2 0.2 {}
T {iref} -75 -77 0 0 0.2 0.2 {}
T {vbp} 75 -77 0 1 0.2 0.2 {}
T {vbn} 75 -57 0 1 0.2 0.2 {}
T {vbdet} 75 -37 0 1 0.2 0.2 {}
T {vbgain} 75 -17 0 1 0.2 0.2 {}
T {vpark} 75 3 0 1 0.2 0.2 {}
T {vcas} 75 23 0 1 0.2 0.2 {}
T {vhold} 75 43 0 1 0.2 0.2 {}
T {vhold1} 75 63 0 1 0.2 0.2 {}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} -75 95 0 0 0.2 0.2 {}
