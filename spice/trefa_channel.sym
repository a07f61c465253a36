v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* trefa_channel.sym   Symbol of the TREFA recording channel
* ----------------------------------------------------------------------------
* The pins are drawn in the port order of spice/trefa_channel.spice, which
* @pinlist follows.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -100 160 -100 {}
L 4 160 -100 160 100 {}
L 4 160 100 -160 100 {}
L 4 -160 100 -160 -100 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 40 -160 40 {}
L 4 160 -40 180 -40 {}
L 4 160 40 180 40 {}
L 4 -120 100 -120 120 {}
L 4 -60 100 -60 120 {}
L 4 0 100 0 120 {}
L 4 60 100 60 120 {}
L 4 0 -120 0 -100 {}
L 4 120 100 120 120 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=INP dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=INN dir=in}
B 5 177.5 -42.5 182.5 -37.5 {name=OUTP dir=out}
B 5 177.5 37.5 182.5 42.5 {name=OUTN dir=out}
B 5 -122.5 117.5 -117.5 122.5 {name=HPSEL0 dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=HPSEL1 dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=SETTLE dir=in}
B 5 57.5 117.5 62.5 122.5 {name=IREF dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=VSS dir=inout}
T {INP} -155 -46 0 0 0.2 0.2 {}
T {INN} -155 34 0 0 0.2 0.2 {}
T {OUTP} 155 -46 0 1 0.2 0.2 {}
T {OUTN} 155 34 0 1 0.2 0.2 {}
T {HPSEL0} -145 82 0 0 0.2 0.2 {}
T {HPSEL1} -85 82 0 0 0.2 0.2 {}
T {SETTLE} -25 82 0 0 0.2 0.2 {}
T {IREF} 45 82 0 0 0.2 0.2 {}
T {VDD} -12 -95 0 0 0.2 0.2 {}
T {VSS} 108 82 0 0 0.2 0.2 {}
T {@symname} -45 -20 0 0 0.3 0.3 {}
T {@name} 160 -120 0 1 0.2 0.2 {}
