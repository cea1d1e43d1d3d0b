v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -180 80 -180 80 200 -80 200 -80 -180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vddh dir=inout pinnumber=1}
L 4 -100 -160 -80 -160 {}
T {vddh} -75 -166 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vdd dir=inout pinnumber=2}
L 4 100 -140 80 -140 {}
T {vdd} 75 -146 0 1 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout pinnumber=3}
L 4 -100 -120 -80 -120 {}
T {vss} -75 -126 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=inject dir=in pinnumber=4}
L 4 100 -100 80 -100 {}
T {inject} 75 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=toff1 dir=in pinnumber=5}
L 4 -100 -80 -80 -80 {}
T {toff1} -75 -86 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=toff0 dir=in pinnumber=6}
L 4 100 -60 80 -60 {}
T {toff0} 75 -66 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=strength4 dir=in pinnumber=7}
L 4 -100 -40 -80 -40 {}
T {strength4} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=strength3 dir=in pinnumber=8}
L 4 100 -20 80 -20 {}
T {strength3} 75 -26 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=strength2 dir=in pinnumber=9}
L 4 -100 0 -80 0 {}
T {strength2} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=strength1 dir=in pinnumber=10}
L 4 100 20 80 20 {}
T {strength1} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=strength0 dir=in pinnumber=11}
L 4 -100 40 -80 40 {}
T {strength0} -75 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=isink dir=in pinnumber=12}
L 4 100 60 80 60 {}
T {isink} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=icascode dir=in pinnumber=13}
L 4 -100 80 -80 80 {}
T {icascode} -75 74 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=irestore dir=in pinnumber=14}
L 4 100 100 80 100 {}
T {irestore} 75 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=iramp dir=in pinnumber=15}
L 4 -100 120 -80 120 {}
T {iramp} -75 114 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=kgate dir=in pinnumber=16}
L 4 100 140 80 140 {}
T {kgate} 75 134 0 1 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=pg dir=out pinnumber=17}
L 4 -100 160 -80 160 {}
T {pg} -75 154 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=sw_en dir=out pinnumber=18}
L 4 100 180 80 180 {}
T {sw_en} 75 174 0 1 0.15 0.15 {}
T {@symname} -40 -200 0 0 0.2 0.2 {}
T {@name} -40 205 0 0 0.2 0.2 {}
