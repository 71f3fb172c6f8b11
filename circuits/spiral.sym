v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r"
lvs_format="L@name @pinlist inductor w=@w s=@s d=@d nr_r=@nr_r"
template="name=xl1 cell=spiral_lin w=2u s=2.1u d=44u nr_r=2"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
A 4 0 -22.5 7.5 270 180 {}
A 4 0 -7.5 7.5 270 180 {}
A 4 0 7.5 7.5 270 180 {}
A 4 0 22.5 7.5 270 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=la dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=lb dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=sub dir=inout}
L 4 20 30 20 40 {}
T {sub} 25 30 0 0 0.15 0.15 {}
T {@name} 15 -20 0 0 0.2 0.2 {}
T {@cell} 15 0 0 0 0.2 0.2 {}
T {la} 5 -50 0 0 0.15 0.15 {}
