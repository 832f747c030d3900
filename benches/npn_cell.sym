v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=npn_s"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -100 -30 -60 -30 {}
L 4 -100 0 -60 0 {}
L 4 -100 30 -60 30 {}
L 4 60 -30 100 -30 {}
L 4 60 0 100 0 {}
L 4 60 30 100 30 {}
L 4 0 50 0 80 {}
L 4 -30 -20 -30 20 {}
L 4 -30 -10 -15 -25 {}
L 4 -30 10 -15 25 {}
L 4 30 -20 30 20 {}
L 4 30 -10 15 -25 {}
L 4 30 10 15 25 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=C1 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=B1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=E1 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=C8 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B8 dir=in}
B 5 97.5 27.5 102.5 32.5 {name=E8 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSUB dir=inout}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {@cell} 65 55 0 0 0.2 0.2 {}
T {C1} -90 -45 0 0 0.15 0.15 {}
T {B1} -90 -15 0 0 0.15 0.15 {}
T {E1} -90 15 0 0 0.15 0.15 {}
T {C8} 90 -45 0 1 0.15 0.15 {}
T {B8} 90 -15 0 1 0.15 0.15 {}
T {E8} 90 15 0 1 0.15 0.15 {}
T {VSUB} 5 62 0 0 0.15 0.15 {}
