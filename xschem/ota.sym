v {xschem version=3.4.5 file_version=1.2}
G {type=primitive
format="@spiceprefix@name @pinlist ota"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 80 0 120 0 {}
L 4 0 -100 0 -46 {}
L 4 0 46 0 100 {}
L 4 -40 -100 -40 -69 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VBN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=AVSS dir=inout}
T {+} -55 -52 0 0 0.3 0.3 {}
T {-} -55 28 0 0 0.3 0.3 {}
T {INP} -95 -58 0 0 0.15 0.15 {}
T {INN} -95 22 0 0 0.15 0.15 {}
T {OUT} 92 -18 0 0 0.15 0.15 {}
T {VBN} -58 -118 0 0 0.15 0.15 {}
T {AVDD} 5 -118 0 0 0.15 0.15 {}
T {AVSS} 5 88 0 0 0.15 0.15 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
T {ota} -20 10 0 0 0.2 0.2 {}
