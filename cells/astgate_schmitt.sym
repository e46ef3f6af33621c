v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VPX dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=HOLD dir=in}
L 4 -80 40 -60 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
L 4 80 -40 60 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDH dir=inout}
L 4 80 0 60 0 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {IN} -55 -46 0 0 0.15 0.15 {}
T {VPX} -55 -6 0 0 0.15 0.15 {}
T {HOLD} -55 34 0 0 0.15 0.15 {}
T {OUT} 55 -46 0 1 0.15 0.15 {}
T {VDDH} 55 -6 0 1 0.15 0.15 {}
T {VSS} 55 34 0 1 0.15 0.15 {}
