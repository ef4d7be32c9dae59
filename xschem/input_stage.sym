v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=input_stage"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=in dir=in sim_pinnumber=3}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out sim_pinnumber=4}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in sim_pinnumber=5}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=enb dir=in sim_pinnumber=6}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in sim_pinnumber=7}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=dis dir=in sim_pinnumber=8}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vhold1 dir=in sim_pinnumber=9}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=gate dir=inout sim_pinnumber=10}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=fb dir=inout sim_pinnumber=11}
T {vdd} 5 -68 0 0 0.2 0.2 {}
T {vss} 5 54 0 0 0.2 0.2 {}
T {in} -75 -57 0 0 0.2 0.2 {}
T {out} 75 -57 0 1 0.2 0.2 {}
T {en} -75 -37 0 0 0.2 0.2 {}
T {enb} -75 -17 0 0 0.2 0.2 {}
T {vbp} -75 3 0 0 0.2 0.2 {}
T {dis} -75 23 0 0 0.2 0.2 {}
T {vhold1} -75 43 0 0 0.2 0.2 {}
T {gate} -75 63 0 0 0.2 0.2 {}
T {fb} 75 43 0 1 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} -75 75 0 0 0.2 0.2 {}
