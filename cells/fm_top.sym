v {xschem version=3.4.7 file_version=1.2}
G {type=primitive
format="@name @pinlist fm_top"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ifp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ifn dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rfp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rfn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=lop dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=lon dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pd dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
