v {xschem version=3.4.7 file_version=1.2
* ota_rlcmfb.sym with a coordinate of the pin inn left out
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ota_rlcmfb.sym]]/../cells/ota_rlcmfb.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 0 65 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
L 4 -120 -40 -100 -40 {}
T {inp} -95 -40 0 0 0.2 0.2 {vcenter=true}
B 5 -122.5 -22.5 -117.5 {name=inn dir=in}
L 4 -120 -20 -100 -20 {}
T {inn} -95 -20 0 0 0.2 0.2 {vcenter=true}
B 5 117.5 -42.5 122.5 -37.5 {name=vo dir=out}
L 4 120 -40 100 -40 {}
T {vo} 95 -40 0 1 0.2 0.2 {vcenter=true}
B 5 117.5 -22.5 122.5 -17.5 {name=vout dir=out}
L 4 120 -20 100 -20 {}
T {vout} 95 -20 0 1 0.2 0.2 {vcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in}
L 4 -120 0 -100 0 {}
T {ibias} -95 0 0 0 0.2 0.2 {vcenter=true}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
L 4 -120 20 -100 20 {}
T {en} -95 20 0 0 0.2 0.2 {vcenter=true}
B 5 -122.5 37.5 -117.5 42.5 {name=en_b dir=in}
L 4 -120 40 -100 40 {}
T {en_b} -95 40 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -95 0 0 0.2 0.2 {}
