v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* sibro_div2.sym  master-slave CML divide-by-2
* ------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname tailw=@tailw tailng=@tailng rload=@rload sinkw=@sinkw sinkng=@sinkng rcol=@rcol"
template="name=x1 tailw=60u tailng=12 rload=1.0e-6 sinkw=24u sinkng=6 rcol=3.6e-6"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
T {@symname} -60 50 0 0 0.3 0.3 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=nbiasf dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vtest dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 -100 0 -80 0 {}
T {inp} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {inn} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {rst} -75 35 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
T {outp} 75 -5 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
T {outn} 75 15 0 1 0.15 0.15 {}
L 7 -100 60 -80 60 {}
T {nbias} -75 55 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
T {nbiasf} -75 75 0 0 0.15 0.15 {}
L 7 80 40 100 40 {}
T {vtest} 75 35 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
T {vss} 75 55 0 1 0.15 0.15 {}
