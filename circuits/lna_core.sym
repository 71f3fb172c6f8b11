v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=xcore"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 360 130 360 {}
L 4 -130 -20 -130 360 {}
L 4 130 -20 130 360 {}
T {@symname} -60 160 0 0 0.3 0.3 {}
T {@name} 135 -36 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=rfin dir=inout}
L 4 -150 0 -130 0 {}
T {rfin} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=rfout dir=inout}
L 4 -150 20 -130 20 {}
T {rfout} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=feed dir=inout}
L 4 -150 40 -130 40 {}
T {feed} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=base dir=inout}
L 4 -150 60 -130 60 {}
T {base} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=emit dir=inout}
L 4 -150 80 -130 80 {}
T {emit} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=coll dir=inout}
L 4 -150 100 -130 100 {}
T {coll} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=coll3 dir=inout}
L 4 -150 120 -130 120 {}
T {coll3} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=vbias dir=inout}
L 4 -150 140 -130 140 {}
T {vbias} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=iref dir=inout}
L 4 -150 160 -130 160 {}
T {iref} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=d0 dir=inout}
L 4 -150 180 -130 180 {}
T {d0} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=d1 dir=inout}
L 4 -150 200 -130 200 {}
T {d1} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=d2 dir=inout}
L 4 -150 220 -130 220 {}
T {d2} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=d3 dir=inout}
L 4 -150 240 -130 240 {}
T {d3} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=d4 dir=inout}
L 4 -150 260 -130 260 {}
T {d4} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=gl dir=inout}
L 4 -150 280 -130 280 {}
T {gl} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=vdd1 dir=inout}
L 4 -150 300 -130 300 {}
T {vdd1} -125 296 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=vdd dir=inout}
L 4 -150 320 -130 320 {}
T {vdd} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=vss dir=inout}
L 4 -150 340 -130 340 {}
T {vss} -125 336 0 0 0.2 0.2 {}
