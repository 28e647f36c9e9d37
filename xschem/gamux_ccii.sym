v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
B 5 -121.25 -41.25 -118.75 -38.75 {name=y dir=in}
B 5 118.75 -41.25 121.25 -38.75 {name=x dir=out}
B 5 118.75 -1.25 121.25 1.25 {name=xs dir=in}
B 5 118.75 38.75 121.25 41.25 {name=z dir=out}
B 5 -121.25 -1.25 -118.75 1.25 {name=cc dir=inout}
B 5 -121.25 38.75 -118.75 41.25 {name=ib dir=inout}
B 5 -1.25 -81.25 1.25 -78.75 {name=vdd dir=inout}
B 5 -1.25 78.75 1.25 81.25 {name=vss dir=inout}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 -120 40 -100 40 {}
L 4 -120 0 -100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {y} -95 -47 0 0 0.2 0.2 {}
T {x} 85 -47 0 0 0.2 0.2 {}
T {xs} 78 -7 0 0 0.2 0.2 {}
T {z} 85 33 0 0 0.2 0.2 {}
T {ib} -95 33 0 0 0.2 0.2 {}
T {cc} -95 -7 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {CCII+} -25 -10 0 0 0.3 0.3 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
