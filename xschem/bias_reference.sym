v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vddh dir=inout pinnumber=1}
L 4 -100 -70 -80 -70 {}
T {vddh} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout pinnumber=2}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=isink dir=out pinnumber=3}
L 4 100 -30 80 -30 {}
T {isink} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=icascode dir=out pinnumber=4}
L 4 100 -10 80 -10 {}
T {icascode} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=irestore dir=out pinnumber=5}
L 4 100 10 80 10 {}
T {irestore} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=iramp dir=out pinnumber=6}
L 4 100 30 80 30 {}
T {iramp} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=loop_out dir=out pinnumber=7}
L 4 100 50 80 50 {}
T {loop_out} 75 44 0 1 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=loop_in dir=in pinnumber=8}
L 4 -100 70 -80 70 {}
T {loop_in} -75 64 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 95 0 0 0.2 0.2 {}
