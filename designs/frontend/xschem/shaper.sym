v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VB_SH dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VB_PR dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDDA dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=GNDA dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 70 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -65 0 0 0.15 0.15 {}
T {OUT} 75 -65 0 1 0.15 0.15 {}
T {VB_SH} -75 35 0 0 0.15 0.15 {}
T {VB_PR} -75 55 0 0 0.15 0.15 {}
T {VDDA} -25 -95 0 0 0.15 0.15 {}
T {GNDA} -25 85 0 0 0.15 0.15 {}
T {VSS} 15 85 0 0 0.15 0.15 {}
