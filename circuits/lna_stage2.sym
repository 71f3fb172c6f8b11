v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 140 130 140 {}
L 4 -130 -20 -130 140 {}
L 4 130 -20 130 140 {}
T {@symname} -60 40 0 0 0.3 0.3 {}
T {@name} 135 -36 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=in dir=inout}
L 4 -150 0 -130 0 {}
T {in} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=coll3 dir=inout}
L 4 -150 20 -130 20 {}
T {coll3} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=out dir=inout}
L 4 -150 40 -130 40 {}
T {out} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vbias dir=inout}
L 4 -150 60 -130 60 {}
T {vbias} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=gl dir=inout}
L 4 -150 80 -130 80 {}
T {gl} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vdd dir=inout}
L 4 -150 100 -130 100 {}
T {vdd} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=vss dir=inout}
L 4 -150 120 -130 120 {}
T {vss} -125 116 0 0 0.2 0.2 {}
