v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 80 -40 100 {}
L 4 -120 -40 -100 -40 {}
L 4 100 0 120 0 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim2 dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=la dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=lb dir=inout}
T {vdd} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} -40 64 0 0 0.2 0.2 {hcenter=true}
T {in} -95 -46 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {iref} -95 -26 0 0 0.2 0.2 {}
T {trim0} -95 -6 0 0 0.2 0.2 {}
T {trim1} -95 14 0 0 0.2 0.2 {}
T {trim2} -95 34 0 0 0.2 0.2 {}
T {la} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {lb} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 84 0 0 0.25 0.25 {hcenter=true}
T {@name} 100 -100 0 0 0.2 0.2 {}
