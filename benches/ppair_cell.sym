v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=ppair_s"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -40 -80 -40 -50 {}
L 4 40 -80 40 -50 {}
L 4 -100 0 -60 0 {}
L 4 60 0 100 0 {}
L 4 0 50 0 80 {}
L 4 -40 50 -40 80 {}
L 4 -40 -50 -40 -30 {}
L 4 40 -50 40 -30 {}
L 4 -40 -30 -30 -30 {}
L 4 40 -30 30 -30 {}
L 4 -30 -30 -30 10 {}
L 4 30 -30 30 10 {}
L 4 -30 10 30 10 {}
L 4 -38 -25 -38 5 {}
L 4 38 -25 38 5 {}
L 4 -60 0 -38 0 {}
L 4 60 0 38 0 {}
L 4 0 10 0 50 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=D1 dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=D2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=G1 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=G2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VNW dir=inout}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {@cell} 65 55 0 0 0.2 0.2 {}
T {D1} -35 -75 0 0 0.15 0.15 {}
T {D2} 35 -75 0 1 0.15 0.15 {}
T {G1} -90 -15 0 0 0.15 0.15 {}
T {G2} 90 -15 0 1 0.15 0.15 {}
T {S} 5 62 0 0 0.15 0.15 {}
T {VNW} -35 62 0 0 0.15 0.15 {}
