v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 0 120 0 {}
L 4 -20 -160 -20 -140 {}
L 4 20 -160 20 -140 {}
L 4 -20 140 -20 160 {}
L 4 20 140 20 160 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VTH dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBL dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RST dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VB_DISC dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=VB_PR dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VDDA dir=inout}
B 5 -22.5 157.5 -17.5 162.5 {name=GNDA dir=inout}
B 5 17.5 -162.5 22.5 -157.5 {name=VDDD dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=VSS dir=inout}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 110 0 0 0.2 0.2 {hcenter=true}
T {IN} -95 -105 0 0 0.15 0.15 {}
T {VTH} -95 -65 0 0 0.15 0.15 {}
T {VBL} -95 -25 0 0 0.15 0.15 {}
T {RST} -95 15 0 0 0.15 0.15 {}
T {VB_DISC} -95 55 0 0 0.15 0.15 {}
T {VB_PR} -95 95 0 0 0.15 0.15 {}
T {OUT} 95 -5 0 1 0.15 0.15 {}
T {VDDA} -25 -135 0 0 0.15 0.15 {}
T {VDDD} 15 -135 0 0 0.15 0.15 {}
T {GNDA} -25 120 0 0 0.15 0.15 {}
T {VSS} 15 120 0 0 0.15 0.15 {}
